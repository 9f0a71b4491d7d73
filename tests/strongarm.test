package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# The compact StrongARM latch cell (lib/matchgrid/strongarm.tcl): parameter checks, the device list,
# the comparator's present latch sizes (default) and a shrunk set (small) through Magic and KLayout
# DRC, KLayout and netgen LVS (device counts and sizes), the route symmetry report, the extracted
# pair balance (Magic C extraction), the dummies as both LVS tools see them, and the negative
# control (reset PMOS MR1 removed from the layout: both LVS tools fail).  Outputs under
# build/strongarm/test/.  About 2 minutes on 2 cores (the kit DRC runs with --mp=2).
set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP cells strongarm_test signoff.tcl]
set B [flow::build strongarm test]
file delete -force $B
file mkdir $B
set sets [dict create default {} small $sa::small]

proc err {params} {   ;# the check's message, or ok
    if {[catch {matchgrid::strongarm_check $params} m]} { return $m }
    return ok
}
proc ok_steps {res} {
    set bad {}
    dict for {k v} $res { if {![dict get $v pass]} { lappend bad "$k: [dict get $v reason]" } }
    return [expr {[llength $bad] ? $bad : "ok"}]
}
proc m_counts {params} {   ;# m-expanded device counts by model from strongarm_devices
    set c {}
    foreach d [matchgrid::strongarm_devices $params] { dict incr c [lindex $d 1] [lindex $d end] }
    return [lsort -stride 2 $c]
}

# ---------------------------------------------------------------- parameters
test strongarm-param-1 {invalid parameters give a matchgrid::strongarm error} -body {
    lmap p {{foo 1} {wt x} {wt 0.3} {wt 60} {wi 51} {l 0.1} {l 6} {nt 1} {nt 3} {nt 2.5} {wr 11}
            {wx 10.5} {wmax 12} {wt 1.0013} {wt 10.015 wmax 5} {wt 10 nt 2} {wt} {lx 0.12}} {
        string match {matchgrid::strongarm: *} [err $p]
    }
} -result [lrepeat 18 1]
test strongarm-param-2 {the messages name the problem} -body {
    list [err {foo 1}] [err {wt 0.3}] [err {wt 60}] [err {nt 3}] [err {wr 11}] [err {wt 10 nt 2}]
} -result {{matchgrid::strongarm: unknown parameter 'foo' (known: hmax l lx nt wi wmax wn wp wr wt wx x y)} {matchgrid::strongarm: wt=0.3 is below the minimum 0.45 (allowed 0.45..50 um: a unit's width, split into fingers up to wmax; 50 um: a latch unit, not a power device)} {matchgrid::strongarm: wt=60 is above the maximum 50 (allowed 0.45..50 um: a unit's width, split into fingers up to wmax; 50 um: a latch unit, not a power device)} {matchgrid::strongarm: nt=3 gives 3 tail fingers: the tail strip needs an even finger count to be mirror-symmetric} {matchgrid::strongarm: wr=11 um is above wmax=10.0 (reset fingers are not split)} {matchgrid::strongarm: the cell would be 25.72 um tall, above hmax=23.5 um (lower wmax to fold the wide fingers, or shrink wt/wi)}}
test strongarm-param-3 {valid sets pass the check; a fold brings a too tall tail back under hmax} -body {
    list [err {}] [err $sa::small] [err {wt 10 nt 2 wmax 5}]
} -result {ok ok ok}
test strongarm-param-4 {a bad parameter writes no cell (layout script)} -body {
    set d [file join $B bad]
    list [catch {flow::magic_build $sa::script $d strongarm {MG_CELL strongarm MG_PARAMS {nt 3}}}] \
        [file exists $d/strongarm.mag] [file exists $d/strongarm.gds] \
        [regexp {MG_BUILD_ERROR matchgrid::strongarm: nt=3} [flow::slurp $d/magic_build.log]]
} -result {1 0 0 1}

# ---------------------------------------------------------------- device list (pure Tcl)
test strongarm-devices-1 {default devices: names, terminals, sizes and units as latch_devices plus dummies} -body {
    lmap d [matchgrid::strongarm_devices {}] { lassign $d n - dn gn sn bn w l m; list $n $dn $gn $sn $bn $w $m }
} -result {{MT T CKH VSS VSS 5.5 4} {MI1 X PP T VSS 4 2} {MI2 Y PN T VSS 4 2} {MN1 ON OP X VSS 2 2} {MN2 OP ON Y VSS 2 2} {MP1 ON OP VDDH VDDH 2 2} {MP2 OP ON VDDH VDDH 2 2} {MR1 ON CKH VDDH VDDH 1 1} {MR2 OP CKH VDDH VDDH 1 1} {MQ1 ON CKH OP VDDH 1 2} {MQ2 X CKH Y VDDH 1 2} {MRX X CKH VDDH VDDH 1 1} {MRY Y CKH VDDH VDDH 1 1} {MDI T VSS VSS VSS 4 2} {MDN1 X VSS VSS VSS 2 1} {MDN2 Y VSS VSS VSS 2 1} {MDP VDDH CKH VDDH VDDH 2 2} {MDR VDDH CKH VDDH VDDH 1 2} {MDX VDDH CKH VDDH VDDH 1 2}}
test strongarm-devices-2 {unit counts by model (m expanded), both sets; no dummy has all terminals on one net} -body {
    set allone 0
    foreach d [matchgrid::strongarm_devices {}] {
        lassign $d n - dn gn sn bn
        if {[llength [lsort -unique [list $dn $gn $sn $bn]]] == 1} { incr allone }
    }
    list [m_counts {}] [m_counts $sa::small] $allone
} -result {{sg13_lv_nmos 16 sg13_lv_pmos 18} {sg13_lv_nmos 14 sg13_lv_pmos 18} 0}
test strongarm-devices-3 {fingers above wmax are split: finger width and m in the device list} -body {
    set d [matchgrid::strongarm_devices {wt 12 nt 2 wi 7 wn 7 wp 3 wmax 6 hmax 50}]
    lmap n {MT MI1 MN1 MP1} { set e [lsearch -inline -index 0 $d $n]; list $n [lindex $e 6] [lindex $e 8] }
} -result {{MT 6 4} {MI1 3.5 4} {MN1 3.5 4} {MP1 1.5 4}}
test strongarm-devices-4 {the schematic subcircuit: ports in order, one X line per device kind} -body {
    set s [matchgrid::strongarm_spice {} strongarm]
    list [regexp -line {^\.subckt strongarm CKH PP PN ON OP VDDH VSS$} $s] [llength [regexp -all -inline -line {^X\S+ } $s]] \
        [regexp -line {^XMT T CKH VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=1 m=4$} $s]
} -result {1 19 1}
test strongarm-plan-1 {cell sizes: both sets at most 23.5 um tall and 20 um wide} -body {
    lmap s {default small} {
        set pl [matchgrid::strongarm_plan [dict get $sets $s]]
        list $s [dict get $pl width] [dict get $pl height] [expr {[dict get $pl height] <= 23.5 && [dict get $pl width] <= 20}]
    }
} -result {{default 6.79 21.22 1} {small 6.79 12.02 1}}

# ---------------------------------------------------------------- route report (pure Tcl)
test strongarm-route-1 {the symmetry report fails on one extra Metal2 piece of ON and names it} -body {
    # rectangles as strongarm_draw logs them: {net layer x1 y1 x2 y2}, coordinates %.3f, axis x = 0
    set log {{ON metal2 -1.000 0.000 -0.500 0.200} {OP metal2 0.500 0.000 1.000 0.200}
             {ON via1 -0.900 0.000 -0.700 0.200} {OP via1 0.700 0.000 0.900 0.200}}
    set a [matchgrid::strongarm_route_report $log]
    lappend log {ON metal2 -2.000 0.000 -1.500 0.200}
    set r [matchgrid::strongarm_route_report $log]
    list [dict get $a symmetric] [dict get $a mirror] [dict get $r symmetric] [dict get $r diff] [llength [dict get $r mirror]]
} -result {1 {} 0 {{ON/OP area,metal2 0.2/0.1}} 1}
test strongarm-route-2 {equal figures at different heights fail on the mirror test; a tagged crossover piece is reported apart} -body {
    set log {{ON metal2 -1.000 0.000 -0.500 0.200} {OP metal2 0.500 0.500 1.000 0.700}}
    set r [matchgrid::strongarm_route_report $log]
    set x [matchgrid::strongarm_route_report {{ON metal2 -1.000 0.000 -0.500 0.200} {OP metal2 0.500 0.000 1.000 0.200}
        {ON metal3 -0.200 0.000 0.200 0.300 xo}}]
    list [dict get $r symmetric] [dict get $r diff] [llength [dict get $r mirror]] [dict get $x symmetric] [dict get $x crossover]
} -result {0 {} 2 1 {ON {area,metal3 0.1200}}}

# ---------------------------------------------------------------- both sets through sign-off
# build, Magic extraction, schematic (CDL from strongarm_devices), kit KLayout DRC (--mp=2),
# KLayout LVS, netgen LVS (property errors fail), Magic C extraction, Magic DRC (last)
foreach s {default small} {
    test strongarm-$s-signoff "$s: every step passes (DRC both decks, LVS both tools, pair balance)" -body {
        set ::res($s) [sa::signoff test/$s [dict get $sets $s]]
        ok_steps $::res($s)
    } -result ok
    test strongarm-$s-drc "$s: zero violations in Magic DRC and the kit's KLayout deck" -body {
        list [dict get $::res($s) magic_drc count] [dict get $::res($s) klayout_drc count]
    } -result {0 0}
    test strongarm-$s-lvs "$s: KLayout and netgen match with the schematic's device counts" -body {
        set k [dict get $::res($s) klayout_lvs]; set n [dict get $::res($s) netgen_lvs]
        list [dict get $k verdict] [dict get $k layout] [expr {[dict get $k layout] eq [dict get $k schematic]}] \
            [lsort -stride 2 [flow::lower_keys [dict get $n layout]]] \
            [expr {[lsort -stride 2 [flow::lower_keys [dict get $n layout]]] eq [m_counts [dict get $sets $s]]}]
    } -result [dict get {
        default {MATCH {sg13_lv_nmos 8 sg13_lv_pmos 9} 1 {sg13_lv_nmos 16 sg13_lv_pmos 18} 1}
        small   {MATCH {sg13_lv_nmos 8 sg13_lv_pmos 9} 1 {sg13_lv_nmos 14 sg13_lv_pmos 18} 1}} $s]
    test strongarm-$s-balance "$s: extracted ON/OP and X/Y totals within 0.3 fF (CKH coupling to ON/OP within 0.05 fF), layout report symmetric" -body {
        set c [dict get $::res($s) caps caps]
        puts "  $s: [dict get $::res($s) caps reason]; CKH-ON [dict get $c CKH-ON] CKH-OP [dict get $c CKH-OP] fF"
        set rt [flow::slurp [sa::dir test/$s]/strongarm.route.txt]
        regexp -line {^route crossover (.*)$} $rt -> xo
        list [expr {abs([dict get $c ON] - [dict get $c OP]) <= 0.3}] [expr {abs([dict get $c X] - [dict get $c Y]) <= 0.3}] \
            [expr {abs([dict get $c CKH-ON] - [dict get $c CKH-OP]) <= 0.05}] \
            [expr {[dict get $c ON] > 0 && [dict get $c X] > 0}] [regexp -line {^route symmetric 1$} $rt] \
            [regexp -line {^route diff $} $rt] [regexp -line {^route mirror $} $rt] [lsort [dict keys $xo]]
    } -result {1 1 1 1 1 1 1 {ON OP}}
    test strongarm-$s-layers "$s: GDS has nothing on Metal5/TopMetal; Metal4 only the five pin pads" -body {
        set py [file join $B layers.py]
        flow::spit $py "import sys, klayout.db as db\nly = db.Layout(); ly.read(sys.argv\[1\])\nt = ly.top_cell()\nfor li in ly.layer_indexes():\n    i = ly.get_info(li); r = db.Region(t.begin_shapes_rec(li))\n    if not r.is_empty(): print(f'{i.layer}/{i.datatype} {r.merged().count()}')\n"
        set out [exec $::env(PYTHON_EXE) $py [sa::dir test/$s]/strongarm.gds]
        set ly [dict create {*}[string map {\n " "} $out]]
        list [lmap k {66/0 67/0 125/0 126/0 133/0 134/0} {dict exists $ly $k}] [dict get $ly 50/0]
    } -result {{0 0 0 0 0 0} 5}
}

# ---------------------------------------------------------------- dummies and the negative control
test strongarm-dummies-1 {dummies are devices to both LVS tools: a schematic without them fails both} -body {
    set d [sa::dir test/default]
    set sp [join [lsearch -all -inline -not -regexp [split [flow::slurp $d/strongarm_sch.spice] \n] {^XMD}] \n]
    flow::spit $B/nodum.spice $sp
    flow::spice_to_cdl $B/nodum.spice $B/nodum.cdl
    set k [flow::klayout_lvs $d/strongarm.gds $B/nodum.cdl strongarm $B/klvs_nodum [flow::layout_ports $d/strongarm.gds strongarm]]
    set n [flow::netgen_lvs $d/strongarm_lvs.spice $B/nodum.spice strongarm $B/netgen_nodum.out]
    list [dict get $k pass] [dict get $n pass] [dict get $k layout]
} -result {0 0 {sg13_lv_nmos 8 sg13_lv_pmos 9}}
test strongarm-neg-mr1 {reset PMOS MR1 removed from the layout: KLayout LVS and netgen both FAIL on the PMOS count} -body {
    set d [sa::build test/no_mr1 {} {MG_FAULT no_mr1}]
    flow::magic_extract $d strongarm lvs
    sa::schematic test/no_mr1 {}
    set k [flow::klayout_lvs $d/strongarm.gds $d/strongarm_sch.cdl strongarm $d/klayout_lvs [flow::layout_ports $d/strongarm.gds strongarm]]
    set n [flow::netgen_lvs $d/strongarm_lvs.spice $d/strongarm_sch.spice strongarm $d/netgen_lvs.out]
    puts "  no MR1: KLayout [dict get $k reason]\n  no MR1: netgen [dict get $n reason]"
    list [dict get $k pass] [dict get $n pass] [dict get $k layout] \
        [regexp {sg13_lv_pmos layout 17 schematic 18} [dict get $n reason]]
} -result {0 0 {sg13_lv_nmos 8 sg13_lv_pmos 8} 1}

cleanupTests

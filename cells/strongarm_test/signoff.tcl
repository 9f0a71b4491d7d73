# Sign-off of the compact StrongARM latch (lib/matchgrid/strongarm.tcl) for one parameter set:
#   tclsh cells/strongarm_test/signoff.tcl <name> ?params? ?steps?
# Output: build/strongarm/<name>/ (cell "strongarm").  Steps, in this order (extraction and GDS
# before Magic DRC, see the toolchain notes): build extract schematic klayout_drc klayout_lvs
# netgen_lvs caps magic_drc.  Prints one line per step and "SA_SIGNOFF <name>: PASS|FAIL".
# Also a library for tests/strongarm.test (namespace sa).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] flow flow.tcl]
namespace eval sa {
    variable cell strongarm
    variable script [file join [flow::root] cells strongarm_test mag strongarm_test.tcl]
    variable small {wt 2.0 nt 2 wi 1.5 wn 0.8 wp 0.8 wr 0.6 wx 0.6 lx 0.13}
}
if {[llength [info commands ::matchgrid::strongarm_devices]] == 0} {
    foreach f {tap strongarm} { source [file join [flow::root] lib matchgrid $f.tcl] }
}

proc sa::dir {name} { return [flow::build strongarm $name] }

# layout (.mag, .gds, .route.txt); env: extra env pairs (MG_FAULT)
proc sa::build {name params {env {}}} {
    variable cell; variable script
    set d [dir $name]
    flow::magic_build $script $d $cell [list MG_CELL $cell MG_PARAMS $params {*}$env]
    return $d
}
# schematic: ngspice subcircuit from strongarm_devices, and its CDL
proc sa::schematic {name params} {
    variable cell
    set d [dir $name]
    flow::spit $d/${cell}_sch.spice [matchgrid::strongarm_spice $params $cell]
    flow::spice_to_cdl $d/${cell}_sch.spice $d/${cell}_sch.cdl
    return $d/${cell}_sch.spice
}
# net capacitances from a Magic C extraction: total C on a net (every capacitor touching it, to
# ground and to other nets) and the coupling between two nets (fF)
proc sa::caps {spice} {
    set tot {}; set cc {}
    foreach line [flow::spice_lines $spice] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+([-0-9.eE+]+)(f|p|a)?\s*$} $line -> a b v u]} continue
        set v [expr {$v * ($u eq "p" ? 1000.0 : ($u eq "a" ? 0.001 : ($u eq "" ? 1e15 : 1.0)))}]
        foreach n [list $a $b] { dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $v}] }
        set k [join [lsort [list $a $b]] -]
        dict set cc $k [expr {([dict exists $cc $k] ? [dict get $cc $k] : 0.0) + $v}]
    }
    set out {}
    foreach n {ON OP X Y PP PN CKH T} {
        dict set out $n [format %.3f [expr {[dict exists $tot $n] ? [dict get $tot $n] : 0.0}]]
    }
    foreach {a b} {ON OP X Y PP PN CKH ON CKH OP CKH X CKH Y X ON Y OP} {
        set k [join [lsort [list $a $b]] -]
        dict set out $a-$b [format %.3f [expr {[dict exists $cc $k] ? [dict get $cc $k] : 0.0}]]
    }
    return $out
}

# all steps; returns dict step -> {pass reason ...}
proc sa::signoff {name params {steps {}}} {
    variable cell
    set all {build extract schematic klayout_drc klayout_lvs netgen_lvs caps magic_drc}
    if {![llength $steps]} { set steps $all }
    set d [dir $name]
    set res {}
    foreach step $all {
        if {$step ni $steps} continue
        set t0 [clock milliseconds]
        if {[catch {step_$step $name $params $d} r]} { set r [dict create pass 0 reason $r] }
        dict set r seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
        dict set res $step $r
        puts "sa $name: $step [expr {[dict get $r pass] ? "PASS" : "FAIL"}] ([dict get $r seconds] s) [dict get $r reason]"
        flush stdout
        if {$step eq "build" && ![dict get $r pass]} break
    }
    return $res
}
proc sa::step_build {name params d} {
    build $name $params
    set rt [flow::slurp $d/strongarm.route.txt]
    regexp -line {^route symmetric (\d)} $rt -> sym
    regexp -line {^bbox (.*)$} $rt -> bb
    lassign $bb x1 y1 x2 y2
    return [dict create pass $sym bbox $bb reason "[format {%.2f x %.2f um} [expr {$x2 - $x1}] [expr {$y2 - $y1}]], route symmetric $sym"]
}
proc sa::step_extract {name params d} {
    variable cell
    set sp [flow::magic_extract $d $cell lvs]
    return [dict create pass 1 reason [flow::devsum [flow::count_devices $sp $cell]]]
}
proc sa::step_schematic {name params d} {
    variable cell
    set sp [schematic $name $params]
    return [dict create pass 1 reason [flow::devsum [flow::count_devices $sp $cell]]]
}
proc sa::step_klayout_drc {name params d} {
    variable cell
    # the kit runner starts one worker per CPU unless told: at most 2 (CI runs on 2 cores)
    return [flow::klayout_drc $d/$cell.gds $cell $d/klayout_drc --mp=2]
}
proc sa::step_klayout_lvs {name params d} {
    variable cell
    return [flow::klayout_lvs $d/$cell.gds $d/${cell}_sch.cdl $cell $d/klayout_lvs [flow::layout_ports $d/$cell.gds $cell]]
}
proc sa::step_netgen_lvs {name params d} {
    variable cell
    return [flow::netgen_lvs $d/${cell}_lvs.spice $d/${cell}_sch.spice $cell $d/netgen_lvs.out]
}
proc sa::step_caps {name params d} {
    variable cell
    set sp [flow::magic_extract $d $cell c]
    set c [caps $sp]
    set dON [expr {abs([dict get $c ON] - [dict get $c OP])}]
    set dX [expr {abs([dict get $c X] - [dict get $c Y])}]
    set dP [expr {abs([dict get $c PP] - [dict get $c PN])}]
    flow::spit $d/caps.txt [join [lmap {k v} $c {list $k $v}] \n]\n
    return [dict create pass [expr {$dON <= 0.3 && $dX <= 0.3}] caps $c \
                reason "ON/OP [dict get $c ON]/[dict get $c OP] X/Y [dict get $c X]/[dict get $c Y] PP/PN [dict get $c PP]/[dict get $c PN] CKH [dict get $c CKH] T [dict get $c T] fF; ON-OP [dict get $c ON-OP] X-Y [dict get $c X-Y] fF"]
}
proc sa::step_magic_drc {name params d} {
    variable cell
    return [flow::magic_drc $d $cell]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set name [lindex $argv 0]
    if {$name eq ""} { puts stderr "usage: tclsh cells/strongarm_test/signoff.tcl <name> ?params? ?steps?"; exit 2 }
    set params [lindex $argv 1]
    if {$params eq "small"} { set params $sa::small }
    set res [sa::signoff $name $params [lindex $argv 2]]
    set ok [expr {[dict size $res] > 0}]
    dict for {k v} $res { if {![dict get $v pass]} { set ok 0 } }
    puts "SA_SIGNOFF $name: [expr {$ok ? "PASS" : "FAIL"}]"
    exit [expr {!$ok}]
}

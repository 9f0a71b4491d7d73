package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# The cross-coupled npn13G2 quad (issue 4 items 2, 5, 6): parameters, layouts of both variants
# through the sign-off flow, the matched-group checker, the routing symmetry, how the dummies
# appear in both LVS tools, the offset bench, and the negative controls (each planted fault must
# make its check FAIL for the reason asserted).  Outputs under build/tests/quad/.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow signoff.tcl]
source [file join $root spec corners.tcl]
foreach f {place quad checker} { source [file join $root lib matchgrid $f.tcl] }
set cell  [file join $root cells quad]
set work  [file join $root build tests quad]
set bench [file join $cell bench run_bench.tcl]
set checker [file join $root lib matchgrid checker.tcl]
file delete -force $work
file mkdir $work

proc run {args} {   ;# -> {rc output}
    set rc [catch {exec {*}$args 2>@1} o opts]
    if {$rc} { set ec [dict get $opts -errorcode]; set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}] }
    return [list $rc $o]
}
proc err {params} {   ;# first words of quad_check's error, or ok
    if {[catch {matchgrid::quad_check $params} m]} { regexp {^(\S+):} $m -> m; return $m }
    return ok
}
proc build {name env} {   ;# build one layout with the cell's script into work/name
    set d [file join $::work $name]
    flow::magic_build [file join $::cell mag quad.tcl] $d quad_e2 [concat {MG_CELL quad_e2} $env]
    return $d
}
proc check_mag {mag} { run tclsh $::checker $mag }

# ---------------------------------------------------------------- parameters
test quad-param-1 {invalid parameters give a clear matchgrid::quad error} -body {
    lmap p {{foo 1} {emitters 3} {emitters 0} {emitters -2} {emitters x} {emitters 18} {pitch_x 5.0}
            {pitch_y abc} {pitch_x 5.801} {pitch_x 6.0} {route metal2} {pin_ca CB} {pin_e 1x} {ring_width 0.2}
            {fault_le {0 0 0.7}} {fault_le {1 1 0.95}} {unsafe_pitch 2} {emitters}
            {track_pitch 0.5} {track_pitch 1.3} {track_pitch 0.921} {track_pitch x}} { err $p }
} -result [lrepeat 22 matchgrid::quad]
test quad-param-2 {the messages name the problem} -body {
    list [catch {matchgrid::quad_check {emitters 3}} m] $m [catch {matchgrid::quad_check {pitch_x 5.0}} m2] $m2
} -result {1 {matchgrid::quad: emitters must be even (a 2-row common centroid needs an even count per side), got 3} 1 {matchgrid::quad: pitch_x=5.0 is below the minimum 5.8 (allowed 5.8..5.95 um: the DRC-clean window: device spacing rules below, separate rings above)}}
test quad-param-3 {a bad parameter writes no cell (layout script)} -body {
    set d [file join $work bad]
    list [catch {flow::magic_build [file join $cell mag quad.tcl] $d quad_e2 {MG_CELL quad_e2 MG_EMITTERS 3}} m] \
        [regexp {MG_BUILD_ERROR matchgrid::quad: emitters must be even} [flow::slurp $d/magic_build.log]] \
        [file exists $d/quad_e2.mag] [file exists $d/quad_e2.gds]
} -result {1 1 0 0}
test quad-pattern-1 {patterns: AB/BA and ABBA/BAAB inside a full dummy ring, common centroid} -body {
    list [matchgrid::quad_pattern 2] [matchgrid::quad_pattern 4] [matchgrid::pattern_is_cc [matchgrid::quad_pattern 6]]
} -result {{DDDD DABD DBAD DDDD} {DDDDDD DABBAD DBAABD DDDDDD} 1}

# ---------------------------------------------------------------- both variants signed off
set so {}
foreach v {quad_e2 quad_e4} {
    dict set so $v [signoff::run $cell [file join $work $v] {} $v]
}
proc sok {v step} { expr {[dict get $::so $v $step pass]} }
test quad-signoff-1 {quad_e2: Magic DRC, KLayout DRC, KLayout LVS, netgen LVS, extraction all pass} -body {
    lmap s {build extract netlist klayout_drc klayout_lvs netgen_lvs parasitics magic_drc} { sok quad_e2 $s }
} -result {1 1 1 1 1 1 1 1}
test quad-signoff-2 {quad_e4: all sign-off steps pass} -body {
    lmap s {build extract netlist klayout_drc klayout_lvs netgen_lvs parasitics magic_drc} { sok quad_e4 $s }
} -result {1 1 1 1 1 1 1 1}
test quad-signoff-3 {device counts: 4+12 and 8+16 npn13G2 (each an Nx=1 unit), in layout and schematic} -body {
    list [flow::count_devices $work/quad_e2/quad_e2_lvs.spice quad_e2] [flow::count_devices $work/quad_e2/quad_e2_sch.spice quad_e2] \
         [flow::count_devices $work/quad_e4/quad_e4_lvs.spice quad_e4]
} -result {{npn13G2 16} {npn13G2 16} {npn13G2 24}}
test quad-signoff-4 {extraction: active units on CA/BA and CB/BB, dummies C=B=E=E, substrate VSS, port order} -body {
    set t [flow::slurp $work/quad_e2/quad_e2_lvs.spice]
    list [regexp -line {^\.subckt quad_e2 CA CB BA BB E VSS$} $t] [regexp -all -line {^X\S+ CA BA E VSS npn13G2} $t] \
         [regexp -all -line {^X\S+ CB BB E VSS npn13G2} $t] [regexp -all -line {^X\S+ E E E VSS npn13G2} $t]
} -result {1 2 2 12}
test quad-checker-1 {the matched-group checker accepts both layouts (ring closed, dummies, centroid)} -body {
    lmap v {quad_e2 quad_e4} { lindex [check_mag $work/$v/$v.mag] 0 }
} -result {0 0}
test quad-route-1 {routing of A and B: same metal areas per layer, same vias, same crossings} -body {
    lmap v {quad_e2 quad_e4} { regexp -line {^symmetric 1$} [flow::slurp $work/$v/$v.route.txt] }
} -result {1 1}

test quad-route-2 {the symmetry report can fail: one extra Metal3 piece on CA is reported} -body {
    set p [matchgrid::quad_check {}]
    set log {{CA metal3 0 0 1 0.3} {CB metal3 0 1 1 1.3} {CA via2 0 0 0.2 0.2} {CB via2 0 1 0.2 1.2}}
    set a [dict get [matchgrid::quad_route_report $log $p] symmetric]
    lappend log {CA metal3 2 0 2.5 0.3}
    set r [matchgrid::quad_route_report $log $p]
    list $a [dict get $r symmetric] [llength [dict get $r diff]]
} -result {1 0 1}

# ---------------------------------------------------------------- dummies in the LVS netlists
# Dummies are drawn with C = B = E on the emitter rail and the substrate on VSS, and are in the
# schematic the same way: both tools then match (quad-signoff-1).  The alternatives fail:
proc cdl_variant {name text} { set f [file join $::work $name]; flow::spit $f $text; return $f }
set lay2 $work/quad_e2
set sch2 [flow::slurp $lay2/quad_e2_sch.spice]
test quad-dummy-1 {schematic without the dummies: KLayout LVS and netgen both FAIL} -body {
    set s [join [lsearch -all -inline -not -regexp [split $sch2 \n] {^XQD}] \n]
    set sp [cdl_variant nodum.spice $s]
    flow::spice_to_cdl $sp $work/nodum.cdl
    list [dict get [flow::klayout_lvs $lay2/quad_e2.gds $work/nodum.cdl quad_e2 $work/klvs_nodum [flow::layout_ports $lay2/quad_e2.gds quad_e2]] pass] \
         [dict get [flow::netgen_lvs $lay2/quad_e2_lvs.spice $sp quad_e2 $work/netgen_nodum.out] pass]
} -result {0 0}
test quad-dummy-2 {dummies fully shorted to VSS in the schematic: KLayout FAIL (layout has them on E)} -body {
    set sp [cdl_variant vssdum.spice [regsub -all -line {^(XQD\S+) E E E VSS} $sch2 {\1 VSS VSS VSS VSS}]]
    flow::spice_to_cdl $sp $work/vssdum.cdl
    dict get [flow::klayout_lvs $lay2/quad_e2.gds $work/vssdum.cdl quad_e2 $work/klvs_vssdum [flow::layout_ports $lay2/quad_e2.gds quad_e2]] pass
} -result 0
test quad-dummy-3 {the kit tech's own spelling npn13g2 in the schematic (extraction writes the kit's npn13G2): netgen FAILS on the device class} -body {
    set sp [cdl_variant lower.spice [string map {npn13G2 npn13g2} $sch2]]
    dict get [flow::netgen_lvs $lay2/quad_e2_lvs.spice $sp quad_e2 $work/netgen_lower.out] pass
} -result 0
test quad-lvs-size {one unit's emitter 2 % long in the schematic (QA1 le 0.918u; the kit's netgen setup allows 1 %) and the same 2 % short: netgen and KLayout both FAIL, netgen on a property error; 0.5 % long passes netgen} -body {
    set r {}
    foreach le {0.918u 0.882u 0.9045u} {
        set sp [cdl_variant le_$le.spice [regsub -line {^(XQA1 .* le=)0\.9u} $sch2 "\\1$le"]]
        flow::spice_to_cdl $sp $work/le_$le.cdl
        set n [flow::netgen_lvs $lay2/quad_e2_lvs.spice $sp quad_e2 $work/netgen_le_$le.out]
        lappend r [dict get $n pass] [string match *property* [dict get $n reason]]
        if {$le ne "0.9045u"} {
            lappend r [dict get [flow::klayout_lvs $lay2/quad_e2.gds $work/le_$le.cdl quad_e2 $work/klvs_le_$le [flow::layout_ports $lay2/quad_e2.gds quad_e2]] pass]
        }
        puts "  QA1 le $le: netgen [dict get $n reason]"
    }
    set r
} -result {0 1 0 0 1 0 1 0}
test quad-lvs-neg-1 {a swapped collector pair (CA/CB on one A unit) fails KLayout LVS and netgen} -body {
    set s [regsub -line {^(XQA1) CA BA} $sch2 {\1 CB BA}]
    set sp [cdl_variant swap.spice $s]
    flow::spice_to_cdl $sp $work/swap.cdl
    list [dict get [flow::klayout_lvs $lay2/quad_e2.gds $work/swap.cdl quad_e2 $work/klvs_swap [flow::layout_ports $lay2/quad_e2.gds quad_e2]] pass] \
         [dict get [flow::netgen_lvs $lay2/quad_e2_lvs.spice $sp quad_e2 $work/netgen_swap.out] pass]
} -result {0 0}

# ---------------------------------------------------------------- route on metal4
test quad-m4-1 {route metal4 (jumpers on metal5): DRC clean in both decks, checker and symmetry pass} -body {
    set d [build m4 {MG_EMITTERS 2 MG_PARAMS {route metal4}}]
    flow::magic_extract $d quad_e2 lvs
    list [dict get [flow::klayout_drc $d/quad_e2.gds quad_e2 $d/kdrc] pass] [dict get [flow::magic_drc $d quad_e2] pass] \
         [lindex [check_mag $d/quad_e2.mag] 0] [regexp -line {^symmetric 1$} [flow::slurp $d/quad_e2.route.txt]] \
         [string match {*area,metal5 *} [flow::slurp $d/quad_e2.route.txt]]
} -result {1 1 0 1 1}

# ---------------------------------------------------------------- wider track pitch (comparator preamp)
proc ccap {spice a b} {   ;# total extracted capacitance (fF) between nets a and b
    set c 0.0
    foreach l [split [flow::slurp $spice] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $l -> n1 n2 v] && [lsort [list $n1 $n2]] eq [lsort [list $a $b]]} {
            set c [expr {$c + $v}]
        }
    }
    return $c
}
test quad-tp-1 {track_pitch 0.92 (quad_e4): DRC clean in both decks, checker and symmetry pass, collector coupling below half the default's} -body {
    set d [file join $work tp]
    flow::magic_build [file join $cell mag quad.tcl] $d quad_e4 {MG_CELL quad_e4 MG_EMITTERS 4 MG_PARAMS {track_pitch 0.92}}
    set c [flow::magic_extract $d quad_e4 c]
    set c0 $work/quad_e4/quad_e4_c.spice   ;# from the sign-off above (parasitics step)
    set cc [ccap $c CA CB]; set cc0 [ccap $c0 CA CB]
    puts "quad_e4 CA-CB: [format %.2f $cc0] fF at track_pitch 0.55, [format %.2f $cc] fF at 0.92"
    list [dict get [flow::klayout_drc $d/quad_e4.gds quad_e4 $d/kdrc] pass] [dict get [flow::magic_drc $d quad_e4] pass] \
         [lindex [check_mag $d/quad_e4.mag] 0] [regexp -line {^symmetric 1$} [flow::slurp $d/quad_e4.route.txt]] \
         [expr {$cc0 > 5.0}] [expr {$cc < 0.5 * $cc0}]
} -result {1 1 0 1 1 1}

# second method for the CA-CB coupling that quad.md reports (7.2 -> 2.7 fF): an ngspice AC run of
# the same C-extracted netlists with the kit's npn models, 1 V at 1 MHz on CA, every other port at
# AC ground, C = |i(CB)| / (2 pi f) (the devices' junctions reach CB only through grounded
# nodes). Tolerance 0.5 % + 0.01 fF; the value doubled, halved and the other pitch's value are
# rejected.
proc ac_ccap {spice cell dir} {
    file mkdir $dir
    set f [file join $dir ccap.cir]
    flow::spit $f "* CA-CB by AC\n.lib cornerHBT.lib hbt_typ\n.include $spice\nVCA ca 0 dc 0 ac 1\nVCB cb 0 0\nVBA ba 0 0\nVBB bb 0 0\nVE e 0 0\nX1 ca cb ba bb e 0 $cell\n.control\nset numdgt=10\nac lin 1 1e6 1e6\nlet ccb = mag(i(vcb)) / (2 * 3.14159265358979 * 1e6) * 1e15\nprint ccb\nquit\n.endc\n.end\n"
    set log [flow::ngspice $f $dir]
    if {![regexp -line {^ccb = (\S+)$} $log -> c]} { error "no ccb in $dir" }
    return $c
}
test quad-tp-2 {the CA-CB coupling of quad_e4 at track_pitch 0.55 and 0.92 by an AC run equals the sum of the extracted capacitors; planted faults rejected} -body {
    set out {}
    set pairs [list $work/quad_e4/quad_e4_c.spice $work/tp/quad_e4_c.spice]
    set sums [lmap f $pairs {ccap $f CA CB}]
    set acs {}
    foreach f $pairs tag {tp055 tp092} { lappend acs [ac_ccap $f quad_e4 [file join $work ccap_$tag]] }
    puts "  CA-CB: sum of C elements [join [lmap x $sums {format %.3f $x}] { / }] fF, AC [join [lmap x $acs {format %.3f $x}] { / }] fF (pitch 0.55 / 0.92)"
    proc agc {a b} { expr {abs($a - $b) <= 0.01 + 0.005 * abs($b)} }
    foreach s $sums a $acs o [lreverse $acs] { lappend out [agc $s $a] [agc [expr {2 * $s}] $a] [agc [expr {0.5 * $s}] $a] [agc $s $o] }
    set out
} -result {1 0 0 0 1 0 0 0}

# ---------------------------------------------------------------- offset bench
test quad-bench-1 {offset bench on the schematic (ci corners + 30 seeded MC runs) passes its limits} -body {
    lassign [run tclsh $bench -dut $work/quad_e2/quad_e2_sch.spice -cell quad_e2 -out $work/bench_sch -tag sch \
                 -runs 30 -seed 1 -limits [file join $cell bench quad_e2.limits]] rc out
    puts [join [lsearch -all -inline -regexp [split $out \n] {MC|systematic .*tt}] \n]
    list $rc [regexp {Monte Carlo seed 1, 30 runs} $out] [regexp {checker: (\d+) checked, \1 passed, 0 failed} $out]
} -result {0 1 1}
test quad-bench-2 {offset bench on the RC-extracted layout passes the same limits} -body {
    lassign [run tclsh $bench -dut $work/quad_e2/quad_e2_rc.spice -cell quad_e2 -out $work/bench_rc -tag rcx \
                 -runs 30 -seed 1 -limits [file join $cell bench quad_e2.limits]] rc out
    puts [join [lsearch -all -inline -regexp [split $out \n] {MC|systematic .*tt}] \n]
    list $rc [regexp {checker: (\d+) checked, \1 passed, 0 failed} $out]
} -result {0 1}
test quad-rcx-emitters {RC extraction: every active npn13G2 emitter hangs on its own sub-node of E (wiring R reaches it)} -body {
    # The base and collector terminals stay on the main CA/CB/BA/BB nodes: a known limitation of
    # Magic 8.3.629 extresist (see edit 6 in flow/magic_tech_patch.tcl).
    set n {}
    foreach v {quad_e2 quad_e4} {
        set t [flow::slurp $work/$v/${v}_rc.spice]
        set act [regexp -all -inline -line {^X\S+ C[AB] B[AB] \S+ VSS npn13G2 .*$} $t]
        set sub [lsearch -all -inline -regexp $act {^X\S+ \S+ \S+ E\.t\d+ }]
        set own [lsort -unique [lmap l $sub {lindex $l 3}]]
        lappend n [llength $act] [llength $sub] [llength $own]
    }
    set n
} -result {4 4 4 8 8 8}

# ---------------------------------------------------------------- second methods (issue 28)
# The bench's figures come from ngspice (.control: op lets, meas on the DC sweep, deriv). The
# second path is this file's Tcl on the waves the same runs write (sweep_<corner>.txt,
# mc_waves.txt), sharing no reduction code: the offset is the VD where v(op) - v(on) changes sign
# (linear interpolation between the two sweep points; exactly one crossing, else an error), the
# gain the chord slope over those two points, vout_cm / vtail / vce / icc the sweep's VD = 0 point
# (a DC sweep point against the bench's op). Two hand checks beside them: KCL through the loads,
# vout_cm = VCC - RL icc / 2 (RL 2 k, VCC the corner's VDDH), and the gain within 0.85 .. 1.0 of
# gm RL = (icc / 2) / (kT/q) x RL (emitter and base resistance only lower it: 0.91 .. 0.94 here).
# The Monte Carlo sigma is set against the kit's law: qarea = agauss(1, a, 1) per npn13G2 instance
# (sg13g2_hbt_mod_mismatch.lib), I_S proportional to it, so sigma(Vos) = kT/q a sqrt(1/n_A + 1/n_B)
# with n the active units per side in the DUT netlist (quad_e2: 2.59 mV; 500-run sigmas 2.71 /
# 2.80 mV: ratio 1.05 / 1.08); band 0.7 .. 1.43 for the 30-run sample sigma (see tests/mirror.test).
# Tolerances: offset 1e-8 V + 1e-4 (the figures: 0.07 .. 0.6 uV systematic, mV in the Monte Carlo;
# the waves have 9 digits: 4e-10 V; doubled or sign-flipped, the smallest moves by 7e-8 V);
# gain 0.5 % (deriv against the chord: < 0.1 % measured); vout_cm, vtail, vce, icc 1e-5 + 1e-6 abs
# (op and DC point of one circuit; a factor 2 or a sign is >= 50 %); mean/sigma 1e-4.
set kB_q 8.617333262e-5
# numbers of a wrdata file: list of rows; a row that is not ncol numbers is an error naming it
proc wave_rows {file ncol} {
    set rows {}; set n 0
    foreach line [split [flow::slurp $file] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != $ncol || [llength [lsearch -all -not -regexp $w {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}]]} { error "[file tail $file] line $n: '$line'" }
        lappend rows $w
    }
    return $rows
}
# zero crossing of y(x): {x slope}; exactly one sign change (a point at exactly 0 counts once)
proc crossing {xs ys} {
    set found {}
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys $i-1]; set y1 [lindex $ys $i]
        if {($y0 < 0 && $y1 >= 0) || ($y0 > 0 && $y1 <= 0)} {
            set x0 [lindex $xs $i-1]; set x1 [lindex $xs $i]
            lappend found [list [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}] [expr {($y1 - $y0) / ($x1 - $x0)}]]
        }
    }
    if {[llength $found] != 1} { error "[llength $found] zero crossings" }
    return [lindex $found 0]
}
# the figures of one corner from its sweep file: dict offset gain vout_cm vtail vce icc
proc wave_figures {file} {
    set rows [wave_rows $file 8]
    set xs [lmap r $rows {lindex $r 0}]
    set vo [lmap r $rows {expr {[lindex $r 1] - [lindex $r 3]}}]
    lassign [crossing $xs $vo] off g
    set z [lsearch -exact -real [lmap x $xs {expr {abs($x) < 1e-9 ? 0.0 : 1.0}}] 0.0]
    if {$z < 0} { error "$file: no VD = 0 point" }
    lassign [lindex $rows $z] - op - on - tail - ivcc
    return [dict create offset $off gain $g vout_cm [expr {($op + $on) / 2}] vtail $tail vce [expr {($op + $on) / 2 - $tail}] icc [expr {-$ivcc}]]
}
# per-run offsets of mc_waves.txt (blocks of npts rows, each starting at VD = -0.04)
proc wave_mc_offsets {file runs} {
    set rows [wave_rows $file 2]
    if {[llength $rows] % $runs} { error "$file: [llength $rows] rows for $runs runs" }
    set np [expr {[llength $rows] / $runs}]
    set offs {}
    for {set r 0} {$r < $runs} {incr r} {
        set blk [lrange $rows [expr {$r * $np}] [expr {($r + 1) * $np - 1}]]
        if {abs([lindex $blk 0 0] + 0.04) > 1e-9} { error "$file: run [expr {$r + 1}] does not start at VD = -0.04" }
        lappend offs [lindex [crossing [lmap b $blk {lindex $b 0}] [lmap b $blk {lindex $b 1}]] 0]
    }
    return $offs
}
proc quad_results {dir} {
    set r {}
    foreach l [split [flow::slurp [file join $dir results.txt]] \n] { if {[llength $l] == 3} { dict set r "[lindex $l 0] [lindex $l 1]" [lindex $l 2] } }
    return $r
}
proc agree_q {q bench second} {
    switch -- $q {
        offset_sys - offset_mc { return [expr {abs($bench - $second) <= 1e-8 + 1e-4 * abs($second)}] }
        gain { return [expr {abs($bench - $second) <= 5e-3 * abs($second)}] }
        vout_cm - vtail - vce - icc { return [expr {abs($bench - $second) <= 1e-5 * abs($second) + ($q eq "icc" ? 1e-10 : 1e-6)}] }
        sigma { return [expr {$bench / $second >= 0.7 && $bench / $second <= 1.43}] }
        stat { return [expr {abs($bench - $second) <= 1e-4 * abs($second) + 1e-12}] }
    }
    error "agree_q: $q"
}
# the kit's law for the offset sigma of a quad netlist (V)
proc law_offset {dut cell} {
    set mm [flow::slurp [file join [flow::kit] libs.tech ngspice models sg13g2_hbt_mod_mismatch.lib]]
    if {![regexp {\.subckt npn13G2 .*?\.param qarea='agauss\(1,\s*([0-9.eE+-]+),\s*\(mm_ok != 1 \? 0 : 1\)\)'\s*\nQnpn13G2 \S+ \S+ \S+ \S+ \S+ \S+ dtemp=dtemp m=1 area=qarea} $mm -> a]} {
        error "the kit's npn13G2 mismatch is no longer one agauss on the area per instance"
    }
    set na 0; set nb 0
    foreach l [flow::spice_lines $dut] {
        if {[regexp {^X\S+ (CA|CB)(?:\.\S+)? (BA|BB)(?:\.\S+)? \S+ \S+ npn13G2} $l -> c b]} { if {$c eq "CA"} { incr na } else { incr nb } }
    }
    if {!$na || !$nb} { error "no active units in $dut" }
    return [expr {$::kB_q * 300.15 * $a * sqrt(1.0 / $na + 1.0 / $nb)}]
}
set QB [list sch $work/bench_sch $work/quad_e2/quad_e2_sch.spice rcx $work/bench_rc $work/quad_e2/quad_e2_rc.spice]
test quad-second-1 {the corner figures recomputed in Tcl from the same runs' waves (ci corners, schematic and extracted quad_e2): offset, gain, vout_cm, vtail, vce, icc agree; KCL through the loads and the gain against gm RL by hand} -body {
    set out {}
    foreach {tag dir dut} $QB {
        set b [quad_results $dir]
        foreach c [matchgrid::corners::set_of ci] {
            set ct [dict get $c tag]
            set w [wave_figures [file join $dir sweep_$ct.txt]]
            set line "  $tag $ct:"
            foreach {q k} {offset_sys offset gain gain vout_cm vout_cm vtail vtail vce vce icc icc} {
                set bv [dict get $b "$q $tag/$ct"]
                append line [format " %s %.6g/%.6g" $q $bv [dict get $w $k]]
                if {![agree_q $q $bv [dict get $w $k]]} { lappend out "$tag $ct $q bench $bv waves [dict get $w $k]" }
            }
            set vcc [dict get $c vddh]
            set icc [dict get $b "icc $tag/$ct"]
            if {abs([dict get $b "vout_cm $tag/$ct"] - ($vcc - 2000.0 * $icc / 2)) > 1e-4} { lappend out "$tag $ct KCL" }
            set ideal [expr {$icc / 2 / ($::kB_q * ([dict get $c temp] + 273.15)) * 2000.0}]
            set gr [expr {[dict get $b "gain $tag/$ct"] / $ideal}]
            append line [format "; gain / gm RL %.3f" $gr]
            if {$gr < 0.85 || $gr > 1.0} { lappend out "$tag $ct gain / gm RL $gr" }
            puts $line
        }
    }
    set out
} -result {}
test quad-second-2 {the Monte Carlo recomputed from its waves: every run's offset (30 runs) agrees with the meas value, mean and sigma with the bench's; the sigma within 0.7 .. 1.43 of the kit's law} -body {
    set out {}
    foreach {tag dir dut} $QB {
        set b [quad_results $dir]
        set meas [lmap l [split [flow::slurp [file join $dir results.txt]] \n] { if {[lindex $l 0] ne "offset_mc"} continue; lindex $l 2 }]
        set offs [wave_mc_offsets [file join $dir mc_waves.txt] 30]
        set bad 0
        foreach m $meas o $offs { if {![agree_q offset_mc $m $o]} { incr bad } }
        set n [llength $offs]
        set mean [expr {[tcl::mathop::+ {*}$offs] / $n}]
        set ss 0.0; foreach o $offs { set ss [expr {$ss + ($o - $mean) ** 2}] }
        set sd [expr {sqrt($ss / ($n - 1))}]
        set law [law_offset $dut quad_e2]
        set bs [dict get $b "offset_mc_sigma $tag/mc"]
        puts [format "  %s: %d runs, %d disagree; mean %.4f / %.4f mV, sigma %.4f / %.4f mV, law %.3f mV (ratio %.2f)" $tag $n $bad \
                  [expr {[dict get $b "offset_mc_mean $tag/mc"] * 1e3}] [expr {$mean * 1e3}] [expr {$bs * 1e3}] [expr {$sd * 1e3}] [expr {$law * 1e3}] [expr {$bs / $law}]]
        lappend out [llength $meas] $bad [agree_q stat [dict get $b "offset_mc_mean $tag/mc"] $mean] [agree_q stat $bs $sd] [agree_q sigma $bs $law]
    }
    set out
} -result {30 0 1 1 1 30 0 1 1 1}
test quad-second-3 {planted faults: every comparison rejects the bench's figure doubled and sign-flipped (offsets, gain, vout_cm, vtail, vce, icc at each corner; a Monte Carlo run's offset; the Monte Carlo mean), the sigma doubled or with n for n - 1 against the recomputation, and doubled or halved against the law} -body {
    set out {}
    foreach {tag dir dut} $QB {
        set b [quad_results $dir]
        foreach c [matchgrid::corners::set_of ci] {
            set ct [dict get $c tag]
            set w [wave_figures [file join $dir sweep_$ct.txt]]
            foreach {q k} {offset_sys offset gain gain vout_cm vout_cm vtail vtail vce vce icc icc} {
                set bv [dict get $b "$q $tag/$ct"]
                lappend out [agree_q $q [expr {2 * $bv}] [dict get $w $k]] [agree_q $q [expr {-$bv}] [dict get $w $k]]
            }
        }
        set offs [wave_mc_offsets [file join $dir mc_waves.txt] 30]
        set m [lindex [lmap l [split [flow::slurp [file join $dir results.txt]] \n] { if {[lindex $l 0] ne "offset_mc"} continue; lindex $l 2 }] 0]
        lappend out [agree_q offset_mc [expr {2 * $m}] [lindex $offs 0]] [agree_q offset_mc [expr {-$m}] [lindex $offs 0]]
        set n [llength $offs]
        set mean [expr {[tcl::mathop::+ {*}$offs] / $n}]
        set ss 0.0; foreach o $offs { set ss [expr {$ss + ($o - $mean) ** 2}] }
        set sd [expr {sqrt($ss / ($n - 1))}]
        set bm [dict get $b "offset_mc_mean $tag/mc"]; set bsd [dict get $b "offset_mc_sigma $tag/mc"]
        lappend out [agree_q stat [expr {2 * $bm}] $mean] [agree_q stat [expr {-$bm}] $mean] [agree_q stat [expr {2 * $bsd}] $sd] \
                    [agree_q stat [expr {$bsd * sqrt(($n - 1.0) / $n)}] $sd]
        set law [law_offset $dut quad_e2]
        set bs [dict get $b "offset_mc_sigma $tag/mc"]
        lappend out [agree_q sigma [expr {2 * $bs}] $law] [agree_q sigma [expr {0.5 * $bs}] $law]
    }
    lsort -unique $out
} -result 0
test quad-second-4 {the wave reader stops at a line it cannot read, and the crossing finder refuses a sweep with no or two crossings} -body {
    set f [file join $work badwave.txt]
    flow::spit $f " -4.0e-02  1.0e-01 \n -3.95e-02  2.0e-0x \n"
    list [catch {wave_rows $f 2} m1] $m1 [catch {crossing {0 1 2} {1 2 3}} m2] $m2 [catch {crossing {0 1 2 3} {-1 1 -1 -2}} m3] $m3 \
         [crossing {0.0 1.0 2.0} {-1.0 1.0 3.0}] [crossing {0.0 1.0 2.0} {3.0 1.0 -1.0}]
} -result {1 {badwave.txt line 2: ' -3.95e-02  2.0e-0x '} 1 {0 zero crossings} 1 {2 zero crossings} {0.5 2.0} {1.5 -2.0}}

# the yield table of the datasheet (bench/plot_mc.py: share of runs with |offset| <= each limit,
# mean, sigma) against this file's count over the offsets found in the Monte Carlo waves
set PY [file join $root .venv bin python]
proc yield_table {py offsets_files} {   ;# -> list of rows {label runs mean sigma y1 .. y7}
    set args {}
    foreach {label f} $offsets_files { lappend args $label=$f }
    set t [file join $::work yield_[clock clicks].md]
    exec $py [file join $::cell bench plot_mc.py] --png [file rootname $t].png --table $t --title kat {*}$args
    set rows {}
    foreach l [lrange [split [string trim [flow::slurp $t]] \n] 2 end] {
        lappend rows [lmap c [lrange [split $l |] 1 end-1] {string trim [string map {" %" ""} $c]}]
    }
    return $rows
}
proc yield_tcl {label offs} {   ;# the same row by this file's arithmetic (offsets in V)
    set n [llength $offs]
    set m [expr {[tcl::mathop::+ {*}$offs] / $n}]
    set ss 0.0; foreach o $offs { set ss [expr {$ss + ($o - $m) ** 2}] }
    set row [list $label $n [format %.3f [expr {$m * 1e3}]] [format %.3f [expr {sqrt($ss / ($n - 1)) * 1e3}]]]
    foreach lim {0.5 1.0 2.0 3.0 5.0 7.5 10.0} {
        set k 0; foreach o $offs { if {abs($o) * 1e3 <= $lim} { incr k } }
        lappend row [format %.1f [expr {100.0 * $k / $n}]]
    }
    return $row
}
test quad-second-5 {the yield table (plot_mc.py) of both Monte Carlo runs equals this file's count over the offsets of the waves; a table of the offsets doubled does not} -body {
    set py [yield_table $PY [list schematic $work/bench_sch/mc_offsets.txt extracted $work/bench_rc/mc_offsets.txt]]
    set tcl [list [yield_tcl schematic [wave_mc_offsets $work/bench_sch/mc_waves.txt 30]] [yield_tcl extracted [wave_mc_offsets $work/bench_rc/mc_waves.txt 30]]]
    puts "  plot_mc.py: [join $py {; }]\n  Tcl:        [join $tcl {; }]"
    set f2 [file join $work offsets_x2.txt]
    flow::spit $f2 [join [lmap x [lrange [split [string trim [flow::slurp $work/bench_sch/mc_offsets.txt]] \n] 1 end] {expr {2 * $x}}] \n]
    set py2 [yield_table $PY [list schematic $f2]]
    list [expr {$py eq $tcl}] [expr {[lindex $py2 0] eq [lindex $tcl 0]}]
} -result {1 0}

# ---------------------------------------------------------------- negative controls
test quad-neg-spacing {device spacing cut below the rule (pitch_x 4.3 < 5.8, unsafe_pitch): both DRC decks FAIL} -body {
    set d [build tight {MG_EMITTERS 2 MG_PARAMS {unsafe_pitch 1 pitch_x 4.3}}]
    flow::magic_extract $d quad_e2 lvs
    set k [flow::klayout_drc $d/quad_e2.gds quad_e2 $d/kdrc]
    set m [flow::magic_drc $d quad_e2]
    puts "  tight pitch: KLayout [dict get $k reason]; Magic [dict get $m count] errors"
    list [dict get $k pass] [dict get $m pass]
} -result {0 0}

# copy of the signed-off quad_e2 to plant a fault in
proc fresh {name} {
    set d [file join $::work $name]
    file delete -force $d
    file copy [file join $::work quad_e2] $d
    return $d
}
# mark rectangles (um) of a label text prefix in a .mag
proc marks {mag prefix} {
    set m [matchgrid::read_mag $mag]
    set r {}
    foreach l [dict get $m labels] { if {[string match $prefix* [lindex $l 5]]} { lappend r [lrange $l 1 5] } }
    return $r
}
test quad-neg-ring {guard ring deleted: the checker FAILS naming the ring} -body {
    set d [fresh noring]
    lassign [lindex [marks $d/quad_e2.mag mg_ring] 0] x1 y1 x2 y2 text
    set w [lindex [split $text :] 3]
    set cmds ""
    foreach b [list [list $x1 $y1 $x2 [expr {$y1+$w}]] [list $x1 [expr {$y2-$w}] $x2 $y2] \
                   [list $x1 $y1 [expr {$x1+$w}] $y2] [list [expr {$x2-$w}] $y1 $x2 $y2]] {
        append cmds "box values [join [lmap v $b {format %.3fum $v}]]\nerase psd,psc\n"
    }
    flow::magic_edit $d quad_e2 $cmds
    lassign [check_mag $d/quad_e2.mag] rc out
    puts "  $out"
    list $rc [regexp {GROUP quad FAIL .*ring: quad psub tap paint open} $out]
} -result {1 1}
test quad-neg-dummy {a dummy removed (its site erased): the checker FAILS naming the unit} -body {
    set d [fresh nodummy]
    set u [lsearch -inline -index 4 [marks $d/quad_e2.mag mg_unit] mg_unit:quad:D:0:1]
    lassign $u x1 y1 x2 y2
    # the device layers only (the mg_unit mark stays: the checker must see the missing device)
    flow::magic_edit $d quad_e2 "box values [join [lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]]\nerase npn,gec,nemitter,pbc,ndiff,ndc\n"
    lassign [check_mag $d/quad_e2.mag] rc out
    puts "  $out"
    list $rc [regexp {GROUP quad FAIL .*unit D row 0 col 1: no npn device paint} $out]
} -result {1 1}
test quad-neg-emitter {one emitter of side A shrunk (le 0.7): the offset bench on the extracted netlist FAILS its offset limit} -body {
    set d [build small {MG_EMITTERS 2 MG_PARAMS {fault_le {1 1 0.7}}}]
    set sp [flow::magic_extract $d quad_e2 c]
    lassign [run tclsh $bench -dut $sp -cell quad_e2 -out $d/bench -tag c -runs 0 \
                 -limits [file join $cell bench quad_e2.limits]] rc out
    set fails [lsearch -all -inline -regexp [split $out \n] {^FAIL offset_sys}]
    puts "  [join [lsearch -all -inline -regexp [split $out \n] {systematic}] "\n  "]"
    set v [lindex [lindex $fails 0] 3]
    list $rc [llength $fails] [expr {$v > 2e-3}] [regexp -line {CA BA E VSS npn13G2 we=70n le=0.7u\s+Nx=0.777778$} [flow::slurp $sp]]
} -result {1 3 1 1}

test quad-neg-emitter-2 {the shrunk emitter's offset (quad.md: 3.30 / 3.99 / 2.51 mV) at the three ci corners: equal to the Tcl crossing of the same runs' waves, and within 0.9 .. 1.25 of kT/q ln(Nx_B / Nx_A) by hand (the Nx of the extracted units: I_S in proportion; the units' resistances add to it); doubled or sign-flipped rejected} -body {
    set d [file join $work small]
    set b [quad_results $d/bench]
    set na 0.0; set nb 0.0
    foreach l [flow::spice_lines $d/quad_e2_c.spice] {
        if {[regexp {^X\S+ (CA|CB) (?:BA|BB) \S+ \S+ npn13G2 .*\sNx=(\S+)} $l -> c nx]} { if {$c eq "CA"} { set na [expr {$na + $nx}] } else { set nb [expr {$nb + $nx}] } }
    }
    set out {}
    foreach c [matchgrid::corners::set_of ci] {
        set ct [dict get $c tag]
        set bv [dict get $b "offset_sys c/$ct"]
        set w [dict get [wave_figures [file join $d bench sweep_$ct.txt]] offset]
        set hand [expr {$::kB_q * ([dict get $c temp] + 273.15) * log($nb / $na)}]
        puts [format "  %s: offset %.4f mV, waves %.4f mV, hand %.4f mV (Nx %.4f / %.4f): ratio %.3f" $ct [expr {$bv * 1e3}] [expr {$w * 1e3}] [expr {$hand * 1e3}] $na $nb [expr {$bv / $hand}]]
        foreach x [list $bv [expr {2 * $bv}] [expr {-$bv}]] {
            lappend out [agree_q offset_sys $x $w] [expr {$x / $hand >= 0.9 && $x / $hand <= 1.25}]
        }
    }
    set out
} -result [lrepeat 3 1 1 0 0 0 0]

# ---------------------------------------------------------------- row form (dummy_sides lr, ring 0)
# The quad without its dummy rows and guard ring, for arrays that stack quads at 2 x pitch_y.
test quad-param-4 {row-form keys: bad dummy_sides / ring give a clear matchgrid::quad error} -body {
    list {*}[lmap p {{dummy_sides lrt} {dummy_sides tb} {dummy_sides {}} {ring 2} {ring x} {ring {}}} { err $p }] \
        [catch {matchgrid::quad_check {dummy_sides lrt}} m] $m [catch {matchgrid::quad_check {ring 2}} m2] $m2 \
        [dict get [matchgrid::quad_check {}] dummy_sides] [dict get [matchgrid::quad_check {}] ring] \
        [dict get [matchgrid::quad_check {dummy_sides lr ring 0 fault_le {0 1 0.7}}] ring] err [err {dummy_sides lr fault_le {2 1 0.7}}]
} -result [list {*}[lrepeat 6 matchgrid::quad] \
    1 {matchgrid::quad: dummy_sides must be lrtb (full dummy ring) or lr (row form: dummy columns only), got 'lrt'} \
    1 {matchgrid::quad: ring must be 1 (own guard ring) or 0 (no guard ring: the caller draws one around the array), got '2'} \
    lrtb 1 0 err matchgrid::quad]
test quad-pattern-2 {row form patterns: dummy columns only (DABD/DBAD, DABBAD/DBAABD), common centroid} -body {
    list [matchgrid::quad_pattern 2 lr] [matchgrid::quad_pattern 4 lr] [matchgrid::pattern_is_cc [matchgrid::quad_pattern 6 lr]] \
         [catch {matchgrid::quad_pattern 2 lrt}]
} -result {{DABD DBAD} {DABBAD DBAABD} 1 1}

test quad-rows-1 {row-form quad alone (emitters 2): 8 units, ports CA CB BA BB E VSS (VSS on the unit rings' pads), Magic DRC clean} -body {
    set d [file join $work row]
    flow::magic_build [file join $cell mag quad.tcl] $d rq {MG_CELL rq MG_EMITTERS 2 MG_PARAMS {dummy_sides lr ring 0}}
    set sp [flow::magic_extract $d rq lvs]
    set t [flow::slurp $sp]
    list [regexp -line {^\.subckt rq CA CB BA BB E VSS$} $t] [regexp -all -line {^X\S+ CA BA E VSS npn13G2} $t] \
         [regexp -all -line {^X\S+ CB BB E VSS npn13G2} $t] [regexp -all -line {^X\S+ E E E VSS npn13G2} $t] \
         [regexp {pattern DABD/DBAD} [flow::slurp $d/rq.route.txt]] [regexp -line {^symmetric 1$} [flow::slurp $d/rq.route.txt]] \
         [dict get [flow::magic_drc $d rq] count]
} -result {1 2 2 4 1 1 0}

# the stack's schematic, written from the brief (not by the layout script): per slice k, P1 with
# C=PN_k/PP_k, B=INP/REFP_k, E=E1_k and P2 with C=PP_k/PN_k, B=INN/REFN_k, E=E2_k; each row quad's
# 4 dummies C=B=E=its emitter net; the full dummy rows below and above with every terminal on VSS
proc rows_netlist {file top n e} {
    set ports [list INP INN]
    for {set k 0} {$k < $n} {incr k} { lappend ports REFP_$k REFN_$k PN_$k PP_$k E1_$k E2_$k }
    set s ".subckt $top [join $ports] VSS\n"
    set i 0
    for {set k 0} {$k < $n} {incr k} {
        foreach {ca cb ba bb ee} [list PN_$k PP_$k INP REFP_$k E1_$k PP_$k PN_$k INN REFN_$k E2_$k] {
            for {set j 0} {$j < $e} {incr j} {
                append s "XQA[incr i] $ca $ba $ee VSS npn13G2 Nx=1 we=70n le=0.9u\nXQB[incr i] $cb $bb $ee VSS npn13G2 Nx=1 we=70n le=0.9u\n"
            }
            for {set j 0} {$j < 4} {incr j} { append s "XQD[incr i] $ee $ee $ee VSS npn13G2 Nx=1 we=70n le=0.9u\n" }
        }
    }
    for {set j 0} {$j < 2 * ($e + 2)} {incr j} { append s "XQV[incr i] VSS VSS VSS VSS npn13G2 Nx=1 we=70n le=0.9u\n" }
    flow::spit $file "$s.ends\n"
    return $file
}
# units (Nx=1 devices) in KLayout's extracted layout netlist: it combines parallel units into m=
proc klayout_units {rundir top} {
    set n 0
    foreach l [flow::spice_lines [lindex [glob -directory $rundir *_extracted.cir] 0]] {
        if {[regexp -nocase {^Q\S*\s.*npn13G2} $l]} { set m 1; regexp -nocase {\sm=(\d+)} $l -> m; incr n $m }
    }
    return $n
}
proc build_rows {name dy} {
    set d [file join $::work $name]
    flow::magic_build [file join $::cell mag quad_rows.tcl] $d quad_rows [list MG_DY $dy]
    return $d
}
test quad-rows-2 {3 slices of row quads stacked at 2 x pitch_y (+ full dummy rows, one guard ring): DRC clean in Magic and KLayout, KLayout LVS and netgen match with every unit counted} -body {
    set d [build_rows rows3 0]
    set lay [flow::magic_extract $d quad_rows lvs]
    set sp [rows_netlist $d/quad_rows_sch.spice quad_rows 3 2]
    # the kit's KLayout deck drops a device whose terminals are all on one net (the 8 full-row
    # dummies on VSS) from the layout and keeps it in the schematic: its CDL leaves them out,
    # netgen (Magic's extraction) compares all 56
    flow::spit $d/klayout_sch.spice [join [lsearch -all -inline -not -regexp [split [flow::slurp $sp] \n] {^XQV}] \n]
    flow::spice_to_cdl $d/klayout_sch.spice $d/quad_rows_sch.cdl
    set kd [flow::klayout_drc $d/quad_rows.gds quad_rows $d/kdrc]
    set kl [flow::klayout_lvs $d/quad_rows.gds $d/quad_rows_sch.cdl quad_rows $d/klvs [flow::layout_ports $d/quad_rows.gds quad_rows]]
    set ng [flow::netgen_lvs $lay $sp quad_rows $d/netgen.out]
    # a crossed input (INP and INN swapped on slice 1) must not match
    set bad [cdl_variant rows3_swap.spice [regsub -all -line {^(XQA\d+ PN_1) INP } [regsub -all -line {^(XQA\d+ PP_1) INN } [flow::slurp $sp] {\1 INP }] {\1 INN }]]
    set ngbad [flow::netgen_lvs $lay $bad quad_rows $work/netgen_rows3_swap.out]
    set md [flow::magic_drc $d quad_rows]
    lassign [check_mag $d/quad_rows.mag] crc cout
    set step [lindex [regexp -inline {step \S+} [flow::slurp $d/magic_build.log]] 0]
    puts "  3-stack: KLayout DRC [dict get $kd reason]; Magic DRC [dict get $md count]; KLayout LVS [dict get $kl reason], [klayout_units $d/klvs quad_rows] units; netgen [dict get $ng reason]"
    list [dict get $kd pass] [dict get $md count] [dict get $kl pass] [klayout_units $d/klvs quad_rows] \
         [flow::count_devices $d/quad_rows_sch.cdl quad_rows] [dict get $ng pass] [flow::count_devices $lay quad_rows] \
         [dict get $ngbad pass] $crc [regexp -all {GROUP s\dp\d PASS 8 units, ring stack closed} $cout] $step
} -result {1 0 1 48 {npn13G2 48} 1 {npn13G2 56} 0 0 6 {step 12.420}}
test quad-rows-neg {negative control: the same stack at a quad pitch 0.5 um smaller fails the KLayout deck (nSDB.e); 0.25 um smaller fails Magic DRC (Cnt.b)} -body {
    # Magic's deck has no nSDB.e: the 0.5 um overlap is Magic-clean (measured), 0.25 um is not
    set d [build_rows rows3_dy-0.5 -0.5]
    set k [flow::klayout_drc $d/quad_rows.gds quad_rows $d/kdrc]
    set d2 [build_rows rows3_dy-0.25 -0.25]
    set m [flow::magic_drc $d2 quad_rows]
    puts "  overlapped stack: -0.5 um KLayout [dict get $k reason]; -0.25 um Magic [dict get $m reason] [dict get $m rules]"
    list [dict get $k pass] [dict exists [dict get $k rules] nSDB.e] [dict get $m pass] [string match {*Cnt.b*} [dict get $m rules]]
} -result {0 1 0 1}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# Comparator slice (issue 7): the description (cells/comparator/comparator.tcl) and its xschem
# netlist, the plain benches on the schematic over the `tests` corner set (ci + the cold latch
# corner of docs/spec.md) with a 20-run seeded Monte Carlo, the layout sign-off and the
# matched-group checker, the extracted systematic and random offset, and the planted fault
# (one preamp emitter of quad P1 drawn shorter): the offset bench on the extracted netlist
# must report an offset beyond its limit.  Scratch output: build/comparator/test/.

set TOP   [file normalize [file join [file dirname [info script]] ..]]
set CELL  $TOP/cells/comparator
set OUT   $TOP/build/comparator/test
set env(PDK) ihp-sg13g2
file delete -force $OUT
file mkdir $OUT
source $TOP/flow/flow.tcl

testConstraint kit   [expr {[info exists env(PDK_ROOT)] && [file isdirectory $env(PDK_ROOT)/ihp-sg13g2]}]
testConstraint tools [expr {[auto_execok xschem] ne "" && [auto_execok ngspice] ne "" && [auto_execok magic] ne ""}]
set JOBS 2
catch { set JOBS [expr {min(4, max(2, [exec nproc]))}] }

proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out]
}
proc rfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc res {file q cond} {
    foreach l [split [rfile $file] \n] { if {[lindex $l 0] eq $q && [string match $cond [lindex $l 1]]} { return [lindex $l 2] } }
    return ""
}
# worst npn Vce in a run_bench results file (the largest vce_max over its taps and corners)
proc vce_worst {file} {
    set m 0
    foreach l [split [rfile $file] \n] { if {[lindex $l 0] eq "vce_max"} { set m [expr {max($m, [lindex $l 2])}] } }
    return $m
}
# copy of netlist `in` without the device lines matching `re`, written to `out`; returns how many were dropped
proc drop_devices {in out re} {
    set kept {}; set cut 0
    foreach l [split [rfile $in] \n] {
        if {[regexp $re $l]} { incr cut; continue }
        lappend kept $l
    }
    set fh [open $out w]; puts -nonewline $fh [join $kept \n]; close $fh
    return $cut
}

# ---------------------------------------------------------------- description and schematic
test comparator-desc-1 {device counts and ports of the slice description} -body {
    set i [interp create]
    $i eval [list source $CELL/comparator.tcl]
    set c [$i eval comparator::counts]
    set p [$i eval {set comparator::ports}]
    interp delete $i
    list $c $p
} -result {{npn 48 nmos 57 pmos 31 rppd 3} {VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2}}

test comparator-sch-1 {xschem netlist: subcircuit ports in order, device counts as described} -constraints {kit tools} -body {
    set f [flow::xschem_netlist $CELL/xschem/comparator.sch $OUT/net/comparator.spice]
    set t [rfile $f]
    list [regexp -line {^\.subckt comparator VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2$} $t] \
        [flow::count_devices $f comparator]
} -result {1 {npn13g2 48 rppd 3 sg13_lv_nmos 57 sg13_lv_pmos 31}}

test comparator-sch-2 {the committed schematic matches the description: same devices on the same nodes} -constraints {kit tools} -body {
    set i [interp create]
    $i eval [list source $CELL/comparator.tcl]
    set want {}
    foreach l [split [$i eval comparator::spice] \n] {
        if {[string match X* $l]} { dict set want [lindex $l 0] [lrange $l 1 4] }
    }
    interp delete $i
    set got {}
    foreach l [flow::spice_lines $OUT/net/comparator.spice] {
        if {[string match X* $l]} { dict set got [lindex $l 0] [lrange $l 1 4] }
    }
    set bad {}
    dict for {n v} $want {
        if {![dict exists $got $n]} { lappend bad "$n missing"; continue }
        # rppd: 3 nodes then the model; others: 4 nodes
        set g [dict get $got $n]
        if {[string match XR* $n]} { set v [lrange $v 0 2]; set g [lrange $g 0 2] }
        if {$g ne $v} { lappend bad "$n: schematic $g, description $v" }
    }
    list [dict size $want] [dict size $got] $bad
} -match glob -result {* * {}}

# ---------------------------------------------------------------- schematic benches
test comparator-bench-1 {plain benches on the schematic, tests corner set + 20-run MC: every limit passes but the known power and preamp-bandwidth shortfalls} -constraints {kit tools} -body {
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/sch -set tests -runs 20 -jobs $JOBS] rc out
    regexp {checker: (\d+) checked, (\d+) passed, (\d+) failed} $out -> n p f
    # the expected failures (docs/design.md "what falls short"): power per slice (0.84-1.12 mW
    # against 50 mW / 60 slices = 0.83 mW), the clock's share (0.21-0.25 mW against 0.2 mW) and
    # the preamp f-3dB at the slow corners (1.73 GHz against 1.8 GHz: the output equaliser's
    # junctions); any other failing line fails this test
    set fails [lsearch -all -inline -regexp [split $out \n] {^FAIL }]
    set other [lsearch -all -inline -not -regexp $fails {^FAIL (power_total|power_clock|f3db) sch/}]
    list $rc [expr {$n > 250}] [expr {[llength $fails] > 0}] $other \
        [regexp {MC seed 1 runs 20} [rfile $OUT/sch/mc.cir]] [regexp -line {^setseed 1$} [rfile $OUT/sch/mc.cir]]
} -result {1 1 1 {} 1 1}

test comparator-bench-2 {schematic: latch tau <= 27 ps and P(meta) <= 1e-6 at the cold and hot slow corners} -constraints {kit tools} -body {
    set r $OUT/sch/results.txt
    set out {}
    foreach c {ss_wcs_wcs_T-40_Llow_Hlow ss_wcs_wcs_T85_Llow_Hlow} {
        lappend out [expr {[res $r tau sch/$c] <= 27e-12}] [expr {[res $r p_meta sch/$c] <= 1e-6}]
    }
    set out
} -result {1 1 1 1}

test comparator-bench-3 {schematic: worst npn Vce at vce_worst (ff/bcs, -40 C, high supplies) <= 1.5 V} -constraints {kit tools} -body {
    set m [vce_worst $OUT/sch/results.txt]
    list [expr {$m > 1.2}] [expr {$m <= 1.5}]
} -result {1 1}

test comparator-soa-1 {schematic: the equaliser's half-size dummy switches hold the worst npn Vce at vce_worst within 1.5 V; with the two dummies removed from the netlist it exceeds 1.5 V (1.450 -> 1.544 V measured)} -constraints {kit tools} -body {
    # the xschem netlist that comparator-bench-1 simulated
    set cut [drop_devices $OUT/sch/comparator.spice $OUT/nodummy.spice {^XMqD[PN]_\S+ (PP|PN) D2 (PP|PN) VDDH sg13_lv_pmos}]
    set m {}
    foreach {d o} [list $OUT/sch/comparator.spice $OUT/soa_dummy $OUT/nodummy.spice $OUT/soa_nodummy] {
        lassign [run tclsh $CELL/bench/run_bench.tcl -out $o -dut $d -set vce_worst -runs 0 -jobs $JOBS -only swing -limits ""] rc out
        lappend m [vce_worst $o/results.txt]
    }
    lassign $m with without
    puts "worst npn Vce at vce_worst: [format %.3f $with] V with the dummy switches, [format %.3f $without] V without"
    list $cut [expr {$with > 1.2 && $with <= 1.5}] [expr {$without > 1.5}]
} -result {2 1 1}

test comparator-bench-4 {negative control: a tightened limit (offset sigma <= 1 mV) fails the bench} -constraints {kit tools} -body {
    set l [string map {"offset_mc_sigma   0.5e-3   5e-3" "offset_mc_sigma   0.5e-3   1e-3"} [rfile $CELL/bench/comparator.limits]]
    set fh [open $OUT/tight.limits w]; puts -nonewline $fh $l; close $fh
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/sch_tight -set nominal -runs 20 -jobs $JOBS -only mc -limits $OUT/tight.limits] rc out
    list $rc [regexp {FAIL offset_mc_sigma sch/mc \S+ limits \[0.5e-3, 1e-3\]: above maximum} $out]
} -result {1 1}

test comparator-bench-5 {memory bench: +-20 mV bisection window, no hysteresis value when a threshold sits at the window edge} -body {
    source $CELL/bench/decks.tcl
    set d [cbench::deck_memory dut.spice [dict create tag t vddl 1.2 vddh 1.5 mos tt hbt typ res typ temp 27]]
    list [regexp -all {let blo = -0.02\n} $d] [regexp {if abs\(thrlo\) < 0.0199 & abs\(thrhi\) < 0.0199\n  echo RESULT hysteresis t \$&hyst\nelse\n  echo RESULT hysteresis t\nend} $d]
} -result {2 1}

# ---------------------------------------------------------------- layout
test comparator-layout-1 {sign-off of the slice: every step passes} -constraints {kit tools} -body {
    lassign [run tclsh $TOP/flow/signoff.tcl $CELL $OUT/signoff] rc out
    list $rc [regexp {SIGNOFF comparator: PASS} $out]
} -result {0 1}

test comparator-layout-2 {matched-group checker: both quads, the mirror and the six latch groups pass} -constraints {kit tools} -body {
    lassign [run tclsh $TOP/lib/matchgrid/checker.tcl $OUT/signoff/comparator.mag] rc out
    list $rc [regexp -all -line {^GROUP \S+ PASS} $out] [regexp -all -line {^GROUP \S+ FAIL} $out]
} -result {0 9 0}

test comparator-layout-3 {extracted offset: systematic |offset| <= 0.5 mV (tt), random sigma <= 5 mV (20 runs)} -constraints {kit tools} -body {
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/pex -dut $OUT/signoff/comparator_c.spice -tag pex \
                 -set nominal -runs 20 -jobs $JOBS -only {offset_sys mc} -limits ""] rc out
    set r $OUT/pex/results.txt
    set s [res $r offset_sys pex/tt_*]; set m [res $r offset_mc_sigma pex/mc]
    list $rc [expr {abs($s) <= 0.5e-3}] [expr {$m > 1e-3 && $m <= 5e-3}]
} -result {0 1 1}

test comparator-tile-1 {15 slices at the slice pitch: shared straps one net each, per-slice nets distinct} -constraints {kit tools} -body {
    lassign [run tclsh $CELL/bench/tile.tcl -signoff $OUT/signoff -out $OUT/tile -drc 0] rc out
    list $rc [regexp {shared nets one net each, per-slice nets distinct} $out] [regexp {tile comparator x15: PASS} $out]
} -result {0 1 1}

test comparator-tile-2 {negative control: a 1 um gap between slices breaks every shared strap except the substrate} -constraints {kit tools} -body {
    lassign [run tclsh $CELL/bench/tile.tcl -signoff $OUT/signoff -out $OUT/tile_gap -drc 0 -delta 1.0] rc out
    set verdict ""; regexp -line {^tile comparator x15: (.*)$} $out -> verdict
    list $rc [string match FAIL* $verdict] [regexp -all {(VDDH|VDDL|INP|INN|CKH|IBIAS) is 15 nets over the array, expected 1} $verdict]
} -result {1 1 6}

test comparator-tile-3 {two slices at the pitch are DRC clean (Magic and KLayout); overlapped by 30 um they are not, and they connect} -constraints {kit tools} -body {
    lassign [run tclsh $CELL/bench/tile.tcl -signoff $OUT/signoff -out $OUT/tile2 -n 2] rc1 out1
    lassign [run tclsh $CELL/bench/tile.tcl -signoff $OUT/signoff -out $OUT/tile2_ovl -n 2 -delta -30.0] rc2 out2
    list $rc1 [regexp {Magic DRC: clean} $out1] [regexp {KLayout DRC: clean} $out1] $rc2 [regexp {Magic DRC: \d+ Magic DRC errors} $out2] [regexp {KLayout DRC: \d+ violations} $out2] [regexp {slices connect through overlapping paint} $out2]
} -result {0 1 1 1 1 1 1}

test comparator-memory-1 {extracted: the preamp-output equaliser cuts the memory of the previous decision at tt by more than half (its PMOS removed from the extracted netlist: -0.69 -> 3.87 mV, limit 0.5 mV)} -constraints {kit tools} -body {
    set c $OUT/signoff/comparator_c.spice
    # the equaliser's devices: sg13_lv_pmos with gate CKB between PP and PN (either orientation)
    set cut [drop_devices $c $OUT/noeq_c.spice {^X\S+ (PP|PN) CKB (PP|PN) VDDH sg13_lv_pmos}]
    set h {}
    foreach {d o} [list $c $OUT/mem_eq $OUT/noeq_c.spice $OUT/mem_noeq] {
        lassign [run tclsh $CELL/bench/run_bench.tcl -out $o -dut $d -tag pex -set nominal -runs 0 -jobs $JOBS -only memory] rc out
        lappend h [res $o/results.txt hysteresis pex/tt_*]
    }
    lassign $h with without
    puts "extracted hysteresis at tt: [format %.3f [expr {$with * 1e3}]] mV with the equaliser, [expr {$without eq "" ? "none (window edge)" : [format %.3f [expr {$without * 1e3}]]}] mV without"
    # measured (design.md "Session 5"): -0.69 mV with, 3.87 mV without (session 4: 0.94 / 4.27);
    # the 0.5 mV line is not met at tt yet, so this checks the equaliser's effect, not the line
    # (the datasheet judges that)
    list $cut [expr {$with ne "" && abs($with) < 1.5e-3}] [expr {$without eq "" || abs($without) > 2.0 * abs($with)}]
} -result {2 1 1}

test comparator-fault-1 {planted fault: one preamp emitter shrunk (le 0.3 um) -> extracted offset beyond its limit} -constraints {kit tools} -body {
    set o $OUT/fault
    flow::magic_build $CELL/mag/comparator.tcl $o comparator {MG_FAULT emitter}
    set c [flow::magic_extract $o comparator c]
    set shrunk [regexp -all {le=0\.3u} [rfile $c]]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $o/bench -dut $c -tag pex -set nominal -runs 0 -jobs $JOBS -only offset_sys] rc out
    list $shrunk $rc [regexp {FAIL offset_sys pex/tt_typ_typ_T27_Lnom_Hnom \S+ limits \[-0.5e-3, 0.5e-3\]: above maximum} $out]
} -result {1 1 1}

cleanupTests

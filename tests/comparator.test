package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# Comparator slice (issue 7): the description (cells/comparator/comparator.tcl) and its xschem
# netlist, the plain benches on the schematic over the `tests` corner set (ci + the cold latch
# corner of docs/spec.md), the layout sign-off and the matched-group checker, every bench on the
# extracted slice (Magic C) at the `ci` corners with a 20-run seeded Monte Carlo offset at each
# of them (build/comparator/test/pex/results.txt: the file the comparator rows of spec/ledger.tcl
# read), and the planted fault (one preamp emitter of quad P1 drawn shorter): the offset bench on
# the extracted netlist must report an offset beyond its limit.  Scratch output:
# build/comparator/test/.
# The rule for the bench tests: a bench measures everything (no checker FAIL line of kind missing
# value / no result / count / no limit), and a limit it fails is a figure the ledger judges
# (ledger::foreign_fails); a test asserts only figures that are met.
# Nothing is skipped: a missing kit or tool fails comparator-prereq (and the tests that need it).
# COMPARATOR_JOBS (environment) sets the parallel ngspice runs (default min(4, cores), at least 2).

set TOP   [file normalize [file join [file dirname [info script]] ..]]
set CELL  $TOP/cells/comparator
set OUT   $TOP/build/comparator/test
set env(PDK) ihp-sg13g2
set PDK_ROOT_GIVEN [info exists env(PDK_ROOT)]
file delete -force $OUT
file mkdir $OUT
# flow.tcl stops on a missing kit: comparator-prereq reports it, the other tests then fail
set FLOW_ERR ""
if {[catch {source $TOP/flow/flow.tcl} msg]} { set FLOW_ERR $msg }
source $TOP/spec/corners.tcl
source $TOP/flow/ledger.tcl
set JOBS 2
catch { set JOBS [expr {min(4, max(2, [exec nproc]))}] }
if {[info exists env(COMPARATOR_JOBS)] && [string is integer -strict $env(COMPARATOR_JOBS)] && $env(COMPARATOR_JOBS) > 0} {
    set JOBS $env(COMPARATOR_JOBS)
}
puts "comparator.test: $JOBS parallel ngspice runs"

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
# FAIL lines of a checker output (run_bench.tcl) that say a bench did not run a measurement at all:
# no result line for a quantity, a wrong count, a result without a limit (a result line without a
# value, a decision that never came, is a verdict: the ledger's for its figures, see foreign)
proc unmeasured {out} {
    set bad {}
    foreach l [split $out \n] {
        if {[string match "FAIL *" $l] && ![regexp {: (below minimum|above maximum|value is not a number|missing value)$} $l]} { lappend bad $l }
    }
    return $bad
}
# FAIL lines that the ledger does not judge (flow/ledger.tcl): what a bench test must fail on
proc foreign {out} { ledger::foreign_fails $out comparator/test/pex/results.txt }
proc timed {t0} { return [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] }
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

# ---------------------------------------------------------------- prerequisites
test comparator-prereq {prerequisites: the kit at $PDK_ROOT/ihp-sg13g2 and xschem, ngspice, magic, klayout, netgen on PATH} -body {
    set missing {}
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    if {![file isdirectory $root/ihp-sg13g2]} {
        lappend missing "the kit directory $root/ihp-sg13g2 ([expr {$PDK_ROOT_GIVEN ? "PDK_ROOT=$root" : "PDK_ROOT not set, default /opt/pdk"}])"
    }
    foreach t {xschem ngspice magic klayout netgen} {
        if {[auto_execok $t] eq ""} { lappend missing "$t (not on PATH)" }
    }
    if {$FLOW_ERR ne ""} { lappend missing "flow/flow.tcl did not load: $FLOW_ERR" }
    if {[llength $missing]} { error "comparator tests cannot run; missing: [join $missing {; }]" }
    return ok
} -result ok

# ---------------------------------------------------------------- description and schematic
test comparator-desc-1 {device counts and ports of the slice description} -body {
    set i [interp create]
    $i eval [list source $CELL/comparator.tcl]
    set c [$i eval comparator::counts]
    set p [$i eval {set comparator::ports}]
    interp delete $i
    list $c $p
} -result {{npn 48 nmos 57 pmos 31 rppd 3} {VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2}}

test comparator-sch-1 {xschem netlist: subcircuit ports in order, device counts as described} -body {
    set f [flow::xschem_netlist $CELL/xschem/comparator.sch $OUT/net/comparator.spice]
    set t [rfile $f]
    list [regexp -line {^\.subckt comparator VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2$} $t] \
        [flow::count_devices $f comparator]
} -result {1 {npn13g2 48 rppd 3 sg13_lv_nmos 57 sg13_lv_pmos 31}}

test comparator-sch-2 {the committed schematic matches the description: same devices on the same nodes} -body {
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
test comparator-bench-1 {plain benches on the schematic, tests corner set (no Monte Carlo: comparator-bench-4 runs it): every bench measured everything, and every limit it fails is a figure the ledger judges} -body {
    set t0 [clock milliseconds]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/sch -set tests -runs 0 -jobs $JOBS] rc out
    puts "comparator-bench-1: schematic benches, 4 corners, [timed $t0] s at $JOBS jobs"
    set n 0; regexp {checker: (\d+) checked, (\d+) passed, (\d+) failed} $out -> n p f
    set fails [lsearch -all -inline -regexp [split $out \n] {^FAIL }]
    foreach l $fails { puts "comparator-bench-1: $l" }
    # rc 1 exactly when a line fails (2: a tool or input error)
    list [expr {$rc == ([llength $fails] > 0)}] [expr {$n > 200}] [unmeasured $out] [foreign $out]
} -result {1 1 {} {}}

test comparator-bench-2 {schematic: latch tau <= 27 ps and P(meta) <= 1e-6 at the cold and hot slow corners} -body {
    set r $OUT/sch/results.txt
    set out {}
    foreach c {ss_wcs_wcs_T-40_Llow_Hlow ss_wcs_wcs_T85_Llow_Hlow} {
        lappend out [expr {[res $r tau sch/$c] <= 27e-12}] [expr {[res $r p_meta sch/$c] <= 1e-6}]
    }
    set out
} -result {1 1 1 1}

test comparator-bench-3 {schematic: worst npn Vce at vce_worst (ff/bcs, -40 C, high supplies) <= 1.5 V} -body {
    set m [vce_worst $OUT/sch/results.txt]
    list [expr {$m > 1.2}] [expr {$m <= 1.5}]
} -result {1 1}

test comparator-soa-1 {schematic: the equaliser's half-size dummy switches hold the worst npn Vce at vce_worst within 1.5 V; with the two dummies removed from the netlist it exceeds 1.5 V (1.450 -> 1.544 V measured)} -body {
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

test comparator-bench-4 {schematic Monte Carlo at nominal (seed 1, 20 runs) and a negative control: a tightened limit (offset sigma <= 1 mV) fails the bench} -body {
    set l [string map {"offset_mc_sigma   0.5e-3   5e-3" "offset_mc_sigma   0.5e-3   1e-3"} [rfile $CELL/bench/comparator.limits]]
    set fh [open $OUT/tight.limits w]; puts -nonewline $fh $l; close $fh
    set t0 [clock milliseconds]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/sch_tight -set nominal -runs 20 -jobs $JOBS -only mc -limits $OUT/tight.limits] rc out
    puts "comparator-bench-4: schematic Monte Carlo, 20 runs, [timed $t0] s"
    set cir [rfile $OUT/sch_tight/mc_tt_typ_typ_T27_Lnom_Hnom.cir]
    list $rc [regexp {FAIL offset_mc_sigma sch/mc/tt_typ_typ_T27_Lnom_Hnom \S+ limits \[0.5e-3, 1e-3\]: above maximum} $out] \
        [regexp -all -line {^FAIL } $out] [regexp {MC seed 1 runs 20} $cir] [regexp -line {^setseed 1$} $cir] \
        [res $OUT/sch_tight/results.txt mc_runs sch/mc/tt_typ_typ_T27_Lnom_Hnom/seed1]
} -result {1 1 1 1 1 20}

test comparator-bench-5 {memory bench: +-20 mV bisection window, no hysteresis value when a threshold sits at the window edge} -body {
    source $CELL/bench/decks.tcl
    set d [cbench::deck_memory dut.spice [dict create tag t vddl 1.2 vddh 1.5 mos tt hbt typ res typ temp 27]]
    list [regexp -all {let blo = -0.02\n} $d] [regexp {if abs\(thrlo\) < 0.0199 & abs\(thrhi\) < 0.0199\n  echo RESULT hysteresis t \$&hyst\nelse\n  echo RESULT hysteresis t\nend} $d]
} -result {2 1}

# ---------------------------------------------------------------- layout
test comparator-layout-1 {sign-off of the slice: every step passes} -body {
    lassign [run tclsh $TOP/flow/signoff.tcl $CELL $OUT/signoff] rc out
    list $rc [regexp {SIGNOFF comparator: PASS} $out]
} -result {0 1}

test comparator-layout-2 {matched-group checker: both quads, the mirror and the six latch groups pass} -body {
    lassign [run tclsh $TOP/lib/matchgrid/checker.tcl $OUT/signoff/comparator.mag] rc out
    list $rc [regexp -all -line {^GROUP \S+ PASS} $out] [regexp -all -line {^GROUP \S+ FAIL} $out]
} -result {0 9 0}

# ---------------------------------------------------------------- extracted slice, ci corners
# One run of every bench on the extracted netlist of the sign-off (Magic C) at the ci corners of
# spec/corners.tcl, with the seeded Monte Carlo offset at each of them: pex/results.txt is the file
# the comparator rows of spec/ledger.tcl read (`make ledger` after `make test`).
test comparator-pex-1 {extracted slice, ci corners: every bench (static offset_sys mc resolve regen memory swing neighbour power) and a 20-run seeded Monte Carlo (seed 1) at each ci corner measured everything; every limit it fails is a figure the ledger judges} -body {
    set t0 [clock milliseconds]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/pex -dut $OUT/signoff/comparator_c.spice -tag pex \
                 -set ci -mcset ci -runs 20 -seed 1 -jobs $JOBS] rc out
    puts "comparator-pex-1: extracted benches, 3 corners + 3 x 20 Monte Carlo runs, [timed $t0] s at $JOBS jobs"
    foreach l [split $out \n] { if {[string match "run_bench: MC *" $l]} { puts "comparator-pex-1: $l" } }
    set n 0; regexp {checker: (\d+) checked, (\d+) passed, (\d+) failed} $out -> n p f
    set fails [lsearch -all -inline -regexp [split $out \n] {^FAIL }]
    foreach l $fails { puts "comparator-pex-1: $l" }
    # the ledger's figures per corner (for the record; the ledger judges them)
    set r $OUT/pex/results.txt
    if {[file exists $r]} {
        foreach c [matchgrid::corners::set_of ci] {
            set t [dict get $c tag]; set line {}
            foreach q {vce_max tau p_meta f3db tres_12.5m_p tres_12.5m_n hysteresis power_total power_clock kick_residual offset_mc_sigma mc_runs} {
                set vs {}
                foreach l [split [rfile $r] \n] {
                    if {[lindex $l 0] eq $q && $t in [split [lindex $l 1] /]} { lappend vs [lindex $l 2] }
                }
                # several values (taps): the largest
                set vs [lsearch -all -inline -not $vs {}]
                if {[llength $vs] > 1} { set vs [lsort -real -decreasing $vs] }
                if {[llength $vs]} { lappend line "$q [lindex $vs 0]" } else { lappend line "$q -" }
            }
            puts "comparator-pex-1: $t: [join $line {, }]"
        }
    }
    list [expr {$rc == ([llength $fails] > 0)}] [expr {$n > 300}] [unmeasured $out] [foreign $out]
} -result {1 1 {} {}}

test comparator-pex-2 {extracted Monte Carlo: at each ci corner its own ngspice deck loads the corner's mismatch sections (present in the kit), runs at the corner's temperature and supplies, seed 1, 20 runs, all valid} -body {
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set r $OUT/pex/results.txt
    set bad {}
    foreach c [matchgrid::corners::set_of ci] {
        set t [dict get $c tag]
        set f $OUT/pex/mc_$t.cir
        if {![file exists $f]} { lappend bad "$t: no Monte Carlo deck"; continue }
        set cir [split [rfile $f] \n]
        foreach {lib sec} [list cornerMOSlv.lib mos_[dict get $c mos]_mismatch cornerHBT.lib hbt_[dict get $c hbt]_mismatch \
                               cornerRES.lib res_[dict get $c res]_mismatch] {
            if {![regexp -nocase -line "^\\.lib\\s+$sec\\s*\$" [rfile $kit/$lib]]} { lappend bad "$t: the kit's $lib has no section $sec" }
            if {".lib $lib $sec" ni $cir} { lappend bad "$t: the deck does not load $lib $sec" }
        }
        if {[llength [lsearch -all $cir {.lib *}]] != 3} { lappend bad "$t: [llength [lsearch -all $cir {.lib *}]] .lib lines" }
        foreach want [list ".temp [dict get $c temp]" "VH vddh 0 [dict get $c vddh]" "VL vddl 0 [dict get $c vddl]" \
                          "setseed 1" {echo "MC seed 1 runs 20"}] {
            if {$want ni $cir} { lappend bad "$t: no line '$want'" }
        }
        if {![regexp -line {^MC done: 20 runs, seed 1$} [rfile $OUT/pex/mc_$t.log]]} { lappend bad "$t: the Monte Carlo did not finish" }
        set k 0
        foreach l [split [rfile $r] \n] {
            if {[lindex $l 0] eq "offset_mc" && [string match pex/mc/$t/run* [lindex $l 1]] && [string is double -strict [lindex $l 2]]} { incr k }
        }
        if {$k != 20 || [res $r mc_runs pex/mc/$t/seed1] ne "20"} { lappend bad "$t: $k valid runs, mc_runs [res $r mc_runs pex/mc/$t/seed1]" }
    }
    set bad
} -result {}

test comparator-pex-3 {extracted offset: systematic |offset| <= 0.5 mV at tt; random sigma (20 runs) in a sane range (1-10 mV: the 5 mV line is the ledger's, on its 95 % upper bound) at each ci corner} -body {
    set r $OUT/pex/results.txt
    set s [res $r offset_sys pex/tt_*]
    set out [list [expr {$s ne "" && abs($s) <= 0.5e-3}]]
    foreach c [matchgrid::corners::set_of ci] {
        set m [res $r offset_mc_sigma pex/mc/[dict get $c tag]]
        lappend out [expr {$m ne "" && $m > 1e-3 && $m < 10e-3}]
    }
    set out
} -result {1 1 1 1}

test comparator-tile-1 {15 slices at the slice pitch: shared straps one net each, per-slice nets distinct} -body {
    lassign [run tclsh $CELL/bench/tile.tcl -signoff $OUT/signoff -out $OUT/tile -drc 0] rc out
    list $rc [regexp {shared nets one net each, per-slice nets distinct} $out] [regexp {tile comparator x15: PASS} $out]
} -result {0 1 1}

test comparator-tile-2 {negative control: a 1 um gap between slices breaks every shared strap except the substrate} -body {
    lassign [run tclsh $CELL/bench/tile.tcl -signoff $OUT/signoff -out $OUT/tile_gap -drc 0 -delta 1.0] rc out
    set verdict ""; regexp -line {^tile comparator x15: (.*)$} $out -> verdict
    list $rc [string match FAIL* $verdict] [regexp -all {(VDDH|VDDL|INP|INN|CKH|IBIAS) is 15 nets over the array, expected 1} $verdict]
} -result {1 1 6}

test comparator-tile-3 {two slices at the pitch are DRC clean (Magic and KLayout); overlapped by 30 um they are not, and they connect} -body {
    lassign [run tclsh $CELL/bench/tile.tcl -signoff $OUT/signoff -out $OUT/tile2 -n 2] rc1 out1
    lassign [run tclsh $CELL/bench/tile.tcl -signoff $OUT/signoff -out $OUT/tile2_ovl -n 2 -delta -30.0] rc2 out2
    list $rc1 [regexp {Magic DRC: clean} $out1] [regexp {KLayout DRC: clean} $out1] $rc2 [regexp {Magic DRC: \d+ Magic DRC errors} $out2] [regexp {KLayout DRC: \d+ violations} $out2] [regexp {slices connect through overlapping paint} $out2]
} -result {0 1 1 1 1 1 1}

test comparator-memory-1 {extracted: the preamp-output equaliser cuts the memory of the previous decision at tt by more than half (its PMOS removed from the extracted netlist: -0.69 -> 3.87 mV measured)} -body {
    set c $OUT/signoff/comparator_c.spice
    # the equaliser's devices: sg13_lv_pmos with gate CKB between PP and PN (either orientation)
    set cut [drop_devices $c $OUT/noeq_c.spice {^X\S+ (PP|PN) CKB (PP|PN) VDDH sg13_lv_pmos}]
    # with the equaliser: the tt memory of the extracted ci run (comparator-pex-1)
    set with [res $OUT/pex/results.txt hysteresis pex/tt_*]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/mem_noeq -dut $OUT/noeq_c.spice -tag pex -set nominal -runs 0 -jobs $JOBS -only memory] rc out
    set without [res $OUT/mem_noeq/results.txt hysteresis pex/tt_*]
    puts "extracted hysteresis at tt: [expr {$with eq "" ? "none" : [format %.3f [expr {$with * 1e3}]]}] mV with the equaliser, [expr {$without eq "" ? "none (window edge)" : [format %.3f [expr {$without * 1e3}]]}] mV without"
    # measured (design.md "Session 5"): -0.69 mV with, 3.87 mV without (session 4: 0.94 / 4.27).
    # This checks the equaliser's effect; the 0.5 mV line itself is the ledger row `memory`.
    list $cut [expr {$with ne "" && abs($with) < 1.5e-3}] [expr {$without eq "" || abs($without) > 2.0 * abs($with)}]
} -result {2 1 1}

test comparator-fault-1 {planted fault: one preamp emitter shrunk (le 0.3 um) -> extracted offset beyond its limit} -body {
    set o $OUT/fault
    flow::magic_build $CELL/mag/comparator.tcl $o comparator {MG_FAULT emitter}
    set c [flow::magic_extract $o comparator c]
    set shrunk [regexp -all {le=0\.3u} [rfile $c]]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $o/bench -dut $c -tag pex -set nominal -runs 0 -jobs $JOBS -only offset_sys] rc out
    list $shrunk $rc [regexp {FAIL offset_sys pex/tt_typ_typ_T27_Lnom_Hnom \S+ limits \[-0.5e-3, 0.5e-3\]: above maximum} $out]
} -result {1 1 1}

cleanupTests

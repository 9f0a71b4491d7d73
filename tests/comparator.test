package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# Comparator slice (issue 15): the description (cells/comparator/comparator.tcl) and its xschem
# netlists (the bare slice and the three-slice stack), the plain benches on the schematic over the
# `tests` corner set (ci + the cold latch corner of docs/spec.md), the sign-off of both layouts
# and the matched-group checker, the 15-slice array (DRC, LVS, area: the file the ledger's
# comparator_area row reads), every bench on the extracted middle slice of the stack (Magic C;
# power on the bare slice's extraction) at the `ci` corners with a seeded Monte Carlo offset at
# each of them (build/comparator/test/pex/results.txt: the file the comparator rows of
# spec/ledger.tcl read), the wiring report, and the planted fault (one preamp emitter of the
# middle slice's quad P1 drawn shorter): the offset bench on the extracted netlist must report an
# offset beyond its limit.  Scratch output: build/comparator/test/.
# The rule for the bench tests: a bench measures everything (no checker FAIL line of kind missing
# value / no result / count / no limit), and a limit it fails is a figure the ledger judges
# (ledger::foreign_fails; the ledger fails the run when that row is met on main, spec/met_rows.txt);
# a test asserts only figures that are met.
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
# Monte Carlo runs per ci corner on the extracted slice (issue 15: 60 in make test)
set MCRUNS 60
if {[info exists env(COMPARATOR_MCRUNS)] && [string is integer -strict $env(COMPARATOR_MCRUNS)] && $env(COMPARATOR_MCRUNS) >= 20} {
    set MCRUNS $env(COMPARATOR_MCRUNS)
}
puts "comparator.test: $JOBS parallel ngspice runs, $MCRUNS Monte Carlo runs per corner"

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
} -result {{npn 16 nmos 31 pmos 24 rppd 3} {VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2}}

test comparator-sch-1 {xschem netlist: subcircuit ports in order, device counts as described} -body {
    set f [flow::xschem_netlist $CELL/xschem/comparator.sch $OUT/net/comparator.spice]
    set t [rfile $f]
    list [regexp -line {^\.subckt comparator VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2$} $t] \
        [flow::count_devices $f comparator]
} -result {1 {npn13G2 16 rppd 3 sg13_lv_nmos 31 sg13_lv_pmos 24}}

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

test comparator-sch-3 {the committed stack schematic matches comparator::stack_devices 3: ports (the middle slice's plain, the neighbours' _0 / _2), every device on the same nodes, the end rows on the outer slices' emitters} -body {
    set i [interp create]
    $i eval [list source $CELL/comparator.tcl]
    set ports [$i eval {comparator::stack_ports 3}]
    set want {}
    foreach l [split [$i eval {comparator::spice "" comparator_stack3 [comparator::stack_devices 3] [comparator::stack_ports 3]}] \n] {
        if {[string match X* $l]} { dict set want [lindex $l 0] [lrange $l 1 4] }
    }
    interp delete $i
    set f [flow::xschem_netlist $CELL/xschem/comparator_stack3.sch $OUT/net/comparator_stack3.spice]
    set got {}
    foreach l [flow::spice_lines $f] { if {[string match X* $l]} { dict set got [lindex $l 0] [lrange $l 1 4] } }
    set bad {}
    dict for {n v} $want {
        if {![dict exists $got $n]} { lappend bad "$n missing"; continue }
        set g [dict get $got $n]
        if {[string match XR* $n]} { set v [lrange $v 0 2]; set g [lrange $g 0 2] }
        if {$g ne $v} { lappend bad "$n: schematic $g, description $v" }
    }
    list [flow::subckt_ports $f comparator_stack3] [dict size $want] [dict size $got] $bad \
        [dict get $got XQENDB1] [dict get $got XQENDT4]
} -result {{VDDH VDDL VSS INP INN REFP_0 REFN_0 CKH IBIAS OUT_0 OUTB_0 E1_0 E2_0 REFP REFN OUT OUTB E1 E2 REFP_2 REFN_2 OUT_2 OUTB_2 E1_2 E2_2} 170 170 {} {E1_0 E1_0 E1_0 VSS} {E2_2 E2_2 E2_2 VSS}}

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

test comparator-bench-4 {schematic Monte Carlo at nominal (seed 1, 20 runs) and a negative control: a tightened limit (offset sigma <= 1 mV) fails the bench} -body {
    set l [string map {"offset_mc_sigma   0.5e-3   5e-3" "offset_mc_sigma   0.5e-3   1e-3"} [rfile $CELL/bench/comparator.limits]]
    set fh [open $OUT/tight.limits w]; puts -nonewline $fh $l; close $fh
    set t0 [clock milliseconds]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/sch_tight -set nominal -runs 20 -jobs $JOBS -only mc -limits $OUT/tight.limits] rc out
    puts "comparator-bench-4: schematic Monte Carlo, 20 runs, [timed $t0] s"
    set cir [rfile $OUT/sch_tight/mc_tt_typ_typ_T27_Lnom_Hnom.cir]
    # any other failing line must be a figure the ledger judges (the preamp's own sigma can fail
    # its 4 mV share on 20 runs: the ledger row preamp_offset_sigma)
    list $rc [regexp {FAIL offset_mc_sigma sch/mc/tt_typ_typ_T27_Lnom_Hnom \S+ limits \[0.5e-3, 1e-3\]: above maximum} $out] \
        [foreign $out] [regexp {MC seed 1 runs 20} $cir] [regexp -line {^setseed 1$} $cir] \
        [res $OUT/sch_tight/results.txt mc_runs sch/mc/tt_typ_typ_T27_Lnom_Hnom/seed1]
} -result {1 1 {} 1 1 20}

# The floor (issue 39, case c-mc-floor): every Monte Carlo sigma over what the kit's mismatch gives
# the drawn slice (offset_mc_sigma_rel, offset_pre_mc_sigma_rel: 0.4 .. 2). Planted fault: the
# same schematic with the npn13G2 mismatch switched off (mm_ok=0 on every HBT instance; the MOS
# and rppd mismatch still drawn), as issue 39 did to the extracted slice (preamp 0.47 mV there).
# The preamp's floor catches it (0.51 mV, 0.14 x its law); the slice's cannot: without the HBTs'
# mismatch the latch's still gives the slice 3.6 mV (0.94 x mc_kit.txt; with it 2.9 mV on the same
# 20 runs: the two parts are not independent), as on the extracted slice (3.69 mV in issue 39).
test comparator-bench-4b {schematic Monte Carlo (seed 1, 20 runs): both sigmas within 0.4 .. 2 x what the kit gives; with the npn13G2 mismatch switched off the preamp's falls below 0.4 x the kit's law and FAILs (the slice's does not: the latch's mismatch alone keeps it above its floor)} -body {
    set net [rfile $OUT/sch_tight/comparator.spice]
    set n [regsub -all -line {^(X\S+ \S+ \S+ \S+ \S+ npn13G2 .*)$} $net {\1 mm_ok=0} net]
    file mkdir $OUT/sch_nohbt
    set fh [open $OUT/sch_nohbt/dut.spice w]; puts -nonewline $fh $net; close $fh
    set t0 [clock milliseconds]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/sch_nohbt/out -dut $OUT/sch_nohbt/dut.spice -set nominal -runs 20 -jobs $JOBS -only mc] rc out
    puts "comparator-bench-4b: schematic Monte Carlo without the HBT mismatch, 20 runs, [timed $t0] s"
    foreach l [split $out \n] { if {[string match "run_bench: MC *sigma*" $l] || [string match "FAIL *" $l]} { puts "comparator-bench-4b: $l" } }
    set tt tt_typ_typ_T27_Lnom_Hnom
    list $n [expr {$rc == 1}] \
        [regexp "FAIL offset_pre_mc_sigma_rel sch/mc/$tt \\S+ limits \\\[0.4, 2\\\]: below minimum" $out] \
        [regexp "FAIL offset_mc_sigma_rel" $out] [expr {[res $OUT/sch_nohbt/out/results.txt offset_mc_sigma_rel sch/mc/$tt] >= 0.4}] \
        [lmap q {offset_mc_sigma_rel offset_pre_mc_sigma_rel} { set v [res $OUT/sch_tight/results.txt $q sch/mc/$tt]; expr {$v >= 0.4 && $v <= 2} }] \
        [regexp -line "^\\.include .*/sch_nohbt/dut\\.spice\$" [rfile $OUT/sch_nohbt/out/mc_$tt.cir]]
} -result {16 1 1 0 1 {1 1} 1}

test comparator-bench-5 {memory bench: +-20 mV bisection window, no hysteresis value when a threshold sits at the window edge} -body {
    source $CELL/bench/decks.tcl
    set d [cbench::deck_memory dut.spice [dict create tag t vddl 1.2 vddh 1.5 mos tt hbt typ res typ temp 27]]
    list [regexp -all {let blo = -0.02\n} $d] [regexp {if abs\(thrlo\) < 0.0199 & abs\(thrhi\) < 0.0199\n  echo RESULT hysteresis t \$&hyst\nelse\n  echo RESULT hysteresis t\nend} $d]
} -result {2 1}

# ---------------------------------------------------------------- layout
test comparator-layout-1 {sign-off of both layouts (the bare slice and the three-slice stack with the end rows): every step passes} -body {
    lassign [run tclsh $TOP/flow/signoff.tcl $CELL $OUT/signoff] rc out
    list $rc [regexp {SIGNOFF comparator: PASS \(build ok} $out] [regexp {SIGNOFF comparator_stack3: PASS \(build ok} $out] \
        [regexp {SIGNOFF comparator: PASS \(2 variants} $out]
} -result {0 1 1 1}

test comparator-layout-2 {matched-group checker on the stack: six row-form quads, three tail mirrors, two end rows, every group ringed by the array's guard ring} -body {
    lassign [run tclsh $TOP/lib/matchgrid/checker.tcl $OUT/signoff/comparator_stack3/comparator_stack3.mag] rc out
    list $rc [regexp -all -line {^GROUP \S+ PASS} $out] [regexp -all -line {^GROUP \S+ FAIL} $out] \
        [regexp -all -line {^GROUP s\dp\d PASS 8 units, ring array closed, common centroid$} $out]
} -result {0 11 0 6}

# ---------------------------------------------------------------- the channel's array
test comparator-array-1 {15 slices with the end rows: Magic and KLayout DRC clean, LVS in both tools against comparator::stack_devices 15, area per slice within 1500 um^2 (written for the ledger)} -body {
    set t0 [clock milliseconds]
    file mkdir $OUT/array
    lassign [run tclsh $CELL/bench/array.tcl -out $OUT/array -n 15 -area $OUT/array/area.txt] rc out
    puts "comparator-array-1: [timed $t0] s; [lindex [regexp -inline -line {^array: slice .*$} $out] 0]"
    list $rc [regexp {array comparator x15: PASS \(netgen_lvs ok, klayout_lvs ok, klayout_drc ok, magic_drc ok, area ok\)} $out] \
        [expr {[res $OUT/array/area.txt area_slice array/15] <= 1500e-12}]
} -result {0 1 1}

test comparator-array-2 {negative control: two slices 0.5 um closer than the pitch overlap and fail DRC} -body {
    lassign [run tclsh $CELL/bench/array.tcl -out $OUT/array_ovl -n 2 -env {MG_PITCH_DELTA -0.5}] rc out
    list $rc [regexp {klayout_drc FAIL \d+ violations} $out] [regexp {magic_drc FAIL \d+ Magic DRC errors} $out]
} -result {1 1 1}

test comparator-array-4 {negative control of the area line: slices 2 um further apart (DRC and LVS still clean) give more than 1500 um^2 per slice, and array.tcl fails on it} -body {
    lassign [run tclsh $CELL/bench/array.tcl -out $OUT/array_wide -n 1 -area $OUT/array_wide/area.txt -env {MG_PITCH_DELTA 2.0}] rc out
    list $rc [regexp {array comparator x1: FAIL \(netgen_lvs ok, klayout_lvs ok, klayout_drc ok, magic_drc ok, area FAIL\)} $out] \
        [expr {[res $OUT/array_wide/area.txt area_slice array/1] > 1500e-12}]
} -result {1 1 1}

test comparator-array-3 {the slice area cross-checked from the GDS: the 15-slice array's bounding box (ring and end rows included, read with KLayout) over 15 is at least the reported area and within 15 % of it} -body {
    set py [file join $OUT array bbox.py]
    set fh [open $py w]
    puts $fh "import klayout.db as db, sys\nly = db.Layout(); ly.read(sys.argv\[1\])\nb = ly.top_cell().dbbox()\nprint('%.6f %.6f' % (b.width(), b.height()))"
    close $fh
    lassign [run $env(PYTHON_EXE) $py $OUT/array/comparator_stack15.gds] rc out
    lassign [lindex [split [string trim $out] \n] end] w h
    set a [res $OUT/array/area.txt area_slice array/15]
    set g [expr {$w * $h / 15.0 * 1e-12}]
    puts [format "comparator-array-3: GDS %.2f x %.2f um, %.1f um^2 per slice; reported %.1f um^2" $w $h [expr {$g * 1e12}] [expr {$a * 1e12}]]
    list $rc [expr {$g >= $a && $g <= 1.15 * $a}]
} -result {0 1}

# ---------------------------------------------------------------- extracted slice, ci corners
# One run of every bench on the extracted netlist of the sign-off (Magic C) at the ci corners of
# spec/corners.tcl, with the seeded Monte Carlo offset at each of them: pex/results.txt is the file
# the comparator rows of spec/ledger.tcl read (`make ledger` after `make test`).
test comparator-pex-1 {extracted middle slice of the stack, ci corners: every bench (static offset_sys mc resolve regen memory swing neighbour; power on the bare slice's extraction) and a seeded Monte Carlo (seed 1; MCRUNS runs at nominal, 20 at each extreme) measured everything; every limit it fails is a figure the ledger judges} -body {
    set t0 [clock milliseconds]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/pex -dut $OUT/signoff/comparator_stack3/comparator_stack3_c.spice -stack 3 \
                 -powerdut $OUT/signoff/comparator/comparator_c.spice -tag pex \
                 -set ci -mcset ci -runs $MCRUNS -runsx 20 -seed 1 -jobs $JOBS] rc out
    puts "comparator-pex-1: extracted benches, 3 corners + $MCRUNS + 2 x 20 Monte Carlo runs, [timed $t0] s at $JOBS jobs"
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

test comparator-pex-2 {extracted Monte Carlo: at each ci corner its own ngspice deck loads the corner's mismatch sections (present in the kit), runs at the corner's temperature and supplies, seed 1, MCRUNS runs at nominal and 20 at each extreme, all valid} -body {
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set r $OUT/pex/results.txt
    set bad {}
    set nrun $MCRUNS
    foreach c [matchgrid::corners::set_of ci] {
        set t [dict get $c tag]
        set MCRUNS_C $nrun; set nrun 20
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
                          "setseed 1" "echo \"MC seed 1 runs $MCRUNS_C\""] {
            if {$want ni $cir} { lappend bad "$t: no line '$want'" }
        }
        if {![regexp -line "^MC done: $MCRUNS_C runs, seed 1\$" [rfile $OUT/pex/mc_$t.log]]} { lappend bad "$t: the Monte Carlo did not finish" }
        set k 0
        foreach l [split [rfile $r] \n] {
            if {[lindex $l 0] eq "offset_mc" && [string match pex/mc/$t/run* [lindex $l 1]] && [string is double -strict [lindex $l 2]]} { incr k }
        }
        if {$k != $MCRUNS_C || [res $r mc_runs pex/mc/$t/seed1] ne $MCRUNS_C} { lappend bad "$t: $k valid runs, mc_runs [res $r mc_runs pex/mc/$t/seed1]" }
    }
    set bad
} -result {}

test comparator-pex-3 {extracted offset: systematic |offset| <= 0.5 mV at tt; random sigma (MCRUNS runs) in a sane range (1-10 mV: the 5 mV line is the ledger's, on its 95 % upper bound) at each ci corner} -body {
    set r $OUT/pex/results.txt
    set s [res $r offset_sys pex/tt_*]
    set out [list [expr {$s ne "" && abs($s) <= 0.5e-3}]]
    foreach c [matchgrid::corners::set_of ci] {
        set m [res $r offset_mc_sigma pex/mc/[dict get $c tag]]
        lappend out [expr {$m ne "" && $m > 1e-3 && $m < 10e-3}]
    }
    set out
} -result {1 1 1 1}

# ---------------------------------------------------------------- second methods (issue 28)
# Every figure of the comparator rows of spec/ledger.tcl gets a second way in the benches' own runs
# (second.txt beside results.txt, written by run_bench.tcl; compared for pex-1, the extracted slice
# at the ci corners, and bench-1, the schematic at the corners of `tests`): the decks' waves
# (wrdata) reduced in Tcl by ::crun::second_waves, apart from the decks' meas/let lines (latch and
# resolve times, tau, tau_decision, p_meta, f3db, icc, vce_max, vcb_max, vbc_fwd, kick_residual,
# kick_peak, kick_diff_peak, input_couple, power_clock, power_total); the preamp gain as the slope of the DC transfer over +-1 mV (AC at
# 10 MHz in the first method); icc_vddh at the DC operating point with the clock held low (the
# transient's average over 800..880 ps in the first); tau from the decision times at 1 and 10 mV
# (tau_decision: other transients; the first from the 30 -> 300 mV growth).
# Tolerances |first - second| <= rel * |first| + abs, each far below 50 %: a value x2 (100 % off)
# or of the other sign (200 %) fails it, and so does the value of the wrong reduction of the
# same waves (the `wrong` column: the earlier of the two output crossings for tres, the least npn
# group for vce_max and vcb_max (the largest for vbc_fwd), the 30 and 300 mV levels swapped and the decision level on the falling edge
# for the latch times, the -6 dB point for f3db, the tap error at the decision edge for
# kick_residual, the smaller of rise and fall for the kick peaks and input_couple, the total
# without the clock for power_total: 6.6 % (kick_diff_peak, ff) to 3x away).  Why these: the waves and the meas lines read the same samples
# (within 0.1 %; 1 % kept, 5 % for p_meta, exponential in the times); the DC slope and the AC gain
# differ by 0.8-1.8 % (5 %); the operating point and the transient average of VDDH by 1-4 % (8 %:
# the stack's average is 1 % to 4 % below); tau and tau_decision by 0.4-2 % (5 %).
# icc_vddl (VDDL "leakage", 9-309 nA per slice against its +-1 uA limit) has no second method that
# can see a factor 2 at every corner: the transient's window holds the settling tail of the
# reset (ss, extracted: 1.3 uA of the stack at 800 ps, halving every ~30 ps) and trapezoidal
# ringing of +-1.75 uA per 5 ps step, so the meas average and the trapezoids of the same samples
# differ by up to 41 nA (5 % + 50 nA: a factor 2 or a sign is caught above 100 nA only, the
# extracted ss corner); the operating point with the output latches held (0.1-0.3 nA per slice,
# the true leakage) is a bound only: not above the transient's figure by more than 50 nA.
# Thresholds found by bisection (offset_sys, offset_sys_tap, thr_tap_pair, thr_after_low/high and
# so hysteresis) are confirmed by single decisions in the same bench setup at the reported value
# +- 20 uV (cbench::deck_decide; comparator-second-3).  No second method: offset_mc_sigma and
# offset_pre_mc_sigma (a second Monte Carlo costs what the first does, 12+ minutes; the sigmas are
# recomputed from the per-run offsets only, comparator-second-4).
set SECOND_TOL {
    icc_vddh,op {0.08 0} icc_vddh,waves {0.01 0} icc_vddl,waves {0.05 50e-9} icc_vddl,opbound {0 50e-9} gain,dcslope {0.05 0}
    tau,decision {0.05 0}
    f3db,waves {0.01 0} tau,waves {0.01 0} tau_decision,waves {0.01 0} p_meta,waves {0.05 0}
    vce_max,waves {0 1e-3} vcb_max,waves {0 1e-3} vbc_fwd,waves {0 1e-3} kick_residual,waves {0.02 2e-6} kick_peak,waves {0.02 0}
    kick_diff_peak,waves {0.01 0} input_couple,waves {0.02 0}
    power_clock,waves {0.01 0} power_total,waves {0.01 0}
    tres,waves {0.01 0} tl,waves {0.01 0}
}
proc second_tol {q m} {
    set k [regsub {^(tres|tl)[^,]*} $q {\1}],$m
    if {![dict exists $::SECOND_TOL $k]} { error "no tolerance for $q by $m" }
    return [dict get $::SECOND_TOL $k]
}
# 1 when the first value a and the second b agree within the tolerance of q by method m; a
# bound (method *bound): b is not above a by more than the tolerance
proc second_ok {q m a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    lassign [second_tol $q $m] rel abs
    if {[string match *bound $m]} { return [expr {$b - $a <= $rel * abs($a) + $abs}] }
    return [expr {abs($a - $b) <= $rel * abs($a) + $abs}]
}
# results file -> dict "q cond" -> value; a line that is not "q cond ?value?" stops with an error naming it
proc read_results {f} {
    set d {}; set k 0
    foreach l [split [rfile $f] \n] {
        incr k
        if {[string trim $l] eq "" || [string match #* $l]} continue
        if {[llength $l] < 2} { error "$f line $k: cannot read '$l'" }
        dict set d "[lindex $l 0] [lindex $l 1]" [lindex $l 2]
    }
    return $d
}
# the figures that need a second method, and how many conditions each has per corner
set SECOND_FIGS {icc_vddh 1 icc_vddl 1 gain 1 f3db 1 tau 1 tau_decision 1 p_meta 1 vce_max 3 kick_residual 3 kick_peak 3
    vcb_max 3 vbc_fwd 3 kick_diff_peak 3 input_couple 3
    power_clock 1 power_total 1 tres_100m_p 1 tres_100m_n 1 tres_25m_p 1 tres_25m_n 1 tres_12.5m_p 1 tres_12.5m_n 1
    tl30_ap 1 tl30_an 1 tl300_ap 1 tl300_an 1 tld_ap 1 tld_an 1 tld_bp 1 tld_bn 1}

test comparator-second-1 {second methods (second.txt of the benches' runs: waves reduced in Tcl, DC slope, operating point) agree with results.txt within the stated tolerances: the extracted slice at every ci corner (pex-1), the schematic at every corner of its set (bench-1)} -body {
    source $CELL/bench/run_bench.tcl
    set bad {}; set ns {}
    foreach {dir cset} {pex ci sch tests} {
        set r [read_results $OUT/$dir/results.txt]
        set n 0; set seen {}
        foreach l [lrange [split [string trim [rfile $OUT/$dir/second.txt]] \n] 1 end] {
            lassign $l q cnd b m wrong
            if {![dict exists $r "$q $cnd"]} { lappend bad "$q $cnd: not in results.txt"; continue }
            set a [dict get $r "$q $cnd"]
            set t [lindex [split $cnd /] 1]
            dict incr seen "$q $t"
            incr n
            if {$dir eq "pex"} {
                puts [format "comparator-second-1: %-14s %-42s first %-12s second %-12s (%s)" $q $cnd $a [format %.6g $b] $m]
            }
            if {![second_ok $q $m $a $b]} { lappend bad "$q $cnd: $a, second ($m) $b" }
        }
        # every figure at every corner (swing: three taps), each with a second value
        set cs [expr {$cset eq "tests" ? [crun::corners tests] : [matchgrid::corners::set_of $cset]}]
        foreach c $cs {
            foreach {q k} $SECOND_FIGS {
                set have [expr {[dict exists $seen "$q [dict get $c tag]"] ? [dict get $seen "$q [dict get $c tag]"] : 0}]
                if {$have < $k} { lappend bad "$dir $q [dict get $c tag]: $have second values, $k wanted" }
            }
        }
        puts "comparator-second-1: $dir: $n second values over [llength $cs] corners"
        lappend ns $n
    }
    # 47 lines per corner: icc_vddh, icc_vddl and tau twice each, 8 latch times, 6 resolve times,
    # 3 taps x 7 swing figures and 9 more; 3 ci corners (pex), 4 of the tests set (sch)
    list $ns $bad
} -result {{141 188} {}}

test comparator-second-2 {planted faults: the comparison of comparator-second-1 rejects each first value x2, of the other sign, and the wrong reduction of the same waves (other edge / min for max / other window), at every corner of both runs} -body {
    set missed {}; set planted 0
    foreach dir {pex sch} {
        set r [read_results $OUT/$dir/results.txt]
        foreach l [lrange [split [string trim [rfile $OUT/$dir/second.txt]] \n] 1 end] {
            lassign $l q cnd b m wrong
            # a bound is no comparison (icc_vddl's operating point, see above): no faults planted
            if {[string match *bound $m]} continue
            set a [dict get $r "$q $cnd"]
            lassign [second_tol $q $m] rel abs
            # a fault smaller than the absolute floor (icc_vddl at ff: 9 nA) is not one the check can see
            set faults {}
            if {abs($a) > 2.0 * $abs / (1.0 - $rel)} { lappend faults x2 [expr {2.0 * $a}] sign [expr {-$a}] }
            if {$wrong ne ""} { lappend faults wrong $wrong }
            foreach {f v} $faults {
                incr planted
                if {[second_ok $q $m $v $b]} { lappend missed "$q $cnd $f: $v passes against $b" }
            }
            if {$m eq "waves" && $q ni {icc_vddh icc_vddl tau tau_decision p_meta power_clock} && $wrong eq ""} { lappend missed "$q $cnd: no wrong reduction planted" }
        }
    }
    puts "comparator-second-2: $planted planted faults"
    list [expr {$planted >= 600}] $missed
} -result {1 {}}

# decisions of a deck_decide log: dict "kind x" -> 1 (OUT above OUTB) or 0; a DECIDE line that
# cannot be read stops with an error naming it
proc decisions {log} {
    set d {}
    foreach l [split $log \n] {
        if {![string match DECIDE* $l]} continue
        if {![regexp {^DECIDE (\S+) (\S+) (\S+) (\S+)\s*$} $l -> k x vq vqb] || ![string is double -strict $vq] || ![string is double -strict $vqb]} {
            error "cannot read the decision line '$l'"
        }
        dict set d "$k $x" [expr {$vq > $vqb}]
    }
    return $d
}
# a threshold thr of `kind` is confirmed when the decision at thr - d is low and at thr + d high
proc bracket_ok {dec kind thr d} {
    set lo [format %.7g [expr {$thr - $d}]]; set hi [format %.7g [expr {$thr + $d}]]
    if {![dict exists $dec "$kind $lo"] || ![dict exists $dec "$kind $hi"]} { error "no decision of $kind at $lo / $hi" }
    return [expr {[dict get $dec "$kind $lo"] == 0 && [dict get $dec "$kind $hi"] == 1}]
}
set BRACKET_D 20e-6

test comparator-second-3 {second method of the bisection thresholds (offset_sys, offset_sys_tap, thr_tap_pair, thr_after_low/high: so hysteresis within 40 uV): at every ci corner single decisions in the bench's own setup at the reported value -20 uV go low and at +20 uV high; planted faults at tt (each value x2, of the other sign, and the two memory thresholds swapped) are rejected} -body {
    source $CELL/bench/run_bench.tcl
    set r [read_results $OUT/pex/results.txt]
    set d $BRACKET_D
    set t0 [clock milliseconds]
    # kind -> figure of results.txt
    set kinds {osys offset_sys tap offset_sys_tap pair thr_tap_pair low thr_after_low high thr_after_high}
    set decks {}; set want {}
    foreach c [matchgrid::corners::set_of ci] {
        set t [dict get $c tag]
        set claims {}
        foreach {k q} $kinds { dict set claims $k [list ok [dict get $r "$q pex/$t"]] }
        if {[string match tt_* $t]} {
            foreach {k q} $kinds {
                set v [dict get $r "$q pex/$t"]
                dict lappend claims $k x2 [expr {2.0 * $v}] sign [expr {-$v}]
            }
            # the memory thresholds swapped (hysteresis of the other sign)
            dict lappend claims low swap [dict get $r "thr_after_high pex/$t"]
            dict lappend claims high swap [dict get $r "thr_after_low pex/$t"]
        }
        dict for {k cl} $claims {
            set xs {}
            foreach {f v} $cl { lappend xs [format %.7g [expr {$v - $d}]] [format %.7g [expr {$v + $d}]]; lappend want [list $t $k $f $v] }
            lappend decks [list decide_${k}_$t [cbench::deck_decide $OUT/pex/dut_clean.spice $c $k $xs]]
        }
    }
    file mkdir $OUT/decide
    set logs [::crun::run_decks $OUT/decide $decks $JOBS]
    set bad {}
    foreach w $want {
        lassign $w t k f v
        set ok [bracket_ok [decisions [dict get $logs decide_${k}_$t]] $k $v $d]
        puts [format "comparator-second-3: %-30s %-5s %-5s %10.4f mV: %s" $t $k $f [expr {$v * 1e3}] [expr {$ok ? "confirmed" : "rejected"}]]
        if {$ok != ($f eq "ok")} { lappend bad "$t $k $f [format %.4g $v]: [expr {$ok ? "confirmed" : "rejected"}]" }
    }
    puts "comparator-second-3: [llength $decks] decks, [timed $t0] s"
    list [llength $want] $bad
} -result {27 {}}

test comparator-second-4 {Monte Carlo sigma (no second simulation: see above): offset_mc_sigma and offset_pre_mc_sigma of results.txt recomputed here from the per-run offsets run_bench wrote (mc_offsets_<corner>.txt, and the offset_mc run lines of results.txt), within the 4 digits it prints, at every ci corner; a sigma x2 or of the other column is rejected} -body {
    set r [read_results $OUT/pex/results.txt]
    set bad {}
    foreach c [matchgrid::corners::set_of ci] {
        set t [dict get $c tag]
        set a {}; set b {}; set k 0
        foreach l [split [rfile $OUT/pex/mc_offsets_$t.txt] \n] {
            incr k
            if {[string match #* $l] || [string trim $l] eq ""} continue
            if {[llength $l] != 2 || ![string is double -strict [lindex $l 0]] || ![string is double -strict [lindex $l 1]]} {
                error "mc_offsets_$t.txt line $k: cannot read '$l'"
            }
            lappend a [lindex $l 0]; lappend b [lindex $l 1]
        }
        set runs {}
        dict for {key v} $r { if {[lindex $key 0] eq "offset_mc" && [string match pex/mc/$t/run* [lindex $key 1]]} { lappend runs $v } }
        # sample standard deviation, two passes
        set sd {}
        foreach xs [list $a $b $runs] {
            set m 0.0; foreach x $xs { set m [expr {$m + $x}] }; set m [expr {$m / [llength $xs]}]
            set q 0.0; foreach x $xs { set q [expr {$q + ($x - $m) * ($x - $m)}] }
            lappend sd [expr {sqrt($q / ([llength $xs] - 1))}]
        }
        lassign $sd sa sb sr
        set ma [dict get $r "offset_mc_sigma pex/mc/$t"]; set mb [dict get $r "offset_pre_mc_sigma pex/mc/$t"]
        puts [format "comparator-second-4: %s: sigma %.4g / %.4g mV (reported %.4g / %.4g), %d runs" $t [expr {$sa*1e3}] [expr {$sb*1e3}] [expr {$ma*1e3}] [expr {$mb*1e3}] [llength $a]]
        set ok [expr {abs($sa - $ma) <= 1e-3 * $ma && abs($sb - $mb) <= 1e-3 * $mb && abs($sr - $sa) <= 1e-9 && [llength $runs] == [llength $a]}]
        # planted: x2, the other column
        set f1 [expr {abs($sa - 2.0 * $ma) <= 1e-3 * $ma}]; set f2 [expr {abs($sa - $mb) <= 1e-3 * $ma}]
        if {!$ok || $f1 || $f2} { lappend bad "$t: ok $ok, x2 passes $f1, other column passes $f2" }
    }
    set bad
} -result {}

test comparator-worst-1 {known answers of vce_worst (the largest vce_max over the taps and corners of a results file, judged by comparator-vce-1): the largest first, last and in the middle} -body {
    set out {}
    foreach vs {{1.42 1.31 1.40} {1.31 1.40 1.42} {1.31 1.42 1.40}} {
        set txt "icc_vddh x/tt 1e-4\n"
        foreach v $vs vr {-0.35 0 0.35} { append txt "vce_max x/tt/vr$vr/cm1.1 $v\nvcb_max x/tt/vr$vr/cm1.1 1.9\n" }
        set fh [open $OUT/vce_kat.txt w]; puts -nonewline $fh $txt; close $fh
        lappend out [vce_worst $OUT/vce_kat.txt]
    }
    set out
} -result {1.42 1.42 1.42}

test comparator-vce-1 {npn Vce cross-check on the extracted middle slice at vce_worst (ff/bcs, -40 C, high supplies): the swing bench's worst Vce (transient, three cycles, three taps) is at most 1.5 V, and a second method, the DC operating point with the latch in reset at both extreme taps and both full-scale inputs (max collector minus min emitter over both pairs), lies within 0.3 V below it and not above it} -body {
    source $CELL/bench/decks.tcl
    set c [lindex [matchgrid::corners::set_of vce_worst] 0]
    set dut $OUT/pex/dut_clean.spice
    set t [dict get $c tag]
    set tran [vce_worst $OUT/pex/results.txt]
    set dc 0; set k 0
    foreach vr {-0.35 0.35} vid {-0.4 0.4} {
        foreach v [list $vid [expr {-$vid}]] {
            set d [cbench::head vce_dc $dut $c 0 [list vr $vr vid $v clock 0]]
            append d ".control\nop\nlet vc = max(v(x1.pp), v(x1.pn))\nlet ve = min(v(e1), v(e2))\nlet vce = vc - ve\necho RESULT vce_dc $t \$&vce\nquit\n.endc\n.end\n"
            set dir $OUT/vce_dc; file mkdir $dir
            set f $dir/vce_[incr k].cir
            set fh [open $f w]; puts -nonewline $fh $d; close $fh
            set r [flow::ngspice $f $dir]
            if {[regexp {RESULT vce_dc \S+ (\S+)} $r -> x]} { set dc [expr {max($dc, $x)}] } else { error "no DC Vce (vr $vr vid $v)" }
        }
    }
    puts [format "comparator-vce-1: worst Vce %.3f V transient, %.3f V DC (vce_worst)" $tran $dc]
    list [expr {$tran > 1.0 && $tran <= 1.5}] [expr {$dc <= $tran + 1e-3 && $dc >= $tran - 0.3}]
} -result {1 1}

test comparator-wiring-1 {per-net wiring report of the extracted middle slice: every net reported, the pairs balanced (ON/OP, X/Y within 0.5 fF; their clock couplings within 0.1 fF), PP/PN within the budget that the bandwidth needs (<= 25 fF each); the same latch nets extracted from the bare slice (a separate extraction) agree within 15 %} -body {
    lassign [run tclsh $CELL/bench/wiring.tcl $OUT/signoff/comparator_stack3/comparator_stack3_c.spice $OUT/wiring.md $OUT/wiring.txt] rc out
    lassign [run tclsh $CELL/bench/wiring.tcl $OUT/signoff/comparator/comparator_c.spice $OUT/wiring_bare.md $OUT/wiring_bare.txt] rc2 out2
    set r $OUT/wiring.txt; set rb $OUT/wiring_bare.txt
    set ok {}
    foreach {a b} {ON OP X Y} {
        lappend ok [expr {abs([res $r wire_dc $a-$b]) <= 0.5e-15}] [expr {abs([res $r wire_dck $a-$b]) <= 0.1e-15}]
    }
    foreach n {PP PN} { lappend ok [expr {[res $r wire_c $n] > 5e-15 && [res $r wire_c $n] <= 25e-15}] }
    foreach n {ON OP X Y T} {
        set a [res $r wire_c $n]; set b [res $rb wire_c $n]
        lappend ok [expr {$a > 0 && $b > 0 && abs($a / $b - 1.0) <= 0.15}]
    }
    list $rc $rc2 [regexp -all -line {^wire_c } [rfile $r]] $ok
} -result {0 0 10 {1 1 1 1 1 1 1 1 1 1 1}}

test comparator-power-1 {power cross-check: the stack's own power bench (all three slices on the shared supplies and clock; the neighbours decide but do not toggle) divided by three lies between 0.75 and 1.0 of the bare slice's power (the slice that toggles every cycle), at tt} -body {
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $OUT/pow_stack -dut $OUT/signoff/comparator_stack3/comparator_stack3_c.spice -stack 3 \
                 -tag pex -set nominal -runs 0 -jobs $JOBS -only power -limits ""] rc out
    set s [res $OUT/pow_stack/results.txt power_total pex/tt_*]
    set b [res $OUT/pex/results.txt power_total pex/tt_*]
    puts [format "comparator-power-1: stack / 3 = %.3f mW, bare slice %.3f mW" [expr {$s / 3e-3}] [expr {$b * 1e3}]]
    list $rc [expr {$s ne "" && $b ne "" && $s / 3.0 >= 0.75 * $b && $s / 3.0 <= 1.0 * $b}]
} -result {0 1}

test comparator-fault-1 {planted fault: one preamp emitter of the middle slice shrunk (le 0.3 um) -> extracted offset of the middle slice beyond its limit} -body {
    set o $OUT/fault
    flow::magic_build $CELL/mag/comparator.tcl $o comparator_stack3 {MG_CELL comparator_stack3 MG_SLICES 3 MG_ENDS 1 MG_FAULT emitter}
    set c [flow::magic_extract $o comparator_stack3 c]
    set shrunk [regexp -all {le=0\.3u} [rfile $c]]
    lassign [run tclsh $CELL/bench/run_bench.tcl -out $o/bench -dut $c -stack 3 -tag pex -set nominal -runs 0 -jobs $JOBS -only offset_sys] rc out
    list $shrunk $rc [regexp {FAIL offset_sys pex/tt_typ_typ_T27_Lnom_Hnom \S+ limits \[-0.5e-3, 0.5e-3\]: (above maximum|below minimum)} $out]
} -result {1 1 1}

cleanupTests

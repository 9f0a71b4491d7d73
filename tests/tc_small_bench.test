package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# tc_small schematic side: the xschem netlists, the plain ngspice bench, the
# CACE datasheet and their agreement, plus negative controls (a violated limit,
# a schematic that does not netlist, a CACE spec failure, CACE's own false
# passes of a 0 and a NaN result). The result checker's tests are in
# tests/checker.test.
# A missing kit or tool is a failure, never a skip: tc_small-prereq names what
# is missing, and every test that needs it fails as well.
# Scratch output goes to build/tc_small/test/ and build/tests/tc_small_plant/.

set TOP   [file normalize [file join [file dirname [info script]] ..]]
set CASE  $TOP/tests/cases/tc_small
set BENCH $CASE/bench
set CHK   $TOP/flow/checker.tcl
set OUT   $TOP/build/tc_small/test
set PLANT $TOP/build/tests/tc_small_plant
set CACE  $TOP/.venv/bin/cace
set env(PDK) ihp-sg13g2
file delete -force $OUT $PLANT
file mkdir $OUT $PLANT
source $TOP/flow/cace.tcl

# Run a command; return {exit-code output}.
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out]
}
proc wfile {name text} {
    set f $::OUT/$name
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
proc rfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# ---------------------------------------------------------------- prerequisites
# Everything this file needs; the message names each missing piece.
proc missing_prereqs {} {
    global env CACE
    set m {}
    if {![info exists env(PDK_ROOT)]} {
        lappend m "PDK_ROOT is not set"
    } elseif {![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
        lappend m "kit directory $env(PDK_ROOT)/ihp-sg13g2 (PDK_ROOT=$env(PDK_ROOT))"
    } else {
        foreach f {libs.tech/xschem/xschemrc libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib} {
            if {![file exists $env(PDK_ROOT)/ihp-sg13g2/$f]} { lappend m "kit file $env(PDK_ROOT)/ihp-sg13g2/$f" }
        }
    }
    foreach t {xschem ngspice} {
        if {[auto_execok $t] eq ""} { lappend m "tool '$t' not on PATH" }
    }
    if {![file executable $CACE]} { lappend m "CACE executable $CACE (run make venv)" }
    return [expr {[llength $m] ? "MISSING: [join $m {; }]" : ""}]
}
test tc_small-prereq {the kit, xschem, ngspice and the venv's cace are there (fails naming what is missing)} -body {
    missing_prereqs
} -result {}

test check_tools-nokit {flow/check_tools.tcl with a kit root that does not exist (PDK=nokit): exit 1 naming the kit files} -body {
    lassign [run env PDK=nokit PDK_ROOT=/nonexistent tclsh $TOP/flow/check_tools.tcl] rc out
    list $rc [regexp {matchgrid: cannot run, missing:} $out] \
        [regexp {kit file /nonexistent/ihp-sg13g2/libs.tech/xschem/xschemrc \(is PDK_ROOT=/nonexistent right\?\)} $out] \
        [regexp {check-tools: kit} $out]
} -result {1 1 1 0}

# ---------------------------------------------------------------- netlists
test netlist-1 {xschem netlist of tc_small: ports in order, one device of each kind, bodies on VSS} -body {
    file mkdir $OUT/net
    lassign [run xschem -n -s -q -x --tcl "set top_is_subckt 1" \
        --rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -o $OUT/net -N tc_small.spice $CASE/xschem/tc_small.sch] rc out
    set t [rfile $OUT/net/tc_small.spice]
    list $rc [regexp -line {^\.subckt tc_small VDD IN OUT VSS$} $t] \
        [regexp -line {^XM1 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1$} $t] \
        [regexp -line {^XR1 VDD OUT VSS rppd w=0.5e-6 l=5e-6 m=1 b=0$} $t] \
        [regexp -line {^XC1 OUT VSS cap_cmim w=6.0e-6 l=6.0e-6 m=1$} $t] \
        [llength [regexp -all -line -inline {^X} $t]]
} -result {0 1 1 1 1 3}

test netlist-2 {CDL (lvs_netlist 1): M/R/C lines; rppd value left as unevaluated expr_eng()} -body {
    file mkdir $OUT/net
    run xschem -n -s -q -x --tcl "set top_is_subckt 1; set lvs_netlist 1" \
        --rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -o $OUT/net -N tc_small.cdl $CASE/xschem/tc_small.sch
    set t [rfile $OUT/net/tc_small.cdl]
    list [regexp -line {^MM1 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1$} $t] \
        [regexp -line {^RR1 VDD OUT expr_eng\(} $t] [regexp {\$SUB=VSS \$\[rppd\] w=0.5e-6 l=5e-6 b=0 m=1} $t] \
        [regexp -line {^CC1 OUT VSS cap_cmim w=6.0e-6 l=6.0e-6 m=1$} $t]
} -result {1 1 1 1}

test netlist-3 {negative control: a schematic with a missing symbol gives a clear error} -body {
    set s [rfile $CASE/xschem/tc_small.sch]
    file mkdir $OUT/broken
    set f $OUT/broken/tc_small.sch
    set fh [open $f w]; puts -nonewline $fh [string map {sg13g2_pr/rppd.sym sg13g2_pr/rppd_gone.sym} $s]; close $fh
    lassign [run tclsh $BENCH/run_bench.tcl -out $OUT/broken/bench -sch $f] rc out
    list $rc [regexp {reports a missing symbol/subcircuit} $out] [file exists $OUT/broken/bench/results.txt]
} -result {2 1 0}

test netlist-4 {negative control: a schematic that does not exist gives a clear error} -body {
    lassign [run tclsh $BENCH/run_bench.tcl -out $OUT/nosch -sch $OUT/nothing.sch] rc out
    list $rc [regexp {schematic '.*nothing.sch' does not exist} $out]
} -result {2 1}

# ---------------------------------------------------------------- plain bench
test bench-1 {plain ngspice bench: 9 corners + 20-run MC in one process, all pass} -body {
    lassign [run tclsh $BENCH/run_bench.tcl -out $OUT/bench] rc out
    list $rc [regexp {Monte Carlo seed 1 runs 20 \(one ngspice process\)} $out] \
        [regexp {checker: 117 checked, 117 passed, 0 failed} $out] \
        [regexp -all -line {^run_bench: DUT .* devices: nmos 1 rppd 1 cmim 1$} $out]
} -result {0 1 1 1}

test bench-2 {hand analysis holds at tt/27: OUT 0.6-0.75 V, |Av| 1.3-1.8, f-3dB 1.0-1.3 GHz} -body {
    set t [rfile $OUT/bench/results.txt]
    regexp -line {^vout mos_tt/27 (\S+)$} $t -> v
    regexp -line {^gain mos_tt/27 (\S+)$} $t -> g
    regexp -line {^f3db mos_tt/27 (\S+)$} $t -> f
    list [expr {$v > 0.6 && $v < 0.75}] [expr {$g > 1.3 && $g < 1.8}] [expr {$f > 1.0e9 && $f < 1.3e9}]
} -result {1 1 1}

test bench-3 {same seed, same draws: the MC is reproducible} -body {
    run tclsh $BENCH/run_bench.tcl -out $OUT/bench_again -corners {} 
    set a [lsearch -all -inline -regexp [split [rfile $OUT/bench/results.txt] \n] {_mc }]
    set b [lsearch -all -inline -regexp [split [rfile $OUT/bench_again/results.txt] \n] {_mc }]
    list [llength $a] [expr {$a eq $b}]
} -result {80 1}

test bench-4 {negative control: a tightened limit makes the bench fail for that quantity only} -body {
    set l [string map {"gain     0.9     2.5" "gain     0.9     1.5"} [rfile $BENCH/tc_small.limits]]
    set lf [wfile tight.limits $l]
    lassign [run tclsh $BENCH/run_bench.tcl -out $OUT/bench_tight -limits $lf] rc out
    set fails [lsearch -all -inline -regexp [split $out \n] {^FAIL }]
    set other [lsearch -all -inline -regexp $fails {^FAIL (?!gain )}]
    set above [lsearch -all -inline -regexp $fails {limits \[0.9, 1.5\]: above maximum$}]
    list $rc [expr {[llength $fails] > 0}] [llength $other] [expr {[llength $above] == [llength $fails]}]
} -result {1 1 0 1}

test bench-5 {limits file and CACE YAML carry the same limits} -body {
    set y [split [rfile $CASE/cace/tc_small.yaml] \n]
    set scale {V 1 uA 1e-6 V/V 1 GHz 1e9}
    set cur ""; set yl [dict create]; set what ""
    foreach line $y {
        if {[regexp {^      (\w+):\s*$} $line -> n]} { set cur $n; continue }
        if {$cur eq ""} continue
        if {[regexp {^        unit: (\S+)} $line -> u]} { dict set yl $cur unit $u }
        if {[regexp {^        (minimum|maximum):} $line -> what]} continue
        if {[regexp {^          value: (\S+)} $line -> v] && $what ne ""} {
            if {$v ne "any"} { dict set yl $cur $what $v }
            set what ""
        }
    }
    set bad {}
    foreach line [split [rfile $BENCH/tc_small.limits] \n] {
        if {[regexp {^#|^\s*$} $line]} continue
        lassign $line q mn mx
        if {$q eq "mc_runs"} continue
        if {![dict exists $yl $q]} { lappend bad "$q not in yaml"; continue }
        set s [dict get $scale [dict get $yl $q unit]]
        foreach {k l} [list minimum $mn maximum $mx] {
            set yv [expr {[dict get $yl $q $k] * $s}]
            if {abs($yv - $l) > 1e-9 * abs($l)} { lappend bad "$q $k yaml $yv limits $l" }
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- CACE
test cace-1 {CACE datasheet + plain bench + comparison: exit 0, corners equal, MC comparable} -body {
    lassign [run tclsh $BENCH/sch_flow.tcl -build $OUT/flow -cace $CACE -docs $OUT/flow/docs] rc out
    set cmp [rfile $OUT/flow/compare.log]
    list $rc [regexp {CACE exit 0 \(all specs pass\)} $out] \
        [regexp {corners: max relative difference (\S+)} $cmp -> d] [expr {$d <= 1e-4}] \
        [regexp -all -line {^AGREE \S+_mc n=20 } $cmp] [regexp -all -line {^AGREE \S+_mc same draw} $cmp] \
        [regexp -all -line {^AGREE } $cmp] [regexp {compare_cace: AGREE} $cmp] \
        [file exists $OUT/flow/docs/tc_small_schematic.md] [regexp {sch_flow: PASS} $out]
} -result {0 1 1 1 4 4 44 1 1 1}

test cace-2 {negative control: a violated spec makes CACE exit 2 and the flow fail, no datasheet} -body {
    set p $OUT/cace_fail
    file mkdir $p
    file copy $CASE/xschem $p/xschem
    file mkdir $p/cace
    set y [rfile $CASE/cace/tc_small.yaml]
    # f-3dB maximum 1.6 GHz -> 1.0 GHz: ff/-40 (1.32 GHz) and others violate it
    set y [string map {"          value: 1.6\n" "          value: 1.0\n"} $y]
    set fh [open $p/cace/tc_small.yaml w]; puts -nonewline $fh $y; close $fh
    lassign [run tclsh $BENCH/sch_flow.tcl -build $p/flow -proj $p -cace $CACE -docs $p/docs] rc out
    set sum [rfile [lindex [lsort [glob $p/flow/cace_proj/runs/RUN_*]] end]/summary.md]
    list $rc [regexp {CACE exit 2 \(a spec fails\)} $out] [regexp {f-3dB\s.*Fail} $sum] \
        [regexp {V\(OUT\)\s[^\n]*Pass} $sum] [file exists $p/docs] [regexp {sch_flow: FAIL \(cace\)} $out]
} -result {1 1 1 1 0 1}

test cace-3 {negative control: a schematic that does not netlist makes CACE exit 1 (error)} -body {
    set p $OUT/cace_broken
    file mkdir $p
    file copy $CASE/cace $p/cace
    file copy $CASE/xschem $p/xschem
    set s [string map {sg13g2_pr/rppd.sym sg13g2_pr/rppd_gone.sym} [rfile $CASE/xschem/tc_small.sch]]
    set fh [open $p/xschem/tc_small.sch w]; puts -nonewline $fh $s; close $fh
    lassign [run tclsh $BENCH/sch_flow.tcl -build $p/flow -proj $p -cace $CACE -docs $p/docs] rc out
    set log [rfile $p/flow/cace.log]
    list $rc [regexp {step bench: FAILED} $out] [regexp {CACE exit 1 \(error\)} $out] \
        [regexp {rppd_gone} $log] [file exists $p/docs]
} -result {1 1 1 1 0}

test cace-4 {CACE exits 0 on an invalid datasheet; the flow still fails (no run summary)} -body {
    set p $OUT/cace_badyaml
    file mkdir $p/cace
    file copy $CASE/xschem $p/xschem
    set fh [open $p/cace/tc_small.yaml w]; puts $fh "name: tc_small"; close $fh
    lassign [run $CACE $p/cace/tc_small.yaml] crc cout
    lassign [run tclsh $BENCH/sch_flow.tcl -build $p/flow -proj $p -cace $CACE -docs $p/docs] rc out
    list $crc [regexp {Field "description" is missing} $cout] $rc [regexp {CACE exit 0 but no run summary} $out] [file exists $p/docs]
} -result {0 1 1 1 0}

# ---------------------------------------------------------------- CACE's false passes: 0 and NaN
# CACE 2.13 passes a result of exactly 0 (its final failure loop skips falsy values) and a NaN
# (every comparison with NaN is false): it exits 0 and writes the docs. Planted through a real
# CACE run in a copy of the project whose testbench template writes the planted value in place of
# the measured V(OUT) (in every run, corners and Monte Carlo). The copy's datasheet is cut to one
# corner (mos_tt, 27 C) and 2 Monte Carlo iterations, so one CACE run takes a few seconds.
# The project's verdicts: flow::cace_datasheet (flow/cace.tcl, the verdict of every cell's
# cace_flow.tcl; counted here with {^        minimum:}, one line per tc_small spec) and
# flow/checker.tcl on CACE's numbers (the tc_small driver sch_flow.tcl converts them with
# compare_cace.tcl and judges them with tc_small.limits).
proc plant {name value} {
    set p $::PLANT/$name
    file delete -force $p
    file mkdir $p
    foreach d {cace xschem} { file copy $::CASE/$d $p/$d }
    set y [rfile $p/cace/tc_small.yaml]
    set y2 [string map {
        "enumerate: \[mos_tt, mos_ss, mos_ff\]" "enumerate: \[mos_tt\]"
        "enumerate: \[-40, 27, 125\]" "enumerate: \[27\]"
        "enumerate: \[1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20\]" "enumerate: \[1, 2\]"
    } $y]
    if {[regexp -all {enumerate: \[(mos_tt|27|1, 2)\]} $y2] != 3} { error "plant: the datasheet's conditions were not cut" }
    set fh [open $p/cace/tc_small.yaml w]; puts -nonewline $fh $y2; close $fh
    set s [rfile $p/xschem/tb_tc_small.sch]
    set s2 [string map [list {echo $vout $idd } "echo $value \$idd "] $s]
    if {$s2 eq $s} { error "plant: the template's echo line was not changed" }
    set fh [open $p/xschem/tb_tc_small.sch w]; puts -nonewline $fh $s2; close $fh
    return $p
}
# CACE itself on the planted project: {exit-code summary.md-text docs-written}
proc cace_direct {p} {
    set cwd [pwd]; cd $p
    lassign [run $::CACE cace/tc_small.yaml -s schematic --run-path runs --no-progress-bar -j 2] rc out
    cd $cwd
    set run [lindex [lsort [glob -nocomplain -type d $p/runs/RUN_*]] end]
    set sum [expr {$run ne "" && [file exists $run/summary.md] ? [rfile $run/summary.md] : ""}]
    return [list $rc $sum [file exists $p/docs/tc_small.md] $run]
}
# the latest CACE run dir of a planted project (runs CACE when there is none yet)
proc last_run {p} {
    set run [lindex [lsort [glob -nocomplain -type d $p/runs/RUN_*]] end]
    if {$run eq ""} { set run [lindex [cace_direct $p] 3] }
    return $run
}
# flow/checker.tcl on CACE's numbers of run dir RUN, converted by compare_cace.tcl (whose own
# comparison with a plain bench is not wanted here: it gets an empty one)
proc cace_numbers_checked {run dir} {
    set empty [wfile $dir.plain.txt ""]
    run tclsh $::BENCH/compare_cace.tcl $run $empty $::OUT/$dir.cace_results.txt
    run tclsh $::CHK $::OUT/$dir.cace_results.txt $::BENCH/tc_small.limits
}
# the summary row of one spec: {min-value max-value Pass|Fail}
proc sumrow {sum display} {
    foreach line [split $sum \n] {
        set c [lmap x [split $line |] {string trim $x}]
        if {[lindex $c 1] eq $display} { return [list [lindex $c 5] [lindex $c 9] [lindex [lindex $c 10] 0]] }
    }
    return {}
}

test cace-zero-1 {CACE 2.13 passes a result of exactly 0: exit 0, docs written, although its summary says Fail} -body {
    set p [plant zero 0]
    lassign [cace_direct $p] crc sum docs run
    list $crc $docs [sumrow $sum V(OUT)] [sumrow $sum {V(OUT) MC}] [sumrow $sum Idd]
} -match glob -result {0 1 {{0.000 V} {0.000 V} Fail} {{0.000 V} {0.000 V} Fail} {{1* uA} {1* uA} Pass}}

test cace-zero-2 {the project fails the 0: flow::cace_datasheet names the failing spec, no datasheet; the checker on CACE's numbers says below minimum} -body {
    set p $PLANT/zero
    lassign [flow::cace_datasheet $p tc_small $p/flow $CACE $p/project_docs 2 {^        minimum:}] ok msg
    lassign [cace_numbers_checked [last_run $p] zero] krc kout
    list $ok [regexp {^spec 'V\(OUT\)[^']*' fails \(min 0.000 V, max 0.000 V\) although CACE exited 0: .*/summary.md$} $msg] [file exists $p/project_docs] \
        [file exists $p/flow/proj/docs/tc_small.md] $krc \
        [regexp {FAIL vout mos_tt/27 0 limits \[0.40, 0.95\]: below minimum} $kout] \
        [llength [regexp -all -inline -line {^FAIL vout_mc mc/27/seed\d 0 limits \[0.40, 0.95\]: below minimum$} $kout]]
} -result {0 1 0 1 1 1 2}

test cace-nan-1 {CACE 2.13 passes a NaN result: exit 0, docs written, and its summary says Pass} -body {
    set p [plant nan nan]
    lassign [cace_direct $p] crc sum docs run
    list $crc $docs [sumrow $sum V(OUT)] [sumrow $sum {V(OUT) MC}] [regexp {Fail} $sum] [regexp -all {Pass} $sum]
} -result {0 1 {{nan V} {nan V} Pass} {{nan V} {nan V} Pass} 0 8}

test cace-nan-2 {the checker on CACE's numbers fails the NaN as not a number (the tc_small driver's second verdict)} -body {
    lassign [cace_numbers_checked [last_run $PLANT/nan] nan] krc kout
    list $krc [regexp {FAIL vout mos_tt/27 nan limits \[0.40, 0.95\]: value is not a number} $kout] \
        [llength [regexp -all -inline -line {^FAIL vout_mc mc/27/seed\d nan limits \[0.40, 0.95\]: value is not a number$} $kout]]
} -result {1 1 2}

test cace-nan-3 {planted NaN: CACE 2.13 exits 0 and marks the NaN row Pass; the project's verdict (flow::cace_datasheet) fails it, names the spec and writes no docs} -body {
    set p $PLANT/nan
    lassign [flow::cace_datasheet $p tc_small $p/flow $CACE $p/project_docs 2 {^        minimum:}] ok msg
    list $ok [regexp {spec '[^']+' has the result 'nan[^']*', not a number} $msg] [file exists $p/project_docs/tc_small.md]
} -result {0 1 0}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# tc_small schematic side: the result checker (flow/checker.tcl), the xschem
# netlists, the plain ngspice bench, the CACE datasheet and their agreement,
# plus negative controls (a violated limit, a missing result file, a missing
# value, a schematic that does not netlist, a CACE spec failure).
# Scratch output goes to build/tc_small/test/.

set TOP   [file normalize [file join [file dirname [info script]] ..]]
set CASE  $TOP/tests/cases/tc_small
set BENCH $CASE/bench
set CHK   $TOP/flow/checker.tcl
set OUT   $TOP/build/tc_small/test
set CACE  $TOP/.venv/bin/cace
set env(PDK) ihp-sg13g2
file delete -force $OUT
file mkdir $OUT

testConstraint kit   [expr {[info exists env(PDK_ROOT)] && [file isdirectory $env(PDK_ROOT)/ihp-sg13g2]}]
testConstraint tools [expr {[auto_execok xschem] ne "" && [auto_execok ngspice] ne ""}]
testConstraint cace  [file executable $CACE]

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

set LIM [wfile lim.txt "vout 0.40 0.95 2\nf3db 0.8e9 1.6e9\n"]

# ---------------------------------------------------------------- checker
test checker-1 {all values inside limits: exit 0, one PASS line each} -body {
    set r [wfile r1.txt "vout mos_tt/27 0.676714\nvout mos_ss/27 0.772684\nf3db mos_tt/27 1.14319E+09\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp -all -line {^PASS } $out] [regexp {PASS f3db mos_tt/27 1.14319E\+09 limits \[0.8e9, 1.6e9\]} $out] \
        [regexp {3 checked, 3 passed, 0 failed} $out]
} -result {0 3 1 1}

test checker-2 {negative control: a violated limit fails, for that value and reason} -body {
    set r [wfile r2.txt "vout mos_tt/27 0.676714\nvout mos_ff/-40 0.3\nf3db mos_tt/27 1.7e9\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp {FAIL vout mos_ff/-40 0.3 limits \[0.40, 0.95\]: below minimum} $out] \
        [regexp {FAIL f3db mos_tt/27 1.7e9 limits \[0.8e9, 1.6e9\]: above maximum} $out] \
        [regexp {PASS vout mos_tt/27} $out] [regexp {3 checked, 1 passed, 2 failed} $out]
} -result {1 1 1 1 1}

test checker-3 {negative control: a missing result file fails} -body {
    lassign [run tclsh $CHK $OUT/no_such_results.txt $LIM] rc out
    list $rc [regexp {result file '.*no_such_results.txt' does not exist} $out]
} -result {2 1}

test checker-4 {negative control: an empty result file fails} -body {
    set r [wfile r4.txt "# only a comment\n\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp {is empty} $out]
} -result {2 1}

test checker-5 {negative control: a missing value, a NaN, a missing quantity and a short count fail} -body {
    set r [wfile r5.txt "vout mos_tt/27\nvout mos_ss/27 nan\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp {FAIL vout mos_tt/27 <missing> .*: missing value} $out] \
        [regexp {FAIL vout mos_ss/27 nan .*: value is not a number} $out] \
        [regexp {FAIL f3db - <missing> .*: no result for quantity 'f3db'} $out]
} -result {1 1 1 1}

test checker-6 {negative control: a count mismatch and a result without limit fail} -body {
    set r [wfile r6.txt "vout mos_tt/27 0.6\nf3db mos_tt/27 1e9\nzzz a 1\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp {FAIL vout - count 1: expected 2 results} $out] [regexp {FAIL zzz a 1: no limit} $out]
} -result {1 1 1}

test checker-7 {the checker is a sourceable proc library (no exit on source)} -body {
    set i [interp create]
    $i eval [list source $CHK]
    set d [$i eval {::checker::check {{vout a 0.5} {vout b 1.5}} {vout {0.4 0.95 {}}} [open /dev/null w]}]
    interp delete $i
    list [dict get $d passed] [dict get $d failed]
} -result {1 1}

# ---------------------------------------------------------------- netlists
test netlist-1 {xschem netlist of tc_small: ports in order, one device of each kind, bodies on VSS} -constraints {kit tools} -body {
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

test netlist-2 {CDL (lvs_netlist 1): M/R/C lines; rppd value left as unevaluated expr_eng()} -constraints {kit tools} -body {
    file mkdir $OUT/net
    run xschem -n -s -q -x --tcl "set top_is_subckt 1; set lvs_netlist 1" \
        --rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -o $OUT/net -N tc_small.cdl $CASE/xschem/tc_small.sch
    set t [rfile $OUT/net/tc_small.cdl]
    list [regexp -line {^MM1 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1$} $t] \
        [regexp -line {^RR1 VDD OUT expr_eng\(} $t] [regexp {\$SUB=VSS \$\[rppd\] w=0.5e-6 l=5e-6 b=0 m=1} $t] \
        [regexp -line {^CC1 OUT VSS cap_cmim w=6.0e-6 l=6.0e-6 m=1$} $t]
} -result {1 1 1 1}

test netlist-3 {negative control: a schematic with a missing symbol gives a clear error} -constraints {kit tools} -body {
    set s [rfile $CASE/xschem/tc_small.sch]
    file mkdir $OUT/broken
    set f $OUT/broken/tc_small.sch
    set fh [open $f w]; puts -nonewline $fh [string map {sg13g2_pr/rppd.sym sg13g2_pr/rppd_gone.sym} $s]; close $fh
    lassign [run tclsh $BENCH/run_bench.tcl -out $OUT/broken/bench -sch $f] rc out
    list $rc [regexp {reports a missing symbol/subcircuit} $out] [file exists $OUT/broken/bench/results.txt]
} -result {2 1 0}

test netlist-4 {negative control: a schematic that does not exist gives a clear error} -constraints {kit tools} -body {
    lassign [run tclsh $BENCH/run_bench.tcl -out $OUT/nosch -sch $OUT/nothing.sch] rc out
    list $rc [regexp {schematic '.*nothing.sch' does not exist} $out]
} -result {2 1}

# ---------------------------------------------------------------- plain bench
test bench-1 {plain ngspice bench: 9 corners + 20-run MC in one process, all pass} -constraints {kit tools} -body {
    lassign [run tclsh $BENCH/run_bench.tcl -out $OUT/bench] rc out
    list $rc [regexp {Monte Carlo seed 1 runs 20 \(one ngspice process\)} $out] \
        [regexp {checker: 117 checked, 117 passed, 0 failed} $out] \
        [regexp -all -line {^run_bench: DUT .* devices: nmos 1 rppd 1 cmim 1$} $out]
} -result {0 1 1 1}

test bench-2 {hand analysis holds at tt/27: OUT 0.6-0.75 V, |Av| 1.3-1.8, f-3dB 1.0-1.3 GHz} -constraints {kit tools} -body {
    set t [rfile $OUT/bench/results.txt]
    regexp -line {^vout mos_tt/27 (\S+)$} $t -> v
    regexp -line {^gain mos_tt/27 (\S+)$} $t -> g
    regexp -line {^f3db mos_tt/27 (\S+)$} $t -> f
    list [expr {$v > 0.6 && $v < 0.75}] [expr {$g > 1.3 && $g < 1.8}] [expr {$f > 1.0e9 && $f < 1.3e9}]
} -result {1 1 1}

test bench-3 {same seed, same draws: the MC is reproducible} -constraints {kit tools} -body {
    run tclsh $BENCH/run_bench.tcl -out $OUT/bench_again -corners {} 
    set a [lsearch -all -inline -regexp [split [rfile $OUT/bench/results.txt] \n] {_mc }]
    set b [lsearch -all -inline -regexp [split [rfile $OUT/bench_again/results.txt] \n] {_mc }]
    list [llength $a] [expr {$a eq $b}]
} -result {80 1}

test bench-4 {negative control: a tightened limit makes the bench fail for that quantity only} -constraints {kit tools} -body {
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
test cace-1 {CACE datasheet + plain bench + comparison: exit 0, corners equal, MC comparable} -constraints {kit tools cace} -body {
    lassign [run tclsh $BENCH/sch_flow.tcl -build $OUT/flow -cace $CACE -docs $OUT/flow/docs] rc out
    set cmp [rfile $OUT/flow/compare.log]
    list $rc [regexp {CACE exit 0 \(all specs pass\)} $out] \
        [regexp {corners: max relative difference (\S+)} $cmp -> d] [expr {$d <= 1e-4}] \
        [regexp -all -line {^AGREE \S+_mc n=20 } $cmp] [regexp -all -line {^AGREE \S+_mc same draw} $cmp] \
        [regexp -all -line {^AGREE } $cmp] [regexp {compare_cace: AGREE} $cmp] \
        [file exists $OUT/flow/docs/tc_small_schematic.md] [regexp {sch_flow: PASS} $out]
} -result {0 1 1 1 4 4 44 1 1 1}

test cace-2 {negative control: a violated spec makes CACE exit 2 and the flow fail, no datasheet} -constraints {kit tools cace} -body {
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

test cace-3 {negative control: a schematic that does not netlist makes CACE exit 1 (error)} -constraints {kit tools cace} -body {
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

test cace-4 {CACE exits 0 on an invalid datasheet; the flow still fails (no run summary)} -constraints {kit tools cace} -body {
    set p $OUT/cace_badyaml
    file mkdir $p/cace
    file copy $CASE/xschem $p/xschem
    set fh [open $p/cace/tc_small.yaml w]; puts $fh "name: tc_small"; close $fh
    lassign [run $CACE $p/cace/tc_small.yaml] crc cout
    lassign [run tclsh $BENCH/sch_flow.tcl -build $p/flow -proj $p -cace $CACE -docs $p/docs] rc out
    list $crc [regexp {Field "description" is missing} $cout] $rc [regexp {CACE exit 0 but no run summary} $out] [file exists $p/docs]
} -result {0 1 1 1 0}

cleanupTests

# compare_cace.tcl -- does the CACE datasheet run agree with the plain bench?
#
#   tclsh compare_cace.tcl CACE_RUN_DIR PLAIN_RESULTS OUT_RESULTS ?RELTOL?
#
# CACE_RUN_DIR is one runs/RUN_* folder of a CACE run of cace/tc_small.yaml.
# Every simulation there leaves conditions.yaml and tb_tc_small_<N>.data
# ("vout idd gain f3db"). They are turned into checker-format lines
# (OUT_RESULTS), so flow/checker.tcl can judge CACE's numbers too, and compared
# with the plain bench results:
#  - corners: every (corner, temperature) must exist on both sides and agree
#    within RELTOL (default 1e-4, relative). Both sides run the same ngspice,
#    models, DUT netlist and analyses; the values are printed with 6 significant
#    digits, so the only expected difference is print rounding (< 1e-5).
#  - Monte Carlo: both sides have 20 runs; CACE draws seed k in process k,
#    the plain bench draws seeds in sequence in one process, so the samples
#    differ except one: the CACE iteration whose seed equals the plain bench
#    seed must equal plain run 1 (same RELTOL). Mean and sigma must be
#    comparable: |mean difference| < 3 * sigma * sqrt(2/n) (3 standard errors
#    of a difference of two n-sample means) and sigma ratio within [0.5, 2]
#    (for n = 20 a ratio outside that has p < 0.5 % when both come from one
#    distribution).
# Prints one line per comparison; exit 0 agree, 1 disagree, 2 bad input.

proc die {code msg} { puts stderr "compare_cace: $msg"; exit $code }

proc read_yaml_flat {file} {
    set d [dict create]
    set fh [open $file]
    foreach l [split [read $fh] \n] {
        if {[regexp {^(\w+):\s*'?([^']*)'?\s*$} $l -> k v]} { dict set d $k $v }
    }
    close $fh
    return $d
}

proc read_plain {file} {
    set d [dict create]
    set fh [open $file]
    foreach l [split [read $fh] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] == 3} { dict set d "[lindex $w 0] [lindex $w 1]" [lindex $w 2] }
    }
    close $fh
    return $d
}

proc stats {xs} {
    set n [llength $xs]; set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    set m [expr {$s / $n}]; set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($q / ($n - 1))}] $n]
}

lassign $argv rundir plain outres reltol
if {$reltol eq ""} { set reltol 1e-4 }
if {$outres eq ""} { die 2 "usage: tclsh compare_cace.tcl CACE_RUN_DIR PLAIN_RESULTS OUT_RESULTS ?RELTOL?" }
if {![file isdirectory $rundir/parameters]} { die 2 "'$rundir' is not a CACE run folder" }
if {![file exists $plain]} { die 2 "plain results '$plain' missing" }
set P [read_plain $plain]

set names {vout idd gain f3db}
set lines {}
set mc [dict create]; set seeds {}
foreach par {corners montecarlo} {
    set datas [glob -nocomplain $rundir/parameters/$par/run_*/tb_tc_small_*.data \
                   $rundir/parameters/$par/run_*/run_*/tb_tc_small_*.data]
    if {[llength $datas] == 0} { die 2 "no CACE results for parameter '$par' in $rundir" }
    foreach f [lsort $datas] {
        set c [read_yaml_flat [file join [file dirname $f] conditions.yaml]]
        set fh [open $f]; set vals [regexp -all -inline {\S+} [read $fh]]; close $fh
        if {$par eq "corners"} {
            set key "[dict get $c corner]/[dict get $c temperature]"; set sfx ""
        } else {
            set key "mc/[dict get $c temperature]/seed[dict get $c iterations]"; set sfx _mc
            lappend seeds [dict get $c iterations]
        }
        foreach n $names v $vals {
            if {$n eq ""} break
            lappend lines "$n$sfx $key $v"
            if {$par eq "montecarlo"} { dict lappend mc $n$sfx $v; dict set mc "$n$sfx@[dict get $c iterations]" $v }
        }
    }
}
lappend lines "mc_runs cace [llength $seeds]"
set fh [open $outres w]; puts $fh [join $lines \n]; close $fh

set bad 0; set maxrel 0.0
# Corners
foreach l $lines {
    lassign $l q key v
    if {[string match *_mc $q] || $q eq "mc_runs"} continue
    if {![dict exists $P "$q $key"]} { puts "FAIL $q $key: not in plain bench"; incr bad; continue }
    set p [dict get $P "$q $key"]
    if {![string is double -strict $v] || ![string is double -strict $p]} { puts "FAIL $q $key: cace '$v' plain '$p'"; incr bad; continue }
    set rel [expr {abs($v - $p) / max(abs($p), 1e-30)}]
    set maxrel [expr {max($maxrel, $rel)}]
    set ok [expr {$rel <= $reltol}]
    puts "[expr {$ok ? "AGREE" : "FAIL "}] $q $key cace $v plain $p rel [format %.2e $rel]"
    if {!$ok} { incr bad }
}
set ncorner [llength [lsearch -all -regexp $lines {^(vout|idd|gain|f3db) }]]
set nplain [llength [lsearch -all -regexp [dict keys $P] {^(vout|idd|gain|f3db) }]]
if {$ncorner != $nplain || $ncorner == 0} { puts "FAIL corner result counts: cace $ncorner plain $nplain"; incr bad }
puts "corners: max relative difference [format %.2e $maxrel] (tolerance $reltol)"
# Monte Carlo
regexp {seed(\d+)} [lsearch -inline -regexp [dict keys $P] {^mc_runs }] -> pseed
foreach n {vout_mc idd_mc gain_mc f3db_mc} {
    set cv [dict get $mc $n]
    set pv {}
    dict for {k v} $P { if {[lindex $k 0] eq $n} { lappend pv $v } }
    if {[llength $cv] < 2 || [llength $cv] != [llength $pv]} { puts "FAIL $n: run counts cace [llength $cv] plain [llength $pv]"; incr bad; continue }
    lassign [stats $cv] mc_ sc nc
    lassign [stats $pv] mp sp np
    set se [expr {3.0 * max($sc, $sp) * sqrt(2.0 / $nc)}]
    set okm [expr {abs($mc_ - $mp) < $se}]
    set ratio [expr {$sp > 0 ? $sc / $sp : 0}]
    set oks [expr {$ratio >= 0.5 && $ratio <= 2.0}]
    puts "[expr {$okm && $oks ? "AGREE" : "FAIL "}] $n n=$nc mean cace [format %.6g $mc_] plain [format %.6g $mp] (|d| [format %.3g [expr {abs($mc_-$mp)}]] < [format %.3g $se]) sigma cace [format %.4g $sc] plain [format %.4g $sp] ratio [format %.3f $ratio]"
    if {!($okm && $oks)} { incr bad }
    if {[info exists pseed] && [dict exists $mc "$n@$pseed"]} {
        set a [dict get $mc "$n@$pseed"]; set b [dict get $P "$n mc/27/run1"]
        set rel [expr {abs($a - $b) / max(abs($b), 1e-30)}]
        set ok [expr {$rel <= $reltol}]
        puts "[expr {$ok ? "AGREE" : "FAIL "}] $n same draw: cace seed $pseed $a plain run1 (setseed $pseed) $b rel [format %.2e $rel]"
        if {!$ok} { incr bad }
    } else {
        puts "FAIL $n: no CACE iteration with the plain bench seed"; incr bad
    }
}
puts "compare_cace: [expr {$bad ? "DISAGREE ($bad)" : "AGREE"}]"
exit [expr {$bad ? 1 : 0}]

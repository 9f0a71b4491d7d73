# run_bench.tcl -- plain ngspice bench of a cap_cmim unit array (issue 6), judged by
# flow/checker.tcl.
#
#   tclsh run_bench.tcl -cell cap1248 -netlist FILE -out DIR ?-kind sch|rc? ?-set ci?
#                       ?-runs 30? ?-seed 1? ?-limits FILE? ?-freq 1e6? ?-tranonly 0?
#
# The DUT netlist is the schematic netlist (xschem, -kind sch) or the extracted one (Magic,
# -kind rc). Capacitor j's value is read as the AC current into Pj (held at AC ground) per volt
# on BOT at -freq: C_j = |i(Pj)| / (2 pi f); everything else (VSS, the other P) at AC ground, so
# wiring capacitance to VSS/shield is not counted, only what couples top plate to BOT.
# Per corner of the set (spec/corners.tcl: the MIM library and temperature):
#   cunit      C_total / total units, fF (absolute value of one unit, wiring included)
#   c          C_j in fF (condition <kind>/<tag>/P<j>)
#   cdens      cunit / u^2, fF/um^2 (the absolute value, comparable between unit sizes)
#   ratio_err  max_j |C_j / (ratio_j * k * cunit_active) - 1| in %, cunit_active = sum C / sum units
#              (systematic: 0 in the schematic, wiring differences in the extraction)
#   c_cross    max_j>1 of the capacitance between P1 and Pj (P1 driven, BOT at AC ground), fF:
#              what the shield leaves between top-plate nets
#   ratio_sigma max_j sigma(C_j / (ratio_j k cunit_active) - 1) in % over the Monte Carlo
#              (mismatch library of the corner, setseed/reset, `runs` runs in one ngspice process)
#   ratio_sigma_rel  per capacitor (<kind>/<tag>/Pj): that sample sigma over the kit's mismatch law
#              for the drawn units, sigma_u sqrt(1/n_j - 1/N) with sigma_u = 1 % / sqrt(u^2 / um^2)
#              (flow::bench::cmim_sigma; n_j units of N): 1 when the Monte Carlo draws what the kit
#              gives, 0 when it draws nothing (a plain library section, runs that never re-draw)
# Writes DIR/results.txt ("<quantity> <kind>/<corner tag> <value>"); with -limits runs
# flow/checker.tcl. Exit 0 pass, 1 a check failed, 2 a tool/input error.
# -tranonly 1: skip the Monte Carlo (name kept from the ladder bench).

set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
source [file join $top spec corners.tcl]
namespace eval matchgrid {}
proc matchgrid::snap {v} { return [expr {round($v / 0.005) * 0.005}] }
source [file join $top lib matchgrid place.tcl]
source [file join $top lib matchgrid caparray.tcl]
source [file join $here .. cell.tcl]

array set o {-cell cap11 -netlist "" -out "" -kind sch -set ci -runs 30 -seed 1 -limits "" -freq 1e6 -tranonly 0}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "run_bench: unknown option $k"; exit 2 }
    set o($k) $v
}
if {$o(-netlist) eq "" || $o(-out) eq ""} { puts stderr "usage: run_bench.tcl -cell C -netlist F -out DIR ..."; exit 2 }
set ::env(PDK) ihp-sg13g2
proc die {msg} { puts stderr "run_bench: $msg"; exit 2 }

if {![dict exists $caparray_params $o(-cell)]} { die "no variant $o(-cell) in cells/caparray/cell.tcl" }
set prm [dict get $caparray_params $o(-cell)]
set counts [matchgrid::caparray_counts $prm]
set nc [llength $counts]
set utot 0; foreach n $counts { incr utot $n }

set net [file normalize $o(-netlist)]
if {![file exists $net]} { die "netlist $net not found" }
set ports {}
foreach l [flow::spice_lines $net] {
    set t [regexp -all -inline {\S+} $l]
    if {[string tolower [lindex $t 0]] eq ".subckt" && [lindex $t 1] eq $o(-cell)} { set ports [lrange $t 2 end] }
}
if {![llength $ports]} { die "no .subckt $o(-cell) in $net" }
foreach p [matchgrid::caparray_ports $prm] { if {$p ni $ports} { die "$o(-cell): port $p missing in $net (ports: $ports)" } }
if {![dict size [flow::count_devices $net $o(-cell)]]} { die "netlist $net has no devices in $o(-cell)" }
set out [file normalize $o(-out)]
file mkdir $out
set w [expr {2 * 3.14159265358979 * $o(-freq)}]
# the kit's mismatch law for one unit (u x u um cap_cmim): sigma(dC/C)
set sigma_unit [flow::bench::cmim_sigma [dict get $prm u] [dict get $prm u]]

proc deck_head {corner mc} {
    global o ports net nc
    set lib "cap_[dict get $corner cap][expr {$mc ? "_mismatch" : ""}]"
    set s "* cap array bench $o(-cell) [dict get $corner tag]\n.lib cornerCAP.lib $lib\n.include $net\n"
    append s ".temp [dict get $corner temp]\nXDUT [join $ports] $o(-cell)\nVSS VSS 0 0\n"
    return $s
}
# echo C_j (F) for the current AC plot, tag prefix
proc echo_caps {tag} {
    global nc w
    set s ""
    for {set j 1} {$j <= $nc} {incr j} { append s "let cc$j = mag(i(VP$j))/$w\necho \"$tag $j \$&cc$j\"\n" }
    return $s
}
# ratio errors (fractions) of a dict j -> C
proc ratio_errs {cs} {
    global counts utot
    set sum 0.0; dict for {j c} $cs { set sum [expr {$sum + $c}] }
    set cu [expr {$sum / $utot}]
    set e {}
    dict for {j c} $cs { dict set e $j [expr {$c / ([lindex $counts [expr {$j - 1}]] * $cu) - 1.0}] }
    return $e
}

set res {}
set t0 [clock milliseconds]
foreach c [matchgrid::corners::set_of $o(-set)] {
    set tag [dict get $c tag]
    set cdir [file join $out $tag]
    file mkdir $cdir
    puts "run_bench: $o(-cell) $o(-kind) corner $tag"; flush stdout
    set d [deck_head $c 0]
    append d "VBOT BOT 0 dc 0 ac 1\n"
    for {set j 1} {$j <= $nc} {incr j} { append d "VP$j P$j 0 dc 0[expr {$j == 1 ? " ac 0" : ""}]\n" }
    append d ".control\nac lin 1 $o(-freq) $o(-freq)\n[echo_caps CAP]"
    # cross coupling: drive P1, BOT at AC ground
    append d "alter VBOT ac=0\nalter VP1 ac=1\nac lin 1 $o(-freq) $o(-freq)\n[echo_caps CROSS]quit\n.endc\n.end\n"
    flow::spit [file join $cdir ac.cir] $d
    set log [flow::ngspice [file join $cdir ac.cir] $cdir]
    foreach q {CAP CROSS} {
        set v {}
        foreach {- j x} [regexp -all -inline -line "^$q (\\d+) (\\S+)" $log] { dict set v $j $x }
        if {[dict size $v] != $nc} { die "$tag: $q: [dict size $v] values, expected $nc (log $cdir/ac.log)" }
        set rr($q) $v
    }
    set sum 0.0; dict for {j x} $rr(CAP) { set sum [expr {$sum + $x}]; lappend res [list c $o(-kind)/$tag/P$j [expr {$x * 1e15}]] }
    lappend res [list cunit $o(-kind)/$tag [expr {$sum / $utot * 1e15}]]
    lappend res [list cdens $o(-kind)/$tag [expr {$sum / $utot * 1e15 / ([dict get $prm u] ** 2)}]]
    set em 0.0
    dict for {j e} [ratio_errs $rr(CAP)] { set em [expr {max($em, abs($e))}] }
    lappend res [list ratio_err $o(-kind)/$tag [expr {$em * 100}]]
    set cx 0.0
    dict for {j x} $rr(CROSS) { if {$j > 1} { set cx [expr {max($cx, $x)}] } }
    lappend res [list c_cross $o(-kind)/$tag [expr {$cx * 1e15}]]
    if {$o(-tranonly)} continue
    # Monte Carlo
    set d [deck_head $c 1]
    append d "VBOT BOT 0 dc 0 ac 1\n"
    for {set j 1} {$j <= $nc} {incr j} { append d "VP$j P$j 0 dc 0\n" }
    append d [flow::mc_control $o(-seed) $o(-runs) "  ac lin 1 $o(-freq) $o(-freq)\n[echo_caps MC]"]
    append d ".end\n"
    flow::spit [file join $cdir mc.cir] $d
    set log [flow::ngspice [file join $cdir mc.cir] $cdir]
    if {![regexp -line {^MC done: (\d+) runs, seed (\d+)} $log -> nr sd] || $nr != $o(-runs)} { die "$tag: Monte Carlo did not finish (log $cdir/mc.log)" }
    set vals [regexp -all -inline -line {^MC (\d+) (\S+)} $log]
    if {[llength $vals] != 3 * $nc * $o(-runs)} { die "$tag: [expr {[llength $vals] / 3}] MC values, expected [expr {$nc * $o(-runs)}]" }
    set errs {}
    for {set i 0} {$i < $o(-runs)} {incr i} {
        set cs {}
        for {set j 1} {$j <= $nc} {incr j} {
            set base [expr {3 * ($i * $nc + $j - 1)}]
            dict set cs [lindex $vals [expr {$base + 1}]] [lindex $vals [expr {$base + 2}]]
        }
        dict for {j e} [ratio_errs $cs] { dict lappend errs $j $e }
    }
    set smax 0.0
    dict for {j es} $errs {
        set sj [flow::bench::sample_sigma $es]
        set smax [expr {max($smax, $sj)}]
        # against the kit's law for the drawn units (zero spread: no mismatch was drawn)
        set ej [expr {$sigma_unit * sqrt(1.0 / [lindex $counts [expr {$j - 1}]] - 1.0 / $utot)}]
        lappend res [list ratio_sigma_rel $o(-kind)/$tag/P$j [expr {$sj / $ej}]]
    }
    lappend res [list ratio_sigma $o(-kind)/$tag [expr {$smax * 100}]]
    puts "run_bench: $tag MC seed $sd, $nr runs"
}
if {!$o(-tranonly)} { lappend res [list mc_runs $o(-kind) $o(-runs)] }
flow::bench::results_exit $out $res $t0 $o(-limits)

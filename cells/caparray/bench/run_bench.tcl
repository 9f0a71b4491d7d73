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
# The reductions to a worst value (ratio_err, c_cross, ratio_sigma) and the readers of the ngspice
# output are procs of namespace cbench; sourcing this file defines them without running the bench
# (tests/caparray_kat.test feeds them planted values).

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

proc die {msg} { puts stderr "run_bench: $msg"; exit 2 }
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
namespace eval cbench {}
# ratio errors (fractions) of a dict j -> C, for the unit counts (list, capacitor j = element j-1):
# C_j / (n_j * cu) - 1 with cu = sum C / sum n
proc cbench::ratio_errs {cs counts} {
    set utot 0; foreach n $counts { incr utot $n }
    if {[dict size $cs] != [llength $counts]} { error "ratio_errs: [dict size $cs] capacitances for [llength $counts] counts" }
    set sum 0.0; dict for {j c} $cs { set sum [expr {$sum + $c}] }
    set cu [expr {$sum / $utot}]
    set e {}
    dict for {j c} $cs { dict set e $j [expr {$c / ([lindex $counts [expr {$j - 1}]] * $cu) - 1.0}] }
    return $e
}
# ratio_err: the largest |error| over the capacitors (a fraction, >= 0)
proc cbench::worst_ratio_err {cs counts} {
    set em 0.0
    dict for {j e} [ratio_errs $cs $counts] { set em [expr {max($em, abs($e))}] }
    return $em
}
# c_cross: the largest capacitance between P1 and another Pj (dict j -> C with P1 driven; j = 1 is
# P1's own total and is not a coupling)
proc cbench::worst_cross {cross} {
    set cx 0.0
    dict for {j x} $cross { if {$j > 1} { set cx [expr {max($cx, $x)}] } }
    return $cx
}
# Monte Carlo: runs = list of dicts j -> C (one per run). Returns {sigmas smax}: sigmas a dict
# j -> sample sigma of capacitor j's ratio error (fraction), smax the largest of them
proc cbench::mc_sigmas {runs counts} {
    set errs {}
    foreach cs $runs { dict for {j e} [ratio_errs $cs $counts] { dict lappend errs $j $e } }
    set sig {}; set smax 0.0
    dict for {j es} $errs {
        set sj [flow::bench::sample_sigma $es]
        dict set sig $j $sj
        set smax [expr {max($smax, $sj)}]
    }
    return [list $sig $smax]
}
# the "<tag> <j> <value>" lines of an ngspice log, in order: a list of {j value}. A line that starts
# with the tag and is not "<tag> <integer> <number>" is an error naming the line.
proc cbench::tagged {log tag} {
    set r {}
    set n 0
    foreach line [split $log \n] {
        incr n
        if {[lindex [split [string trim $line]] 0] ne $tag} continue
        if {![regexp "^\\s*$tag (\\d+) (\\S+)\\s*\$" $line -> j x] || ![string is double -strict $x]} {
            error "line $n of the ngspice output is not '$tag <capacitor> <value>': '$line'"
        }
        lappend r [list $j $x]
    }
    return $r
}

proc cbench::main {argv} {
    global o prm counts nc utot net ports out w sigma_unit caparray_params
    array set o {-cell cap11 -netlist "" -out "" -kind sch -set ci -runs 30 -seed 1 -limits "" -freq 1e6 -tranonly 0}
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "run_bench: unknown option $k"; exit 2 }
        set o($k) $v
    }
    if {$o(-netlist) eq "" || $o(-out) eq ""} { puts stderr "usage: run_bench.tcl -cell C -netlist F -out DIR ..."; exit 2 }
    set ::env(PDK) ihp-sg13g2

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
            if {[catch {cbench::tagged $log $q} pairs]} { die "$tag: $pairs (log $cdir/ac.log)" }
            set v {}
            foreach jx $pairs { dict set v {*}$jx }
            if {[llength $pairs] != $nc || [dict size $v] != $nc} { die "$tag: $q: [llength $pairs] values, expected $nc (log $cdir/ac.log)" }
            set rr($q) $v
        }
        set sum 0.0; dict for {j x} $rr(CAP) { set sum [expr {$sum + $x}]; lappend res [list c $o(-kind)/$tag/P$j [expr {$x * 1e15}]] }
        lappend res [list cunit $o(-kind)/$tag [expr {$sum / $utot * 1e15}]]
        lappend res [list cdens $o(-kind)/$tag [expr {$sum / $utot * 1e15 / ([dict get $prm u] ** 2)}]]
        lappend res [list ratio_err $o(-kind)/$tag [expr {[cbench::worst_ratio_err $rr(CAP) $counts] * 100}]]
        lappend res [list c_cross $o(-kind)/$tag [expr {[cbench::worst_cross $rr(CROSS)] * 1e15}]]
        if {$o(-tranonly)} continue
        # Monte Carlo
        set d [deck_head $c 1]
        append d "VBOT BOT 0 dc 0 ac 1\n"
        for {set j 1} {$j <= $nc} {incr j} { append d "VP$j P$j 0 dc 0\n" }
        append d [flow::mc_control $o(-seed) $o(-runs) "  ac lin 1 $o(-freq) $o(-freq)\n[echo_caps MCCAP]"]
        append d ".end\n"
        flow::spit [file join $cdir mc.cir] $d
        set log [flow::ngspice [file join $cdir mc.cir] $cdir]
        if {![regexp -line {^MC done: (\d+) runs, seed (\d+)} $log -> nr sd] || $nr != $o(-runs)} { die "$tag: Monte Carlo did not finish (log $cdir/mc.log)" }
        if {[catch {cbench::tagged $log MCCAP} vals]} { die "$tag: $vals (log $cdir/mc.log)" }
        if {[llength $vals] != $nc * $o(-runs)} { die "$tag: [llength $vals] MC values, expected [expr {$nc * $o(-runs)}]" }
        set runs {}
        for {set i 0} {$i < $o(-runs)} {incr i} {
            set cs {}
            for {set j 1} {$j <= $nc} {incr j} {
                lassign [lindex $vals [expr {$i * $nc + $j - 1}]] jj x
                if {$jj != $j} { die "$tag: MC value [expr {$i * $nc + $j}] is of capacitor $jj, expected $j (log $cdir/mc.log)" }
                dict set cs $j $x
            }
            lappend runs $cs
        }
        lassign [cbench::mc_sigmas $runs $counts] sig smax
        dict for {j sj} $sig {
            # against the kit's law for the drawn units (zero spread: no mismatch was drawn)
            set ej [expr {$sigma_unit * sqrt(1.0 / [lindex $counts [expr {$j - 1}]] - 1.0 / $utot)}]
            lappend res [list ratio_sigma_rel $o(-kind)/$tag/P$j [expr {$sj / $ej}]]
        }
        lappend res [list ratio_sigma $o(-kind)/$tag [expr {$smax * 100}]]
        puts "run_bench: $tag MC seed $sd, $nr runs"
    }
    if {!$o(-tranonly)} { lappend res [list mc_runs $o(-kind) $o(-runs)] }
    flow::bench::results_exit $out $res $t0 $o(-limits)
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cbench::main $::argv
}

# run_bench.tcl -- plain ngspice bench of the npn13G2 quad (the fallback of the CACE datasheet).
#
#   tclsh run_bench.tcl -dut NETLIST -cell quad_e2 -out DIR ?-tag sch? ?-set ci? ?-seed 1?
#                       ?-runs 30? ?-limits FILE?
#
# The bench (docs/spec.md section 4, the pair-offset bench of spec/hbt_mc.cir): the quad as a
# differential pair with ideal 2 kohm loads to VCC, an ideal 200 uA tail, input common mode
# 1.0 V; the differential input vid is swept -40..+40 mV in 0.5 mV steps and the offset is
# the vid at which v(op)-v(on) crosses 0 (meas; no closed loop, see the toolchain notes).
#   1. one ngspice process per corner of the set (spec/corners.tcl; HBT lib section, temperature,
#      VCC = VDDH of the corner), typical models without mismatch: offset_sys (the systematic
#      offset of this netlist), gain, vout_cm, vtail, vce, icc;
#   2. one ngspice process for the seeded Monte Carlo at the nominal corner with
#      hbt_typ_mismatch: `setseed SEED; reset`, then RUNS runs, each re-drawn by `reset`
#      (flow::mc_control): offset_mc per run, written to DIR/mc_offsets.txt; offset_mc_mean and
#      offset_mc_sigma (the random part, sample standard deviation) are added to the results.
# All values go to DIR/results.txt ("<quantity> <tag>/<condition> <value>") and are judged by
# flow/checker.tcl against LIMITS when given.  Exit 0 pass, 1 a check failed, 2 a tool error.
# The same runs also write their waves (wrdata): DIR/sweep_<corner>.txt (VD, v(op), v(on),
# v(tail), i(VCC) of the DC sweep) and DIR/mc_waves.txt (VD, v(op)-v(on) of every Monte Carlo run,
# one block of sweep points per run), from which tests/quad.test recomputes every figure in Tcl
# (a second code path: crossing by linear interpolation, chord slope, the VD = 0 point).
# Sourcing this file defines the procs and runs nothing (tests/quad_kat.test).
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]
source [file join $top spec corners.tcl]

namespace eval ::qbench {}

proc ::qbench::circuit {dut cell hlib temp vcc} {
    return "* npn13G2 quad pair-offset bench ($cell)
.lib cornerHBT.lib $hlib
.include $dut
.temp $temp
VCC vcc 0 $vcc
VCM cm 0 1.0
VD d 0 dc 0
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
RLA vcc on 2k
RLB vcc op 2k
IT tail 0 200u
X1 on op inp inn tail 0 $cell
"
}

# ngspice commands measuring one point; results appended to $res with condition $cond; the sweep's
# waves written to $wave (Monte Carlo: appended, one block per run)
proc ::qbench::measure {res cond {mc 0} {wave ""}} {
    set r $res
    set s "op\nlet vcm = (v(op)+v(on))/2\nlet vt = v(tail)\nlet vce = vcm - vt\nlet icc = -i(VCC)\n"
    if {!$mc} {
        foreach q {vcm vt vce icc} n {vout_cm vtail vce icc} { append s "echo \"$n $cond \$&$q\" >> $r\n" }
    }
    append s "dc VD -0.04 0.04 0.0005\nlet vo = v(op)-v(on)\nmeas dc vos when vo=0 cross=1\n"
    if {$mc} {
        append s "echo \"offset_mc $cond\$&mc_k \$&vos\" >> $r\n"
        if {$wave ne ""} { append s "set appendwrite\nwrdata $wave vo\n" }
    } else {
        append s "let g = deriv(vo)\nmeas dc gain find g when vo=0 cross=1\n"
        append s "echo \"offset_sys $cond \$&vos\" >> $r\necho \"gain $cond \$&gain\" >> $r\n"
        if {$wave ne ""} { append s "wrdata $wave v(op) v(on) v(tail) i(VCC)\n" }
    }
    return $s
}

# the Monte Carlo offsets of a results file, in order: every offset_mc line must be
# "offset_mc <condition> <number>" (a line it cannot read is an error naming it)
proc ::qbench::mc_values {res} {
    set v {}
    set n 0
    foreach line [split [flow::slurp $res] \n] {
        incr n
        if {![string match offset_mc\ * $line]} continue
        if {![regexp {^offset_mc \S+ (\S+)$} $line -> x] || ![string is double -strict $x]} {
            error "[file tail $res] line $n is not 'offset_mc <run> <offset>': '$line'"
        }
        lappend v $x
    }
    return $v
}
# mean and sample standard deviation of a list
proc ::qbench::mc_stats {v} {
    set k [llength $v]
    if {$k < 2} { error "mc_stats: $k values" }
    set m [expr {[tcl::mathop::+ {*}$v] / double($k)}]
    set ss 0.0; foreach x $v { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($ss / ($k - 1))}]]
}

proc ::qbench::main {argv} {
    array set o {-dut "" -cell "" -out "" -tag sch -set ci -seed 1 -runs 30 -limits ""}
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "run_bench: unknown option $k"; return 2 }
        set o($k) $v
    }
    foreach k {-dut -cell -out} { if {$o($k) eq ""} { puts stderr "run_bench: $k is required"; return 2 } }
    set dut [file normalize $o(-dut)]
    if {![file exists $dut]} { puts stderr "run_bench: DUT netlist $dut missing"; return 2 }
    set n [flow::count_devices $dut $o(-cell)]
    if {![dict size $n]} { puts stderr "run_bench: $dut has no devices in $o(-cell)"; return 2 }
    puts "run_bench: DUT $dut ($o(-cell): [flow::devsum $n])"
    set out [file normalize $o(-out)]
    file mkdir $out
    set res [file join $out results.txt]
    file delete -force $res
    set tag $o(-tag)
    set times {}
    if {[catch {
        foreach c [matchgrid::corners::set_of $o(-set)] {
            set t0 [clock milliseconds]
            set ct [dict get $c tag]
            set deck [file join $out corner_$ct.spice]
            flow::spit $deck "[circuit $dut $o(-cell) hbt_[dict get $c hbt] [dict get $c temp] [dict get $c vddh]].control\n[measure $res $tag/$ct 0 [file join $out sweep_$ct.txt]]quit\n.endc\n.end\n"
            flow::ngspice $deck [file join $out run]
            lappend times $ct [expr {([clock milliseconds] - $t0) / 1000.0}]
        }
        if {$o(-runs) > 0} {
            set t0 [clock milliseconds]
            set c [lindex [matchgrid::corners::set_of nominal] 0]
            set deck [file join $out mc.spice]
            file delete -force [file join $out mc_waves.txt]
            flow::spit $deck "[circuit $dut $o(-cell) hbt_typ_mismatch [dict get $c temp] [dict get $c vddh]][flow::mc_control $o(-seed) $o(-runs) [measure $res $tag/mc/run 1 [file join $out mc_waves.txt]]].end\n"
            set log [flow::ngspice $deck [file join $out run]]
            if {![regexp "MC done: $o(-runs) runs, seed $o(-seed)" [flow::slurp [file join $out run mc.log]]]} { error "Monte Carlo did not finish" }
            lappend times mc [expr {([clock milliseconds] - $t0) / 1000.0}]
            puts "run_bench: Monte Carlo seed $o(-seed), $o(-runs) runs (one ngspice process)"
        }
    } msg]} { puts stderr "run_bench: $msg"; return 2 }
    # Monte Carlo statistics (random part; the mean is the systematic part seen under mismatch)
    if {$o(-runs) > 0} {
        if {[catch {qbench::mc_values $res} v]} { puts stderr "run_bench: $v"; return 2 }
        set fh [open [file join $out mc_offsets.txt] w]
        puts $fh "# $o(-cell) $tag offset (V), seed $o(-seed), $o(-runs) runs, hbt_typ_mismatch 27 C"
        foreach x $v { puts $fh $x }
        close $fh
        set k [llength $v]
        if {$k != $o(-runs)} { puts stderr "run_bench: Monte Carlo gave $k offsets for $o(-runs) runs (see $res)"; return 2 }
        if {$k >= 2} {
            lassign [qbench::mc_stats $v] m sd
            set fh [open $res a]
            puts $fh "offset_mc_mean $tag/mc $m"
            puts $fh "offset_mc_sigma $tag/mc $sd"
            puts $fh "mc_runs $tag/seed$o(-seed) $k"
            close $fh
            puts [format "run_bench: %s %s offset MC: mean %.3f mV, sigma %.3f mV (%d runs)" $o(-cell) $tag [expr {$m*1e3}] [expr {$sd*1e3}] $k]
        }
    }
    foreach line [split [flow::slurp $res] \n] {
        if {[regexp {^offset_sys (\S+) (\S+)$} $line -> c x] && [string is double -strict $x]} {
            puts [format "run_bench: %s systematic offset %s: %.4f mV" $o(-cell) $c [expr {$x*1e3}]]
        }
    }
    puts "run_bench: ngspice seconds: $times"
    if {$o(-limits) eq ""} { return 0 }
    return [::checker::run $res $o(-limits)]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::qbench::main $::argv]
}

# Known answers of the ladder bench's reductions (issue 28), without the real ladder.
#  - the bench's own deck (cells/ladder/bench/run_bench.tcl, its .control meas and its Tcl
#    reductions) run on stub ladders of sources (tests/cases/ladder_kat/stub_*.spice): planted tap
#    voltages and a planted middle-tap wave, the answers by arithmetic (each stub's first line);
#    the worst tap first (stub_first) and last (stub_last), a late re-entry into the settling band
#    after an early one (both stubs: the big excursion first, then the small one, and the other
#    way round), and a tap that never leaves the band (stub_flat: 0)
#  - the Monte Carlo reduction (largest sample sigma over the taps) on planted values, the worst
#    tap first and last (mc_first.txt, mc_last.txt)
#  - the second methods' own reductions (lbench::hand_figures, lbench::last_exit, lbench::hand_taps
#    on a two-segment network with planted strip values, net_small.spice)
#  - every reader stops on a line it cannot read and names it (values, wrdata wave, netlist)
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(PDK) ihp-sg13g2
set ::env(OMP_WAIT_POLICY) PASSIVE
set bench [file join $root cells ladder bench run_bench.tcl]
source $bench
set case [file join $root tests cases ladder_kat]
set work [file join $root build tests ladder_kat]
file delete -force $work
file mkdir $work
set T0 [clock milliseconds]

proc errof {script} { catch {uplevel 1 $script} m; return $m }
# the bench on a stub, one corner, no Monte Carlo: dict quantity -> value
proc stub_run {name} {
    global bench case work
    set d [file join $work $name]
    set rc [catch {exec [info nameofexecutable] $bench -cell ladder16 -netlist [file join $case stub_$name.spice] -out $d \
                       -kind stub -set nominal -tranonly 1 2>@1} out]
    if {$rc} { error "bench on stub_$name failed: $out" }
    set r {}
    foreach l [split [string trim [flow::slurp [file join $d results.txt]]] \n] {
        if {[llength $l] != 3} { error "results line cannot be read: '$l'" }
        dict set r [lindex $l 0] [lindex $l 2]
    }
    return $r
}
# values rounded for comparison: LSB and steps to 1e-4 (the taps are echoed to 1 uV = 2e-5 LSB),
# times to 0.01 ps
proc rounded {r} {
    set out {}
    foreach q {tap_err tap_errl step_min step_max} { lappend out $q [format %.4f [dict get $r $q]] }
    foreach q {t_kick t_load} { lappend out $q [format %.2f [expr {[dict get $r $q] * 1e12}]] }
    return $out
}
set tag tt_typ_typ_T27_Lnom_Hnom
foreach s {first last flat} { set R($s) [stub_run $s] }

test ladder-kat-1.1 {the bench's deck on stub_first (worst unloaded tap T1, worst loaded T15, big excursion then a small late one): planted answers} {
    rounded $R(first)
} {tap_err 0.0400 tap_errl 0.0500 step_min 0.9200 step_max 1.0800 t_kick 600.00 t_load 787.50}
test ladder-kat-1.2 {the bench's deck on stub_last (worst unloaded tap T15, negative; worst loaded T1; small excursion then a big negative late one): planted answers} {
    rounded $R(last)
} {tap_err 0.0400 tap_errl 0.0500 step_min 0.9200 step_max 1.0800 t_kick 600.00 t_load 910.00}
test ladder-kat-1.3 {the bench's deck on stub_flat (ideal taps, a middle tap that never leaves the band): errors 0, steps 1, settling 0} {
    rounded $R(flat)
} {tap_err 0.0000 tap_errl 0.0000 step_min 1.0000 step_max 1.0000 t_kick 0.00 t_load 0.00}

test ladder-kat-2.1 {second methods' reductions on the stubs' own outputs: hand_figures on their tap voltages, last_exit on their wrdata waves} {
    set out {}
    foreach s {first last flat} {
        set d [file join $work $s $tag]
        set v [lbench::read_values [file join $d dc_values.txt]]
        set h [lbench::hand_figures [dict get $v DC0] [dict get $v DC1] 16 0.8 1.2 0.05]
        set tv [lbench::wave_read [file join $d tran_mid.txt]]
        dict set h t_kick [expr {[lbench::last_exit $tv 100e-12 1.45e-9 5e-4] - 100e-12}]
        dict set h t_load [expr {[lbench::last_exit $tv 1.5e-9 3e-9 5e-4] - 1.5e-9}]
        lappend out $s [rounded $h]
    }
    set out
} {first {tap_err 0.0400 tap_errl 0.0500 step_min 0.9200 step_max 1.0800 t_kick 600.00 t_load 787.50} last {tap_err 0.0400 tap_errl 0.0500 step_min 0.9200 step_max 1.0800 t_kick 600.00 t_load 910.00} flat {tap_err 0.0000 tap_errl 0.0000 step_min 1.0000 step_max 1.0000 t_kick 0.00 t_load 0.00}}
test ladder-kat-2.2 {last_exit on synthetic waves: the late re-entry counts whichever excursion is bigger; a wave inside the band gives the window start; the reference is the value at the window end} {
    # band 1 around the final value 10; excursions 5 (early) and 2 (late) in both orders
    set a {0 10 1 15 2 10 5 10 6 12 8 10 10 10}
    set b {0 10 1 12 2 10 5 10 6 15 8 10 10 10}
    # a wave that ends elsewhere: the band is around its last value 20
    set c {0 10 4 20 10 20}
    list [lbench::last_exit $a 0 10 1] [lbench::last_exit $b 0 10 1] [lbench::last_exit {0 10 5 10.5 10 10} 0 10 1] \
         [lbench::last_exit $c 0 10 1] [lbench::last_exit $a 0 4 1]
} {7.0 7.6 0 3.6 1.8}
test ladder-kat-2.3 {hand_taps on net_small (strips planted 100 and 200 ohm, wires 10 + 5 ohm, a dummy strip on VSS): V(T1) unloaded and with 1 mA drawn} {
    set net [lbench::dc_network [file join $case net_small.spice] lad2]
    set rs [dict create {l=1.4u w=2u} 100.0 {l=2.8e-6 w=2e-6} 200.0]
    list [format %.9f [dict get [lbench::hand_taps $net $rs 2 0.8 1.2 0] 1]] [format %.9f [dict get [lbench::hand_taps $net $rs 2 0.8 1.2 1e-3] 1]]
} {0.946031746 0.873015873}
test ladder-kat-2.4 {the Monte Carlo reduction: the largest sample sigma over the inner taps and its tap, the worst tap first (T1) and last (T15)} {
    set out {}
    foreach f {mc_first mc_last} {
        set mf [lbench::mc_figures [lbench::read_values [file join $case $f.txt]] 16 4 0.05 [list apply {{k} { return 0.01 }}]]
        # sigma of {0 d 0 d} is d sqrt(1/3): 2 mV -> 1.1547 mV = 0.023094 LSB; 1 mV and 0.5 mV for the rest
        set rel [dict get $mf rel]
        lappend out $f [format %.6f [dict get $mf tap_sigma]] T[dict get $mf kmax] \
            [format %.4f [dict get $rel 1]] [format %.4f [dict get $rel 7]] [format %.4f [dict get $rel 9]] [format %.4f [dict get $rel 15]]
    }
    set out
} {mc_first 0.023094 T1 2.3094 0.5774 1.1547 0.5774 mc_last 0.023094 T15 0.5774 1.1547 0.5774 2.3094}

test ladder-kat-3.1 {the values reader stops on a line it cannot read and names it} {
    string map [list $case CASE] [errof { lbench::read_values [file join $case values_garbled.txt] }]
} {CASE/values_garbled.txt line 3 cannot be read: 'DC0 2 0.85Warning: singular matrix'}
test ladder-kat-3.2 {the wave reader stops on a line it cannot read and names it} {
    string map [list $case CASE] [errof { lbench::wave_read [file join $case wave_garbled.txt] }]
} {CASE/wave_garbled.txt line 3 cannot be read: ' 2.00000000e-12  1.0000000Warning'}
test ladder-kat-3.3 {the netlist reader stops on a subcircuit line it cannot read (an inductor) and names it} {
    string map [list $case CASE] [errof { lbench::dc_network [file join $case net_garbled.spice] lad2 }]
} {CASE/net_garbled.spice: line of subcircuit lad2 not read (no R, C or rppd strip): 'L1 T1.t1 T1 1n'}
test ladder-kat-3.4 {a values file the bench wrote (stub_first), one line garbled: the reader names it} {
    # the values of stub_first with one line garbled, read back by the bench's own reader
    set f [file join $work garbled_values.txt]
    flow::spit $f [string map {"DC1 5 " "DC1 5 x"} [flow::slurp [file join $work first $tag dc_values.txt]]]
    regsub {^.*line (\d+) cannot be read: '(.*)'$} [errof { lbench::read_values $f }] {line \1: \2}
} {line 23: DC1 5 x0.925}

puts "ladder_kat: [expr {([clock milliseconds] - $T0) / 1000.0}] s"
cleanupTests

# The ngspice runner: kit .spiceinit in the run directory, one process, and the
# seeded Monte Carlo loop (setseed + reset) that prints its seed and run count and
# repeats exactly for the same seed.
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set work [file join $root build tests ngspice]
file delete -force $work; file mkdir $work

# a pair of nmos with mismatch: the difference of their drain currents per run
proc mc_deck {name seed runs} {
    global work
    set body {
  op
  let di = (i(vd1) - i(vd2)) / i(vd1) * 1e6
  echo "MCVAL $&di"}
    set deck "* mismatch pair\n.lib cornerMOSlv.lib mos_tt_mismatch\n"
    append deck "vg g 0 0.6\nvd1 d1 0 0.6\nvd2 d2 0 0.6\n"
    append deck "XM1 d1 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\nXM2 d2 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
    append deck [flow::mc_control $seed $runs $body]
    append deck ".end\n"
    set f [file join $work $name.cir]
    flow::spit $f $deck
    set out [flow::ngspice $f [file join $work $name]]
    return [list [regexp -all -inline {MCVAL (\S+)} $out] $out]
}

test ngspice-1.1 {the MC loop prints seed and run count, and runs N times} {
    lassign [mc_deck a 17 20] vals out
    list [regexp {MC seed 17 runs 20} $out] [regexp {MC done: 20 runs, seed 17} $out] [expr {[llength $vals]/2}]
} {1 1 20}
test ngspice-1.2 {the same seed gives the same draws; another seed does not} {
    set a [lindex [mc_deck b 17 20] 0]
    set b [lindex [mc_deck c 17 20] 0]
    set c [lindex [mc_deck d 18 20] 0]
    list [expr {$a eq $b}] [expr {$a ne $c}]
} {1 1}
test ngspice-1.3 {mismatch is drawn anew on every reset (runs differ)} {
    set v {}
    foreach {- x} [lindex [mc_deck e 5 10] 0] { lappend v $x }
    llength [lsort -unique $v]
} 10
test ngspice-1.4 {the kit .spiceinit is copied beside the deck, with one thread per ngspice} {
    set t [flow::slurp [file join $work a .spiceinit]]
    list [string match "*osdi*psp103.osdi*" $t] [regexp -line {^set num_threads=1$} $t]
} {1 1}
test ngspice-neg-1 {a deck that fails (unknown model) is an error, not an empty pass} {
    set f [file join $work bad.cir]
    flow::spit $f "* bad\nXM1 d g 0 0 no_such_model w=1u l=1u\nvd d 0 1\n.control\nop\nquit\n.endc\n.end\n"
    list [catch {flow::ngspice $f [file join $work bad]} e] [string match "FLOW: ngspice:*" $e]
} {1 1}
test ngspice-neg-2 {printing a vector that does not exist is an error, not a silent empty value} {
    set f [file join $work novec.cir]
    flow::spit $f "* missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint nosuch\nquit\n.endc\n.end\n"
    list [catch {flow::ngspice $f [file join $work novec]} e] [string match "FLOW: ngspice:*" $e]
} {1 1}
cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# Known-answer tests of the cap-array bench's reductions to a worst value (issue 28): the largest
# |ratio error| over the capacitors (ratio_err), the largest P1-Pj coupling (c_cross) and the
# largest Monte Carlo sigma over the capacitors (ratio_sigma), each fed unequal planted inputs in
# both orders (the worst first and last), without the real array; the reader of ngspice's output
# stops at a line it cannot read; and the whole bench (its real deck text, ngspice) run on stub
# arrays of plain capacitors whose answers are known by arithmetic. A few seconds.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set ::env(PDK) ihp-sg13g2
set bench [file join $root cells caparray bench run_bench.tcl]
set work [file join $root build tests caparray_kat]
file delete -force $work
file mkdir $work
# the bench's procs, in an interp of their own (sourcing it defines them and runs nothing)
interp create kat
kat eval [list set argv {}]
kat eval [list source $bench]
proc k {args} { kat eval $args }
proc f6 {x} { format %.6f $x }

test caparray_kat-1.1 {ratio_err: the largest |C_j / (n_j cu) - 1|: planted errors -4, +1, +0.5, 0 % (a negative worst: a plain max would give 1 %, a min 0) with the worst first and last} -body {
    # counts 1 2 4 8, cu = 375 / 15 = 25 fF: 24 = 25 (1 - 4 %), 50.5 = 50 (1 + 1 %), 100.5, 200
    list [f6 [k cbench::worst_ratio_err {1 24.0e-15 2 50.5e-15 3 100.5e-15 4 200.0e-15} {1 2 4 8}]] \
         [f6 [k cbench::worst_ratio_err {1 200.0e-15 2 100.5e-15 3 50.5e-15 4 24.0e-15} {8 4 2 1}]] \
         [f6 [k cbench::worst_ratio_err {1 200.0e-15 2 24.0e-15 3 100.5e-15 4 50.5e-15} {8 1 4 2}]]
} -result {0.040000 0.040000 0.040000}

test caparray_kat-1.2 {ratio errors one by one (the sign of each kept): -4, +1, +0.5, 0 % in both orders} -body {
    list [lmap {j e} [k cbench::ratio_errs {1 24.0e-15 2 50.5e-15 3 100.5e-15 4 200.0e-15} {1 2 4 8}] {format %.4f [expr {$e * 100}]}] \
         [lmap {j e} [k cbench::ratio_errs {1 200.0e-15 2 100.5e-15 3 50.5e-15 4 24.0e-15} {8 4 2 1}] {format %.4f [expr {$e * 100}]}]
} -result {{-4.0000 1.0000 0.5000 0.0000} {0.0000 0.5000 1.0000 -4.0000}}

test caparray_kat-1.3 {c_cross: the largest P1-Pj capacitance, P1's own total (j = 1, 300 fF) left out; planted 2.5 fF first and last} -body {
    list [k cbench::worst_cross {1 300e-15 2 2.5e-15 3 1.2e-15 4 0.7e-15}] \
         [k cbench::worst_cross {1 300e-15 2 0.7e-15 3 1.2e-15 4 2.5e-15}] \
         [k cbench::worst_cross {1 300e-15 2 0.0}]
} -result {2.5e-15 2.5e-15 0.0}

test caparray_kat-1.4 {ratio_sigma: the largest per-capacitor sample sigma over the runs; planted errors (+2, 0, -1), (-2, 0, +1), (0, 0, 0) %: sigmas 2, 0, 1 %, the worst first and last} -body {
    # counts 1 1 2, cu = 10: 10.2 = 10 (1 + 2 %), 19.8 = 20 (1 - 1 %); sample sigma of (+2, -2, 0) = 2
    set a [k cbench::mc_sigmas {{1 10.2 2 10.0 3 19.8} {1 9.8 2 10.0 3 20.2} {1 10.0 2 10.0 3 20.0}} {1 1 2}]
    set b [k cbench::mc_sigmas {{1 19.8 2 10.0 3 10.2} {1 20.2 2 10.0 3 9.8} {1 20.0 2 10.0 3 10.0}} {2 1 1}]
    lmap r [list $a $b] { list [lmap {j s} [lindex $r 0] {f6 $s}] [f6 [lindex $r 1]] }
} -result {{{0.020000 0.000000 0.010000} 0.020000} {{0.010000 0.000000 0.020000} 0.020000}}

test caparray_kat-1.5 {the reader of ngspice's "<tag> <j> <value>" lines: reads them in order; a garbled value line is an error naming the line} -body {
    set log "Circuit: x\nCAP 1 2.46400E-14\nCAP 2 4.92800E-14\nCROSS 1 3E-14\nNote: done\n"
    set bad1 "CAP 1 2.46400E-14\nCAP 2 4.928E-1x4\n"
    set bad2 "CAP 1 2.46400E-14\nCAP two 4.928E-14\n"
    set bad3 "CAP 1 2.46400E-14\nCAP 2\n"
    list [k cbench::tagged $log CAP] [k cbench::tagged $log CROSS] \
         [catch {k cbench::tagged $bad1 CAP} m1] $m1 [catch {k cbench::tagged $bad2 CAP} m2] $m2 [catch {k cbench::tagged $bad3 CAP} m3] $m3
} -result {{{1 2.46400E-14} {2 4.92800E-14}} {{1 3E-14}} 1 {line 2 of the ngspice output is not 'CAP <capacitor> <value>': 'CAP 2 4.928E-1x4'} 1 {line 2 of the ngspice output is not 'CAP <capacitor> <value>': 'CAP two 4.928E-14'} 1 {line 2 of the ngspice output is not 'CAP <capacitor> <value>': 'CAP 2'}}

# ---------------------------------------------------------------- the whole bench on stub arrays
# A stub cap1248: plain capacitors Pj-BOT and P1-Pj (values planted), in a subcircuit of its own
# file (the bench counts devices: a call of an outside subcircuit counts as one). Plain C elements
# have no corner or temperature dependence: every ci corner must give the planted answers.
proc stub {name cbot cx} {
    set d [file join $::work $name]
    file mkdir $d
    set s ".subckt stubcaps P1 P2 P3 P4 BOT VSS\n"
    foreach j {1 2 3 4} c $cbot { append s "CB$j P$j BOT ${c}f\n" }
    foreach j {2 3 4} c $cx { append s "CX$j P1 P$j ${c}f\n" }
    append s "CS P1 VSS 30f\n.ends\n"
    flow::spit [file join $d stubcaps.sp] $s
    flow::spit [file join $d stub.spice] ".include [file join $d stubcaps.sp]\n.subckt cap1248 P1 P2 P3 P4 BOT VSS\nXS P1 P2 P3 P4 BOT VSS stubcaps\n.ends\n"
    set rc [catch {exec [info nameofexecutable] $::bench -cell cap1248 -netlist [file join $d stub.spice] -out [file join $d out] -kind sch -tranonly 1 2>@1} out]
    if {$rc} { error "bench on $name: $out" }
    # one line per corner: c P1..P4, cunit, ratio_err, c_cross
    set out {}
    foreach tag {tt_typ_typ_T27_Lnom_Hnom ss_wcs_wcs_T85_Llow_Hlow ff_bcs_bcs_T-40_Lhigh_Hhigh} {
        set cs [lmap l [split [flow::slurp [file join $d out results.txt]] \n] {
            if {[lindex $l 0] eq "c" && [string match sch/$tag/* [lindex $l 1]]} { format %.3f [lindex $l 2] } else continue }]
        set g {}
        foreach l [split [flow::slurp [file join $d out results.txt]] \n] {
            if {[lindex $l 1] eq "sch/$tag"} { dict set g [lindex $l 0] [lindex $l 2] }
        }
        lappend out [list $cs [format %.3f [dict get $g cunit]] [format %.4f [dict get $g ratio_err]] [format %.3f [dict get $g c_cross]]]
    }
    return $out
}
test caparray_kat-2.1 {the bench on a stub cap1248 (P1..P4 = 24, 50.5, 100.5, 200 fF to BOT; P1-P2/P3/P4 2.5, 1.2, 0.7 fF): C as planted, unit 25 fF, ratio_err 4 % (the first capacitor, negative), c_cross 2.5 fF (the first pair), at every ci corner} -body {
    stub first {24 50.5 100.5 200} {2.5 1.2 0.7}
} -result [lrepeat 3 {{24.000 50.500 100.500 200.000} 25.000 4.0000 2.500}]
test caparray_kat-2.2 {the same with the worst elsewhere (P2 49 fF: -2 %, P3 101 fF: +1 %) and the largest coupling last (P1-P4 2.5 fF): ratio_err 2 %, c_cross 2.5 fF} -body {
    stub last {25 49 101 200} {0.7 1.2 2.5}
} -result [lrepeat 3 {{25.000 49.000 101.000 200.000} 25.000 2.0000 2.500}]

interp delete kat
cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# Known answers for the quad offset bench (issue 28): its real deck text (op lets, the DC sweep,
# meas of the zero crossing, deriv for the gain, the Monte Carlo loop) run by ngspice on stub
# quads of ideal sources whose offset, gain, tail voltage and currents are planted, with the
# output rising and falling through zero (the crossing taken on either edge, the gain's sign
# kept); the Monte Carlo statistics and the reader of the Monte Carlo results fed planted values
# in both orders and a garbled line. A few seconds.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set ::env(PDK) ihp-sg13g2
set bench [file join $root cells quad bench run_bench.tcl]
set work [file join $root build tests quad_kat]
file delete -force $work
file mkdir $work
interp create qb
qb eval [list set argv {}]
qb eval [list source $bench]

# a stub quad_e2 (ports CA CB BA BB E VSS; the bench ties CA = on, CB = op, BA = inp, BB = inn,
# E = tail): the tail held at 0.25 V, collector currents 100 uA -+ G/2 (v(BA) - v(BB) - VX) to
# VSS. With the bench's 2 k loads: v(op) - v(on) = 2 k G (vid - VX): offset VX, gain 2 k G,
# vout_cm = VCC - 0.2 V, vtail 0.25 V, vce = vout_cm - 0.25, icc 200 uA (every corner: VCC is
# its VDDH, 1.5 / 1.425 / 1.575 V). In a file of its own (the bench counts the call as a device).
proc stub_bench {name g vx runs} {
    set d [file join $::work $name]
    file mkdir $d
    flow::spit [file join $d stub.sp] ".subckt stubq CA CB BA BB E VSS\nVT E VSS 0.25\nBA CA VSS I = 100u + 0.5*($g)*(v(BA)-v(BB)-($vx))\nBB CB VSS I = 100u - 0.5*($g)*(v(BA)-v(BB)-($vx))\n.ends\n"
    flow::spit [file join $d dut.spice] ".include [file join $d stub.sp]\n.subckt quad_e2 CA CB BA BB E VSS\nXS CA CB BA BB E VSS stubq\n.ends\n"
    set rc [catch {exec [info nameofexecutable] $::bench -dut [file join $d dut.spice] -cell quad_e2 -out [file join $d out] -tag k -runs $runs 2>@1} out]
    if {$rc} { error "bench on $name: $out" }
    set r {}
    foreach l [split [flow::slurp [file join $d out results.txt]] \n] {
        if {[llength $l] != 3} continue
        lassign $l q c v
        set c [lindex [split $c /] 1]
        if {$q eq "offset_mc"} { set c mc }
        # offsets in mV
        dict lappend r "$q $c" [format %.4f [expr {[string match *offset* $q] ? $v * 1e3 : $v}]]
    }
    return [lmap k [lsort [dict keys $r]] {list $k [lsort -unique [dict get $r $k]]}]
}
set want {{gain ff_bcs_bcs_T-40_Lhigh_Hhigh} G {gain ss_wcs_wcs_T85_Llow_Hlow} G {gain tt_typ_typ_T27_Lnom_Hnom} G {icc ff_bcs_bcs_T-40_Lhigh_Hhigh} 0.0002 {icc ss_wcs_wcs_T85_Llow_Hlow} 0.0002 {icc tt_typ_typ_T27_Lnom_Hnom} 0.0002 {mc_runs seed1} 3.0000 {offset_mc mc} 1.8000 {offset_mc_mean mc} 1.8000 {offset_mc_sigma mc} 0.0000 {offset_sys ff_bcs_bcs_T-40_Lhigh_Hhigh} 1.8000 {offset_sys ss_wcs_wcs_T85_Llow_Hlow} 1.8000 {offset_sys tt_typ_typ_T27_Lnom_Hnom} 1.8000 {vce ff_bcs_bcs_T-40_Lhigh_Hhigh} 1.1250 {vce ss_wcs_wcs_T85_Llow_Hlow} 0.9750 {vce tt_typ_typ_T27_Lnom_Hnom} 1.0500 {vout_cm ff_bcs_bcs_T-40_Lhigh_Hhigh} 1.3750 {vout_cm ss_wcs_wcs_T85_Llow_Hlow} 1.2250 {vout_cm tt_typ_typ_T27_Lnom_Hnom} 1.3000 {vtail ff_bcs_bcs_T-40_Lhigh_Hhigh} 0.2500 {vtail ss_wcs_wcs_T85_Llow_Hlow} 0.2500 {vtail tt_typ_typ_T27_Lnom_Hnom} 0.2500}
test quad_kat-1.1 {the bench on a stub quad with the output rising through zero (G 2.5 mA/V): offset 1.8 mV (off the 0.5 mV grid), gain +5.0, vout_cm VCC - 0.2, vtail 0.25, vce, icc 200 uA at every ci corner; 3 Monte Carlo runs: 1.8 mV each, mean 1.8 mV, sigma 0 (offsets here in mV)} -body {
    stub_bench rise 2.5e-3 1.8e-3 3
} -result [lmap {k v} [string map {G 5.0000} $want] {list $k $v}]
test quad_kat-1.2 {the same with the output falling through zero (G -2.5 mA/V, the other edge): offset 1.8 mV, gain -5.0} -body {
    stub_bench fall -2.5e-3 1.8e-3 3
} -result [lmap {k v} [string map {G -5.0000} $want] {list $k $v}]
test quad_kat-1.3 {a negative offset (-3.3 mV) and another gain (G 4 mA/V: 8.0): the offset's sign kept} -body {
    set r [stub_bench neg 4e-3 -3.3e-3 3]
    list [lindex $r [lsearch -index 0 $r {offset_sys tt_typ_typ_T27_Lnom_Hnom}]] [lindex $r [lsearch -index 0 $r {gain tt_typ_typ_T27_Lnom_Hnom}]] [lindex $r [lsearch -index 0 $r {offset_mc_mean mc}]]
} -result {{{offset_sys tt_typ_typ_T27_Lnom_Hnom} -3.3000} {{gain tt_typ_typ_T27_Lnom_Hnom} 8.0000} {{offset_mc_mean mc} -3.3000}}

test quad_kat-2.1 {Monte Carlo statistics: mean and sample sigma (n - 1) of planted offsets 1, 2, 3, 4, 10 mV: 4 mV and sqrt(12.5) mV, in both orders} -body {
    set v {1e-3 2e-3 3e-3 4e-3 10e-3}
    lmap l [list $v [lreverse $v]] { lmap x [qb eval [list qbench::mc_stats $l]] {format %.6e $x} }
} -result {{4.000000e-03 3.535534e-03} {4.000000e-03 3.535534e-03}}
test quad_kat-2.2 {the reader of the Monte Carlo results takes every offset_mc line in order and stops at one it cannot read, naming it} -body {
    set f [file join $work res_ok.txt]
    flow::spit $f "offset_sys k/tt 1e-7\noffset_mc k/mc/run1 1.5e-03\noffset_mc k/mc/run2 -2.5e-03\ngain k/tt 7\n"
    set g [file join $work res_bad.txt]
    flow::spit $g "offset_mc k/mc/run1 1.5e-03\noffset_mc k/mc/run2 vos\n"
    list [qb eval [list qbench::mc_values $f]] [catch {qb eval [list qbench::mc_values $g]} m] $m
} -result {{1.5e-03 -2.5e-03} 1 {res_bad.txt line 2 is not 'offset_mc <run> <offset>': 'offset_mc k/mc/run2 vos'}}

# the yield table of the datasheet (bench/plot_mc.py): share of runs whose |offset| <= each limit
# (0.5, 1, 2, 3, 5, 7.5, 10 mV); planted offsets (mV) 0.4, -1.0 (on a limit: within), 1.5, -2.5,
# 2.9, 4.0, -6.0, 8.0, -9.5, 12.0: 10, 20, 30, 50, 60, 70, 90 %; mean 0.98 mV, sigma 6.313 mV;
# ascending and descending
proc plot_table {name vals} {
    set f [file join $::work $name.txt]
    flow::spit $f "# planted\n[join [lmap v $vals {format %.4e [expr {$v * 1e-3}]}] \n]\n"
    set t [file join $::work $name.md]
    exec [file join $::root .venv bin python] [file join $::root cells quad bench plot_mc.py] --png [file join $::work $name.png] --table $t --title kat $name=$f
    return [string trim [lindex [split [string trim [flow::slurp $t]] \n] end]]
}
test quad_kat-3.1 {plot_mc.py yields, mean and sigma of planted offsets, in both orders} -body {
    set v {0.4 -1.0 1.5 -2.5 2.9 4.0 -6.0 8.0 -9.5 12.0}
    list [plot_table up $v] [plot_table down [lreverse $v]]
} -result {{| up | 10 | 0.980 | 6.313 | 10.0 % | 20.0 % | 30.0 % | 50.0 % | 60.0 % | 70.0 % | 90.0 % |} {| down | 10 | 0.980 | 6.313 | 10.0 % | 20.0 % | 30.0 % | 50.0 % | 60.0 % | 70.0 % | 90.0 % |}}

interp delete qb
cleanupTests

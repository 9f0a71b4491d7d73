# Known answers of the transmission-gate bench's reductions (issue 28), without the real switch:
# the bench's own decks (cells/tgate/bench/run_bench.tcl: its dc sweep with meas find/max, its
# transients with meas find, its Tcl worst of the two settling directions) and the second
# methods (tbench::second: Ron from operating points, the Tcl reductions of the waves) run on stub
# switches of behavioural sources (tests/cases/tgate_kat, answers in each stub's first lines):
# the largest Ron of the window first (0.85 V) and last (1.15 V), a larger one just outside the
# window; the worst settling direction first (up) and last (down), negative in both; pedestals
# with and without the dummy line. Every reader stops on a line it cannot read and names it.
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(PDK) ihp-sg13g2
set ::env(OMP_WAIT_POLICY) PASSIVE
set benchf [file join $root cells tgate bench run_bench.tcl]
source $benchf
set case [file join $root tests cases tgate_kat]
set work [file join $root build tests tgate_kat]
file delete -force $work
file mkdir $work
set T0 [clock milliseconds]
set tag tt_typ_typ_T27_Lnom_Hnom

proc errof {script} { catch {uplevel 1 $script} m; return $m }
# the bench on a stub at the nominal corner (its limits fail on a stub: exit 1 is a run)
proc stub_run {name} {
    global benchf case work
    set d [file join $work $name]
    set rc [catch {exec [info nameofexecutable] $benchf -variant tgate_m -dut [file join $case stub_$name.spice] -out $d \
                       -corners nominal 2>@1} out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $opts -errorcode] 2] != 1} {
        error "bench on stub_$name: $out"
    }
    if {![file exists [file join $d results.txt]]} { error "bench on stub_$name wrote no results: $out" }
    set r {}
    foreach l [split [string trim [flow::slurp [file join $d results.txt]]] \n] {
        if {[llength $l] != 3} { error "results line cannot be read: '$l'" }
        dict set r [lindex $l 0],[lindex $l 1] [lindex $l 2]
    }
    return $r
}
foreach s {ron_first ron_last tran_first tran_last} { set R($s) [stub_run $s] }
# the bench's figures (and its raw directions), rounded: ohm to 0.1, volts to 1 uV, ratios to 1e-5
proc bench_fig {s} {
    global R work tag
    set r $R($s)
    set raw [tbench::read_raw [file join $work $s raw_$tag.txt]]
    if {[string match ron* $s]} {
        return [list ron_1v0 [format %.1f [dict get $r ron_1v0,$tag]] ron_max [format %.1f [dict get $r ron_max,$tag]]]
    }
    set out [list settle_up [format %.6f [dict get $raw settle_up]] settle_dn [format %.6f [dict get $raw settle_dn]] settle [format %.6f [dict get $r settle,$tag]]]
    foreach x {0.8 1.0 1.2} { lappend out ped_$x [format %.6f [dict get $r ped,$tag/in$x]] }
    foreach x {0.8 1.0 1.2} { lappend out nodum_ped_$x [format %.6f [dict get $r ped_nodum,$tag/in$x]] }
    lappend out ped_gain [format %.5f [dict get $r ped_gain,$tag]] ft [format %.5f [dict get $r ft,$tag]]
}
# the same from the second methods
proc second_fig {s} {
    global work tag
    set d [file join $work $s]
    set a [tbench::second $d $tag 1.2]
    if {[string match ron* $s]} {
        return [list ron_1v0 [format %.1f [dict get $a ron_1v0]] ron_max [format %.1f [dict get $a ron_max]]]
    }
    set n [tbench::second $d $tag 1.2 nodum_]
    set out {}
    foreach q {settle_up settle_dn settle ped_0.8 ped_1.0 ped_1.2} { lappend out $q [format %.6f [dict get $a $q]] }
    foreach x {0.8 1.0 1.2} { lappend out nodum_ped_$x [format %.6f [dict get $n ped_$x]] }
    lappend out ped_gain [format %.5f [dict get $a ped_gain]] ft [format %.5f [dict get $a ft]]
}
set A(ron) {ron_1v0 100.0 ron_max 250.0}
set A(tran_first) {settle_up -0.006000 settle_dn 0.002000 settle 0.006000 ped_0.8 -0.002000 ped_1.0 -0.003000 ped_1.2 -0.005000 nodum_ped_0.8 -0.001000 nodum_ped_1.0 -0.002000 nodum_ped_1.2 -0.004000 ped_gain 0.00750 ft 0.99250}
set A(tran_last) {settle_up 0.002000 settle_dn -0.006000 settle 0.006000 ped_0.8 -0.005000 ped_1.0 -0.003000 ped_1.2 -0.002000 nodum_ped_0.8 -0.004000 nodum_ped_1.0 -0.002000 nodum_ped_1.2 -0.001000 ped_gain 0.00750 ft 1.00750}

test tgate-kat-1.1 {the bench's Ron (dc sweep, meas max from 0.8 to 1.2 V, find at 1.0 V): the largest first (0.85 V) and last (1.15 V), 500 ohm outside the window not taken} {
    list [bench_fig ron_first] [bench_fig ron_last]
} [list $A(ron) $A(ron)]
test tgate-kat-1.2 {the bench's transients: the worst settling direction first (up, -6 mV) and last (down, -6 mV) gives 6 mV; pedestals with and without the dummy, ped_gain, ft} {
    list [bench_fig tran_first] [bench_fig tran_last]
} [list $A(tran_first) $A(tran_last)]
test tgate-kat-2.1 {the second Ron method (operating points, V/I, the largest in Tcl) on the same stubs} {
    list [second_fig ron_first] [second_fig ron_last]
} [list $A(ron) $A(ron)]
test tgate-kat-2.2 {the second transient method (Tcl on the waves, instants from the clock wave) on the same stubs} {
    list [second_fig tran_first] [second_fig tran_last]
} [list $A(tran_first) $A(tran_last)]
test tgate-kat-3.1 {the bench's raw reader stops on a line it cannot read and names it} {
    string map [list $case CASE] [errof { tbench::read_raw [file join $case raw_garbled.txt] }]
} {CASE/raw_garbled.txt line 3 cannot be read: 'RES settle_up -0.000389Warning: singular matrix'}
test tgate-kat-3.2 {the wave reader stops on a line it cannot read (three columns) and names it} {
    string map [list $case CASE] [errof { tbench::wave_read [file join $case wave_garbled.txt] }]
} {CASE/wave_garbled.txt line 3 cannot be read: ' 2.00000000e-14  8.00000000e-01  5.62877308e-01 '}
test tgate-kat-3.3 {the operating-point reader stops on a line it cannot read and names it} {
    string map [list $case CASE] [errof { tbench::ron_second [file join $case ronop_garbled.txt] }]
} {CASE/ronop_garbled.txt line 3 cannot be read: 'RONOP 0.82 0.81 '}

puts "tgate_kat: [expr {([clock milliseconds] - $T0) / 1000.0}] s"
cleanupTests

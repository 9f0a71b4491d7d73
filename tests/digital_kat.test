package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# Known-answer tests of the encoder and mux benches' reductions without the DUT (issue 28).
# Fixtures: tests/cases/digital_kat (README.md: the planted crossings and the answers by
# arithmetic; gen.tcl wrote the wave files). Three ways in:
#   1. the Tcl analysis alone (tb_encoder.tcl / tb_mux.tcl -analyse FILE) on the synthetic wave
#      files: every reduction to a worst value (largest bubble error, last settling crossing incl.
#      one later than a period, smallest set-up and hold margin, largest latency, the data
#      set-up/hold window from a sweep that is not monotonic, counts of wrong codes and slots), each
#      scenario in two orders (the worst early and late); a garbled line stops the analysis;
#   2. the benches' real decks run by ngspice with stub subcircuits in place of the DUT: the
#      outputs are PWL sources carrying the same planted waves, the supplies resistors and current
#      sources of known value. Both methods of every figure (results.txt: the Tcl analysis and
#      ngspice `meas avg`; second.txt: the deck's `meas` lines reduced in its .control, the Tcl
#      trapezoid of the supply currents, the DC operating point) must give the planted answer;
#   3. planted faults on those runs that the benches' cross-check (-agree) must reject where the
#      ci data of tests/digital.test cannot show it (every near bubble's error is 1 there).
# Scratch: build/tests/digital_kat/.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
namespace eval matchgrid {}
source [file join $root lib matchgrid tap.tcl]
source [file join $root lib matchgrid logic.tcl]
set env(PDK) ihp-sg13g2
set env(OMP_WAIT_POLICY) PASSIVE
set work [file join $root build tests digital_kat]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases digital_kat]
set tclsh [info nameofexecutable]
set tbe [file join $root cells encoder bench tb_encoder.tcl]
set tbm [file join $root cells mux bench tb_mux.tcl]
set t_start [clock milliseconds]

# "<quantity> <value>" lines of an -analyse run as a dict (indented diagnosis lines skipped; any
# other line is an error)
proc kv {out} {
    set d [dict create]
    foreach l [split $out \n] {
        if {[regexp {^(\S+) (\S+)$} $l -> q v]} { dict set d $q $v } elseif {![regexp {^(\s|$)} $l]} { error "kv: cannot read '$l'" }
    }
    return $d
}
proc enc {file args} { kv [exec $::tclsh $::tbe -analyse [file join $::cases $file] -codes near {*}$args] }
proc mux {file args} { kv [exec $::tclsh $::tbm -analyse [file join $::cases $file] {*}$args] }
# the values of a results.txt / second.txt in dir as a dict quantity -> value (one corner)
proc res {dir {file results.txt}} {
    set d [dict create]
    foreach l [split [flow::slurp [file join $dir $file]] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string index $l 0] eq "#"} continue
        if {[llength $w] != 3} { error "res: $dir/$file: cannot read '$l'" }
        dict set d [lindex $w 0] [lindex $w 2]
    }
    return $d
}
# numbers as the benches print them: compared to the planted answer within 0.01 (rounding)
proc near {d want} {
    set bad {}
    dict for {q v} $want {
        if {![dict exists $d $q]} { lappend bad "$q missing"; continue }
        set x [dict get $d $q]
        if {$v eq "nan" ? $x ne "nan" : (![string is double -strict $x] || $x eq "nan" || abs($x - $v) > 0.01)} { lappend bad "$q $x (planted $v)" }
    }
    return $bad
}

# ---------------------------------------------------------------- 1. Tcl analysis alone
test kat-1.1 {encoder, last settling crossing: the worst code (crossings 210/250/590 ps) first, a 470 ps code last: settle 590} {
    near [enc enc_settle_a.txt] {codes_bad 0 valid_bad 0 bubble_err 1 settle 590}
} {}
test kat-1.2 {encoder, last settling crossing: the 470 ps code first, the worst last: settle 590} {
    near [enc enc_settle_b.txt] {codes_bad 0 valid_bad 0 bubble_err 1 settle 590}
} {}
test kat-1.3 {encoder, a code that settles 850 ps after its change (more than a period) early, a 650 ps code late: settle 850, not 650 (no wrap modulo the period), the late code wrong at its read} {
    near [enc enc_late_a.txt] {codes_bad 1 valid_bad 1 bubble_err 1 settle 850}
} {}
test kat-1.4 {encoder, the 650 ps code early, the 850 ps code late: settle 850} {
    near [enc enc_late_b.txt] {codes_bad 1 valid_bad 1 bubble_err 1 settle 850}
} {}
test kat-1.5 {encoder truth table: a bubble reading k+3 first, one reading k-2 last, a valid code wrong: codes_bad 3, valid_bad 1, bubble_err 3} {
    near [enc enc_truth_a.txt] {codes_bad 3 valid_bad 1 bubble_err 3 settle 310}
} {}
test kat-1.6 {encoder truth table: the k-2 bubble first, the k+3 bubble last: bubble_err 3} {
    near [enc enc_truth_b.txt] {codes_bad 3 valid_bad 1 bubble_err 3 settle 310}
} {}
test kat-1.7 {encoder: a wave file with a line cut short stops the analysis, naming the line} -body {
    exec $tclsh $tbe -analyse [file join $cases enc_garbled.txt] -codes near
} -returnCodes error -match glob -result {*enc_garbled.txt line 49: 3 fields, expected 5*}
test kat-1.8 {encoder planted faults on the analysis itself: the other edge and the best code for the worst give other answers} {
    list [dict get [enc enc_settle_a.txt -fault edge] settle] [dict get [enc enc_settle_b.txt -fault min] settle] \
        [dict get [enc enc_truth_b.txt -fault min] bubble_err]
} {310 310 1}

test kat-2.1 {mux: the set-up-worst slot (220 ps, crossings 100/120/220) early, the hold-worst (next slot at 60 ps, then 100/120) late: set-up 20, hold 20, latency 220} {
    near [mux mux_timing_a.txt] {order_bad 0 latency 220 setup_margin 20 hold_margin 20 data_tsu 144 data_th -92}
} {}
test kat-2.2 {mux: the hold-worst slot early, the set-up-worst late: the same answers} {
    near [mux mux_timing_b.txt] {order_bad 0 latency 220 setup_margin 20 hold_margin 20 data_tsu 144 data_th -92}
} {}
test kat-2.3 {mux: two wrong slots early; set-up sweep right up to 96 ps then again at 120, hold right at 148 then from 172: data window from the first/last failure (144, -68), not from the stray right reads} {
    near [mux mux_order_a.txt] {order_bad 2 latency 150 setup_margin 90 hold_margin 110 data_tsu 144 data_th -68}
} {}
test kat-2.4 {mux: two wrong slots late; set-up right to 48 then 72..132, hold right 112..208 then from 232: 192, -8} {
    near [mux mux_order_b.txt] {order_bad 2 latency 150 setup_margin 90 hold_margin 110 data_tsu 192 data_th -8}
} {}
test kat-2.5 {mux: a wave file with a word in a number's place stops the analysis, naming the line} -body {
    exec $tclsh $tbm -analyse [file join $cases mux_garbled.txt]
} -returnCodes error -match glob -result {*mux_garbled.txt line 213: 'x1.2' is not a finite number*}
test kat-2.6 {mux planted faults on the analysis itself: the other edge and the best slot for the worst give other answers} {
    set e [mux mux_timing_a.txt -fault edge]; set m [mux mux_timing_b.txt -fault min]
    list [dict get $e setup_margin] [dict get $e hold_margin] [dict get $m setup_margin] [dict get $m hold_margin] [dict get $m latency]
} {40 40 160 160 80}

# ---------------------------------------------------------------- 2. the decks on stubs
source [file join $root cells abbar gates.tcl]
source [file join $root cells encoder gates.tcl]
source [file join $root cells mux gates.tcl]
# PWL text of column name of a wave file
proc pwl_of {file names name} {
    set w [matchgrid::logic_wave_read $file $names]
    set s {}
    foreach t [dict get $w t] v [dict get $w $name] { append s " $t $v" }
    return [string trim $s]
}
# stub netlists: abbar draws 100 uA (12 kohm at 1.2 V) and leaves C1..C15 on 1 Mohm; the encoder's
# D0..D3 are the wave file's waves, VB sits on 1 kohm to VDD (the bench's 120 uA reference
# flows through it), and a current source draws 200 uA up to 100 ps after the last code before
# the hold, 500 uA from 10 ps later.
proc enc_stubs {wave dir} {
    global abbar_ports encoder_ports
    set a ".subckt abbar [join $abbar_ports]\nRA VDD VSS 12k\n"
    for {set k 1} {$k <= 15} {incr k} { append a "RC$k C$k VSS 1meg\n" }
    append a ".ends abbar\n"
    set e ".subckt encoder [join $encoder_ports]\n"
    foreach j {0 1 2 3} { append e "VD$j D$j VSS PWL([pwl_of $wave {d0 d1 d2 d3} d$j])\n" }
    set pe [expr {44 * 800e-12}]
    append e "RB VDD VB 1k\nIL VDD VSS PWL(0 200u [format %.6g [expr {$pe + 100e-12}]] 200u [format %.6g [expr {$pe + 110e-12}]] 500u)\n.ends encoder\n"
    flow::spit [file join $dir abbar_stub.spice] $a
    flow::spit [file join $dir encoder_stub.spice] $e
}
# the mux stub: O0..O3 from the wave file, 600 uA (2 kohm at 1.2 V) from VDD
proc mux_stub {wave dir} {
    global mux_ports
    set m ".subckt mux [join $mux_ports]\n"
    foreach j {0 1 2 3} { append m "VO$j O$j VSS PWL([pwl_of $wave {o0 o1 o2 o3} o$j])\n" }
    append m "RP VDD VSS 2k\n.ends mux\n"
    flow::spit [file join $dir mux_stub.spice] $m
}
# the stub runs, two at a time in the background; stub_wait returns {exit-status output}
set stub_jobs {}; set stub_running 0
proc stub_start {name args} {
    lappend ::stub_jobs [list $name $args]
    stub_pump
}
proc stub_pump {} {
    while {$::stub_running < 2 && [llength $::stub_jobs]} {
        set ::stub_jobs [lassign $::stub_jobs j]
        lassign $j name args
        set ch [open |[list $::tclsh {*}$args 2>@1] r]
        fconfigure $ch -blocking 0
        set ::stub_out($name) ""
        incr ::stub_running
        fileevent $ch readable [list stub_read $name $ch]
    }
}
proc stub_read {name ch} {
    append ::stub_out($name) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error: $err"}]
    }
    incr ::stub_running -1
    set ::stub_done($name) [list $rc $::stub_out($name)]
    stub_pump
}
proc stub_wait {name} {
    while {![info exists ::stub_done($name)]} { vwait ::stub_done($name) }
    return $::stub_done($name)
}
set tt tt_T27_Lnom
foreach s {settle_a settle_b late_a late_b truth_a truth_b} {
    set d [file join $work enc_$s]; file mkdir $d
    enc_stubs [file join $cases enc_$s.txt] $d
    stub_start enc_$s $tbe -out [file join $d run] -corners nominal -codes near \
        -abbar [file join $d abbar_stub.spice] -encoder [file join $d encoder_stub.spice]
}
foreach s {timing_a timing_b order_a order_b} {
    set d [file join $work mux_$s]; file mkdir $d
    mux_stub [file join $cases mux_$s.txt] $d
    stub_start mux_$s $tbm -out [file join $d run] -corners nominal -netlist [file join $d mux_stub.spice]
}
# both methods of every figure of a stub run against the planted answers: {first-problems second-problems}
proc both {name want} {
    lassign [stub_wait $name] rc out
    if {$rc ni {0 1}} { return [list "exit $rc: [lrange [split $out \n] end-3 end]"] }
    set d [file join $::work $name run]
    list [near [res $d] [dict remove $want istatic_op]] [near [res $d second.txt] $want]
}
# the stubs' supply figures: abbar 1.2 V x 100 uA; encoder 1.2 V x (200 + 120) uA over the codes,
# 500 + 120 uA in the hold window, 320 uA at the operating point (the PWL source's value at t = 0)
set encpow {power_abbar 0.12 power_encoder 0.384 istatic 620 istatic_op 320}
test kat-3.1 {encoder deck on stubs, settle scenario (worst first): both methods give settle 590 and the supply figures of the stubs} {
    both enc_settle_a [dict merge {codes_bad 0 valid_bad 0 bubble_err 1 settle 590} $encpow]
} {{} {}}
test kat-3.2 {encoder deck on stubs, settle scenario (worst last): settle 590} {
    both enc_settle_b [dict merge {codes_bad 0 valid_bad 0 bubble_err 1 settle 590} $encpow]
} {{} {}}
test kat-3.3 {encoder deck on stubs, late code first: both methods give settle 850 (the ngspice path follows the late bit past the period end too)} {
    both enc_late_a [dict merge {codes_bad 1 valid_bad 1 bubble_err 1 settle 850} $encpow]
} {{} {}}
test kat-3.4 {encoder deck on stubs, late code last: settle 850} {
    both enc_late_b [dict merge {codes_bad 1 valid_bad 1 bubble_err 1 settle 850} $encpow]
} {{} {}}
test kat-3.5 {encoder deck on stubs, wrong codes (k+3 bubble first): both methods count 3 / 1 and find bubble error 3} {
    both enc_truth_a [dict merge {codes_bad 3 valid_bad 1 bubble_err 3 settle 310} $encpow]
} {{} {}}
test kat-3.6 {encoder deck on stubs, wrong codes (k+3 bubble last): the same} {
    both enc_truth_b [dict merge {codes_bad 3 valid_bad 1 bubble_err 3 settle 310} $encpow]
} {{} {}}
test kat-3.7 {mux deck on stubs, set-up-worst slot first: both methods give set-up 20, hold 20, latency 220, power 0.72 mW} {
    both mux_timing_a {order_bad 0 latency 220 setup_margin 20 hold_margin 20 data_tsu 144 data_th -92 power 0.72}
} {{} {}}
test kat-3.8 {mux deck on stubs, hold-worst slot first: the same} {
    both mux_timing_b {order_bad 0 latency 220 setup_margin 20 hold_margin 20 data_tsu 144 data_th -92 power 0.72}
} {{} {}}
test kat-3.9 {mux deck on stubs, wrong slots early, sweeps with stray reads: both methods give 2, 144 and -68} {
    both mux_order_a {order_bad 2 latency 150 setup_margin 90 hold_margin 110 data_tsu 144 data_th -68 power 0.72}
} {{} {}}
test kat-3.10 {mux deck on stubs, wrong slots late, other stray reads: both methods give 2, 192 and -8} {
    both mux_order_b {order_bad 2 latency 150 setup_margin 90 hold_margin 110 data_tsu 192 data_th -8 power 0.72}
} {{} {}}

# ---------------------------------------------------------------- 3. planted faults on stub runs
# the bench's -agree verdicts for {q a b} triples: list of "ok" / "REJECT" words
proc verdicts {tb triples} { lmap l [split [exec $::tclsh $tb -agree $triples] \n] {lindex $l 0} }
test kat-4.1 {encoder cross-check on the stub run with wrong codes: the smallest bubble error for the largest, and each count read at the other edge, are rejected; the right values agree} {
    stub_wait enc_truth_b
    set d [file join $work enc_truth_b run]
    set w [file join $d $tt wave_$tt.txt]
    set s [res $d second.txt]; set r [res $d]
    set m [enc $w -fault min]; set e [enc $w -fault edge]
    verdicts $tbe [list [list bubble_err [dict get $r bubble_err] [dict get $s bubble_err]] \
                       [list bubble_err [dict get $m bubble_err] [dict get $s bubble_err]] \
                       [list codes_bad [dict get $e codes_bad] [dict get $s codes_bad]] \
                       [list valid_bad [dict get $e valid_bad] [dict get $s valid_bad]]]
} {ok REJECT REJECT REJECT}
test kat-4.2 {mux cross-check on the stub run: the other edge and the best slot for the worst are rejected for set-up, hold and latency} {
    stub_wait mux_timing_a
    set d [file join $work mux_timing_a run]
    set w [file join $d $tt wave_$tt.txt]
    set s [res $d second.txt]
    set m [mux $w -fault min]; set e [mux $w -fault edge]
    set tr {}
    foreach f [list $e $m] { foreach q {setup_margin hold_margin latency order_bad data_tsu} { lappend tr [list $q [dict get $f $q] [dict get $s $q]] } }
    verdicts $tbm $tr
} {REJECT REJECT REJECT REJECT REJECT REJECT REJECT REJECT ok REJECT}

foreach j [array names stub_out] { stub_wait $j }
puts "digital_kat.test: [format %.1f [expr {([clock milliseconds] - $t_start) / 1000.0}]] s"
cleanupTests

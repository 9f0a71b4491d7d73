# tb_mux.tcl -- 4:1 output mux at 5 GS/s: channel order and data, output timing margins and the
# channel-data set-up/hold window, judged by flow/checker.tcl.
#
#   tclsh tb_mux.tcl -out DIR ?-netlist FILE? ?-corners ci? ?-limits FILE? ?-swap {a b}?
#   tclsh tb_mux.tcl -analyse WAVEFILE ?-vdd 1.2? ?-latency 140e-12? ?-fault edge|min?
#   tclsh tb_mux.tcl -agree {{quantity first second} ...}
#   -netlist: SPICE file with .subckt mux (ports as in gates.tcl); default: schematic level.
#   -swap {0 1}: connects SEL0 and SEL1 of the bench the wrong way round (negative control:
#                the order check must fail).
#   -latency: where the downstream sampler (a retiming register, not part of this block) reads
#             slot k: at the centre of SEL k's slot plus this delay (default 140 ps, centred on the common eye of the
#             corners; a fixed clock phase of the system, the same at every corner).
# Stimulus: one-hot selects as the timing block makes them (200 ps slots, 40 ps edges, 20 ps gap
# between slots, SEL k = channel k), channel words from ideal sources (30 ps edges):
#   part 1 (8 channel cycles): every word changes once per cycle, in the middle of the slot two
#          channels later, to (5c + 3k + 1) mod 16 -- all bits of all channels toggle;
#   part 2 (21 cycles): channel 0's word changes to a new value at slot start + d, d = 0..240 ps:
#          the latest d still read right at the sampling point gives the data set-up time;
#   part 3 (21 cycles): channel 0's word changes at d = 100..340 ps: the earliest d that still
#          reads the old value right gives the data hold time.
# Per corner (results.txt, times in ps):
#   order_bad    part-1 slots whose output at the sampling point is not the selected channel's word
#   latency      SEL k rising (50 %) -> last output crossing of the slot, worst slot
#   setup_margin sampling point - last output crossing before it (output settled this early)
#   hold_margin  first output crossing after it - sampling point
#   data_tsu     channel data must be valid this long before the sampling point (from the
#                largest d up to which every set-up cycle reads right)
#   data_th      channel data must stay valid this long after the sampling point (<0: none;
#                from the smallest d from which on every hold cycle reads right)
#   power        mW from VDD at 5 GS/s with the part-1 data
# second.txt (issue 28; same form, not judged): every figure by a second method -- all but the
# power from ngspice `meas` lines of the same deck reduced in its .control, the power from i(VDD)
# of the same run averaged in Tcl; tests/digital.test compares them (-agree, tolerances below).
# -analyse: the analysis alone on a wave file (known-answer tests, tests/digital_kat.test);
# -fault: planted faults in that analysis; -agree: the cross-check's verdicts.
# Exit status: 0 pass, 1 a check failed, 2 a tool or input error.
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]
namespace eval matchgrid {}
source [file join $top lib matchgrid tap.tcl]
source [file join $top lib matchgrid logic.tcl]
source [file join $here .. gates.tcl]

set opt [dict create -out "" -netlist "" -corners ci -limits [file join $here mux.limits] -swap "" -latency 140e-12 \
             -analyse "" -vdd 1.2 -fault "" -agree ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "tb_mux: unknown option $k"; exit 2 }
    dict set opt $k $v
}
# a value for results.txt: numbers formatted (integers as they are), anything else (nan) as is
proc fmtv {v fmt} {
    if {[catch {expr {double($v) == double($v)}} same] || !$same} { return nan }
    if {[string is integer -strict $v]} { return $v }
    if {$fmt ne "%.4g" && $v == int($v)} { return $v }
    return [format $fmt $v]
}
# the value of expression x in the caller when condition ok holds there, else nan (expr itself
# cannot return nan)
proc ifnum {ok x} { if {[uplevel 1 [list expr $ok]]} { return [uplevel 1 [list expr $x]] }; return nan }
proc die {msg} { puts stderr "tb_mux: $msg"; exit 2 }
set out [dict get $opt -out]
if {$out eq "" && [dict get $opt -analyse] eq "" && [dict get $opt -agree] eq ""} { die "-out DIR is required" }

set S 200e-12      ;# slot
set C [expr {4 * $S}]
set t0 [expr {2 * $C}] ;# two cycles of settling
set n1 8; set n2 21; set n3 21
set ncyc [expr {$n1 + $n2 + $n3}]
set tend [expr {$t0 + $ncyc * $C + $C}]
# channel words: events {time value} per channel
proc word {c k} { return [expr {(5 * $c + 3 * $k + 1) % 16}] }
for {set k 0} {$k < 4} {incr k} { set ev($k) [list [list 0 [word -1 $k]]] }
# part 1: channel k changes in the middle of the slot of channel k+2 (mod 4), i.e. before its own
# slot of the same cycle
for {set c 0} {$c < $n1} {incr c} {
    for {set k 0} {$k < 4} {incr k} {
        set ts [expr {$t0 + $c * $C + (($k + 2) % 4) * $S + $S / 2 - ($k < 2 ? $C : 0)}]
        lappend ev($k) [list $ts [word $c $k]]
    }
}
# parts 2/3: channel 0 only (others keep their last part-1 values)
set sweep {}
for {set i 0} {$i < $n2 + $n3} {incr i} {
    set c [expr {$n1 + $i}]
    set slot0 [expr {$t0 + $c * $C}]
    if {$i < $n2} {
        set d [expr {$i * 12e-12}]
        # old value set a half cycle before, new value at slot start + d
        set old [expr {($i * 7 + 3) % 16}]; set new [expr {$old ^ 15}]
        lappend ev(0) [list [expr {$slot0 - 2 * $S}] $old] [list [expr {$slot0 + $d}] $new]
        lappend sweep [list su $d $slot0 $new]
    } else {
        set d [expr {100e-12 + ($i - $n2) * 12e-12}]
        set val [expr {($i * 5 + 2) % 16}]; set nxt [expr {$val ^ 15}]
        lappend ev(0) [list [expr {$slot0 - 2 * $S}] $val] [list [expr {$slot0 + $d}] $nxt]
        lappend sweep [list h $d $slot0 $val]
    }
}
# expected part-1 output per slot
set expect {}
for {set c 0} {$c < $n1} {incr c} { for {set k 0} {$k < 4} {incr k} {
    lappend expect [list [expr {$t0 + $c * $C + $k * $S}] $k [word $c $k]]
}}

proc pwl {events vdd bit} {
    set tr 30e-12
    set s "0 [expr {(([lindex $events 0 1] >> $bit) & 1) * $vdd}]"
    set prev [expr {([lindex $events 0 1] >> $bit) & 1}]
    foreach e [lrange [lsort -real -index 0 $events] 1 end] {
        lassign $e t v
        set b [expr {($v >> $bit) & 1}]
        if {$b != $prev} {
            append s " [format %.5g $t] [expr {$prev * $vdd}] [format %.5g [expr {$t + $tr}]] [expr {$b * $vdd}]"
            set prev $b
        }
    }
    return $s
}

proc deck {c} {
    global net S C tend ev opt
    set vdd [dict get $c vdd]
    set s "* mux bench [dict get $c tag]\n.lib cornerMOSlv.lib mos_[dict get $c mos]\n.temp [dict get $c temp]\n"
    append s ".include $net\nVDD vdd 0 $vdd\n"
    # one-hot selects: slot k of every cycle, 20 ps gap, 40 ps edges (50 % points at the slot
    # boundaries +-10 ps)
    foreach k {0 1 2 3} {
        set td [expr {$k * $S + 10e-12 - 20e-12}]
        append s "VS$k sel$k 0 PULSE(0 $vdd [format %.5g $td] 40p 40p [format %.5g [expr {$S - 20e-12 - 40e-12}]] [format %.5g $C])\n"
    }
    set sl {sel0 sel1 sel2 sel3}
    if {[llength [dict get $opt -swap]] == 2} {
        lassign [dict get $opt -swap] a b
        set x [lindex $sl $a]; lset sl $a [lindex $sl $b]; lset sl $b $x
    }
    set wl {}
    foreach k {0 1 2 3} { foreach b {0 1 2 3} {
        append s "VW${k}$b w${k}_$b 0 PWL([pwl $ev($k) $vdd $b])\n"
        lappend wl w${k}_$b
    }}
    append s "X1 vdd [join $sl] [join $wl] o0 o1 o2 o3 0 mux\n"
    foreach b {0 1 2 3} { append s "CO$b o$b 0 10f\n" }
    append s ".control\nset wr_singlescale\ntran 2p [format %.5g $tend]\n"
    append s "meas tran iavg avg i(VDD) from=[format %.5g [expr {2 * $C}]] to=[format %.5g [expr {10 * $C}]]\n"
    append s "echo \"RESULT iavg \$&iavg\"\n"
    append s [meas_control $vdd]
    # the supply current for the second reduction of the power (Tcl)
    append s "wrdata iwave_[dict get $c tag].txt i(VDD)\n"
    append s "linearize v(o0) v(o1) v(o2) v(o3)\nwrdata wave_[dict get $c tag].txt v(o0) v(o1) v(o2) v(o3)\nquit\n.endc\n.end\n"
    return $s
}

# ---- second method (issue 28): every figure but the power again, by ngspice `meas` on the
# simulator's own time points (not the linearized wrdata), reduced in the deck's .control (not by
# `analyse`). Per part-1 slot: FIND v(ob) AT= the sampling point (order), per bit WHEN v(ob)=VDD/2
# CROSS=LAST in [tc - slot, tc] (set-up margin, latency) and CROSS=1 in [tc, tc + slot] (hold
# margin); per sweep cycle FIND at its sampling point (data set-up/hold). Echoed as
# "CHECK <quantity> <value>" (times in s, nan: none found). A WHEN that finds no crossing is an
# ngspice error: it is asked only where the bit's extremes in the window lie on both sides of VDD/2.
proc meas_control {vdd} {
    global S expect sweep opt
    set L [dict get $opt -latency]
    set th [expr {$vdd / 2.0}]
    set f {x {format %.6g $x}}
    set s "let th = $th\nlet nbad = 0\nlet su = 1\nlet ho = 1\nlet lat = -1\n"
    set i 0
    foreach e $expect {
        lassign $e ts k v
        set tc [expr {$ts + $S / 2 + $L}]
        set a [apply $f [expr {$tc - $S}]]; set b [apply $f $tc]; set z [apply $f [expr {$tc + $S}]]
        append s "* slot $i: channel $k, word $v\nlet o = 0\nlet xl = -1\nlet xf = 1\n"
        foreach j {0 1 2 3} {
            append s "let x = 0\nmeas tran x find v(o$j) at=$b\nif x gt th\nlet o = o + [expr {1 << $j}]\nend\n"
            append s "meas tran hi max v(o$j) from=$a to=$b\nmeas tran lo min v(o$j) from=$a to=$b\n"
            append s "if (hi gt th) and (lo lt th)\nmeas tran x when v(o$j)=$th cross=last from=$a to=$b\nif x gt xl\nlet xl = x\nend\nend\n"
            append s "meas tran hi max v(o$j) from=$b to=$z\nmeas tran lo min v(o$j) from=$b to=$z\n"
            append s "if (hi gt th) and (lo lt th)\nmeas tran x when v(o$j)=$th cross=1 from=$b to=$z\nif x lt xf\nlet xf = x\nend\nend\n"
        }
        append s "if o ne $v\nlet nbad = nbad + 1\nend\n"
        append s "if xl ge 0\nif ($b - xl) lt su\nlet su = $b - xl\nend\nif (xl - [apply $f $ts]) gt lat\nlet lat = xl - [apply $f $ts]\nend\nend\n"
        append s "if xf lt 1\nif (xf - $b) lt ho\nlet ho = xf - $b\nend\nend\n"
        incr i
    }
    # data set-up: the largest d up to which every set-up cycle reads the new word; hold: the
    # smallest d from which on every hold cycle reads the old word
    append s "let sud = -1\nlet sufail = 0\nlet hd = -1\n"
    foreach e $sweep {
        lassign $e kind d slot0 val
        set tx [apply $f [expr {$slot0 + $S / 2 + $L}]]
        append s "* sweep $kind d=[format %.0f [expr {$d * 1e12}]] ps\nlet o = 0\n"
        foreach j {0 1 2 3} { append s "let x = 0\nmeas tran x find v(o$j) at=$tx\nif x gt th\nlet o = o + [expr {1 << $j}]\nend\n" }
        if {$kind eq "su"} {
            append s "if o ne $val\nlet sufail = 1\nend\nif (o eq $val) and (sufail eq 0)\nlet sud = [apply $f $d]\nend\n"
        } else {
            append s "if o ne $val\nlet hd = -1\nend\nif (o eq $val) and (hd lt 0)\nlet hd = [apply $f $d]\nend\n"
        }
    }
    append s "echo \"CHECK order_bad \$&nbad\"\n"
    append s "if lat ge 0\necho \"CHECK latency \$&lat\"\nelse\necho \"CHECK latency nan\"\nend\n"
    append s "if su lt 1\necho \"CHECK setup_margin \$&su\"\nelse\necho \"CHECK setup_margin nan\"\nend\n"
    append s "if ho lt 1\necho \"CHECK hold_margin \$&ho\"\nelse\necho \"CHECK hold_margin nan\"\nend\n"
    append s "if sud ge 0\nlet x = [apply $f [expr {$S / 2 + $L}]] - sud\necho \"CHECK data_tsu \$&x\"\nelse\necho \"CHECK data_tsu nan\"\nend\n"
    append s "if hd ge 0\nlet x = hd - [apply $f [expr {$S / 2 + $L}]]\necho \"CHECK data_th \$&x\"\nelse\necho \"CHECK data_th nan\"\nend\n"
    return $s
}

proc readout {w t tx th} {
    set o 0
    foreach b {0 1 2 3} { if {[matchgrid::logic_at $t [dict get $w o$b] $tx] > $th} { set o [expr {$o | (1 << $b)}] } }
    return $o
}

# ---- the analysis (first method): the linearized waves, read in Tcl
# data_tsu / data_th: the set-up sweep's d rises from 0, the hold sweep's from 100 ps. The data
# set-up time is set by the largest d up to which every set-up cycle reads the new word, the hold
# time by the smallest d from which on every hold cycle reads the old word: a cycle read right
# beyond a failing one does not extend the window. (Up to issue 28 the last right set-up read and
# the first right hold read counted, whatever failed before or after them.)
proc analyse {c wfile log} {
    global S expect sweep opt
    set L [dict get $opt -latency]
    set fault [dict get $opt -fault]
    # the other edge: read at the slot centre without the sampling delay
    set Lr [expr {$fault eq "edge" ? 0 : $L}]
    set vdd [dict get $c vdd]; set th [expr {$vdd / 2.0}]
    set w [matchgrid::logic_wave_read $wfile {o0 o1 o2 o3}]
    set t [dict get $w t]
    set xs {}
    foreach b {0 1 2 3} { foreach x [matchgrid::logic_cross $t [dict get $w o$b] $th] { lappend xs [lindex $x 0] } }
    set xs [lsort -real $xs]
    set mn [expr {$fault eq "min" ? "max" : "min"}]; set mx [expr {$fault eq "min" ? "min" : "max"}]
    set bad 0; set su [expr {$fault eq "min" ? 0 : 1}]; set ho $su; set lat [expr {$fault eq "min" ? 1 : 0}]; set nlat 0
    foreach e $expect {
        lassign $e ts k v
        set tc [expr {$ts + $S / 2 + $L}]
        if {[readout $w $t [expr {$ts + $S / 2 + $Lr}] $th] != $v} { incr bad }
        # last crossing in [tc - S, tc] and first in [tc, tc + S] (fault edge: first and last)
        set last ""; set first ""
        foreach x $xs {
            if {$x > $tc - $S && $x <= $tc && ($fault ne "edge" || $last eq "")} { set last $x }
            if {$x > $tc && $x < $tc + $S && ($first eq "" || $fault eq "edge")} { set first $x }
        }
        if {$last ne ""} { set su [expr "${mn}(\$su, \$tc - \$last)"]; set lat [expr "${mx}(\$lat, \$last - \$ts)"]; incr nlat }
        if {$first ne ""} { set ho [expr "${mn}(\$ho, \$first - \$tc)"] }
    }
    # data set-up / hold from the sweeps
    set sumax ""; set sufail 0; set hmin ""
    foreach s $sweep {
        lassign $s kind d slot0 val
        set ok [expr {[readout $w $t [expr {$slot0 + $S / 2 + $Lr}] $th] == $val}]
        if {$fault eq "min"} {
            # the shortest window for the longest: the first set-up read right, the last hold read
            if {$ok && $kind eq "su" && $sumax eq ""} { set sumax $d }
            if {$ok && $kind eq "h"} { set hmin $d }
        } elseif {$kind eq "su"} {
            if {!$ok} { set sufail 1 } elseif {!$sufail} { set sumax $d }
        } else {
            if {!$ok} { set hmin "" } elseif {$hmin eq ""} { set hmin $d }
        }
    }
    set tsu [ifnum {$sumax ne ""} {($S / 2 + $L - $sumax) * 1e12}]
    set th_ [ifnum {$hmin ne ""} {($hmin - $S / 2 - $L) * 1e12}]
    if {![regexp {RESULT iavg (\S+)} $log -> iavg] || ![::checker::isnum $iavg]} { set iavg nan }
    return [dict create order_bad $bad latency [ifnum {$nlat} {$lat * 1e12}] \
                setup_margin [ifnum {$su < 1 && $nlat} {$su * 1e12}] hold_margin [ifnum {$ho < 1 && $ho > 0} {$ho * 1e12}] \
                data_tsu $tsu data_th $th_ power [ifnum {$iavg ne "nan"} {abs($iavg) * $vdd * 1e3}]]
}

# ---- second reduction of the power (issue 28): i(VDD) of the same run (wrdata of the simulator's
# own time points) averaged in Tcl by the trapezoid rule, not by ngspice `meas avg`.
proc iavg {t v t1 t2} {
    set s 0.0
    set ta $t1; set va [matchgrid::logic_at $t $v $t1]
    foreach ti $t vi $v {
        if {$ti <= $t1} continue
        if {$ti >= $t2} break
        set s [expr {$s + ($ti - $ta) * ($vi + $va) / 2.0}]
        set ta $ti; set va $vi
    }
    set s [expr {$s + ($t2 - $ta) * ([matchgrid::logic_at $t $v $t2] + $va) / 2.0}]
    return [expr {$s / ($t2 - $t1)}]
}
# The second figures of one corner: dict quantity -> value (as results.txt: ps, mW).
proc second {c log iwfile} {
    global C
    set r [dict create]
    foreach q {order_bad latency setup_margin hold_margin data_tsu data_th} {
        if {[regexp "CHECK $q (\\S+)" $log -> v] && [::checker::isnum $v]} {
            dict set r $q [expr {$q eq "order_bad" ? round($v) : $v * 1e12}]
        } else { dict set r $q nan }
    }
    set w [matchgrid::logic_wave_read $iwfile {i}]
    dict set r power [expr {abs([iavg [dict get $w t] [dict get $w i] [expr {2 * $C}] [expr {10 * $C}]]) * [dict get $c vdd] * 1e3}]
    return $r
}

# ---- the cross-check (issue 28) of a figure of results.txt (a) with its second method (b,
# second.txt): "" when they agree, else the reason. Tolerances (absolute in the figure's unit, or
# relative to b), and why each still rejects a value twice as large, of the other sign, of the
# other edge, or the best case reported for the worst:
#   order_bad              exact (read at the same instants of the same run)
#   latency setup_margin hold_margin   0.5 ps: the two crossing interpolations (2 ps
#                          linearized vs the simulator's points) agree within 0.05 ps; the
#                          figures are 11..230 ps at the ci corners: twice or minus the value is
#                          at least 11 ps off, the other edge (first crossing before the sampling
#                          point, last after it) 1.4..48 ps, the best slot for the worst 49..136 ps
#   data_tsu data_th       0.5 ps: both read the same cycles at the same instants, so they
#                          name the same cycle (a sweep step is 12 ps; only an output crossing
#                          within the interpolation error, 0.05 ps, of a sampling point could
#                          make them differ by a step); the figures are 80..230 ps in size,
#                          twice or minus them are 80 ps off or more, the other read instant and
#                          the first set-up / last hold cycle read right 12 ps or more
#   power                  2 % of the second value (trapezoid vs meas avg agree within 0.1 %;
#                          results.txt rounds to 10 uW): twice is 100 % off, minus it 200 %
# A figure of only one method (nan on one side) does not agree. -agree {{q a b} ...} prints one
# line per triple: "ok q" or "REJECT q: reason" (exit 0); for tests/digital.test and its planted
# faults.
set agree_tol {order_bad {0 -} latency {0.5 -} setup_margin {0.5 -} hold_margin {0.5 -} data_tsu {0.5 -} data_th {0.5 -} power {- 0.02}}
proc agree {q a b} { return [matchgrid::logic_agree $::agree_tol $q $a $b] }
if {[dict exists $opt -agree] && [dict get $opt -agree] ne ""} {
    puts [join [matchgrid::logic_agree_lines $agree_tol [dict get $opt -agree]] \n]
    exit 0
}

# -analyse FILE: the analysis alone on a wave file of the deck's wrdata form (time, then v(o0..o3),
# the bench's stimulus timing), at supply -vdd and sampling delay -latency; prints
# "<quantity> <value>" lines (ps); no limits judged, no DUT needed. For the known-answer tests
# (tests/digital_kat.test). Exit 0, or 2 with the error.
# -fault (with -analyse only; planted faults for the cross-checks of tests/digital.test, which
# must reject what comes out): edge = the other edge (reads at the slot centre without the
# sampling delay, the first crossing before the sampling point for the set-up margin and latency,
# the last after it for the hold margin); min = the best case reported for the worst (largest
# margins, shortest latency, the first set-up read right, the last hold read right).
if {[dict get $opt -analyse] ne ""} {
    set c [dict create tag analyse vdd [dict get $opt -vdd]]
    if {[catch {analyse $c [dict get $opt -analyse] ""} r]} { die "analysis of [dict get $opt -analyse]: $r" }
    foreach q {order_bad latency setup_margin hold_margin data_tsu data_th} { puts "$q [fmtv [dict get $r $q] %.4g]" }
    exit 0
}

file mkdir $out
set out [file normalize $out]
set net [dict get $opt -netlist]
if {$net eq ""} {
    set net [file join $out mux_sch.spice]
    flow::spit $net [matchgrid::logic_spice mux $mux_ports $mux_insts]
}
set net [file normalize $net]
if {![regexp -nocase -line {^\.subckt\s+mux\s+(.*)$} [join [flow::spice_lines $net] \n] -> pl]} { die "$net has no .subckt mux" }
if {[string tolower [regexp -all -inline {\S+} $pl]] ne [string tolower $mux_ports]} { die "$net: ports differ from gates.tcl" }
puts "tb_mux: DUT [file tail $net]: [flow::devsum [flow::count_devices $net mux]]"

set corners [matchgrid::logic_corners [dict get $opt -corners]]
set res [open [file join $out results.txt] w]
# the second method's figures (issue 28), "<quantity> <corner> <value>" as results.txt, not judged
# by the checker: tests/digital.test compares them with results.txt
set sec [open [file join $out second.txt] w]
set i 0
foreach c $corners {
    incr i
    set tag [dict get $c tag]
    puts "tb_mux: corner $i of [llength $corners]: $tag"; flush stdout
    set d [file join $out $tag]
    file mkdir $d
    flow::spit [file join $d tb_mux.cir] [deck $c]
    if {[catch {flow::ngspice [file join $d tb_mux.cir] $d} log]} { die $log }
    if {[catch {analyse $c [file join $d wave_$tag.txt] $log} r]} { die "analysis of $tag: $r" }
    if {[catch {second $c $log [file join $d iwave_$tag.txt]} r2]} { die "second method of $tag: $r2" }
    set line "  "
    dict for {q v} $r {
        puts $res "$q $tag [fmtv $v %.2f]"
        append line "$q=[fmtv $v %.4g] "
    }
    puts $line
    set line "  second:"
    dict for {q v} $r2 {
        puts $sec "$q $tag [fmtv $v %.2f]"
        append line " $q=[fmtv $v %.4g]"
    }
    puts $line
}
close $res
close $sec
exit [::checker::run [file join $out results.txt] [dict get $opt -limits]]

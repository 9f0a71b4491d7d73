# tb_mux.tcl -- 4:1 output mux at 5 GS/s: channel order and data, output timing margins and the
# channel-data set-up/hold window, judged by flow/checker.tcl.
#
#   tclsh tb_mux.tcl -out DIR ?-netlist FILE? ?-corners ci? ?-limits FILE? ?-swap {a b}?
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
#   data_tsu     channel data must be valid this long before the sampling point
#   data_th      channel data must stay valid this long after the sampling point (<0: none)
#   power        mW from VDD at 5 GS/s with the part-1 data
# Exit status: 0 pass, 1 a check failed, 2 a tool or input error.
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]
namespace eval matchgrid {}
source [file join $top lib matchgrid tap.tcl]
source [file join $top lib matchgrid logic.tcl]
source [file join $here .. gates.tcl]

set opt [dict create -out "" -netlist "" -corners ci -limits [file join $here mux.limits] -swap "" -latency 140e-12]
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
proc die {msg} { puts stderr "tb_mux: $msg"; exit 2 }
set out [dict get $opt -out]
if {$out eq ""} { die "-out DIR is required" }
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
    append s "linearize v(o0) v(o1) v(o2) v(o3)\nwrdata wave_[dict get $c tag].txt v(o0) v(o1) v(o2) v(o3)\nquit\n.endc\n.end\n"
    return $s
}

proc readout {w t tx th} {
    set o 0
    foreach b {0 1 2 3} { if {[matchgrid::logic_at $t [dict get $w o$b] $tx] > $th} { set o [expr {$o | (1 << $b)}] } }
    return $o
}

proc analyse {c wfile log} {
    global S expect sweep opt
    set L [dict get $opt -latency]
    set vdd [dict get $c vdd]; set th [expr {$vdd / 2.0}]
    set w [matchgrid::logic_wave_read $wfile {o0 o1 o2 o3}]
    set t [dict get $w t]
    set xs {}
    foreach b {0 1 2 3} { foreach x [matchgrid::logic_cross $t [dict get $w o$b] $th] { lappend xs [lindex $x 0] } }
    set xs [lsort -real $xs]
    set bad 0; set su 1; set ho 1; set lat 0
    foreach e $expect {
        lassign $e ts k v
        set tc [expr {$ts + $S / 2 + $L}]
        if {[readout $w $t $tc $th] != $v} { incr bad }
        # last crossing in [tc - S, tc] and first in [tc, tc + S]
        set last ""; set first ""
        foreach x $xs {
            if {$x > $tc - $S && $x <= $tc} { set last $x }
            if {$x > $tc && $x < $tc + $S && $first eq ""} { set first $x }
        }
        if {$last ne ""} { set su [expr {min($su, $tc - $last)}]; set lat [expr {max($lat, $last - $ts)}] }
        if {$first ne ""} { set ho [expr {min($ho, $first - $tc)}] }
    }
    # data set-up / hold from the sweeps
    set sumax ""; set hmin ""
    foreach s $sweep {
        lassign $s kind d slot0 val
        set ok [expr {[readout $w $t [expr {$slot0 + $S / 2 + $L}] $th] == $val}]
        if {$kind eq "su" && $ok} { set sumax $d }
        if {$kind eq "h" && $ok && $hmin eq ""} { set hmin $d }
    }
    set tsu [expr {$sumax eq "" ? "nan" : ($S / 2 + $L - $sumax) * 1e12}]
    set th_ [expr {$hmin eq "" ? "nan" : ($hmin - $S / 2 - $L) * 1e12}]
    if {![regexp {RESULT iavg (\S+)} $log -> iavg]} { set iavg nan }
    return [dict create order_bad $bad latency [expr {$lat * 1e12}] setup_margin [expr {$su * 1e12}] hold_margin [expr {$ho * 1e12}] \
                data_tsu $tsu data_th $th_ power [expr {[string is double -strict $iavg] ? abs($iavg) * $vdd * 1e3 : "nan"}]]
}

set corners [matchgrid::logic_corners [dict get $opt -corners]]
set res [open [file join $out results.txt] w]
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
    set line "  "
    dict for {q v} $r {
        puts $res "$q $tag [fmtv $v %.2f]"
        append line "$q=[fmtv $v %.4g] "
    }
    puts $line
}
close $res
exit [::checker::run [file join $out results.txt] [dict get $opt -limits]]

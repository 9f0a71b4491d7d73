# tb_timing.tcl -- 4-channel timing check of the timing block (counter, pulse decoder, drivers),
# loaded by four of the drawn sampling switches tgate_m (cells/tgate: n and p 32/0.13 um, a
# half-size dummy switch on each side, with its wiring when the netlist is an extraction), each
# into a 150 fF hold capacitor from an input at the 1.0 V common mode, judged by flow/checker.tcl.
#
#   tclsh tb_timing.tcl -out DIR -switch FILE ?-netlist FILE? ?-corners ci? ?-limits FILE?
#                       ?-ncyc 4? ?-period 400e-12?
#   -netlist: a SPICE file with .subckt timing (ports in the order of gates.tcl); default: the
#             schematic-level netlist written from the gate list (matchgrid::logic_spice).
#   -switch:  a SPICE file with .subckt tgate_m, the sampling switch as drawn: the extracted
#             netlist of the signed-off layout (tgate_m_c.spice) for every figure that is
#             reported. Required: the switch is the block's load and sets its edges (issue 23:
#             a lighter stand-in switch passed the window and skew lines the drawn one fails).
#             Its ports are connected by name (IN OUT CLK CLKB VDD VSS, in any order):
#             CLK = Pk, CLKB = PBk, OUT = the hold node, VDD/VSS = the switch wells (VDDS, 0).
#   -corners: a set of matchgrid::logic_corners (nominal, ci, speed_worst, vce_worst, digital).
#   -swap {1 2}: connects outputs k and j (P and PB) the wrong way round in the bench (negative
#             control: the order check must fail).
#   -tags:    only the corners with these tags (e.g. "tt_T27_Llow ss_T85_Lnom"), for diagnosis.
#   -period:  CLK period (default 400e-12: 2.5 GHz, 5 GS/s); widths/gaps scale, limits do not.
#   tclsh tb_timing.tcl -analyse WAVEFILE ?-vdd 1.2?   the analysis alone on a wave file
#   tclsh tb_timing.tcl -second RAWFILE ?-vdd 1.2?     the second method alone on a raw file
#   tclsh tb_timing.tcl -compare {RESULTS SECOND}       the two methods' files compared
# Second method (issue 28): every figure is also measured by ngspice on the raw waves of the same
# run (second_deck) into second.txt; the bench compares the two (second_disagree) and fails with
# "FAIL second method: ..." lines when they disagree.
# Clock: CLK/CLKB complementary, 2.5 GHz, 20 ps edges; 2 cycles (1.6 ns) of settling, then ncyc
# channel cycles (800 ps each) are measured. Thresholds at VDD/2.
# Per corner (results.txt, "<quantity> <corner> <value>", times in ps):
#   order_ok   1 if the pulses come in the order 0 1 2 3 0 ... and every channel pulses once a cycle
#   gap_p      min over all pulse pairs of rise(P[k+1]) - fall(P[k])           (n-switch gates)
#   gap_pb     min of fall(PB[k+1]) - rise(PB[k])                               (p-switch gates)
#   gap_sw     min of (start of switch k+1 window) - (end of switch k window), a switch being on
#              while P > VDD/2 or PB < VDD/2: the non-overlap of the sampling switches
#   width_min / width_max   shortest / longest switch on-window
#   skew       max over channels of |mean sampling instant - ideal 200 ps grid| (sampling instant
#              = end of the on-window)
#   np_skew    max |fall(P) - rise(PB)| at the sampling edge (n vs p gate of one switch)
#   sel_ok     1 if at the middle of every pulse exactly its SEL line is high
#   power      mW from VDD (block only: the switch wells have their own supply)
# Exit status: 0 pass, 1 a check failed, 2 a tool or input error.
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]
namespace eval matchgrid {}
source [file join $top lib matchgrid tap.tcl]
source [file join $top lib matchgrid logic.tcl]
source [file join $here .. gates.tcl]

set opt [dict create -out "" -switch "" -netlist "" -corners ci -limits [file join $here timing.limits] -ncyc 4 -period 400e-12 -swap "" -tags "" -analyse "" -second "" -compare "" -vdd 1.2]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "tb_timing: unknown option $k"; exit 2 }
    dict set opt $k $v
}
set out [dict get $opt -out]
if {$out eq "" && [dict get $opt -analyse] eq "" && [dict get $opt -second] eq "" && [dict get $opt -compare] eq ""} { puts stderr "tb_timing: -out DIR is required"; exit 2 }
if {$out ne ""} { file mkdir $out; set out [file normalize $out] }
set ncyc [dict get $opt -ncyc]

# a value for results.txt: numbers formatted (integers as they are), anything else (nan) as is
proc fmtv {v fmt} {
    if {[catch {expr {double($v) == double($v)}} same] || !$same} { return nan }
    if {[string is integer -strict $v]} { return $v }
    if {$fmt ne "%.4g" && $v == int($v)} { return $v }
    return [format $fmt $v]
}
proc die {msg} { puts stderr "tb_timing: $msg"; exit 2 }

set T [dict get $opt -period]
set t0 [expr {4 * $T}]
set t1 [expr {$t0 + $ncyc * 2 * $T}]
set sigs {}
foreach k {0 1 2 3} { lappend sigs p$k }
foreach k {0 1 2 3} { lappend sigs pb$k }
foreach k {0 1 2 3} { lappend sigs sel$k }

proc deck {c} {
    global net sw T t0 t1 sigs
    set vdd [dict get $c vdd]
    set tr 20e-12
    set s "* timing bench [dict get $c tag]\n.lib cornerMOSlv.lib mos_[dict get $c mos]\n.temp [dict get $c temp]\n"
    append s ".include $net\n.include $sw\n"
    append s "VDD vdd 0 $vdd\nVDDS vdds 0 $vdd\nVIN in 0 1.0\n"
    append s "VCLK clk 0 PULSE(0 $vdd 100p $tr $tr [expr {$T/2 - $tr}] $T)\n"
    append s "VCLKB clkb 0 PULSE($vdd 0 100p $tr $tr [expr {$T/2 - $tr}] $T)\n"
    set o {0 1 2 3}
    if {[llength [dict get $::opt -swap]] == 2} {
        lassign [dict get $::opt -swap] a b
        lset o $a $b; lset o $b $a
    }
    append s "X1 vdd clk clkb [join [lmap k $o {string cat p $k}]] [join [lmap k $o {string cat pb $k}]] [join [lmap k $o {string cat sel $k}]] 0 timing\n"
    foreach k {0 1 2 3} {
        # the drawn sampling switch into the 150 fF hold capacitance of docs/spec.md
        append s [switch_line $k]
        append s "CH$k h$k 0 150f\n"
        # the output mux's select input (4 NAND2 gates, about 12 fF)
        append s "CS$k sel$k 0 12f\n"
    }
    append s ".control\nset wr_singlescale\ntran 1p [format %.4g $t1]\n"
    append s "meas tran iavg avg i(VDD) from=[format %.4g $t0] to=[format %.4g $t1]\n"
    append s "echo \"RESULT iavg \$&iavg\"\n"
    # the raw waves (the simulator's own time points) for the second method (second_deck)
    append s "write tb_[dict get $c tag].raw [join [lmap n $sigs {string cat v( $n )}]] i(VDD)\n"
    append s "linearize [join [lmap n $sigs {string cat v( $n )}]]\n"
    append s "wrdata wave_[dict get $c tag].txt [join [lmap n $sigs {string cat v( $n )}]]\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# The second method (issue 28): the same figures from the same run, measured by ngspice itself
# on the raw waves (its own time points and interpolation, its own reductions in the control
# language), in a deck of its own that loads the raw file: a failed measurement there cannot stop
# the bench, it leaves the figure nan in second.txt. Per channel k and each complete cycle
# j = 1 .. ncyc-1 after t0 (the last cycle may be cut by the end of the run):
#   pr: the j-th rise of P_k after t0; bf: PB_k's first fall after pr - T/4; pf: P_k's first fall
#   after pr; br: PB_k's first rise after bf; window [min(pr,bf), max(pf,br)]; the next channel's
#   first P rise and PB fall after this window's start give the gaps; in order: the other two
#   channels' first rises after pr come later, and PB_k's low pulse overlaps P_k's high pulse;
#   every SEL is read at the window's middle. Where a channel is out of order the other figures
#   are those of a broken pulse train (tests/digital.test compares them only where both methods
#   find the train in order).
# skew: each channel's mean window end, folded onto one cycle and onto its slot (k x T/2), against
# the mean of the four. Echoes "RESULT2 <quantity> <value>" in seconds (order_ok, sel_ok 0/1).
proc second_deck {c raw} {
    global T t0 t1 ncyc
    set th [expr {[dict get $c vdd] / 2.0}]
    set s "* timing bench, second method [dict get $c tag]\n.control\nload $raw\n"
    append s "let gpm = 1\nlet gbm = 1\nlet gsm = 1\nlet wmn = 1\nlet wmx = 0\nlet npm = 0\nlet ordok = 1\nlet selok = 1\nlet nwin = 0\n"
    set nj [expr {$ncyc - 1}]
    foreach k {0 1 2 3} {
        set k1 [expr {($k + 1) % 4}]; set k2 [expr {($k + 2) % 4}]; set k3 [expr {($k + 3) % 4}]
        append s "let es$k = 0\n"
        for {set j 1} {$j <= $nj} {incr j} {
            # every measured name is this window's own (x = kj): a failed measurement leaves its
            # name undefined, and everything computed from it fails too, never a stale value
            set x $k$j
            append s "meas tran pr$x when v(p$k)=$th rise=$j td=[format %.6g $t0]\n"
            append s "let tq$x = pr$x - [format %.6g [expr {$T / 4}]]\n"
            append s "meas tran bf$x when v(pb$k)=$th fall=1 td=\$&tq$x\n"
            append s "meas tran pf$x when v(p$k)=$th fall=1 td=\$&pr$x\n"
            append s "meas tran br$x when v(pb$k)=$th rise=1 td=\$&bf$x\n"
            append s "meas tran nr$x when v(p$k1)=$th rise=1 td=\$&pr$x\n"
            append s "meas tran nb$x when v(pb$k1)=$th fall=1 td=\$&tq$x\n"
            append s "meas tran oa$x when v(p$k2)=$th rise=1 td=\$&pr$x\n"
            append s "meas tran ob$x when v(p$k3)=$th rise=1 td=\$&pr$x\n"
            append s "let ws$x = min(pr$x, bf$x)\nlet we$x = max(pf$x, br$x)\nlet tm$x = (ws$x + we$x) / 2\n"
            foreach m {0 1 2 3} { append s "meas tran sl${m}w$x find v(sel$m) at=\$&tm$x\n" }
            append s "let gpm = min(gpm, nr$x - pf$x)\nlet gbm = min(gbm, nb$x - br$x)\nlet gsm = min(gsm, min(nr$x, nb$x) - we$x)\n"
            append s "let wmn = min(wmn, we$x - ws$x)\nlet wmx = max(wmx, we$x - ws$x)\nlet npm = max(npm, abs(pf$x - br$x))\n"
            # in order: the next channel rises before the other two, and PB_k's low pulse
            # overlaps P_k's high pulse (a PB that does not switch leaves the switch half-driven)
            append s "let ordok = ordok * (nr$x lt oa$x) * (nr$x lt ob$x) * (bf$x lt pf$x) * (pr$x lt br$x)\n"
            append s "let selok = selok * (sl${k}w$x gt $th)"
            foreach m {0 1 2 3} { if {$m != $k} { append s " * (sl${m}w$x lt $th)" } }
            append s "\nlet es$k = es$k + we$x - [format %.6g [expr {($j - 1) * 2 * $T}]]\n"
            # counts the window only when every name of it exists (the bench needs all of them)
            append s "let nwin = nwin + 1 + 0 * (pr$x + bf$x + pf$x + br$x + nr$x + nb$x + oa$x + ob$x + sl0w$x + sl1w$x + sl2w$x + sl3w$x)\n"
        }
        append s "let es$k = es$k / $nj - [format %.6g [expr {$k * $T / 2}]]\n"
    }
    # fold the channel means onto channel 0's cycle, then their spread about the mean of the four
    foreach k {1 2 3} { append s "let es$k = es$k - [format %.6g [expr {2 * $T}]] * nint((es$k - es0) / [format %.6g [expr {2 * $T}]])\n" }
    append s "let esm = (es0 + es1 + es2 + es3) / 4\n"
    append s "let skw = max(max(abs(es0 - esm), abs(es1 - esm)), max(abs(es2 - esm), abs(es3 - esm)))\n"
    append s "meas tran qdd integ i(vdd) from=[format %.6g $t0] to=[format %.6g $t1]\n"
    append s "let iav = qdd / [format %.6g [expr {$t1 - $t0}]]\n"
    append s "echo \"RESULT2 windows \$&nwin\"\n"
    foreach {q v} {order_ok ordok gap_p gpm gap_pb gbm gap_sw gsm width_min wmn width_max wmx skew skw np_skew npm sel_ok selok iavg iav} {
        append s "echo \"RESULT2 $q \$&$v\"\n"
    }
    append s "quit\n.endc\n.end\n"
    return $s
}
# Runs the second method on a corner's raw file; returns a dict quantity -> value (times in ps,
# power in mW; nan for a figure it could not measure). Never stops the bench.
proc second_method {c d {raw ""}} {
    set tag [dict get $c tag]
    if {$raw eq ""} { set raw tb_$tag.raw }
    set q2 {order_ok gap_p gap_pb gap_sw width_min width_max skew np_skew sel_ok power}
    set r [dict create]
    foreach q $q2 { dict set r $q nan }
    flow::spit [file join $d second.cir] [second_deck $c $raw]
    if {[catch {exec sh -c "cd '$d' && ngspice -b second.cir > second.log 2>&1"}]} {}
    if {[catch {flow::slurp [file join $d second.log]} log]} { return $r }
    # every window of every channel must have been measured, else no timing figure stands and
    # the train is out of order (a channel that does not pulse every cycle)
    set all [expr {[regexp -line {^RESULT2 windows (\S+)\s*$} $log -> nw] && [string is double -strict $nw] && $nw == 4 * ($::ncyc - 1)}]
    foreach {- q v} [regexp -all -inline -line {^RESULT2 (\S+) (\S+)\s*$} $log] {
        if {![string is double -strict $v] || [catch {expr {abs($v)}}]} continue
        switch -- $q {
            windows {}
            iavg { dict set r power [expr {abs($v) * [dict get $c vdd] * 1e3}] }
            order_ok - sel_ok { if {$all} { dict set r $q [expr {$v > 0.5 ? 1 : 0}] } }
            default { if {$all} { dict set r $q [expr {$v * 1e12}] } }
        }
    }
    if {!$all} { dict set r order_ok 0; dict set r sel_ok 0 }
    return $r
}

# The two methods compared (issue 28). first, second: dicts corner -> quantity -> value. Both
# must agree on order_ok and sel_ok at every corner and on the power within 1 %; where both find
# the train in order, every time within 0.5 ps (they agree to about 0.01 ps: measured at tt and ff).
# Where the train is out of order its other figures are those of a broken train: not compared.
# 0.5 ps catches a gap doubled or of the wrong sign (gaps >= 5 ps where the limits are met), the
# shortest window reported for the longest (176.8 / 185.4 ps at tt), a rise taken for a fall
# (100 ps and more), a skew doubled (1.2 .. 1.7 ps). Returns the disagreements, {} when none.
set timing_figs {gap_p gap_pb gap_sw width_min width_max skew np_skew}
proc second_disagree {first second tags} {
    global timing_figs
    set bad {}
    foreach tag $tags {
        set miss 0
        foreach q [concat order_ok sel_ok $timing_figs power] {
            foreach {src d} [list first $first second $second] {
                if {![dict exists $d $tag $q]} { lappend bad "$tag $q: no value (the $src method)"; incr miss }
            }
        }
        if {$miss} continue
        set a [dict get $first $tag]; set b [dict get $second $tag]
        foreach q {order_ok sel_ok} {
            if {[dict get $a $q] ne [dict get $b $q]} { lappend bad "$tag $q: [dict get $a $q] (bench) vs [dict get $b $q] (ngspice measures)" }
        }
        set x [dict get $a power]; set y [dict get $b power]
        if {![::checker::isnum $x] || ![::checker::isnum $y] || abs($x - $y) > 0.01 * abs($x)} { lappend bad "$tag power: $x vs $y mW" }
        if {[dict get $a order_ok] ne "1" || [dict get $b order_ok] ne "1"} continue
        foreach q $timing_figs {
            set x [dict get $a $q]; set y [dict get $b $q]
            if {![::checker::isnum $x] || ![::checker::isnum $y] || abs($x - $y) > 0.5} { lappend bad "$tag $q: $x vs $y ps" }
        }
    }
    return $bad
}
# a results file as a dict corner -> quantity -> value (comment lines skipped)
proc results_dict {file} {
    set d [dict create]
    foreach l [split [flow::slurp $file] \n] {
        if {[string match #* [string trim $l]] || [string trim $l] eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 3} { error "$file: '$l' is not '<quantity> <corner> <value>'" }
        lassign $w q c v
        dict set d $c $q $v
    }
    return $d
}

# Analysis of one corner's waves. Returns a dict of results (times in ps).
proc analyse {c wfile log} {
    global sigs T t0 t1
    set vdd [dict get $c vdd]
    set th [expr {$vdd / 2.0}]
    set w [matchgrid::logic_wave_read $wfile $sigs]
    set t [dict get $w t]
    set r [dict create]
    # pulses per channel: P high windows and PB low windows, complete ones inside [t0, t1]
    set wins {}
    set ok 1
    foreach k {0 1 2 3} {
        set xp [matchgrid::logic_cross $t [dict get $w p$k] $th]
        set xb [matchgrid::logic_cross $t [dict get $w pb$k] $th]
        set pp {}; set pr ""
        foreach x $xp { lassign $x tx d; if {$d eq "r"} { set pr $tx } elseif {$pr ne ""} { lappend pp [list $pr $tx]; set pr "" } }
        set pb {}; set pf ""
        foreach x $xb { lassign $x tx d; if {$d eq "f"} { set pf $tx } elseif {$pf ne ""} { lappend pb [list $pf $tx]; set pf "" } }
        set pp [lmap p $pp {expr {[lindex $p 0] >= $t0 ? $p : [continue]}}]
        set pb [lmap p $pb {expr {[lindex $p 1] >= $t0 + 100e-12 ? $p : [continue]}}]
        # pair each P pulse with the PB pulse that overlaps it
        foreach p $pp {
            lassign $p a b
            set m ""
            foreach q $pb { lassign $q qa qb; if {$qa < $b && $qb > $a} { set m $q; break } }
            if {$m eq ""} { set ok 0; continue }
            lassign $m qa qb
            lappend wins [list [expr {min($a, $qa)}] [expr {max($b, $qb)}] $k $a $b $qa $qb]
        }
        if {[llength $pp] < $::ncyc - 1 || [llength $pp] > $::ncyc + 1} { set ok 0 }
    }
    set wins [lsort -real -index 0 $wins]
    if {[llength $wins] < 8} { set ok 0 }
    # order, gaps, widths, sampling instants
    set gp 1; set gb 1; set gs 1; set wmin 1; set wmax 0; set nps 0
    set inst {}
    for {set i 0} {$i < [llength $wins]} {incr i} {
        lassign [lindex $wins $i] s e k pa pbb qa qb
        set wmin [expr {min($wmin, $e - $s)}]; set wmax [expr {max($wmax, $e - $s)}]
        set nps [expr {max($nps, abs($pbb - $qb))}]
        lappend inst [list $k $e]
        if {$i + 1 < [llength $wins]} {
            lassign [lindex $wins [expr {$i + 1}]] s2 e2 k2 pa2 pb2 qa2 qb2
            if {$k2 != ($k + 1) % 4} { set ok 0 }
            set gp [expr {min($gp, $pa2 - $pbb)}]
            set gb [expr {min($gb, $qa2 - $qb)}]
            set gs [expr {min($gs, $s2 - $e)}]
        }
    }
    # skew: each channel's mean sampling instant against the 200 ps grid; the grid's phase is the
    # mean of the four channel means (each channel weighs the same, whatever its number of
    # complete windows: a window cut by the end of the run does not move the grid)
    set idx {}
    if {![llength $inst]} { set ok 0; set gp nan; set gb nan; set gs nan; set wmin nan; set wmax nan; set nps nan; set inst {} }
    set e0 [lindex $inst 0 1]
    foreach x $inst {
        lassign $x k e
        set j [expr {round(($e - $e0) / ($T / 2))}]
        lappend idx [list $k [expr {$e - $e0 - $j * $T / 2}]]
    }
    set cm {}
    foreach k {0 1 2 3} {
        set s 0; set m 0
        foreach x $idx { if {[lindex $x 0] == $k} { set s [expr {$s + [lindex $x 1]}]; incr m } }
        if {$m} { dict set cm $k [expr {$s / $m}] }
    }
    set mean 0
    dict for {k v} $cm { set mean [expr {$mean + $v / [dict size $cm]}] }
    # a channel without a sampling instant leaves the skew unmeasured (nan), not 0
    set skew [expr {[dict size $cm] == 4 ? 0 : "none"}]
    foreach k {0 1 2 3} {
        if {[dict exists $cm $k]} {
            if {$skew ne "none"} { set skew [expr {max($skew, abs([dict get $cm $k] - $mean))}] }
            dict set r off$k [expr {([dict get $cm $k] - $mean) * 1e12}]
        } else { dict set r off$k 0 }
    }
    if {$skew eq "none"} { set skew nan }
    # selects: at the middle of each pulse only its SEL is high
    set sok 1
    foreach x $wins {
        lassign $x s e k
        set tm [expr {($s + $e) / 2.0}]
        foreach j {0 1 2 3} {
            set v [matchgrid::logic_at $t [dict get $w sel$j] $tm]
            if {($j == $k) != ($v > $th)} { set sok 0 }
        }
    }
    if {![regexp {RESULT iavg (\S+)} $log -> iavg] || [catch {expr {abs($iavg)}}]} { set iavg "" }
    dict set r order_ok $ok
    foreach {q v} [list gap_p $gp gap_pb $gb gap_sw $gs width_min $wmin width_max $wmax skew $skew np_skew $nps] {
        if {[catch {expr {$v * 1e12}} x] || [catch {expr {$x == $x}}]} { set x nan }
        dict set r $q $x
    }
    dict set r sel_ok $sok
    dict set r power [if {$iavg ne ""} { expr {abs($iavg) * $vdd * 1e3} } else { string cat nan }]
    return $r
}

# -analyse FILE: the analysis alone, on a wave file of the deck's wrdata form (time, then
# v(p0..p3) v(pb0..pb3) v(sel0..sel3)), at supply -vdd; prints "<quantity> <value>" lines (times
# in ps) and the channel offsets, no limits judged, no DUT or switch needed. For known-answer
# tests of the reductions (tests/timing_kat.test, case c-minmax). Exit 0, or 2 with the error.
# -compare {RESULTS SECOND}: the two methods' files compared alone (second_disagree) at every
# corner of RESULTS; prints each disagreement as a FAIL line; exit 1 on any, 2 on unreadable input.
if {[dict get $opt -compare] ne ""} {
    lassign [dict get $opt -compare] f1 f2
    if {[catch {list [results_dict $f1] [results_dict $f2]} ds]} { die $ds }
    lassign $ds first second
    set dis [second_disagree $first $second [dict keys $first]]
    foreach x $dis { puts "FAIL second method: $x" }
    puts "tb_timing: second method: [llength $dis] disagreements at [dict size $first] corners"
    exit [expr {[llength $dis] > 0}]
}
# -second RAW: the second method alone on a raw file (ngspice `write` of v(p0..p3) v(pb0..pb3)
# v(sel0..sel3) i(VDD)), at supply -vdd, in the folder of the raw file; prints "<quantity> <value>"
# (times in ps, power in mW, nan where it measured nothing). Exit 0.
if {[dict get $opt -second] ne ""} {
    set raw [file normalize [dict get $opt -second]]
    if {![file exists $raw]} { die "raw file $raw not found" }
    set c [dict create tag [file rootname [file tail $raw]] vdd [dict get $opt -vdd]]
    set r2 [second_method $c [file dirname $raw] [file tail $raw]]
    foreach q {order_ok gap_p gap_pb gap_sw width_min width_max skew np_skew sel_ok power} { puts "$q [fmtv [dict get $r2 $q] %.4g]" }
    exit 0
}
if {[dict get $opt -analyse] ne ""} {
    set c [dict create tag analyse vdd [dict get $opt -vdd]]
    if {[catch {analyse $c [dict get $opt -analyse] ""} r]} { die "analysis of [dict get $opt -analyse]: $r" }
    foreach q {order_ok gap_p gap_pb gap_sw width_min width_max skew np_skew sel_ok} { puts "$q [fmtv [dict get $r $q] %.4g]" }
    foreach k {0 1 2 3} { puts "offset ch$k [format %.3f [dict get $r off$k]]" }
    exit 0
}

# the device under test
set net [dict get $opt -netlist]
if {$net eq ""} {
    set net [file join $out timing_sch.spice]
    flow::spit $net [matchgrid::logic_spice timing $timing_ports $timing_insts]
}
set net [file normalize $net]
if {![file exists $net]} { die "netlist $net not found" }
if {![regexp -nocase -line {^\.subckt\s+timing\s+(.*)$} [join [flow::spice_lines $net] \n] -> pl]} { die "$net has no .subckt timing" }
set pl [string tolower [regexp -all -inline {\S+} $pl]]
if {$pl ne [string tolower $timing_ports]} { die "$net: ports '$pl' differ from '$timing_ports'" }
set ndev [flow::count_devices $net timing]
puts "tb_timing: DUT $net: [flow::devsum $ndev]"

# the load: the drawn sampling switch, connected by port name
set sw [dict get $opt -switch]
if {$sw eq ""} { die "-switch FILE (the tgate_m netlist, extracted) is required" }
set sw [file normalize $sw]
if {![file exists $sw]} { die "switch netlist $sw not found" }
if {[catch {flow::subckt_ports $sw tgate_m} swports]} { die $swports }
set want {CLK CLKB IN OUT VDD VSS}
if {[lsort [string toupper $swports]] ne $want} { die "$sw: tgate_m ports '$swports', expected $want in any order" }
set swdev [flow::count_devices $sw tgate_m]
puts "tb_timing: load 4 x tgate_m $sw: ports $swports, [flow::devsum $swdev]"
# the instance line of channel k's switch
proc switch_line {k} {
    set nets [flow::port_nets [string toupper $::swports] [list IN in OUT h$k CLK p$k CLKB pb$k VDD vdds VSS 0]]
    return "XSW$k [join $nets] tgate_m\n"
}


if {[catch {matchgrid::logic_corners [dict get $opt -corners] [dict get $opt -tags]} corners]} { die $corners }
set res [open [file join $out results.txt] w]
set sec [open [file join $out second.txt] w]
set first [dict create]; set second [dict create]
puts $sec "# the second method (ngspice measures of the raw waves, tb_timing.tcl second_deck): <quantity> <corner> <value>"
set i 0
foreach c $corners {
    incr i
    set tag [dict get $c tag]
    puts "tb_timing: corner $i of [llength $corners]: $tag"; flush stdout
    set d [file join $out $tag]
    file mkdir $d
    flow::spit [file join $d tb_timing.cir] [deck $c]
    if {[catch {flow::ngspice [file join $d tb_timing.cir] $d} log]} { die $log }
    if {[catch {analyse $c [file join $d wave_$tag.txt] $log} r]} { die "analysis of $tag: $r" }
    set line "  "
    foreach q {order_ok gap_p gap_pb gap_sw width_min width_max skew np_skew sel_ok power} {
        set v [dict get $r $q]
        puts $res "$q $tag [fmtv $v %.2f]"
        append line "$q=[fmtv $v %.4g] "
    }
    foreach k {0 1 2 3} { puts $res "# offset ch$k $tag [format %.2f [dict get $r off$k]] ps" }
    puts $line
    # the second method (ngspice's own measurement of the same run): second.txt, compared with
    # results.txt by tests/digital.test (figure by figure, at every corner)
    set r2 [second_method $c $d]
    foreach q {order_ok gap_p gap_pb gap_sw width_min width_max skew np_skew sel_ok power} {
        dict set first $tag $q [fmtv [dict get $r $q] %.2f]
        dict set second $tag $q [fmtv [dict get $r2 $q] %.2f]
    }
    set line "  second method: "
    dict for {q v} $r2 {
        puts $sec "$q $tag [fmtv $v %.2f]"
        append line "$q=[fmtv $v %.4g] "
    }
    puts $line
}
close $res
close $sec
set lim [dict get $opt -limits]
set ck [::checker::run [file join $out results.txt] $lim]
# the second method must agree (a disagreement is a FAIL line and fails the bench)
set dis [second_disagree $first $second [dict keys $first]]
foreach x $dis { puts "FAIL second method: $x" }
set nin [llength [lmap t [dict keys $first] {expr {[dict get $first $t order_ok] eq "1" && [dict get $second $t order_ok] eq "1" ? $t : [continue]}}]]
puts "tb_timing: second method (ngspice measures of the raw waves): [llength $dis] disagreements at [dict size $first] corners (every figure compared at the $nin in order)"
if {[llength $dis]} { set ck 1 }
exit $ck

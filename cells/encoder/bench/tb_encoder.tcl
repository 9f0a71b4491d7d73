# tb_encoder.tcl -- truth table of the AB-bar row + PLA-ROM encoder at speed, judged by
# flow/checker.tcl.
#
#   tclsh tb_encoder.tcl -out DIR ?-abbar FILE? ?-encoder FILE? ?-corners ci? ?-codes all|near?
#                        ?-limits FILE? ?-period 800e-12? ?-tags {corner tags}?
#   tclsh tb_encoder.tcl -analyse WAVEFILE ?-codes near? ?-vdd 1.2? ?-fault edge|min?
#   tclsh tb_encoder.tcl -agree {{quantity first second} ...}
#   -abbar/-encoder: SPICE files with .subckt abbar / .subckt encoder (ports as in gates.tcl);
#                    default: the schematic-level netlists written from the gate lists.
#   -codes all:  the 16 thermometer codes and every single-bubble code (one input flipped that
#                differs from both neighbours: 210 codes), 226 in all;
#          near: the 16 codes and the two bubbles next to each transition (44 codes).
# The thermometer inputs come from ideal sources (30 ps edges), one code per channel period
# (800 ps at 1.25 GS/s); D0..D3 are read 50 ps before the next code. Expected output: the
# majority model of gates.tcl (Mk = maj(T[k-1],Tk,T[k+1]), Ck = Mk.!M[k+1], wired-OR ROM).
# Per corner (results.txt):
#   codes_bad   codes whose output differs from the model (must be 0)
#   valid_bad   valid thermometer codes not encoded as their number of ones (must be 0)
#   bubble_err  largest |output - number of ones of the valid code| over single bubbles (<= 1)
#   settle      ps from the input change to the last output crossing of VDD/2, worst code (a
#               bit still off its code's value at the period end counts with its crossing to it in
#               the following period(s), more than 800 ps: no wrap modulo the period)
#   power_abbar, power_encoder   mW at speed (separate supplies)
#   istatic     uA from the encoder supply with code 15 held (all four bit lines pulled low)
# second.txt (issue 28; same form, not judged): every figure by a second method -- the truth
# table and settle from ngspice `meas` lines of the same deck reduced in its .control, the powers
# and istatic from the supply currents of the same run averaged in Tcl, istatic_op from a DC
# operating point with code 15 held; tests/digital.test compares them (-agree, tolerances below).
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
source [file join $top cells abbar gates.tcl]
source [file join $top cells encoder gates.tcl]

set opt [dict create -out "" -abbar "" -encoder "" -corners ci -tags "" -iref $encoder_iref -codes all \
             -limits [file join $here encoder.limits] -period 800e-12 -analyse "" -vdd 1.2 -fault "" -agree ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "tb_encoder: unknown option $k"; exit 2 }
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
proc die {msg} { puts stderr "tb_encoder: $msg"; exit 2 }
set out [dict get $opt -out]
if {$out eq "" && [dict get $opt -analyse] eq "" && [dict get $opt -agree] eq ""} { die "-out DIR is required" }
set Tc [dict get $opt -period]
# ---- codes: list of {bits(1..15) truth name}; bits is a list of 15 values, T1 first
proc therm {k} { set b {}; for {set i 1} {$i <= 15} {incr i} { lappend b [expr {$i <= $k}] }; return $b }
set codes {}
for {set k 0} {$k <= 15} {incr k} { lappend codes [list [therm $k] $k valid$k] }
set mode [dict get $opt -codes]
for {set k 0} {$k <= 15} {incr k} {
    for {set j 1} {$j <= 15} {incr j} {
        if {$j == $k || $j == $k + 1} continue
        if {$mode eq "near" && $j != $k - 1 && $j != $k + 2} continue
        set b [therm $k]
        lset b [expr {$j - 1}] [expr {1 - [lindex $b [expr {$j - 1}]]}]
        lappend codes [list $b $k bub${k}_$j]
    }
}
# end with code 15 held for the static current
lappend codes [list [therm 15] 15 hold15]
# the majority model
proc model {bits} {
    set t [concat 1 $bits 0]
    set m {}
    for {set k 1} {$k <= 15} {incr k} {
        set s [expr {[lindex $t [expr {$k-1}]] + [lindex $t $k] + [lindex $t [expr {$k+1}]]}]
        lappend m [expr {$s >= 2}]
    }
    lappend m 0
    set out 0
    for {set k 1} {$k <= 15} {incr k} {
        if {[lindex $m [expr {$k-1}]] && ![lindex $m $k]} { set out [expr {$out | $k}] }
    }
    return $out
}
set n [llength $codes]
# the model's output per code
set expect [lmap c $codes {model [lindex $c 0]}]

proc deck {c} {
    global codes Tc net n
    set vdd [dict get $c vdd]
    set tr 30e-12
    set s "* abbar + encoder truth table [dict get $c tag]\n.lib cornerMOSlv.lib mos_[dict get $c mos]\n.temp [dict get $c temp]\n"
    append s ".include $net(abbar)\n.include $net(encoder)\n"
    append s "VDDA vdda 0 $vdd\nVDDE vdde 0 $vdd\n"
    for {set i 1} {$i <= 15} {incr i} {
        set pwl "0 [expr {[lindex $codes 0 0 [expr {$i-1}]] * $vdd}]"
        set prev [lindex $codes 0 0 [expr {$i-1}]]
        for {set c2 1} {$c2 < $n} {incr c2} {
            set v [lindex $codes $c2 0 [expr {$i-1}]]
            if {$v != $prev} {
                set t [expr {$c2 * $Tc}]
                append pwl " [format %.5g $t] [expr {$prev * $vdd}] [format %.5g [expr {$t + $tr}]] [expr {$v * $vdd}]"
                set prev $v
            }
        }
        append s "VT$i t$i 0 PWL($pwl)\n"
    }
    set tl {}; for {set i 1} {$i <= 15} {incr i} { lappend tl t$i }
    set cl {}; for {set i 1} {$i <= 15} {incr i} { lappend cl c$i }
    append s "XA vdda [join $tl] [join $cl] 0 abbar\n"
    append s "XE vdde [join $cl] d0 d1 d2 d3 vb 0 encoder\nIREF vb 0 DC [dict get $::opt -iref]\n"
    # output load: a latch / register input, about 5 fF
    foreach j {0 1 2 3} { append s "CD$j d$j 0 5f\n" }
    set tend [expr {$n * $Tc}]
    append s ".control\nset wr_singlescale\ntran 5p [format %.5g $tend]\n"
    set pe [expr {($n - 1) * $Tc}]
    append s "meas tran ia avg i(VDDA) from=0 to=[format %.5g $pe]\n"
    append s "meas tran ie avg i(VDDE) from=0 to=[format %.5g $pe]\n"
    append s "meas tran is avg i(VDDE) from=[format %.5g [expr {$tend - 0.3 * $Tc}]] to=[format %.5g $tend]\n"
    append s "echo \"RESULT ia \$&ia\"\necho \"RESULT ie \$&ie\"\necho \"RESULT is \$&is\"\n"
    append s [meas_control $vdd]
    # the supply currents for the second reduction of the power figures (Tcl, istatic_tcl)
    append s "wrdata iwave_[dict get $c tag].txt i(VDDA) i(VDDE)\n"
    append s "linearize v(d0) v(d1) v(d2) v(d3)\n"
    append s "wrdata wave_[dict get $c tag].txt v(d0) v(d1) v(d2) v(d3)\nquit\n.endc\n.end\n"
    return $s
}

# ---- second method (issue 28): the truth-table and settle figures again, by ngspice `meas` on the
# simulator's own time points (not the linearized wrdata), reduced in the deck's .control (not by
# `analyse`): per code, FIND v(dj) AT= the read instant; the count of codes off the model, of
# valid codes off their number of ones, the largest |output - ones| over bubbles; per code period
# and bit, WHEN v(dj)=VDD/2 CROSS=LAST inside the period, and for a bit not yet at the code's
# value at the period end the first crossing toward it while the following codes keep that value.
# Echoed as "CHECK <quantity> <value>" (settle in s).
proc meas_control {vdd} {
    global codes Tc n expect
    set th [expr {$vdd / 2.0}]
    set s "let th = $th\nlet nbad = 0\nlet vbad = 0\nlet berr = 0\nlet settle = 0\n"
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $codes $i] bits k name
        set e [lindex $expect $i]
        set ts [format %.6g [expr {($i + 1) * $Tc - 50e-12}]]
        set t0 [format %.6g [expr {$i * $Tc}]]
        set te [format %.6g [expr {($i + 1) * $Tc}]]
        append s "* code $i $name\nlet o = 0\n"
        foreach j {0 1 2 3} {
            append s "let x = 0\nmeas tran x find v(d$j) at=$ts\nif x gt th\nlet o = o + [expr {1 << $j}]\nend\n"
        }
        append s "if o ne $e\nlet nbad = nbad + 1\nend\n"
        if {[string match valid* $name]} { append s "if o ne $k\nlet vbad = vbad + 1\nend\n" }
        if {[string match bub* $name]} { append s "let x = abs(o - $k)\nif x gt berr\nlet berr = x\nend\n" }
        foreach j {0 1 2 3} {
            # (a WHEN that finds no crossing is an ngspice error: asked only where the bit's
            # extremes in the window lie on both sides of VDD/2)
            append s "meas tran hi max v(d$j) from=$t0 to=$te\nmeas tran lo min v(d$j) from=$t0 to=$te\n"
            append s "if (hi gt th) and (lo lt th)\nmeas tran x when v(d$j)=$th cross=last from=$t0 to=$te\n"
            append s "let x = x - $t0\nif x gt settle\nlet settle = x\nend\nend\n"
            # late: the bit is not at the code's value at the period end
            set b [expr {($e >> $j) & 1}]
            set q $i
            while {$q + 1 < $n && (([lindex $expect [expr {$q + 1}]] >> $j) & 1) == $b} { incr q }
            if {$q == $i} {
                # the next code wants the other value: a late bit cannot be told from the next code's
                continue
            }
            set tl [format %.6g [expr {($q + 1) * $Tc}]]
            append s "let y = 0\nmeas tran y find v(d$j) at=$te\n"
            append s "meas tran hi max v(d$j) from=$te to=$tl\nmeas tran lo min v(d$j) from=$te to=$tl\n"
            if {$b} {
                append s "if (y le th) and (hi gt th)\nmeas tran x when v(d$j)=$th rise=1 from=$te to=$tl\n"
            } else {
                append s "if (y gt th) and (lo lt th)\nmeas tran x when v(d$j)=$th fall=1 from=$te to=$tl\n"
            }
            append s "let x = x - $t0\nif x gt settle\nlet settle = x\nend\nend\n"
        }
    }
    append s "echo \"CHECK codes_bad \$&nbad\"\necho \"CHECK valid_bad \$&vbad\"\necho \"CHECK bubble_err \$&berr\"\necho \"CHECK settle \$&settle\"\n"
    return $s
}

# ---- the analysis (first method): the linearized waves, read in Tcl
# settle: for each code period p (its inputs change at p*Tc) and each output bit, the last
# crossing of VDD/2 inside the period, from p*Tc; a bit that is not yet at the code's value (the
# model) at the period end (where the next code's inputs change) and reaches it later, while the
# following codes keep that value, counts with its first crossing toward it, from p*Tc (more than
# one period). A bit that never reaches it is a wrong code (codes_bad), not a settle time. (Up to
# issue 28 every crossing was taken modulo the period: a crossing more than one period after its
# code change wrapped to a small value and hid the slow code.)
proc analyse {c wfile log} {
    global codes Tc n expect opt
    set fault [dict get $opt -fault]
    set vdd [dict get $c vdd]; set th [expr {$vdd / 2.0}]
    set w [matchgrid::logic_wave_read $wfile {d0 d1 d2 d3}]
    set t [dict get $w t]
    set bad 0; set vbad 0; set berr [expr {$fault eq "min" ? 99 : 0}]; set badlist {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $codes $i] bits k name
        set ts [expr {$fault eq "edge" ? $i * $Tc + 50e-12 : ($i + 1) * $Tc - 50e-12}]
        set o 0
        foreach j {0 1 2 3} { if {[matchgrid::logic_at $t [dict get $w d$j] $ts] > $th} { set o [expr {$o | (1 << $j)}] } }
        set exp [lindex $expect $i]
        if {$o != $exp} { incr bad; lappend badlist "$name:$o/$exp" }
        if {[string match valid* $name] && $o != $k} { incr vbad }
        if {[string match bub* $name]} { set berr [expr {$fault eq "min" ? min($berr, abs($o - $k)) : max($berr, abs($o - $k))}] }
    }
    # per period the last output crossing (fault edge: the first), over the four bits
    set last {}
    set xs {}
    foreach j {0 1 2 3} {
        dict set xs $j [matchgrid::logic_cross $t [dict get $w d$j] $th]
        foreach x [dict get $xs $j] {
            set tc [lindex $x 0]
            set p [expr {min($n - 1, int(floor($tc / $Tc)))}]
            if {![dict exists $last $p] || ($fault eq "edge" ? $tc < [lindex [dict get $last $p] 0] : $tc >= [lindex [dict get $last $p] 0])} {
                dict set last $p [list $tc d$j]
            }
        }
    }
    set settle [expr {$fault eq "min" ? 1.0 : 0}]; set worst ""
    dict for {p x} $last {
        set rel [expr {[lindex $x 0] - $p * $Tc}]
        if {$fault eq "min" ? $rel < $settle : $rel > $settle} { set settle $rel; set worst "[lindex $codes $p 2] [lindex $x 1]" }
    }
    # late bits
    foreach j [expr {$fault eq "" ? {0 1 2 3} : {}}] {
        set vw [dict get $w d$j]
        for {set p 0} {$p < $n} {incr p} {
            set b [expr {([lindex $expect $p] >> $j) & 1}]
            set te [expr {($p + 1) * $Tc}]
            if {([matchgrid::logic_at $t $vw $te] > $th) == $b} continue
            set q $p
            while {$q + 1 < $n && (([lindex $expect [expr {$q + 1}]] >> $j) & 1) == $b} { incr q }
            set tl [expr {($q + 1) * $Tc}]
            foreach x [dict get $xs $j] {
                lassign $x tc d
                if {$tc <= $te || $tc > $tl || $d ne ($b ? "r" : "f")} continue
                set rel [expr {$tc - $p * $Tc}]
                if {$rel > $settle} { set settle $rel; set worst "[lindex $codes $p 2] d$j (late)" }
                break
            }
        }
    }
    foreach q {ia ie is} { if {![regexp "RESULT $q (\\S+)" $log -> v($q)] || ![::checker::isnum $v($q)]} { set v($q) nan } }
    set r [dict create codes_bad $bad valid_bad $vbad bubble_err $berr settle [expr {$settle * 1e12}] \
               power_abbar [ifnum {$v(ia) ne "nan"} {abs($v(ia)) * $vdd * 1e3}] \
               power_encoder [ifnum {$v(ie) ne "nan"} {abs($v(ie)) * $vdd * 1e3}] \
               istatic [ifnum {$v(is) ne "nan"} {abs($v(is)) * 1e6}]]
    if {[llength $badlist]} { puts "  wrong codes: [lrange $badlist 0 9]" }
    puts "  settle: worst $worst"
    return $r
}

# ---- second reduction of the current figures (issue 28): the supply currents of the same run
# (wrdata of the simulator's own time points), averaged in Tcl by the trapezoid rule, not by
# ngspice `meas avg`. Average of the sampled v over [t1, t2].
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
# The second figures of one corner: dict quantity -> value (as results.txt: ps, mW, uA).
proc second {c log iwfile oplog} {
    global Tc n
    set vdd [dict get $c vdd]
    set r [dict create]
    foreach {q k sc} {codes_bad nbad 1 valid_bad vbad 1 bubble_err berr 1 settle x 1e12} {
        if {[regexp "CHECK $q (\\S+)" $log -> v] && [::checker::isnum $v]} {
            dict set r $q [expr {$sc == 1 ? round($v) : $v * $sc}]
        } else { dict set r $q nan }
    }
    set w [matchgrid::logic_wave_read $iwfile {ia ie}]
    set t [dict get $w t]
    set pe [expr {($n - 1) * $Tc}]; set tend [expr {$n * $Tc}]
    dict set r power_abbar [expr {abs([iavg $t [dict get $w ia] 0 $pe]) * $vdd * 1e3}]
    dict set r power_encoder [expr {abs([iavg $t [dict get $w ie] 0 $pe]) * $vdd * 1e3}]
    dict set r istatic [expr {abs([iavg $t [dict get $w ie] [expr {$tend - 0.3 * $Tc}] $tend]) * 1e6}]
    # a third witness of istatic: the DC operating point with code 15 held
    if {[regexp {RESULT iop (\S+)} $oplog -> v] && [::checker::isnum $v]} { dict set r istatic_op [expr {abs($v) * 1e6}] } else { dict set r istatic_op nan }
    return $r
}
# the DC operating point deck: code 15 (every thermometer input high) held
proc op_deck {c} {
    global net
    set vdd [dict get $c vdd]
    set s "* abbar + encoder, code 15 held, operating point [dict get $c tag]\n.lib cornerMOSlv.lib mos_[dict get $c mos]\n.temp [dict get $c temp]\n"
    append s ".include $net(abbar)\n.include $net(encoder)\nVDDA vdda 0 $vdd\nVDDE vdde 0 $vdd\n"
    set tl {}; set cl {}
    for {set i 1} {$i <= 15} {incr i} { append s "VT$i t$i 0 DC $vdd\n"; lappend tl t$i; lappend cl c$i }
    append s "XA vdda [join $tl] [join $cl] 0 abbar\n"
    append s "XE vdde [join $cl] d0 d1 d2 d3 vb 0 encoder\nIREF vb 0 DC [dict get $::opt -iref]\n"
    append s ".control\nop\nlet iop = i(VDDE)\necho \"RESULT iop \$&iop\"\nquit\n.endc\n.end\n"
    return $s
}

# ---- the cross-check (issue 28) of a figure of results.txt (a) with its second method (b,
# second.txt): "" when they agree, else the reason. Tolerances (absolute in the figure's unit, or
# relative to b), and why each still rejects a value twice as large, of the other sign, of the
# other edge, or the best case reported for the worst:
#   codes_bad valid_bad bubble_err   exact (integers read at the same instants of the same run)
#   settle                 0.5 ps: the two crossing interpolations (5 ps linearized vs the
#                          simulator's points) agree within 0.1 ps; the figure is 390..610 ps at
#                          the ci corners: twice or minus it is hundreds of ps off, the first
#                          crossing of a period for the last 43..59 ps, the best code for the
#                          worst 165..193 ps
#   power_abbar power_encoder istatic   2 % of the second value (trapezoid vs meas avg agree
#                          within 0.1 %; results.txt rounds to 1 uW / 1 nA): twice is 100 % off,
#                          minus it 200 %, the static current of code 0 (no line low) for that
#                          of code 15 80 %
#   istatic_op             5 % (istatic against the DC operating point with code 15 held: the
#                          transient window ends 800 ps after code 15 arrives, at ss/85 C/1.08 V
#                          the lines still draw 2.4 % more than at DC, 0.2 % at tt and ff)
# A figure of only one method (nan on one side) does not agree. -agree {{q a b} ...} prints one
# line per triple: "ok q" or "REJECT q: reason" (exit 0); for tests/digital.test and its planted
# faults.
set agree_tol {codes_bad {0 -} valid_bad {0 -} bubble_err {0 -} settle {0.5 -} power_abbar {- 0.02} power_encoder {- 0.02} istatic {- 0.02} istatic_op {- 0.05}}
proc agree {q a b} { return [matchgrid::logic_agree $::agree_tol $q $a $b] }
if {[dict exists $opt -agree] && [dict get $opt -agree] ne ""} {
    puts [join [matchgrid::logic_agree_lines $agree_tol [dict get $opt -agree]] \n]
    exit 0
}

# -analyse FILE: the analysis alone on a wave file of the deck's wrdata form (time, then v(d0..d3),
# one code per -period in the order of -codes, code 15 held last), at supply -vdd; prints
# "<quantity> <value>" lines (settle in ps) and the worst code; no limits judged, no DUT needed.
# For the known-answer tests (tests/digital_kat.test). Exit 0, or 2 with the error.
# -fault (with -analyse only; planted faults for the cross-checks of tests/digital.test, which
# must reject what comes out): edge = the other edge (codes read 50 ps after their input change
# instead of 50 ps before the next, settle from the first crossing in a period instead of the
# last); min = the best case reported for the worst (smallest bubble error, shortest settle).
if {[dict get $opt -analyse] ne ""} {
    set c [dict create tag analyse vdd [dict get $opt -vdd]]
    if {[catch {analyse $c [dict get $opt -analyse] ""} r]} { die "analysis of [dict get $opt -analyse]: $r" }
    foreach q {codes_bad valid_bad bubble_err settle} { puts "$q [fmtv [dict get $r $q] %.4g]" }
    exit 0
}

file mkdir $out
set out [file normalize $out]
# DUT netlists
foreach {cell ports insts} [list abbar $abbar_ports $abbar_insts encoder $encoder_ports $encoder_insts] {
    set f [dict get $opt -$cell]
    if {$f eq ""} {
        set f [file join $out ${cell}_sch.spice]
        flow::spit $f [matchgrid::logic_spice $cell $ports $insts]
    }
    set f [file normalize $f]
    if {![file exists $f]} { die "netlist $f not found" }
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" [join [flow::spice_lines $f] \n] -> pl]} { die "$f has no .subckt $cell" }
    if {[string tolower [regexp -all -inline {\S+} $pl]] ne [string tolower $ports]} { die "$f: ports differ from gates.tcl" }
    set net($cell) $f
    puts "tb_encoder: $cell [file tail $f]: [flow::devsum [flow::count_devices $f $cell]]"
}

puts "tb_encoder: [expr {$n - 1}] codes ($mode) + hold, [format %.0f [expr {$Tc * 1e12}]] ps each"

if {[catch {matchgrid::logic_corners [dict get $opt -corners] [dict get $opt -tags]} corners]} { die $corners }
set res [open [file join $out results.txt] w]
# the second method's figures (issue 28), "<quantity> <corner> <value>" as results.txt, not judged
# by the checker: tests/digital.test compares them with results.txt
set sec [open [file join $out second.txt] w]
set i 0
foreach c $corners {
    incr i
    set tag [dict get $c tag]
    puts "tb_encoder: corner $i of [llength $corners]: $tag"; flush stdout
    set d [file join $out $tag]
    file mkdir $d
    flow::spit [file join $d tb_encoder.cir] [deck $c]
    if {[catch {flow::ngspice [file join $d tb_encoder.cir] $d} log]} { die $log }
    flow::spit [file join $d tb_encoder_op.cir] [op_deck $c]
    if {[catch {flow::ngspice [file join $d tb_encoder_op.cir] $d} oplog]} { die $oplog }
    if {[catch {analyse $c [file join $d wave_$tag.txt] $log} r]} { die "analysis of $tag: $r" }
    if {[catch {second $c $log [file join $d iwave_$tag.txt] $oplog} r2]} { die "second method of $tag: $r2" }
    set line "  "
    dict for {q v} $r {
        puts $res "$q $tag [fmtv $v %.3f]"
        append line "$q=[fmtv $v %.4g] "
    }
    puts $line
    set line "  second:"
    dict for {q v} $r2 {
        puts $sec "$q $tag [fmtv $v %.3f]"
        append line " $q=[fmtv $v %.4g]"
    }
    puts $line
}
puts $res "# codes [expr {$n - 1}] ($mode) per corner"
close $res
close $sec
exit [::checker::run [file join $out results.txt] [dict get $opt -limits]]

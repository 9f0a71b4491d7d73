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

set opt [dict create -out "" -switch "" -netlist "" -corners ci -limits [file join $here timing.limits] -ncyc 4 -period 400e-12 -swap "" -tags "" -analyse "" -vdd 1.2]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "tb_timing: unknown option $k"; exit 2 }
    dict set opt $k $v
}
set out [dict get $opt -out]
if {$out eq "" && [dict get $opt -analyse] eq ""} { puts stderr "tb_timing: -out DIR is required"; exit 2 }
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
    append s "linearize [join [lmap n $sigs {string cat v( $n )}]]\n"
    append s "wrdata wave_[dict get $c tag].txt [join [lmap n $sigs {string cat v( $n )}]]\n"
    append s "quit\n.endc\n.end\n"
    return $s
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
}
close $res
set lim [dict get $opt -limits]
set ck [::checker::run [file join $out results.txt] $lim]
exit $ck

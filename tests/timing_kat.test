# Known answers for the timing bench's reductions (issue 28, case shared/cases/c-minmax).
#
# The timing bench (cells/timing/bench/tb_timing.tcl) reduces the crossings of 12 waves to worst
# values: the least gap between neighbouring pulses (P, PB, and the switch windows), the shortest
# and the longest switch window, the largest n/p skew at the sampling edge and the largest
# distance of a channel's mean sampling instant from the common grid. Here its analysis alone
# (`tb_timing.tcl -analyse FILE`) reads wave files whose crossing times are planted, so every
# answer follows by arithmetic, in every order of the channels:
#   - the case's three files (tests/fixtures/c-minmax, gzipped copies of shared/cases/c-minmax;
#     the shared copy is run too when it is beside the project): two orders of the same windows,
#     and one file with a garbled line, which must stop the analysis with an error naming it;
#   - files this test writes (kat_wave) with planted widths, PB delays and channel offsets, in all
#     24 orders of the four channels, answers computed here from the planted numbers;
#   - planted faults: a swapped channel, a stuck select, overlapping windows, a missing channel;
#   - matchgrid::logic_wave_read on lines it cannot read: an error naming the line, never a skip.
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
set TOP [file normalize [file join [file dirname [info script]] ..]]
set ::env(PDK) ihp-sg13g2
namespace eval matchgrid {}
source [file join $TOP lib matchgrid tap.tcl]
source [file join $TOP lib matchgrid logic.tcl]
set OUT [file join $TOP build tests timing_kat]
file delete -force $OUT
file mkdir $OUT
set TB [file join $TOP cells timing bench tb_timing.tcl]
set FIX [file join $TOP tests fixtures c-minmax]
set SHARED [file join $TOP .. shared cases c-minmax]

# the analysis on a file: {exit-code dict-or-message}
proc analyse_file {f {vdd 1.2}} {
    set rc [catch {exec [info nameofexecutable] $::TB -analyse $f -vdd $vdd 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] $out]
    }
    set d [dict create]
    foreach l [split $out \n] {
        if {[regexp {^(\S+) (\S+)$} $l -> q v]} { dict set d $q $v }
        if {[regexp {^offset (ch\d) (\S+)$} $l -> k v]} { dict set d off_$k $v }
    }
    return [list 0 $d]
}
# figures of a result dict that differ from the expected ones by more than tol (ps): {} when all agree
proc differ {got want {tol 0.5}} {
    set bad {}
    dict for {q v} $want {
        if {![dict exists $got $q]} { lappend bad "$q missing"; continue }
        set g [dict get $got $q]
        if {![string is double -strict $g] || $g ne $g || abs($g - $v) > $tol} { lappend bad "$q $g, expected $v" }
    }
    return $bad
}
proc gunzip_to {gz out} {
    set fh [open $gz rb]; set z [read $fh]; close $fh
    set fh [open $out wb]; puts -nonewline $fh [zlib gunzip $z]; close $fh
    return $out
}
proc flow_slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# The case's files: the fixtures, and the shared copy when it is there.
set case_files {}
foreach n {order1 order2 garbled} {
    lappend case_files fixture $n [gunzip_to [file join $FIX wave_$n.txt.gz] [file join $OUT fixture_$n.txt]]
}
if {[file isdirectory $SHARED]} {
    foreach n {order1 order2 garbled} { lappend case_files shared $n [file join $SHARED wave_$n.txt] }
}
set case_want {order_ok 1 sel_ok 1 gap_p 20 gap_pb 17 gap_sw 17 width_min 150 width_max 183 np_skew 3 skew 17.25}

test timing-kat-1.1 {case c-minmax: the fixtures are the case's files (when the shared copy is there, byte for byte)} {
    set bad {}
    foreach {src n f} $case_files {
        if {$src ne "shared"} continue
        if {[flow_slurp $f] ne [flow_slurp [file join $OUT fixture_$n.txt]]} { lappend bad $n }
    }
    list [llength [glob -directory $FIX *.gz]] $bad
} {3 {}}
test timing-kat-1.2 {case c-minmax: both orders of the same windows give the planted answers (order_ok 1, sel_ok 1, gaps 20/17/17 ps, windows 150..183 ps, np skew 3 ps, skew 17.25 ps)} {
    set bad {}
    foreach {src n f} $case_files {
        if {$n eq "garbled"} continue
        lassign [analyse_file $f] rc d
        if {$rc} { lappend bad "$src $n: exit $rc: $d"; continue }
        foreach x [differ $d $case_want] { lappend bad "$src $n: $x" }
    }
    set bad
} {}
test timing-kat-1.3 {case c-minmax: the channel offsets follow the order (order 1: +4.25 -15.75 +17.25 -5.75 ps; order 2 the windows moved one channel on: -5.75 +17.25 -15.75 +4.25)} {
    set out {}
    foreach {src n f} $case_files {
        if {$src ne "fixture" || $n eq "garbled"} continue
        lassign [analyse_file $f] rc d
        lappend out [lmap k {0 1 2 3} {format %.2f [dict get $d off_ch$k]}]
    }
    set out
} {{4.25 -15.75 17.25 -5.75} {-5.75 17.25 -15.75 4.25}}
test timing-kat-1.4 {case c-minmax: the garbled file stops the analysis (exit 2) with an error naming its line 1502, no figure printed} {
    set out {}
    foreach {src n f} $case_files {
        if {$n ne "garbled"} continue
        lassign [analyse_file $f] rc msg
        lappend out [list $rc [string match "*line 1502: 3 fields, expected 13*1.2e-09 0.5 garbage*" $msg] \
                         [regexp -line {^gap_p } $msg]]
    }
    lsort -unique $out
} {{2 1 0}}

# ---- waves written here: slot k of cycle c starts at t0 + c*2T + k*T/2 (T = 400 ps, t0 = 4T);
# P_k rises 10 ps + o_k into its slot and stays high w_k; PB_k falls with P_k's rise and rises
# d_k after P_k's fall (d_k < 0: before it); SEL_k = P_k unless sel overrides. 10 ps linear edges
# centred on the crossings, 2 ps steps, cycles -2 .. 3 (the bench's settling cycles included).
# plant: dict k -> {w d o} in ps. opts: swap {a b} (P/PB/SEL of two channels exchanged),
# stuck k (SEL_k held high), drop k (channel k never pulses).
proc kat_events {plant {opts {}}} {
    set T 400e-12; set t0 [expr {4 * $T}]
    foreach k {0 1 2 3} { foreach s {p pb sel} { set ev($s$k) {} } }
    for {set c -2} {$c <= 3} {incr c} {
        foreach k {0 1 2 3} {
            if {[dict exists $opts drop] && [dict get $opts drop] == $k} continue
            lassign [dict get $plant $k] w d o
            set r [expr {$t0 + $c * 2 * $T + $k * $T / 2 + (10 + $o) * 1e-12}]
            set f [expr {$r + $w * 1e-12}]
            lappend ev(p$k) [list $r 1] [list $f 0]
            lappend ev(pb$k) [list $r 0] [list [expr {$f + $d * 1e-12}] 1]
            lappend ev(sel$k) [list $r 1] [list $f 0]
        }
    }
    if {[dict exists $opts stuck]} { set ev(sel[dict get $opts stuck]) {} }
    if {[dict exists $opts swap]} {
        lassign [dict get $opts swap] a b
        foreach s {p pb sel} { set x $ev($s$a); set ev($s$a) $ev($s$b); set ev($s$b) $x }
    }
    set out [dict create]
    foreach s {p pb sel} {
        foreach k {0 1 2 3} {
            set init [expr {$s eq "pb" || ([dict exists $opts stuck] && "$s$k" eq "sel[dict get $opts stuck]") ? 1 : 0}]
            dict set out $s$k [list $init [lsort -real -index 0 $ev($s$k)]]
        }
    }
    return $out
}
proc kat_wave {file plant {opts {}}} {
    set vdd 1.2
    set cols {}
    dict for {n e} [kat_events $plant $opts] {
        lassign $e init evs
        set col {}
        set v [expr {$init * $vdd}]; set i 0; set ne [llength $evs]
        for {set j 0} {$j < 2398} {incr j} {
            set t [expr {$j * 2e-12}]
            # the level: the last edge whose ramp ended; inside a ramp, linear
            while {$i < $ne && [lindex $evs $i 0] + 5e-12 <= $t} { set v [expr {[lindex $evs $i 1] * $vdd}]; incr i }
            set x $v
            if {$i < $ne && [lindex $evs $i 0] - 5e-12 < $t} {
                lassign [lindex $evs $i] te to
                set a [expr {$to ? 0.0 : $vdd}]; set b [expr {$to * $vdd}]
                set x [expr {$a + ($b - $a) * ($t - ($te - 5e-12)) / 10e-12}]
            }
            lappend col [format %.6e $x]
        }
        lappend cols $col
    }
    set fh [open $file w]
    for {set j 0} {$j < 2398} {incr j} {
        set line [format %.6e [expr {$j * 2e-12}]]
        foreach col $cols { append line " [lindex $col $j]" }
        puts $fh $line
    }
    close $fh
    return $file
}
# The same planted waves as PWL sources (bench elements), simulated by ngspice and written as a
# raw file of the bench's form (v(p0..p3) v(pb0..pb3) v(sel0..sel3) i(VDD)) for the second
# method; VDD 1.2 V into 1 kohm: 1.44 mW.
proc kat_raw {dir name plant {opts {}}} {
    set vdd 1.2
    set s "* planted timing waves $name\n"
    dict for {n e} [kat_events $plant $opts] {
        lassign $e init evs
        set v [expr {$init * $vdd}]
        set pwl "0 $v"
        foreach x $evs {
            lassign $x te to
            append pwl " [format %.6g [expr {$te - 5e-12}]] $v"
            set v [expr {$to * $vdd}]
            append pwl " [format %.6g [expr {$te + 5e-12}]] $v"
        }
        append s "V$n $n 0 PWL($pwl)\nR$n $n 0 1meg\n"
    }
    append s "VDD vdd 0 $vdd\nRDD vdd 0 1k\n.control\ntran 2p 4.8n\n"
    append s "write $name.raw [join [lmap n {p0 p1 p2 p3 pb0 pb1 pb2 pb3 sel0 sel1 sel2 sel3} {string cat v( $n )}]] i(VDD)\nquit\n.endc\n.end\n"
    set fh [open [file join $dir $name.cir] w]; puts -nonewline $fh $s; close $fh
    exec sh -c "cd '$dir' && ngspice -b $name.cir > $name.log 2>&1"
    return [file join $dir $name.raw]
}
# the second method on a raw file: {exit-code dict-or-message}
proc second_file {f {vdd 1.2}} {
    set rc [catch {exec [info nameofexecutable] $::TB -second $f -vdd $vdd 2>@1} out opts]
    if {$rc} { return [list 1 $out] }
    set d [dict create]
    foreach l [split $out \n] { if {[regexp {^(\S+) (\S+)$} $l -> q v]} { dict set d $q $v } }
    return [list 0 $d]
}
# the answers by arithmetic from the planted numbers (see kat_wave)
proc kat_answer {plant} {
    set gp 1e9; set gb 1e9; set gs 1e9; set wmin 1e9; set wmax -1e9; set nps 0; set e {}
    foreach k {0 1 2 3} {
        lassign [dict get $plant $k] w d o
        lassign [dict get $plant [expr {($k + 1) % 4}]] w2 d2 o2
        set width [expr {$w + max($d, 0)}]
        set wmin [expr {min($wmin, $width)}]; set wmax [expr {max($wmax, $width)}]
        set nps [expr {max($nps, abs($d))}]
        set gp [expr {min($gp, 200 + $o2 - $o - $w)}]
        set gb [expr {min($gb, 200 + $o2 - $o - $w - $d)}]
        set gs [expr {min($gs, 200 + $o2 - $o - $width)}]
        lappend e [expr {10 + $o + $width}]
    }
    set m [expr {([lindex $e 0] + [lindex $e 1] + [lindex $e 2] + [lindex $e 3]) / 4.0}]
    set skew 0
    foreach x $e { set skew [expr {max($skew, abs($x - $m))}] }
    return [dict create order_ok 1 sel_ok 1 gap_p $gp gap_pb $gb gap_sw $gs width_min $wmin width_max $wmax np_skew $nps skew $skew]
}
proc permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        foreach p [permutations [lsearch -all -inline -not -exact $l $x]] { lappend out [concat [list $x] $p] }
    }
    return $out
}
# four channels, all different: the shortest window (142 ps, ch "a") is not the one with the
# largest n/p skew (-6 ps: PB rises before P falls, ch "c"), the longest window is the latest
# (ch "b", 181 + 4 ps), the channel offsets move the sampling instants apart
set planted {a {142 2 0} b {181 4 3} c {165 -6 -2} d {158 0 5}}

test timing-kat-2.1 {the generator's own answers for the planted set: windows 144..185 ps, least gaps 14/10/10 ps (channel 1 to 2), np skew 6 ps, skew 23.5 ps (channel 1)} {
    set p [dict create 0 [dict get $planted a] 1 [dict get $planted b] 2 [dict get $planted c] 3 [dict get $planted d]]
    set a [kat_answer $p]
    lmap q {gap_p gap_pb gap_sw width_min width_max np_skew skew} {dict get $a $q}
} {14 10 10 144 185 6 23.5}
test timing-kat-2.2 {every reduction gives the planted answer in all 24 orders of the four channels (the worst value on channel 0, 1, 2 and 3 in turn; where the longest window is on channel 3 its last one is cut by the end of the file: one window fewer must not move the skew grid)} {
    set bad {}; set n 0
    foreach perm [permutations {a b c d}] {
        set p [dict create]
        foreach k {0 1 2 3} x $perm { dict set p $k [dict get $planted $x] }
        set f [kat_wave [file join $OUT perm_[join $perm ""].txt] $p]
        lassign [analyse_file $f] rc d
        incr n
        if {$rc} { lappend bad "[join $perm ""]: exit $rc: $d"; continue }
        foreach x [differ $d [kat_answer $p]] { lappend bad "[join $perm ""]: $x" }
    }
    list $n $bad
} {24 {}}
test timing-kat-2.3 {the case's windows written here give the case's answers (the generator agrees with the case)} {
    set p [dict create 0 {170 0 0} 1 {150 0 0} 2 {180 3 0} 3 {160 0 0}]
    lassign [analyse_file [kat_wave [file join $OUT case1.txt] $p]] rc d
    list $rc [differ $d $case_want] [differ [kat_answer $p] $case_want]
} {0 {} {}}

# ---- planted faults: each must show in the figure it breaks
set p0 [dict create 0 {160 0 0} 1 {160 0 0} 2 {160 0 0} 3 {160 0 0}]
test timing-kat-3.1 {planted: channels 1 and 2 swapped make order_ok 0} {
    lassign [analyse_file [kat_wave [file join $OUT swap.txt] $p0 {swap {1 2}}]] rc d
    list $rc [dict get $d order_ok] [dict get $d sel_ok]
} {0 0 1}
test timing-kat-3.2 {planted: SEL2 stuck high makes sel_ok 0, order_ok stays 1} {
    lassign [analyse_file [kat_wave [file join $OUT stuck.txt] $p0 {stuck 2}]] rc d
    list $rc [dict get $d order_ok] [dict get $d sel_ok]
} {0 1 0}
test timing-kat-3.3 {planted: a 215 ps window on channel 3 overlaps channel 0's next one: every gap -15 ps (negative, not clipped), width_max 215} {
    set p [dict replace $p0 3 {215 0 0}]
    lassign [analyse_file [kat_wave [file join $OUT overlap.txt] $p]] rc d
    list $rc [lmap q {gap_p gap_pb gap_sw width_max} {format %.1f [dict get $d $q]}]
} {0 {-15.0 -15.0 -15.0 215.0}}
test timing-kat-3.4 {planted: channel 2 never pulses: order_ok 0 and the skew is not measured (nan), not 0} {
    lassign [analyse_file [kat_wave [file join $OUT drop.txt] $p0 {drop 2}]] rc d
    list $rc [dict get $d order_ok] [dict get $d skew]
} {0 0 nan}
test timing-kat-3.5 {planted: all channels late by 7 ps together is no skew; one channel 7 ps late is 5.25 ps of skew} {
    set a [lindex [analyse_file [kat_wave [file join $OUT late_all.txt] [dict create 0 {160 0 7} 1 {160 0 7} 2 {160 0 7} 3 {160 0 7}]]] 1]
    set b [lindex [analyse_file [kat_wave [file join $OUT late_one.txt] [dict replace $p0 1 {160 0 7}]]] 1]
    list [format %.2f [dict get $a skew]] [format %.2f [dict get $b skew]]
} {0.00 5.25}

# ---- the second method (ngspice's own measures of the raw waves, tb_timing.tcl second_deck) on
# the same planted waves, simulated from PWL sources: its reductions are written in the control
# language, apart from the Tcl analysis, and must give the same known answers in every order
test timing-kat-5.1 {second method, case c-minmax windows in both orders: the case's answers, and the power of the planted 1.2 V / 1 kohm supply (1.44 mW)} {
    set bad {}
    foreach n {order1 order2} p [list [dict create 0 {170 0 0} 1 {150 0 0} 2 {180 3 0} 3 {160 0 0}] \
                                      [dict create 0 {160 0 0} 1 {180 3 0} 2 {150 0 0} 3 {170 0 0}]] {
        lassign [second_file [kat_raw $OUT case_$n $p]] rc d
        if {$rc} { lappend bad "$n: $d"; continue }
        foreach x [differ $d [dict merge $case_want {power 1.44}] 0.01] { lappend bad "$n: $x" }
    }
    set bad
} {}
test timing-kat-5.2 {second method: every reduction gives the planted answer in all 24 orders of the four channels} {
    set bad {}; set n 0
    foreach perm [permutations {a b c d}] {
        set p [dict create]
        foreach k {0 1 2 3} x $perm { dict set p $k [dict get $planted $x] }
        lassign [second_file [kat_raw $OUT perm_[join $perm ""] $p]] rc d
        incr n
        if {$rc} { lappend bad "[join $perm ""]: $d"; continue }
        foreach x [differ $d [kat_answer $p] 0.01] { lappend bad "[join $perm ""]: $x" }
    }
    list $n $bad
} {24 {}}
test timing-kat-5.3 {second method, planted faults: swapped channels give order_ok 0; a stuck select sel_ok 0; overlapping windows gaps of -15 ps; a channel that never pulses order_ok 0 and no timing figure (nan)} {
    set a [lindex [second_file [kat_raw $OUT s_swap $p0 {swap {1 2}}]] 1]
    set b [lindex [second_file [kat_raw $OUT s_stuck $p0 {stuck 2}]] 1]
    set c [lindex [second_file [kat_raw $OUT s_overlap [dict replace $p0 3 {215 0 0}]]] 1]
    set e [lindex [second_file [kat_raw $OUT s_drop $p0 {drop 2}]] 1]
    list [dict get $a order_ok] [dict get $b order_ok] [dict get $b sel_ok] \
        [lmap q {gap_p gap_pb gap_sw width_max} {format %.1f [dict get $c $q]}] \
        [dict get $e order_ok] [dict get $e skew] [dict get $e width_min] [dict get $e power]
} {0 1 0 {-15.0 -15.0 -15.0 215.0} 0 nan nan 1.44}

# ---- the wave reader never skips a line it cannot read
proc wave_lines {file lines} { set fh [open $file w]; puts $fh [join $lines \n]; close $fh; return $file }
set good {"0 0 1" "1e-12 0.1 1.1" "2e-12 0.2 1.0"}
test timing-kat-4.1 {logic_wave_read: blank lines are not data; every other line is read} {
    set d [matchgrid::logic_wave_read [wave_lines [file join $OUT w_ok.txt] [linsert $good 1 "" "   "]] {a b}]
    list [dict get $d t] [dict get $d a] [dict get $d b]
} {{0 1e-12 2e-12} {0 0.1 0.2} {1 1.1 1.0}}
test timing-kat-4.2 {logic_wave_read: a short line, a long line, a word, NaN, inf and a time that runs back each stop the read, naming the line} {
    set out {}
    foreach {bad why} {
        "1.5e-12 0.3" "2 fields, expected 3"
        "1.5e-12 0.3 1 7" "4 fields, expected 3"
        "1.5e-12 0.3 x" "'x' is not a finite number"
        "1.5e-12 nan 1" "'nan' is not a finite number"
        "1.5e-12 0.3 inf" "'inf' is not a finite number"
        "0.5e-12 0.3 1" "time 0.5e-12 before the line above (1e-12)"
    } {
        set f [wave_lines [file join $OUT w_bad.txt] [linsert $good 2 $bad]]
        set rc [catch {matchgrid::logic_wave_read $f {a b}} msg]
        lappend out [list $rc [string match "*w_bad.txt line 3: $why*" $msg]]
    }
    lsort -unique $out
} {{1 1}}
test timing-kat-4.3 {logic_wave_read: a file with no data line is an error} {
    list [catch {matchgrid::logic_wave_read [wave_lines [file join $OUT w_empty.txt] {"" ""}] {a b}} msg] \
        [string match "*no data*" $msg]
} {1 1}

cleanupTests

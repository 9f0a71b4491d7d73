# gen.tcl -- writes the synthetic wave files of the digital known-answer tests (issue 28,
# tests/digital_kat.test): outputs of the encoder (tb_encoder.tcl, -codes near) and of the 4:1 mux
# (tb_mux.tcl) in the benches' wrdata form, with crossings of VDD/2 planted at chosen times.
#   tclsh gen.tcl ?DIR?      (default: this folder)
# It does not source the benches: the code order, the majority model and the mux stimulus are
# written out here again from the benches' header comments, and the answers (README.md) follow
# from the planted times by arithmetic. Every edge is a 10 ps ramp centred on its crossing, at
# times on a 5 ps grid, so that a linear interpolation (the benches', ngspice's) finds the planted
# crossing exactly. VDD 1.2 V.
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
set vdd 1.2
set ps 1e-12

# ---- a wave: per output a list of {time value} breakpoints; written as rows on the union of
# the times (each output linearly interpolated there: exact, its kinks are all rows)
proc at {pts t} {
    set prev [lindex $pts 0]
    foreach p $pts {
        if {[lindex $p 0] >= $t} {
            lassign $prev t0 v0; lassign $p t1 v1
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set prev $p
    }
    return [lindex $pts end 1]
}
proc write_wave {file waves} {
    set ts {}
    foreach w $waves { foreach p $w { lappend ts [lindex $p 0] } }
    set ts [lsort -real -unique $ts]
    set fh [open $file w]
    foreach t $ts {
        set row $t
        foreach w $waves { append row " " [format %.6g [at $w $t]] }
        puts $fh $row
    }
    close $fh
}
# edges of one output: list of {crossing-time new-level(0/1)}, start level l0, end time tend
proc bit_wave {l0 edges tend} {
    global vdd ps
    set pts [list [list 0 [expr {$l0 * $vdd}]]]
    foreach e [lsort -real -index 0 $edges] {
        lassign $e tx l
        set tx [expr {round($tx / $ps) * $ps}]
        lappend pts [list [format %.6e [expr {$tx - 5 * $ps}]] [expr {(1 - $l) * $vdd}]] [list [format %.6e [expr {$tx + 5 * $ps}]] [expr {$l * $vdd}]]
    }
    lappend pts [list [format %.6e $tend] [lindex $pts end 1]]
    return $pts
}

# ================================================================ encoder
# codes (tb_encoder.tcl, -codes near): the 16 thermometer codes k = 0..15 (ones at inputs 1..k),
# then for k = 0..15 the bubbles "bub<k>_<j>": input j (j = k-1 or k+2, 1..15) of code k flipped,
# then code 15 held. The majority model: Mi = maj(T[i-1],Ti,T[i+1]) (T0 = 1, T16 = 0), output = the
# i with Mi = 1 and M[i+1] = 0 (wired OR). Near bubbles by hand: bub<k>_<k-1> gives k-1 (ones
# at 1..k-2 and k: M1..M[k-1] = 1, Mk = 0), bub<k>_<k+2> gives k+1 (ones 1..k and k+2: M[k+1] = 1).
set ecodes {}
for {set k 0} {$k <= 15} {incr k} { lappend ecodes [list valid$k $k $k] }
for {set k 0} {$k <= 15} {incr k} {
    foreach j [list [expr {$k - 1}] [expr {$k + 2}]] {
        if {$j < 1 || $j > 15} continue
        lappend ecodes [list bub${k}_$j $k [expr {$j == $k - 1 ? $k - 1 : $k + 1}]]
    }
}
lappend ecodes {hold15 15 15}
set en [llength $ecodes]
if {$en != 45} { error "gen.tcl: $en encoder codes, the bench's near set has 44 + hold" }
set Tc 800e-12
set etend [expr {$en * $Tc}]
# index of a code by name
proc eidx {name} { return [lsearch -index 0 $::ecodes $name] }

# An encoder wave: outs = list of the output word per code (default the model's); at code p every
# bit that changes crosses at p*Tc + base; special: dict "p,j" -> list of crossings {rel level}
# replacing that bit's edges in period p.
proc enc_wave {file outs special {base 310e-12}} {
    global Tc en etend
    set waves {}
    foreach j {0 1 2 3} {
        set edges {}
        set l0 [expr {([lindex $outs 0] >> $j) & 1}]
        set prev $l0
        for {set p 1} {$p < $en} {incr p} {
            set b [expr {([lindex $outs $p] >> $j) & 1}]
            if {[dict exists $special $p,$j]} {
                foreach x [dict get $special $p,$j] {
                    lassign $x rel l
                    lappend edges [list [expr {$p * $Tc + $rel}] $l]
                }
                set prev $b
                continue
            }
            if {$b != $prev} { lappend edges [list [expr {$p * $Tc + $base}] $b] }
            set prev $b
        }
        lappend waves [bit_wave $l0 $edges $etend]
    }
    write_wave $file $waves
}
set model [lmap c $ecodes {lindex $c 2}]

# -- enc_settle_a / _b: every change at 310 ps; the worst code's changing bit crosses at 210 ps
# (to its new value), 250 ps (back) and 590 ps (new, the last crossing); a second code's at 470 ps.
# a: the worst at valid3 (bit 0 rises, 2 -> 3), the second at bub14_13 (bit 0 rises, 14 -> 13,
#    the code before it being bub13_15); b: the other way round. settle 590 ps in both.
proc changing_bit {outs p} {
    set x [expr {[lindex $outs $p] ^ [lindex $outs [expr {$p - 1}]]}]
    for {set j 0} {$j < 4} {incr j} { if {($x >> $j) & 1} { return $j } }
    error "gen.tcl: code $p changes no bit"
}
foreach {tag worst second} {a valid3 bub14_13 b bub14_13 valid3} {
    set pw [eidx $worst]; set p2 [eidx $second]
    set jw [changing_bit $model $pw]; set j2 [changing_bit $model $p2]
    set bw [expr {([lindex $model $pw] >> $jw) & 1}]; set b2 [expr {([lindex $model $p2] >> $j2) & 1}]
    set sp [dict create $pw,$jw [list [list 210e-12 $bw] [list 250e-12 [expr {1 - $bw}]] [list 590e-12 $bw]] \
                $p2,$j2 [list [list 470e-12 $b2]]]
    enc_wave [file join $dir enc_settle_$tag.txt] $model $sp
}

# -- enc_late_a / _b: a code whose bit reaches its value 850 ps after the code change (more than one
# period: the next code keeps that value), and another code whose bit crosses at 650 ps (inside
# its period). Read 50 ps before the next code, the late code is wrong: codes_bad 1, valid_bad 1.
# a: late valid2 (bit 1 rises, valid3 keeps it), 650 ps at valid14 (bit 1 rises);
# b: late valid14 (bit 1 rises, valid15 keeps it), 650 ps at valid2. settle 850 ps in both (taken
# modulo the period, as before issue 28, the late crossing would be 50 ps and settle 650).
foreach {tag late other} {a valid2 valid14 b valid14 valid2} {
    set pl [eidx $late]; set po [eidx $other]
    foreach p [list $pl $po] {
        if {!(([lindex $model $p] >> 1) & 1) || (([lindex $model [expr {$p - 1}]] >> 1) & 1) || !(([lindex $model [expr {$p + 1}]] >> 1) & 1)} {
            error "gen.tcl: bit 1 does not rise at code $p and stay"
        }
    }
    # the late crossing lies in the next period: it replaces nothing there (bit 1 does not change)
    set sp [dict create $pl,1 [list [list 850e-12 1]] $po,1 [list [list 650e-12 1]]]
    enc_wave [file join $dir enc_late_$tag.txt] $model $sp
}

# -- enc_truth_a / _b: three codes output a wrong word (every change still at 310 ps): a bubble
# code reading k+3, a bubble code reading k-2 and a valid code reading k+1. Each is chosen so that
# the next code wants the other value of every wrong bit (no wrong bit reaches its value in the
# next period, so none counts as late). codes_bad 3, valid_bad 1, bubble_err 3, settle 310 ps.
# a: the k+3 bubble among the first bubbles, the k-2 one among the last; b: the other way round.
proc wrong_ok {outs p o} {
    set m [lindex $outs $p]; set nx [lindex $outs [expr {$p + 1}]]
    return [expr {$o >= 0 && $o <= 15 && $o != $m && (($o ^ $m) & ~($m ^ $nx) & 15) == 0}]
}
proc find_wrong {from to step kind d} {
    global ecodes model
    for {set p $from} {$p != $to} {incr p $step} {
        lassign [lindex $ecodes $p] name k
        if {![string match $kind* $name]} continue
        if {[wrong_ok $model $p [expr {$k + $d}]]} { return $p }
    }
    error "gen.tcl: no $kind code for $d"
}
set first_bub [eidx bub0_2]
foreach {tag} {a b} {
    if {$tag eq "a"} {
        set pA [find_wrong $first_bub [expr {$en - 1}] 1 bub 3]
        set pB [find_wrong [expr {$en - 2}] $first_bub -1 bub -2]
        set pC [find_wrong 1 15 1 valid 1]
    } else {
        set pA [find_wrong [expr {$en - 2}] $first_bub -1 bub 3]
        set pB [find_wrong $first_bub [expr {$en - 1}] 1 bub -2]
        set pC [find_wrong 14 0 -1 valid 1]
    }
    set ps3 [lsort -integer [list $pA $pB $pC]]
    if {[lindex $ps3 1] - [lindex $ps3 0] < 2 || [lindex $ps3 2] - [lindex $ps3 1] < 2} { error "gen.tcl: wrong codes next to each other" }
    set outs $model
    lset outs $pA [expr {[lindex $ecodes $pA 1] + 3}]
    lset outs $pB [expr {[lindex $ecodes $pB 1] - 2}]
    lset outs $pC [expr {[lindex $ecodes $pC 1] + 1}]
    puts "enc_truth_$tag: [lindex $ecodes $pA 0] reads [lindex $outs $pA], [lindex $ecodes $pB 0] reads [lindex $outs $pB], [lindex $ecodes $pC 0] reads [lindex $outs $pC]"
    enc_wave [file join $dir enc_truth_$tag.txt] $outs {}
}

# ================================================================ mux
# tb_mux.tcl's stimulus: 200 ps slots, slot g (t = g*200 ps) selects channel g mod 4; two cycles
# of settling, then part 1 (8 cycles: slot k of cycle c from t0 = 1600 ps reads word
# (5c + 3k + 1) mod 16), part 2 (21 set-up cycles, channel 0 changes at its slot start + d,
# d = 0, 12 .. 240 ps, from old = (7i+3) mod 16 to new = old ^ 15, new expected), part 3 (21 hold
# cycles i = 21..41, d = 100, 112 .. 340 ps, from val = (5i+2) mod 16 to val ^ 15, val expected),
# one more cycle; sampling point: slot start + 100 + 140 ps. Channels 1..3 keep their part-1
# cycle-7 words from part 2 on.
set S 200e-12; set C 800e-12; set t0 1600e-12
set mtend [expr {$t0 + 51 * $C}]
set nslot [expr {int(round($mtend / $S))}]
proc word {c k} { return [expr {(5 * $c + 3 * $k + 1) % 16}] }
# the output word of every slot: sweep cycles from ok lists (ok: the expected word is read)
proc mux_words {suok hok} {
    global nslot
    set W {}
    for {set g 0} {$g < $nslot} {incr g} {
        set k [expr {$g % 4}]; set c [expr {$g / 4 - 2}]
        if {$c < 0} { lappend W [word -1 $k]; continue }
        if {$c < 8} { lappend W [word $c $k]; continue }
        if {$k != 0 || $c >= 50} { lappend W [word 7 $k]; continue }
        set i [expr {$c - 8}]
        if {$i < 21} {
            set old [expr {(7 * $i + 3) % 16}]; set new [expr {$old ^ 15}]
            lappend W [expr {[lindex $suok $i] ? $new : $old}]
        } else {
            set val [expr {(5 * $i + 2) % 16}]
            lappend W [expr {[lindex $hok [expr {$i - 21}]] ? $val : $val ^ 15}]
        }
    }
    return $W
}
# A mux wave: every bit that changes from slot g-1 to g crosses at g*S + lat(g) (default 150 ps);
# special: dict "g,b" -> list of crossings {rel level} replacing bit b's edges of slot g.
proc mux_wave {file W lat special} {
    global S nslot mtend
    set waves {}
    foreach b {0 1 2 3} {
        set l0 [expr {([lindex $W 0] >> $b) & 1}]; set prev $l0
        set edges {}
        for {set g 1} {$g < $nslot} {incr g} {
            set v [expr {([lindex $W $g] >> $b) & 1}]
            if {[dict exists $special $g,$b]} {
                foreach x [dict get $special $g,$b] { lassign $x rel l; lappend edges [list [expr {$g * $S + $rel}] $l] }
            } elseif {$v != $prev} {
                set l [expr {[dict exists $lat $g] ? [dict get $lat $g] : 150e-12}]
                lappend edges [list [expr {$g * $S + $l}] $v]
            }
            set prev $v
        }
        lappend waves [bit_wave $l0 $edges $mtend]
    }
    write_wave $file $waves
}
# part-1 slot q (0..31) is slot g = 8 + q
proc lowbit {x} { for {set b 0} {$b < 4} {incr b} { if {($x >> $b) & 1} { return $b } } }

# -- mux_timing_a / _b: every change at 150 ps after its slot start (set-up margin 240 - 150 = 90,
# hold margin 200 + 150 - 240 = 110, latency 150), except: the set-up-worst slot's changes at
# 220 ps, one of its bits crossing at 100 (to new), 120 (back) and 220 ps (last): set-up margin
# 20 ps, latency 220 ps; a second slot's at 200 ps (margin 40). The hold-worst slot: the next
# slot's changes at 60 ps, one of its bits crossing at 60 (to new), 100 (back) and 120 ps (new
# again): hold margin 200 + 60 - 240 = 20 ps (first crossing after the sampling point; the last
# would give 80); a second one with the next slot at 80 ps (40). Sweeps read right for d <= 96 ps
# (data_tsu 240 - 96 = 144) and d >= 148 ps (data_th 148 - 240 = -92).
# a: set-up worst at part-1 slot 2, its second at slot 29; hold worst at slot 29 (next slot 30 at
#    60 ps), its second at slot 5 (slot 6 at 80 ps); b: slots 29/2 and 2/25 (slot 3 at 60, 26 at 80).
set i21 {}; for {set i 0} {$i < 21} {incr i} { lappend i21 $i }
set W [mux_words [lmap i $i21 {expr {12 * $i <= 96}}] [lmap i $i21 {expr {100 + 12 * $i >= 148}}]]
foreach {tag suw su2 how ho2} {a 2 29 29 5 b 29 2 2 25} {
    set lat [dict create]; set sp [dict create]
    set g [expr {8 + $suw}]
    dict set lat $g 220e-12
    set b [lowbit [expr {[lindex $W $g] ^ [lindex $W [expr {$g - 1}]]}]]
    set v [expr {([lindex $W $g] >> $b) & 1}]
    dict set sp $g,$b [list [list 100e-12 $v] [list 120e-12 [expr {1 - $v}]] [list 220e-12 $v]]
    dict set lat [expr {8 + $su2}] 200e-12
    set g [expr {8 + $how + 1}]
    dict set lat $g 60e-12
    set b [lowbit [expr {[lindex $W $g] ^ [lindex $W [expr {$g - 1}]]}]]
    set v [expr {([lindex $W $g] >> $b) & 1}]
    dict set sp $g,$b [list [list 60e-12 $v] [list 100e-12 [expr {1 - $v}]] [list 120e-12 $v]]
    dict set lat [expr {8 + $ho2 + 1}] 80e-12
    mux_wave [file join $dir mux_timing_$tag.txt] $W $lat $sp
}

# -- mux_order_a / _b: two part-1 slots output their word with bit 0 flipped (order_bad 2; the
# flipped word still differs from both neighbours, every change at 150 ps: set-up 90, hold 110,
# latency 150); the sweeps read right except:
# a: set-up cycles right for d = 0..96 and 120 ps (wrong at 108 and from 132): data_tsu from the
#    first failure, 240 - 96 = 144 ps; hold cycles right at 148 and from 172 ps (wrong 100..136 and
#    160): data_th 172 - 240 = -68 ps. Wrong slots 1 and 4.
# b: set-up right for 0..48 and 72..132 (wrong at 60 and from 144): 240 - 48 = 192 ps; hold right
#    for 112..208 and from 232 (wrong at 100 and 220): 232 - 240 = -8 ps. Wrong slots 27 and 30.
foreach {tag suok hok wrong} {
    a {1 1 1 1 1 1 1 1 1 0 1 0 0 0 0 0 0 0 0 0 0} {0 0 0 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} {1 4}
    b {1 1 1 1 1 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0} {0 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1} {27 30}
} {
    set W [mux_words $suok $hok]
    foreach q $wrong { set g [expr {8 + $q}]; lset W $g [expr {[lindex $W $g] ^ 1}] }
    mux_wave [file join $dir mux_order_$tag.txt] $W {} {}
}

# -- garbled: enc_settle_a and mux_timing_a with one line cut short / a word in it
foreach {src dst what} {enc_settle_a.txt enc_garbled.txt cut mux_timing_a.txt mux_garbled.txt word} {
    set fh [open [file join $dir $src]]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set i [expr {[llength $lines] / 2}]
    set l [lindex $lines $i]
    lset lines $i [expr {$what eq "cut" ? [join [lrange $l 0 2]] : [join [lreplace $l 3 3 x1.2]]}]
    set fh [open [file join $dir $dst] w]; puts $fh [join $lines \n]; close $fh
    puts "$dst: line [expr {$i + 1}] garbled"
}

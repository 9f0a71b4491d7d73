# rppd reference ladder (issue 6): parameter checks, sign-off of the 16-segment converter
# ladder and the small ladder4, the KLayout deck seeing every strip, the matched-group checker,
# the tap bench over the ci corners (schematic and extracted), and the negative controls:
# two adjacent taps shorted in the layout (both LVS fail, the tap bench shows the missing step),
# strips drawn 2 % wide (both LVS fail on the size) and a dummy strip removed (the checker fails).
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow signoff.tcl]
source [file join $root lib matchgrid ladder.tcl]
set ::env(PDK) ihp-sg13g2

set celldir [file join $root cells ladder]
set bench [file join $celldir bench run_bench.tcl]
set work [file join $root build tests ladder]
file delete -force $work
file mkdir $work
source [file join $celldir cell.tcl]

proc errof {script} { catch {uplevel 1 $script} m; return $m }
# a bench's results.txt as a dict "quantity key" -> value; a line that is not three words stops
proc results {dir} {
    set r {}
    set i 0
    foreach l [split [flow::slurp [file join $dir results.txt]] \n] {
        incr i
        if {[string trim $l] eq ""} continue
        if {[llength $l] != 3} { error "$dir/results.txt line $i cannot be read: '$l'" }
        dict set r "[lindex $l 0] [lindex $l 1]" [lindex $l 2]
    }
    return $r
}
proc strips {cir} {
    set got 0
    foreach l [flow::spice_lines $cir] { if {[regexp -nocase {^R\S*\s.*\srppd\s.*\sm=(\d+)} $l -> m]} { incr got $m } }
    return $got
}

# ---------------------------------------------------------------- parameters
test ladder-1.1 {n < 2 is refused with a clear error} {
    errof { matchgrid::ladder_check {n 1} }
} {matchgrid::ladder: n=1 is below the minimum 2 (allowed 2..25: segments: one pattern letter per segment)}
test ladder-1.2 {a non-integer n is refused} {
    errof { matchgrid::ladder_check {n 2.5} }
} {matchgrid::ladder: n must be an integer in 2..25, got '2.5'}
test ladder-1.3 {w below the rppd width rule is refused} {
    errof { matchgrid::ladder_check {w 0.4} }
} {matchgrid::ladder: w=0.4 is below the minimum 0.5 (allowed 0.5..100 um: Rppd.a min width 0.5; 100 um: 50 x the widest strip drawn here (2 um))}
test ladder-1.4 {l below the rule is refused} {
    errof { matchgrid::ladder_check {l 0.3} }
} {matchgrid::ladder: l=0.3 is below the minimum 0.5 (allowed 0.5..1000 um: Rppd.e min SalBlock length 0.5; 1 mm: over 100 x the longest strip drawn here (8.6 um))}
test ladder-1.5 {mirror interleave needs an even strip count; unknown keys are refused} {
    list [errof { matchgrid::ladder_check {s 3} }] [errof { matchgrid::ladder_check {N 4} }]
} {{matchgrid::ladder: pattern mirror needs an even s (strips per segment), got s=3} {matchgrid::ladder: unknown parameter 'N' (known: gap l n name pattern ring s w x y)}}
test ladder-1.6 {the interleave puts every segment's strips symmetric about the centre} {
    set o [matchgrid::ladder_order {n 4 s 4}]
    set sums {}
    foreach k {0 1 2 3} {
        set s 0; foreach i [lsearch -all $o $k] { incr s $i }; lappend sums $s
    }
    list [matchgrid::ladder_pattern {n 4 s 4}] $sums
} {DABCEECBAABCEECBAD {30 30 30 30}}
test ladder-1.7 {a bad parameter in the layout script writes no cell} {
    set d [file join $work bad]
    list [catch {flow::magic_build [file join $celldir mag ladder.tcl] $d ladderbad {MG_CELL ladderbad MG_PARAMS {n 1}}} m] \
        [regexp {MG_BUILD_ERROR matchgrid::ladder: n=1} [flow::slurp [file join $d magic_build.log]]] \
        [file exists [file join $d ladderbad.mag]]
} {1 1 0}

# ---------------------------------------------------------------- sign-off
set res16 [signoff::run $celldir [file join $work ladder16] {} ladder16]
set res4  [signoff::run $celldir [file join $work ladder4] {} ladder4]
test ladder-2.1 {the 16-segment converter ladder signs off (DRC both decks, LVS both tools, parasitics)} {
    signoff::summary ladder16 $res16
} {SIGNOFF ladder16: PASS (build ok, extract ok, netlist ok, klayout_drc ok, klayout_lvs ok, netgen_lvs ok, parasitics ok, magic_drc ok)}
test ladder-2.2 {ladder4 signs off} {
    signoff::summary ladder4 $res4
} {SIGNOFF ladder4: PASS (build ok, extract ok, netlist ok, klayout_drc ok, klayout_lvs ok, netgen_lvs ok, parasitics ok, magic_drc ok)}
test ladder-2.3 {the KLayout deck sees every strip (EXTBlock written over rppd): m summed = n*s + 2} {
    list [strips [file join $work ladder16 klayout_lvs ladder16_extracted.cir]] \
         [strips [file join $work ladder4 klayout_lvs ladder4_extracted.cir]] \
         [flow::count_devices [file join $work ladder16 ladder16_lvs.spice] ladder16]
} {34 10 {rppd 34}}
test ladder-2.4 {the matched-group checker accepts both (ring closed, dummy ends, centroid)} {
    list [catch {exec tclsh [file join $root lib matchgrid checker.tcl] [file join $work ladder16 ladder16.mag]} m1] $m1 \
         [catch {exec tclsh [file join $root lib matchgrid checker.tcl] [file join $work ladder4 ladder4.mag]} m2] $m2
} {0 {GROUP ladder PASS 34 units, ring ladder closed, common centroid} 0 {GROUP ladder PASS 10 units, ring ladder closed, common centroid}}

# ---------------------------------------------------------------- benches
test ladder-3.1 {converter ladder, extracted R+C, ci corners + 20 MC runs: within bench/ladder16.limits} {
    set d [file join $work bench16_rc]
    set rc [catch {exec tclsh $bench -cell ladder16 -netlist [file join $work ladder16 ladder16_rc.spice] -out $d \
                       -kind rc -runs 20 2>@1} out]
    # only the rc half of the limits: counts are 3 here
    set lim [file join $work rc16.limits]
    set l ""
    foreach line [split [flow::slurp [file join $celldir bench ladder16.limits]] \n] {
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\d+)} $line -> q a b n]} {
            append l "$q $a $b [expr {$q eq "mc_runs" ? 1 : 3}]\n"
        } elseif {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> q a b] && ![string match #* $q]} { append l "$q $a $b\n" }
    }
    flow::spit $lim $l
    set crc [catch {exec tclsh [file join $root flow checker.tcl] [file join $d results.txt] $lim} cout]
    list $rc $crc [lindex [split $cout \n] end]
} {0 0 {checker: 67 checked, 67 passed, 0 failed}}
test ladder-3.2 {extracted systematic tap error is small but not zero (the layout is really simulated)} {
    set r [results [file join $work bench16_rc]]
    set e [dict get $r "tap_err rc/tt_typ_typ_T27_Lnom_Hnom"]
    list [expr {$e > 1e-4}] [expr {$e < 0.02}]
} {1 1}

# ---------------------------------------------------------------- second methods (issue 28)
# Every figure of bench16_rc (ladder-3.1: the ledger's ladder_tap_err and ladder_settle rows, the
# figures of docs/ladder_results.md) found a second way, at each of the three ci corners (and the
# tap and settling figures of the other netlists the suite builds, ladder-5.6):
#   tap_err, tap_errl, step_min, step_max: the tap voltages solved in Tcl (lbench::hand_taps, nodal
#     analysis of the extracted netlist's R lines and rppd strips, each strip's resistance from a
#     one-strip deck at the corner, the 1.26 uA loads drawn by hand), reduced by lbench::hand_figures
#   t_kick, t_load: the last band crossing found in Tcl (lbench::last_exit) on the middle tap's
#     wave, written by wrdata in the same transient that ngspice's meas (cross=LAST) measured
#   tap_sigma: the kit's mismatch law at the middle tap (lbench::law_sigma); tap_sigma and every
#     tap_sigma_rel also from the Monte Carlo values by the pairwise formula
#     sigma^2 = sum_{i<j} (x_i - x_j)^2 / (N (N - 1)) (not the bench's flow::bench::sample_sigma)
# Tolerances (ladder_xcheck): tap_err/tap_errl 1e-4 LSB + 1 % (the values are 0.002 / 0.08-0.1
# LSB; the taps are printed to 1 uV = 2e-5 LSB); steps 3e-4 absolute (the min and max step differ
# by 0.006); t_kick/t_load 1 ps + 0.5 % (both interpolate the same samples; 0.2 ps seen);
# tap_sigma over the law 0.6 .. 1.55 (20 seeded runs: 0.85-0.87; a factor 2 gives 1.7 or 0.43,
# the smallest tap's sigma about 0.45); the pairwise sigmas 1e-9 relative. So a value x2, negated,
# the least of the taps (or the first crossing) in place of the greatest (the last), or the other
# event's settling time fails (ladder-5.5 plants each).
source $bench
set b16 [file join $work bench16_rc]
set lsb16 0.05
set tol16 {tap_err {1e-4 0.01} tap_errl {1e-4 0.01} step_min {3e-4 0} step_max {3e-4 0}
           t_kick {1e-12 0.005} t_load {1e-12 0.005}}
# the quantities of fig (q -> bench value) that disagree with sec (q -> second value): {q bench second ...}
proc ladder_xcheck {fig sec} {
    global tol16
    set bad {}
    dict for {q v} $fig {
        if {![dict exists $tol16 $q]} { error "ladder_xcheck: no tolerance for $q" }
        lassign [dict get $tol16 $q] abs rel
        if {![lbench::agree $v [dict get $sec $q] $rel $abs]} { lappend bad $q $v [dict get $sec $q] }
    }
    return $bad
}
# tap_sigma (and its tap) over the law at the middle tap: "" when within 0.6 .. 1.55
proc ladder_sigma_check {ts law} {
    if {![string is double -strict $ts] || $ts < 0.6 * $law || $ts > 1.55 * $law} { return "tap_sigma $ts, law $law" }
    return ""
}
# sample sigma by the pairwise formula
proc pair_sigma {xs} {
    set s 0.0; set nn [llength $xs]
    for {set i 0} {$i < $nn} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $nn} {incr j} { set s [expr {$s + ([lindex $xs $i] - [lindex $xs $j]) ** 2}] }
    }
    return [expr {sqrt($s / ($nn * ($nn - 1.0)))}]
}
set prm16 [dict get $ladder_params ladder16]
set sseg16 [expr {[flow::bench::rppd_sigma [dict get $prm16 w] [dict get $prm16 l]] / sqrt([dict get $prm16 s])}]
set law16 [lbench::law_sigma 8 16 0.8 1.2 $lsb16 $sseg16]
# per corner of a bench run (dir bdir, netlist kind, n segments): the bench's figures, the second
# figures, the tap voltages both ways, the wave: dict tag -> {fig sec hu hl rs tv vals}
proc ladder_second {cell netfile bdir kind n} {
    global work
    set lsb [expr {0.8 / $n}]
    set net [lbench::dc_network $netfile $cell]
    set r [results $bdir]
    set x {}
    foreach c [matchgrid::corners::set_of ci] {
        set tag [dict get $c tag]
        set fig {}
        foreach q {tap_err tap_errl step_min step_max t_kick t_load} { dict set fig $q [dict get $r "$q $kind/$tag"] }
        set rs [lbench::strip_r $net $c [file join $work hand_${cell}_$kind $tag]]
        set hu [lbench::hand_taps $net $rs $n 0.8 1.2 0]
        set hl [lbench::hand_taps $net $rs $n 0.8 1.2 1.26e-6]
        set sec [lbench::hand_figures $hu $hl $n 0.8 1.2 $lsb]
        set tv [lbench::wave_read [file join $bdir $tag tran_mid.txt]]
        dict set sec t_kick [expr {[lbench::last_exit $tv 100e-12 1.45e-9 [expr {0.01 * $lsb}]] - 100e-12}]
        dict set sec t_load [expr {[lbench::last_exit $tv 1.5e-9 3e-9 [expr {0.01 * $lsb}]] - 1.5e-9}]
        dict set x $tag [dict create fig $fig sec $sec hu $hu hl $hl rs $rs tv $tv vals [lbench::read_values [file join $bdir $tag dc_values.txt]]]
    }
    return $x
}
set x16 [ladder_second ladder16 [file join $work ladder16 ladder16_rc.spice] $b16 rc 16]
set r16 [results $b16]
dict for {tag x} $x16 {
    dict set x16 $tag mc [lbench::read_values [file join $b16 $tag mc_values.txt]]
    dict set x16 $tag ts [dict get $r16 "tap_sigma rc/$tag"]
}
test ladder-5.1 {second method: tap_err, tap_errl, step_min, step_max of the extracted ladder16 from a Tcl nodal solution of its R lines and strips, at each ci corner} {
    set out {}
    dict for {tag x} $x16 {
        dict with x {}
        puts "  $tag: strip [dict values $rs] ohm"
        foreach q {tap_err tap_errl step_min step_max} { puts [format "    %-9s bench %.6f  hand %.6f" $q [dict get $fig $q] [dict get $sec $q]] }
        lappend out $tag [ladder_xcheck [dict filter $fig key tap_* step_*] $sec]
    }
    set out
} [list tt_typ_typ_T27_Lnom_Hnom {} ss_wcs_wcs_T85_Llow_Hlow {} ff_bcs_bcs_T-40_Lhigh_Hhigh {}]
# the largest difference (V) between the bench's tap voltages (vals: DC0 unloaded, DC1 loaded)
# and the nodal solution's (hu, hl)
proc ladder_tap_diff {vals hu hl} {
    set worst 0.0
    foreach {q h} [list DC0 $hu DC1 $hl] {
        foreach k [dict keys $h] { set worst [expr {max($worst, abs([dict get $vals $q $k] - [dict get $h $k]))}] }
    }
    return $worst
}
test ladder-5.2 {second method: every tap voltage of the bench (unloaded and loaded) within 10 uV of the Tcl nodal solution, at each ci corner} {
    set out {}
    dict for {tag x} $x16 {
        dict with x {}
        set worst [ladder_tap_diff $vals $hu $hl]
        puts [format "  %s: largest tap difference %.2f uV" $tag [expr {$worst * 1e6}]]
        lappend out $tag [expr {$worst < 10e-6}]
    }
    set out
} [list tt_typ_typ_T27_Lnom_Hnom 1 ss_wcs_wcs_T85_Llow_Hlow 1 ff_bcs_bcs_T-40_Lhigh_Hhigh 1]
test ladder-5.3 {second method: t_kick and t_load (ngspice meas, last crossing) against the last band crossing found in Tcl on the wrdata wave of the same run, at each ci corner} {
    set out {}
    dict for {tag x} $x16 {
        dict with x {}
        foreach q {t_kick t_load} { puts [format "  %s %-6s meas %.2f ps  Tcl %.2f ps" $tag $q [expr {[dict get $fig $q] * 1e12}] [expr {[dict get $sec $q] * 1e12}]] }
        lappend out $tag [ladder_xcheck [dict filter $fig key t_*] $sec]
    }
    set out
} [list tt_typ_typ_T27_Lnom_Hnom {} ss_wcs_wcs_T85_Llow_Hlow {} ff_bcs_bcs_T-40_Lhigh_Hhigh {}]
test ladder-5.4 {second method: tap_sigma within 0.6 .. 1.55 of the kit's law at the middle tap; tap_sigma and every tap_sigma_rel equal to the pairwise-formula sigmas of the Monte Carlo values, at each ci corner} {
    set r [results $b16]
    set out {}
    dict for {tag x} $x16 {
        dict with x {}
        set worst 0.0; set bad {}
        for {set k 1} {$k < 16} {incr k} {
            set sg [expr {[pair_sigma [dict get $mc MC $k]] / $lsb16}]
            set worst [expr {max($worst, $sg)}]
            set rel [dict get $r "tap_sigma_rel rc/$tag/T$k"]
            if {![lbench::agree $rel [expr {$sg / [lbench::law_sigma $k 16 0.8 1.2 $lsb16 $sseg16]}] 1e-9 0]} { lappend bad T$k }
        }
        puts [format "  %s: tap_sigma %.5f LSB (pairwise %.5f), law at T8 %.5f LSB: ratio %.3f" $tag $ts $worst $law16 [expr {$ts / $law16}]]
        lappend out $tag [ladder_sigma_check $ts $law16] [lbench::agree $ts $worst 1e-9 0] $bad
    }
    set out
} [list tt_typ_typ_T27_Lnom_Hnom {} 1 {} ss_wcs_wcs_T85_Llow_Hlow {} 1 {} ff_bcs_bcs_T-40_Lhigh_Hhigh {} 1 {}]
# the first crossing of the band edge after t0 (the wrong edge for a settling time)
proc first_cross {tv t0 t1 tol} {
    set ref [lbench::wave_at $tv $t1]
    foreach {t v} $tv {
        if {$t < $t0} continue
        set out [expr {abs($v - $ref) > $tol}]
        if {[info exists prev] && $out != $prev} { return $t }
        set prev $out
    }
    return $t0
}
test ladder-5.5 {planted faults: each comparison rejects the bench value x2, negated, the least tap (smallest step, smallest sigma) for the greatest, the first band crossing for the last (t_kick), the other event's time (t_kick and t_load swapped), the loaded tap voltages' deviations x2, mirrored and in reverse tap order, a tap_sigma_rel x2, at tt} {
    set x [dict get $x16 tt_typ_typ_T27_Lnom_Hnom]
    dict with x {}
    # the least over the inner taps of |error| (unloaded, loaded) and the other extreme of the steps
    foreach {q d} {tap_err DC0 tap_errl DC1} {
        set e {}
        for {set k 1} {$k < 16} {incr k} { lappend e [expr {abs([dict get $vals $d $k] - (0.8 + 0.025 * $k)) / $lsb16}] }
        set least($q) [lindex [lsort -real $e] 0]
    }
    set least(step_max) [dict get $fig step_min]
    set least(step_min) [dict get $fig step_max]
    set least(t_kick) [expr {[first_cross $tv 100e-12 1.45e-9 [expr {0.01 * $lsb16}]] - 100e-12}]
    # the load settles monotonically (its first crossing is its last): its wrong edge is the kick's
    set least(t_load) [dict get $fig t_kick]
    set other(t_kick) [dict get $fig t_load]
    set out {}
    dict for {q v} $fig {
        foreach {how bad} [list x2 [expr {2 * $v}] neg [expr {-$v}] least $least($q)] {
            if {![llength [ladder_xcheck [dict create $q $bad] $sec]]} { lappend out "$q $how accepted ($bad)" }
        }
    }
    if {![llength [ladder_xcheck [dict create t_kick $other(t_kick)] $sec]]} { lappend out "t_kick other accepted" }
    set smin 1e9
    for {set k 1} {$k < 16} {incr k} { set smin [expr {min($smin, [pair_sigma [dict get $mc MC $k]] / $lsb16)}] }
    foreach {how bad} [list x2 [expr {2 * $ts}] half [expr {$ts / 2}] neg [expr {-$ts}] least $smin] {
        if {[ladder_sigma_check $bad $law16] eq ""} { lappend out "tap_sigma $how accepted ($bad)" }
    }
    # the tap voltages: loaded deviations from the ideal doubled, mirrored about it, the taps in
    # reverse order; a tap_sigma_rel x2
    foreach how {x2 sign reversed} {
        set bad $vals
        for {set k 1} {$k < 16} {incr k} {
            set id [expr {0.8 + 0.025 * $k}]
            set v [dict get $vals DC1 $k]
            switch $how {
                x2 { set v [expr {$id + 2 * ($v - $id)}] }
                sign { set v [expr {$id - ($v - $id)}] }
                reversed { set v [expr {$id + [dict get $vals DC1 [expr {16 - $k}]] - (0.8 + 0.025 * (16 - $k))}] }
            }
            dict set bad DC1 $k $v
        }
        if {[ladder_tap_diff $bad $hu $hl] < 10e-6} { lappend out "taps $how accepted" }
    }
    set rel [dict get [results $b16] "tap_sigma_rel rc/tt_typ_typ_T27_Lnom_Hnom/T8"]
    if {[lbench::agree [expr {2 * $rel}] [expr {[pair_sigma [dict get $mc MC 8]] / $lsb16 / [lbench::law_sigma 8 16 0.8 1.2 $lsb16 $sseg16]}] 1e-9 0]} { lappend out "tap_sigma_rel x2 accepted" }
    # and the true values pass
    list $out [ladder_xcheck $fig $sec] [ladder_sigma_check $ts $law16] [expr {[ladder_tap_diff $vals $hu $hl] < 10e-6}]
} {{} {} {} 1}

test ladder-5.6 {second method on the other netlists the suite builds (ladder16 schematic, ladder4 schematic and extracted; tap figures and settling, no Monte Carlo) at each ci corner} {
    set out {}
    foreach {cell kind n} {ladder16 sch 16 ladder4 sch 4 ladder4 rc 4} {
        set d [file join $work x_${cell}_$kind]
        set net [file join $work $cell ${cell}_$kind.spice]
        if {[catch {exec tclsh $bench -cell $cell -netlist $net -out $d -kind $kind -tranonly 1 2>@1} m]} { lappend out "$cell $kind: bench failed: $m"; continue }
        dict for {tag x} [ladder_second $cell $net $d $kind $n] {
            dict with x {}
            puts [format "  %s %s %s: tap_errl %.5f / %.5f, t_kick %.1f / %.1f ps" $cell $kind [string range $tag 0 1] \
                      [dict get $fig tap_errl] [dict get $sec tap_errl] [expr {[dict get $fig t_kick] * 1e12}] [expr {[dict get $sec t_kick] * 1e12}]]
            set bad [ladder_xcheck $fig $sec]
            if {[llength $bad]} { lappend out "$cell $kind $tag: $bad" }
        }
    }
    set out
} {}

# ---------------------------------------------------------------- negative controls
proc fresh {name} {
    global work
    set d [file join $work $name]
    file delete -force $d
    file mkdir $d
    foreach f {ladder4.mag ladder4.gds} { file copy [file join $work ladder4 $f] $d }
    return $d
}
# ladder4: pitch 1.1 um, strip bodies at x = col*1.1 + 0.3 .. +0.5, y 0.61 .. 2.61; pattern
# DABCEECBAD: segment B (T1-T2) at columns 2 and 7.
set short [fresh short]
set cmds ""
foreach c {2 7} {
    set bx [expr {$c * 1.1 + 0.3}]
    append cmds "box values [format %.3fum [expr {$bx + 0.02}]] 0.18um [format %.3fum [expr {$bx + 0.48}]] 3.04um\npaint metal1\n"
}
flow::magic_edit $short ladder4 $cmds
set resS [signoff::run $celldir $short {extract netlist klayout_lvs netgen_lvs} ladder4]
test ladder-4.1 {taps T1 and T2 shorted in the layout: KLayout LVS fails on the merged net} {
    set r [dict get $resS klayout_lvs]
    list [dict get $r pass] [regexp {Net T1,T2 is not matching} [dict get $r reason]]
} {0 1}
test ladder-4.2 {taps shorted: netgen fails too} {
    list [dict get $resS netgen_lvs pass] [regexp {Netlists do not match} [flow::slurp [file join $short netgen_lvs.out]]]
} {0 1}
test ladder-4.3 {taps shorted: the tap bench on the extracted layout shows the missing step} {
    # ext2spice "short resistor" keeps both port names (joined by a 0 ohm resistor)
    set s "drc off\ncrashbackups stop\naddpath $short\ncd $short\nload ladder4\nselect top cell\nextract all\n"
    append s "ext2spice short resistor\next2spice subcircuit top on\next2spice cthresh 0\next2spice -o $short/ladder4_short.spice\nquit -noprompt\n"
    flow::spit [file join $short short.tcl] $s
    flow::magic [file join $short short.tcl] [file join $short short.log]
    set t [flow::slurp [file join $short ladder4_short.spice]]
    regsub -all -nocase {[ \t]+\*\*floating} $t {} t
    flow::spit [file join $short ladder4_short.spice] $t
    set d [file join $short bench]
    set rc [catch {exec tclsh $bench -cell ladder4 -netlist [file join $short ladder4_short.spice] -out $d -kind c -tranonly 1 \
                       -set nominal 2>@1} out]
    set r [results $d]
    set crc [catch {exec tclsh [file join $root flow checker.tcl] [file join $d results.txt] [file join $celldir bench ladder.limits]} cout]
    list $rc [format %.3f [dict get $r "step_min c/tt_typ_typ_T27_Lnom_Hnom"]] $crc \
        [regexp {FAIL step_min c/tt_typ_typ_T27_Lnom_Hnom} $cout]
} {0 0.000 1 1}
# ladder4 drawn with strips 2 % wide (0.51 um for the schematic's 0.5 um; the kit's netgen setup
# allows 1 % on rppd w): the schematic is unchanged, so both LVS steps must fail on the size
set wide [file join $work wide]
file delete -force $wide
flow::magic_build [file join $celldir mag ladder.tcl] $wide ladder4 {MG_CELL ladder4 MG_PARAMS {n 4 w 0.51 l 2.0 s 2 pattern mirror}}
set resW [signoff::run $celldir $wide {extract netlist klayout_lvs netgen_lvs} ladder4]
test ladder-4.5 {strips drawn 2 % wide against the schematic: KLayout LVS and netgen both FAIL, netgen on the rppd property} {
    puts "  w 0.51 drawn: netgen [dict get $resW netgen_lvs reason]"
    list [dict get $resW klayout_lvs pass] [dict get $resW netgen_lvs pass] \
         [regexp {property \(size\) errors: rppd} [dict get $resW netgen_lvs reason]]
} {0 0 1}
set dum [fresh dummy]
flow::magic_edit $dum ladder4 "box values 0.3um 0.1um 0.8um 3.1um\nerase rppd,poly,pc\n"
test ladder-4.4 {a dummy strip removed: the matched-group checker fails} {
    list [catch {exec tclsh [file join $root lib matchgrid checker.tcl] [file join $dum ladder4.mag]} m] $m
} {1 {GROUP ladder FAIL unit D row 0 col 0: no rppd device paint (ppolyres/pres/rppd) in its site
child process exited abnormally}}

cleanupTests

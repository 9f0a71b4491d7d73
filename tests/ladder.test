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
proc results {dir} {
    set r {}
    foreach l [split [flow::slurp [file join $dir results.txt]] \n] {
        if {[llength $l] == 3} { dict set r "[lindex $l 0] [lindex $l 1]" [lindex $l 2] }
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
} {matchgrid::ladder: n=1 segments: a ladder needs n >= 2}
test ladder-1.2 {a non-integer n is refused} {
    errof { matchgrid::ladder_check {n 2.5} }
} {matchgrid::ladder: n (segments) must be an integer, got '2.5'}
test ladder-1.3 {w below the rppd width rule is refused} {
    errof { matchgrid::ladder_check {w 0.4} }
} {matchgrid::ladder: w=0.4 um is below the rule (Rppd.a min width 0.5 um)}
test ladder-1.4 {l below the rule is refused} {
    errof { matchgrid::ladder_check {l 0.3} }
} {matchgrid::ladder: l=0.3 um is below the rule (Rppd.e min SalBlock length 0.5 um)}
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

# cap_cmim unit arrays (issue 6): parameter checks, the common-centroid assignment, sign-off of
# the 1:1 and the binary 1:2:4:8 arrays, the KLayout deck seeing every unit, the matched-group
# checker, the capacitor bench on the extracted layout (ratio error, unit value, coupling
# between top-plate nets, Monte Carlo), and the negative control: a dummy unit removed (the
# checker fails).
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow signoff.tcl]
namespace eval matchgrid {}
proc matchgrid::snap {v} { return [expr {round($v / 0.005) * 0.005}] }
source [file join $root lib matchgrid place.tcl]
source [file join $root lib matchgrid caparray.tcl]
set ::env(PDK) ihp-sg13g2

set celldir [file join $root cells caparray]
set bench [file join $celldir bench run_bench.tcl]
set work [file join $root build tests caparray]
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
proc units {cir} {
    set got 0
    foreach l [flow::spice_lines $cir] { if {[regexp -nocase {^C\S*\s.*\scap_cmim\s.*\sm=(\d+)} $l -> m]} { incr got $m } }
    return $got
}

# ---------------------------------------------------------------- parameters
test caparray-1.1 {a non-integer shape is refused} {
    errof { matchgrid::caparray_check {rows 2.5} }
} {matchgrid::caparray: rows must be an integer, got '2.5'}
test caparray-1.2 {a unit below the rule is refused, with the reason} {
    errof { matchgrid::caparray_check {u 2.0} }
} {matchgrid::caparray: u=2.0 um is below the minimum 3.0 um (TopVia2 0.9 um + 2 x 0.5 um TopMetal1 enclosure over the MIM top plate, MIM - 2 x 0.48 um)}
test caparray-1.3 {the array must hold a whole number of ratio steps; ratios are positive integers; >= 2 capacitors} {
    list [errof { matchgrid::caparray_check {rows 2 cols 2 ratio {1 2}} }] \
         [errof { matchgrid::caparray_check {ratio {1 0}} }] [errof { matchgrid::caparray_check {ratio {4}} }]
} {{matchgrid::caparray: 2 x 2 = 4 units is not a multiple of sum(ratio) = 3} {matchgrid::caparray: ratio entries must be positive integers, got '0' in '1 0'} {matchgrid::caparray: ratio must be a list of at least 2 positive integers, got '4'}}
test caparray-1.4 {two odd unit counts have no common centroid: refused} {
    errof { matchgrid::caparray_check {rows 4 cols 4 ratio {1 1 2 4 8}} }
} {matchgrid::caparray: no common-centroid assignment: unit counts 1 1 2 4 8 in 4 x 4 (2 odd counts)}
test caparray-1.5 {every variant's assignment is common-centroid, with the right unit counts and a dummy ring} {
    set out {}
    foreach {v prm} $caparray_params {
        set pat [matchgrid::caparray_pattern $prm]
        set n {}
        foreach l {A B C E} { lappend n [regexp -all $l [join $pat ""]] }
        lappend out $v [matchgrid::pattern_is_cc $pat] [matchgrid::pattern_sides_ok $pat lrtb] $n
    }
    set out
} {cap11 1 {} {2 2 0 0} cap1248 1 {} {1 2 4 8} cap1124 1 {} {2 2 4 8}}
test caparray-1.6 {a bad parameter in the layout script writes no cell} {
    set d [file join $work bad]
    list [catch {flow::magic_build [file join $celldir mag caparray.tcl] $d capbad {MG_CELL capbad MG_PARAMS {u 2.0}}} m] \
        [regexp {MG_BUILD_ERROR matchgrid::caparray: u=2.0} [flow::slurp [file join $d magic_build.log]]] \
        [file exists [file join $d capbad.mag]]
} {1 1 0}

# ---------------------------------------------------------------- sign-off
set res11 [signoff::run $celldir [file join $work cap11] {} cap11]
set res1248 [signoff::run $celldir [file join $work cap1248] {} cap1248]
test caparray-2.1 {the 1:1 array signs off (DRC both decks, LVS both tools, parasitics)} {
    signoff::summary cap11 $res11
} {SIGNOFF cap11: PASS (build ok, extract ok, netlist ok, klayout_drc ok, klayout_lvs ok, netgen_lvs ok, parasitics ok, magic_drc ok)}
test caparray-2.2 {the binary 1:2:4:8 array signs off} {
    signoff::summary cap1248 $res1248
} {SIGNOFF cap1248: PASS (build ok, extract ok, netlist ok, klayout_drc ok, klayout_lvs ok, netgen_lvs ok, parasitics ok, magic_drc ok)}
test caparray-2.3 {the KLayout deck sees every unit (m summed = sites incl. the dummy ring)} {
    list [units [file join $work cap11 klayout_lvs cap11_extracted.cir]] \
         [units [file join $work cap1248 klayout_lvs cap1248_extracted.cir]] \
         [flow::count_devices [file join $work cap1248 cap1248_lvs.spice] cap1248]
} {16 35 {cap_cmim 35}}
test caparray-2.4 {the matched-group checker accepts both (ring, dummy ring, common centroid)} {
    list [catch {exec tclsh [file join $root lib matchgrid checker.tcl] [file join $work cap11 cap11.mag]} m1] $m1 \
         [catch {exec tclsh [file join $root lib matchgrid checker.tcl] [file join $work cap1248 cap1248.mag]} m2] $m2
} {0 {GROUP caparray PASS 16 units, ring caparray closed, common centroid} 0 {GROUP caparray PASS 35 units, ring caparray closed, common centroid}}

# ---------------------------------------------------------------- bench
test caparray-3.1 {binary array, extracted R+C, ci corners + 20 MC runs: within bench/caparray.limits} {
    set d [file join $work bench1248_rc]
    set rc [catch {exec tclsh $bench -cell cap1248 -netlist [file join $work cap1248 cap1248_rc.spice] -out $d \
                       -kind rc -runs 20 2>@1} out]
    set lim [file join $work rc.limits]
    set l ""
    foreach line [split [flow::slurp [file join $celldir bench caparray.limits]] \n] {
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\d+)} $line -> q a b n]} {
            append l "$q $a $b [expr {$q eq "mc_runs" ? 1 : 3}]\n"
        } elseif {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> q a b] && ![string match #* $q]} { append l "$q $a $b\n" }
    }
    flow::spit $lim $l
    set crc [catch {exec tclsh [file join $root flow checker.tcl] [file join $d results.txt] $lim} cout]
    list $rc $crc [lindex [split $cout \n] end]
} {0 0 {checker: 40 checked, 40 passed, 0 failed}}
test caparray-3.2 {extraction is really simulated: wiring adds to the unit, ratio error small but not zero, coupling non-zero} {
    set r [results [file join $work bench1248_rc]]
    set t rc/tt_typ_typ_T27_Lnom_Hnom
    list [expr {[dict get $r "cunit $t"] > 24.64}] [expr {[dict get $r "ratio_err $t"] > 0 && [dict get $r "ratio_err $t"] < 0.1}] \
        [expr {[dict get $r "c_cross $t"] > 0.1}]
} {1 1 1}

# ---------------------------------------------------------------- negative control
set dum [file join $work dummy]
file delete -force $dum; file mkdir $dum
foreach f {cap11.mag cap11.gds} { file copy [file join $work cap11 $f] $dum }
# site (0,0) is a corner dummy: its MIM sits at (0.6, 0.6), 4 x 4 um
flow::magic_edit $dum cap11 "box values 0.6um 0.6um 4.6um 4.6um\nerase mimcap,mimcc\n"
test caparray-4.1 {a dummy unit removed: the matched-group checker fails} {
    list [catch {exec tclsh [file join $root lib matchgrid checker.tcl] [file join $dum cap11.mag]} m] [regexp {FAIL unit D row 0 col 0} $m]
} {1 1}

cleanupTests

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
} {matchgrid::caparray: rows must be an integer in 1..16, got '2.5'}
test caparray-1.2 {a unit below the rule is refused, with the reason} {
    errof { matchgrid::caparray_check {u 2.0} }
} {matchgrid::caparray: u=2.0 is below the minimum 3.0 (allowed 3.0..75 um: TopVia2 0.9 um + 2 x 0.5 um TopMetal1 enclosure over the MIM top plate, MIM - 2 x 0.48 um; MIM.g max area 5625 um^2)}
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

# ---------------------------------------------------------------- second method: capacitance by hand
# The bench reads C_j as the AC current into Pj per volt on BOT (ngspice, 1 MHz). The second
# method reads the netlist instead: every node joined to a port by resistors is that port's net
# (at 1 MHz the extracted wiring resistance, < 1 kohm against > 20 fF, moves C by < 1e-5); each
# cap_cmim is CJ w l + CJSW 2 (w + l) (um) of the kit's cmim_core model, CJ = cap_carea of the
# corner's section of cornerCAP.lib, times 1 + TC1 dT + TC2 dT^2; each extracted C element adds
# its value. C_j = everything between Pj's net and BOT's net, c_cross = the largest P1-Pj.
# No ngspice: a wrong drive, a wrong current sign, a factor in the bench's 1/(2 pi f), a capacitor
# read under another's number or a worst value taken as a least one all differ from it.
# Tolerance (why it still catches each fault): c, cunit, cdens 0.01 % (the bench echoes 6 digits;
# a factor 2, a sign, a swapped capacitor are >= 50 %); ratio_err 0.002 %-point (twice what the
# 6-digit echo of each C can move it: 1e-5; the extracted cap1248 figure is 0.008-0.01 %, so x2
# moves it by >= 0.008, and the least |err| of cap1248, reported for the largest, by more);
# c_cross 0.001 fF + 0.01 % (figure 1.5 fF).
source [file join $root spec corners.tcl]
proc spice_num {t} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?$} $t -> v sfx]} { error "not a SPICE number: '$t'" }
    set m [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$v * [dict get $m [string tolower $sfx]]}]
}
# the kit's cmim_core constants and the corner's cap_carea: dict cj cjsw tc1 tc2 tnom
proc kit_cmim {section} {
    set dir [file join [flow::kit] libs.tech ngspice models]
    set mod [flow::slurp [file join $dir capacitors_mod.lib]]
    if {![regexp -line {^\.model cmim_core C \((.*)\)} $mod -> pars]} { error "no .model cmim_core in capacitors_mod.lib" }
    set k {}
    foreach {name key} {TC1 tc1 TC2 tc2 TNOM tnom CJSW cjsw} {
        if {![regexp "(?:^|\\s)$name=(\\S+)" $pars -> v]} { error "cmim_core has no $name" }
        dict set k $key [spice_num $v]
    }
    if {![regexp {(?:^|\s)CJ=cap_carea(?:\s|$)} $pars]} { error "cmim_core's CJ is no longer cap_carea" }
    set cor [flow::slurp [file join $dir cornerCAP.lib]]
    if {![regexp "\\.LIB $section\\n(.*?)\\.ENDL $section" $cor -> body] ||
        ![regexp -line {^\.param cap_carea\s*=\s*([0-9.eE*+-]+)\s*$} $body -> ca]} { error "no cap_carea in section $section of cornerCAP.lib" }
    dict set k cj [expr $ca]
    return $k
}
# dict with c (j -> F, Pj to BOT) and cross (j -> F, P1 to Pj) of cell in netlist, at a corner
proc hand_caps {netlist cell corner nc} {
    set kit [kit_cmim cap_[dict get $corner cap]]
    set dt [expr {[dict get $corner temp] - [dict get $kit tnom]}]
    set tf [expr {1 + [dict get $kit tc1] * $dt + [dict get $kit tc2] * $dt * $dt}]
    set ports {}; set in 0; set elems {}
    foreach l [flow::spice_lines $netlist] {
        set t [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $t 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $t 1] eq $cell}]; if {$in} { set ports [lrange $t 2 end] }; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in} continue
        lappend elems $t
    }
    if {![llength $ports]} { error "no .subckt $cell in $netlist" }
    # nets: union of the resistor paths
    foreach p $ports { set up($p) $p }
    proc ::find {n} { upvar #0 ::_up up; while {$up($n) ne $n} { set n $up($n) }; return $n }
    array unset ::_up; array set ::_up [array get up]
    set caps {}
    foreach t $elems {
        switch -glob -- [string tolower [lindex $t 0]] {
            r* {
                lassign $t - a b
                foreach n [list $a $b] { if {![info exists ::_up($n)]} { set ::_up($n) $n } }
                set ra [find $a]; set rb [find $b]
                if {$ra ne $rb} { if {$ra in $ports} { set ::_up($rb) $ra } else { set ::_up($ra) $rb } }
            }
            c* { lassign $t - a b v; lappend caps $a $b [spice_num $v] }
            x* {
                if {[lsearch -exact $t cap_cmim] != 3} { error "element of no known kind: $t" }
                set p [dict create m 1]
                foreach kv [lrange $t 4 end] { lassign [split $kv =] kk vv; dict set p $kk [spice_num $vv] }
                set w [expr {[dict get $p w] * 1e6}]; set l [expr {[dict get $p l] * 1e6}]
                set c [expr {([dict get $kit cj] * $w * $l + [dict get $kit cjsw] * 2 * ($w + $l)) * $tf * [dict get $p m]}]
                lappend caps [lindex $t 1] [lindex $t 2] $c
            }
            default { error "element of no known kind: $t" }
        }
    }
    set between {}
    foreach {a b c} $caps {
        set na {}
        foreach n [list $a $b] {
            if {![info exists ::_up($n)]} { set ::_up($n) $n }
            set r [find $n]
            if {$r ni $ports} { error "node $n of $netlist is joined to no port by resistors" }
            lappend na $r
        }
        dict set between [lsort $na] [expr {[dict exists $between [lsort $na]] ? [dict get $between [lsort $na]] + $c : $c}]
    }
    set r {}
    for {set j 1} {$j <= $nc} {incr j} {
        foreach {q other} [list c BOT cross P1] {
            if {$q eq "cross" && $j == 1} continue
            set key [lsort [list P$j $other]]
            dict set r $q $j [expr {[dict exists $between $key] ? [dict get $between $key] : 0.0}]
        }
    }
    return $r
}
# the hand figures of one netlist in the bench's form: dict "quantity condition" -> value (fF, %)
proc hand_results {netlist cell kind counts u} {
    set nc [llength $counts]
    set utot [tcl::mathop::+ {*}$counts]
    set r {}
    foreach c [matchgrid::corners::set_of ci] {
        set tag $kind/[dict get $c tag]
        set h [hand_caps $netlist $cell $c $nc]
        set sum 0.0
        dict for {j x} [dict get $h c] { set sum [expr {$sum + $x}]; dict set r "c $tag/P$j" [expr {$x * 1e15}] }
        set cu [expr {$sum / $utot}]
        dict set r "cunit $tag" [expr {$cu * 1e15}]
        dict set r "cdens $tag" [expr {$cu * 1e15 / ($u * $u)}]
        # own reduction: sort the |errors|, take the last
        set errs [lsort -real [lmap j [dict keys [dict get $h c]] {expr {abs([dict get $h c $j] / ([lindex $counts $j-1] * $cu) - 1.0) * 100}}]]
        dict set r "ratio_err $tag" [lindex $errs end]
        dict set r "ratio_err_least $tag" [lindex $errs 0]
        set cx [lsort -real [dict values [dict get $h cross]]]
        dict set r "c_cross $tag" [expr {[lindex $cx end] * 1e15}]
        dict set r "c_cross_least $tag" [expr {[lindex $cx 0] * 1e15}]
    }
    return $r
}
# does a bench value agree with the hand value of quantity q? (tolerances: header above)
proc agree {q bench hand} {
    switch -- $q {
        c - cunit - cdens { return [expr {abs($bench - $hand) <= 1e-4 * abs($hand) && $bench * $hand > 0}] }
        ratio_err         { return [expr {abs($bench - $hand) <= 2e-3}] }
        c_cross           { return [expr {abs($bench - $hand) <= 1e-3 + 1e-4 * abs($hand)}] }
    }
    error "agree: no tolerance for $q"
}
# compare every bench figure with the hand one: list of disagreements (empty when all agree) and
# the number compared
proc compare_hand {bench hand} {
    set bad {}; set n 0
    dict for {k v} $bench {
        lassign $k q cond
        if {$q ni {c cunit cdens ratio_err c_cross}} continue
        if {![dict exists $hand $k]} { lappend bad "$k: no hand value"; continue }
        incr n
        if {![agree $q $v [dict get $hand $k]]} { lappend bad "$k: bench $v hand [dict get $hand $k]" }
    }
    return [list $bad $n]
}
proc show_hand {bench hand kind} {
    foreach c [matchgrid::corners::set_of ci] {
        set tag $kind/[dict get $c tag]
        puts "  $tag: [join [lmap q {cunit ratio_err c_cross} {format {%s bench %.6g hand %.6g} $q [dict get $bench "$q $tag"] [dict get $hand "$q $tag"]}] {; }]"
    }
}
set c1248 [matchgrid::caparray_counts [dict get $caparray_params cap1248]]
test caparray-5.1 {second method, cap1248 extracted R+C: the bench's AC capacitances, unit, density, ratio error and top-plate coupling equal the netlist's by hand at the three ci corners} -body {
    set b [results [file join $work bench1248_rc]]
    set h [hand_results [file join $work cap1248 cap1248_rc.spice] cap1248 rc $c1248 4.0]
    show_hand $b $h rc
    compare_hand $b $h
} -result {{} 24}
test caparray-5.2 {second method, cap1248 and cap11 schematics and the extracted cap11 (bench without Monte Carlo): every figure equals the hand value at the three ci corners} -body {
    set out {}
    foreach {v kind} {cap1248 sch cap11 sch cap11 rc} {
        set d [file join $work bench_${v}_$kind]
        exec tclsh $bench -cell $v -netlist [file join $work $v ${v}_$kind.spice] -out $d -kind $kind -tranonly 1 2>@1
        set h [hand_results [file join $work $v ${v}_$kind.spice] $v $kind [matchgrid::caparray_counts [dict get $caparray_params $v]] 4.0]
        show_hand [results $d] $h $kind
        lappend out {*}[compare_hand [results $d] $h]
    }
    set out
} -result {{} 24 {} 18 {} 18}
test caparray-5.3 {planted faults: the comparison rejects each extracted figure doubled, sign-flipped, and the least ratio error / least coupling reported for the largest} -body {
    set b [results [file join $work bench1248_rc]]
    set h [hand_results [file join $work cap1248 cap1248_rc.spice] cap1248 rc $c1248 4.0]
    set out {}
    foreach c [matchgrid::corners::set_of ci] {
        set tag rc/[dict get $c tag]
        foreach q {c cunit cdens ratio_err c_cross} {
            set k [expr {$q eq "c" ? "c $tag/P1" : "$q $tag"}]
            set v [dict get $b $k]
            lappend out [agree $q $v [dict get $h $k]] [agree $q [expr {2 * $v}] [dict get $h $k]] [agree $q [expr {-$v}] [dict get $h $k]]
        }
        lappend out [agree ratio_err [dict get $h "ratio_err_least $tag"] [dict get $h "ratio_err $tag"]] \
                    [agree c_cross [dict get $h "c_cross_least $tag"] [dict get $h "c_cross $tag"]]
        # a capacitor's value under another's number (P1 read as P2)
        lappend out [agree c [dict get $b "c $tag/P1"] [dict get $h "c $tag/P2"]]
    }
    set out
} -result [lrepeat 3 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 0 0 0]
test caparray-5.4 {second method for the Monte Carlo sigma: cap1248 schematic, 200 seeded runs at tt 27 C: each capacitor's ratio sigma and the worst (ratio_sigma) within 0.8 .. 1.25 of the kit's law sigma_u sqrt(1/n_j - 1/N)} -body {
    # the law from the kit's file by this test's own reading: cap_carea_mm = agauss(1, a, 1) over
    # sqrt(w l / um^2). 200 runs: a sample sigma within 0.8 .. 1.25 of the true one at > 4 standard
    # errors; a sigma doubled or halved, or the least capacitor's sigma reported as the worst
    # (cap1248: 0.25 of it), falls outside.
    set d [file join $work mc1248_sch]
    exec tclsh $bench -cell cap1248 -netlist [file join $work cap1248 cap1248_sch.spice] -out $d -kind sch -set nominal -runs 200 2>@1
    set b [results $d]
    regexp {cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+),} [flow::slurp [file join [flow::kit] libs.tech ngspice models capacitors_mod_mismatch.lib]] -> a
    set su [expr {$a / sqrt(4.0 * 4.0)}]
    set N [tcl::mathop::+ {*}$c1248]
    set tag sch/tt_typ_typ_T27_Lnom_Hnom
    set law [lmap n $c1248 {expr {$su * sqrt(1.0 / $n - 1.0 / $N) * 100}}]
    set out {}
    foreach j {1 2 3 4} { lappend out [expr {[dict get $b "ratio_sigma_rel $tag/P$j"] >= 0.8 && [dict get $b "ratio_sigma_rel $tag/P$j"] <= 1.25}] }
    set worst [dict get $b "ratio_sigma $tag"]
    set lw [tcl::mathfunc::max {*}$law]
    puts "  ratio_sigma [format %.4f $worst] % (200 runs), law for the worst capacitor [format %.4f $lw] %"
    foreach x [list $worst [expr {2 * $worst}] [expr {0.5 * $worst}] [tcl::mathfunc::min {*}$law]] { lappend out [expr {$x / $lw >= 0.8 && $x / $lw <= 1.25}] }
    set out
} -result {1 1 1 1 1 0 0 0}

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

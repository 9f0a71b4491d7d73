package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# sg13_lv transmission gate with half-size dummy switches (issue 5): parameter checks, sign-off of
# the spec's switch (tgate_m), matched-group checker, schematic bench (ci corners), extracted
# re-simulation, the dummies' effect on the pedestal, and the negative control: the gate
# connection of one main switch unit opened (KLayout LVS and netgen both fail).
# Output: build/tgate/test/.  About 1.5 minutes.

set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP flow signoff.tcl]
namespace eval matchgrid {}
foreach f {tap place mos mirror tgate checker} { source [file join $TOP lib matchgrid $f.tcl] }
set B [flow::build tgate test]
file delete -force $B
file mkdir $B
set CELL [file join $TOP cells tgate]
set tgate_params {}
source [file join $CELL cell.tcl]

proc ok_steps {res} {
    set bad {}
    dict for {k v} $res { if {![dict get $v pass]} { lappend bad "$k: [dict get $v reason]" } }
    return [expr {[llength $bad] ? $bad : "ok"}]
}
proc bench {args} {
    return [flow::run [file join $::B bench_[clock clicks].log] [info nameofexecutable] \
                [file join $::CELL bench run_bench.tcl] {*}$args]
}
proc results {f} {
    set r {}
    foreach l [split [flow::slurp $f] \n] { if {[llength $l] >= 3} { dict set r [lindex $l 0],[lindex $l 1] [lindex $l 2] } }
    return $r
}

foreach {name params pat} {
    units-odd      {units 6}          {*must be a multiple of 4*}
    units-zero     {units 0}          {*units=0 is below the minimum 4*}
    wn-below-rule  {wn 0.3}           {*wn=0.3 is below the minimum 0.45*}
    l-below-rule   {l 0.1}            {*l=0.1 is below the minimum 0.13*}
    unknown-key    {units 4 speed 5}  {*unknown parameter 'speed'*}
    wide-finger    {wn 12}            {*above 10*}
} {
    test tgate-check-$name "tgate_check rejects $params" -body {
        list [catch {matchgrid::tgate_check $params} e] $e
    } -match glob -result [list 1 $pat]
}

test tgate-devices {schematic devices: main n+p, half-size dummy switches with S = D on IN and OUT, complementary clocks} -body {
    set out {}
    foreach d [matchgrid::tgate_devices [dict get $tgate_params tgate_m]] {
        lassign $d name dn gn sn bn model w l ng m
        lappend out "$name $dn $gn $sn $bn m=$m"
    }
    set out
} -result {{MNSW OUT CLK IN VSS m=8} {MNDI IN CLKB IN VSS m=4} {MNDO OUT CLKB OUT VSS m=4} {MNDUM IN VSS IN VSS m=4} {MPSW OUT CLKB IN VDD m=8} {MPDI IN CLK IN VDD m=4} {MPDO OUT CLK OUT VDD m=4} {MPDUM IN VDD IN VDD m=4}}

test tgate-signoff {tgate_m (the spec's 32 um switch): every sign-off step passes} -body {
    ok_steps [signoff::run $CELL [file join $B tgate_m] {} tgate_m]
} -result ok

test tgate-groups {tgate_m: the n and p groups pass the matched-group checker (common centroid)} -body {
    lmap r [matchgrid::check_groups [file join $B tgate_m tgate_m.mag]] { list [lindex $r 0] [lindex $r 1] [string match "*common centroid*" [lindex $r 2]] }
} -result {{tg_n PASS 1} {tg_p PASS 1}}

test tgate-bench-sch {tgate_m schematic bench over the ci corners: all limits pass; dummies cut the pedestal} -body {
    lassign [bench -variant tgate_m -dut sch -out $B/bench_sch] rc txt
    set r [results $B/bench_sch/results.txt]
    set t tt_typ_typ_T27_Lnom_Hnom
    # with dummies the pedestal at IN 1.2 V is at least 4x smaller than without
    set better [expr {abs([dict get $r ped,$t/in1.2]) * 4 < abs([dict get $r ped_nodum,$t/in1.2])}]
    list $rc [regexp {checker: (\d+) checked, \1 passed, 0 failed} $txt] $better
} -result {0 1 1}

test tgate-bench-extracted {tgate_m extracted (C) re-simulation at tt: limits pass, Ron equals the schematic's} -body {
    lassign [bench -variant tgate_m -dut c -layout $B/tgate_m -out $B/bench_c -corners nominal] rc txt
    set r [results $B/bench_c/results.txt]
    set s [results $B/bench_sch/results.txt]
    set t tt_typ_typ_T27_Lnom_Hnom
    list $rc [expr {abs([dict get $r ron_1v0,$t] / [dict get $s ron_1v0,$t] - 1) < 0.02}] \
        [expr {[dict get $r settle,$t] > 0 && [dict get $r ft,$t] > 0}]
} -result {0 1 1}

test tgate-ctl-gate-open {one main switch unit's gate connection opened: KLayout LVS and netgen both fail} -body {
    set v tgate_m
    set d [file join $B ctl_gate]
    file delete -force $d; file mkdir $d
    foreach ext {mag gds} { file copy [file join $B $v $v.$ext] $d }
    foreach f [list ${v}_sch.spice ${v}_sch.cdl] { file copy [file join $B $v $f] $d }
    # the site of one n main-switch unit; its gate via1 is the highest via1 in the site
    set m [matchgrid::read_mag [file join $d $v.mag]]
    foreach lb [dict get $m labels] { if {[string match mg_unit:tg_n:A:0:* [lindex $lb end]]} { lassign $lb - x1 y1 x2 y2; break } }
    set best ""
    foreach r [dict get $m paint via1] {
        lassign $r a b c e
        if {$a >= $x1 && $c <= $x2 && $b >= $y1 && $e <= $y2 && ($best eq "" || $b > [lindex $best 1])} { set best $r }
    }
    lassign $best a b c e
    flow::magic_edit $d $v "box values ${a}um ${b}um ${c}um ${e}um\nerase via1\n"
    flow::magic_extract $d $v lvs
    set k [flow::klayout_lvs [file join $d $v.gds] [file join $d ${v}_sch.cdl] $v [file join $d klvs]]
    set n [flow::netgen_lvs [file join $d ${v}_lvs.spice] [file join $d ${v}_sch.spice] $v [file join $d netgen.out]]
    list [expr {$best ne ""}] [dict get $k pass] [dict get $n pass]
} -result {1 0 0}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# sg13_lv transmission gate with half-size dummy switches (issue 5): parameter checks, sign-off of
# the spec's switch (tgate_m), matched-group checker, schematic bench (ci corners), extracted
# re-simulation, the dummies' effect on the pedestal, the negative control: the gate connection
# of one main switch unit opened (KLayout LVS and netgen both fail), and the extracted R+C bench
# at the ci corners against the converter's requirement (tgate_spec.limits) in bench_rc, the file
# the ledger row switch_settle reads (spec/ledger.tcl; it runs in the background from the
# sign-off on). Output: build/tgate/test/.

set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP flow signoff.tcl]
source [file join $TOP flow ledger.tcl]
namespace eval matchgrid {}
foreach f {tap place mos mirror tgate checker} { source [file join $TOP lib matchgrid $f.tcl] }
source [file join $TOP spec corners.tcl]
# ngspice 45 runs two OpenMP threads: with the default (spinning) wait policy two ngspice on two
# cores crawl (tests/digital.test); the R+C bench runs next to the others in the background.
set env(OMP_WAIT_POLICY) PASSIVE
set B [flow::build tgate test]
file delete -force $B
file mkdir $B
set CELL [file join $TOP cells tgate]
set tgate_params {}
source [file join $CELL cell.tcl]
# the bench's procs (tbench::second and its readers, issue 28); it runs only as a script
source [file join $CELL bench run_bench.tcl]

proc ok_steps {res} {
    set bad {}
    dict for {k v} $res { if {![dict get $v pass]} { lappend bad "$k: [dict get $v reason]" } }
    return [expr {[llength $bad] ? $bad : "ok"}]
}
proc bench {args} {
    return [flow::run [file join $::B bench_[clock clicks].log] [info nameofexecutable] \
                [file join $::CELL bench run_bench.tcl] {*}$args]
}
# a bench as a background process (output to B/<name>.log), collected once: {exit-status output}
proc bench_start {name args} {
    set log [file join $::B $name.log]
    set ::job($name) [list [open |[list [info nameofexecutable] [file join $::CELL bench run_bench.tcl] {*}$args >& $log] w] $log]
}
# 1 if tcltest runs one of these tests (-match / -skip)
proc selected {args} {
    foreach t $args {
        set m 0
        foreach p [::tcltest::match] { if {[string match $p $t]} { set m 1 } }
        foreach p [::tcltest::skip] { if {[string match $p $t]} { set m 0 } }
        if {$m} { return 1 }
    }
    return 0
}
proc bench_wait {name} {
    if {![info exists ::done($name)]} {
        lassign $::job($name) ch log
        set rc 0
        if {[catch {close $ch} err opts]} {
            set ec [dict get $opts -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error: $err"}]
        }
        set ::done($name) [list $rc [flow::slurp $log]]
    }
    return $::done($name)
}
# A checker limits file of one variant from a tgate limits file ("<variant|*> q min max", the
# variant's own line over "*", as run_bench.tcl reads it), with the counts of a run's limits.txt.
proc variant_limits {lf v counts out} {
    set cnt {}
    foreach l [split [flow::slurp $counts] \n] {
        if {[string trim $l] eq ""} continue
        if {[llength $l] != 4} { error "$counts: line cannot be read: '$l'" }
        dict set cnt [lindex $l 0] [lindex $l 3]
    }
    set lim {}
    foreach who [list * $v] {
        foreach l [split [flow::slurp $lf] \n] {
            set w [regexp -all -inline {\S+} $l]
            if {![llength $w] || [string match #* [lindex $w 0]]} continue
            if {[llength $w] != 4} { error "$lf: line cannot be read: '$l'" }
            if {[lindex $w 0] eq $who} { dict set lim [lindex $w 1] [lrange $w 2 3] }
        }
    }
    set txt ""
    dict for {q n} $cnt {
        if {![dict exists $lim $q]} { error "no limit for $q ($v) in $lf" }
        append txt "$q [dict get $lim $q] $n\n"
    }
    flow::spit $out $txt
    return $out
}
# a results.txt as a dict "quantity,key" -> value; a line that is not three words stops
proc results {f} {
    set r {}; set i 0
    foreach l [split [flow::slurp $f] \n] {
        incr i
        if {[string trim $l] eq ""} continue
        if {[llength $l] != 3} { error "$f line $i cannot be read: '$l'" }
        dict set r [lindex $l 0],[lindex $l 1] [lindex $l 2]
    }
    return $r
}

foreach {name params pat} {
    units-odd      {units 6}          {*must be a multiple of 4*}
    units-zero     {units 0}          {*units=0 is below the minimum 4*}
    wn-below-rule  {wn 0.3}           {*wn=0.3 is below the minimum 0.45*}
    l-below-rule   {l 0.1}            {*l=0.1 is below the minimum 0.13*}
    unknown-key    {units 4 speed 5}  {*unknown parameter 'speed'*}
    wide-finger    {wn 12}            {*wn=12 is above the maximum 10*}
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

# the extracted R+C bench at the ci corners (about 45 s) runs in the background from here on
set ci_tags [lmap c [matchgrid::corners::set_of ci] {dict get $c tag}]
if {[selected tgate-bench-rc tgate-second-rc tgate-second-faults]} {
    bench_start bench_rc -variant tgate_m -dut rc -layout $B/tgate_m -out $B/bench_rc -corners ci \
        -limits [file join $CELL bench tgate_spec.limits]
}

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
    set k [flow::klayout_lvs [file join $d $v.gds] [file join $d ${v}_sch.cdl] $v [file join $d klvs] [flow::layout_ports [file join $d $v.gds] $v]]
    set n [flow::netgen_lvs [file join $d ${v}_lvs.spice] [file join $d ${v}_sch.spice] $v [file join $d netgen.out]]
    list [expr {$best ne ""}] [dict get $k pass] [dict get $n pass]
} -result {1 0 0}

test tgate-bench-rc {tgate_m extracted R+C at the ci corners against tgate_spec.limits into bench_rc: every quantity measured at all three corners, the only failed limit the ledger's switch_settle; make tgate's own limits (tgate.limits) all pass} -body {
    lassign [bench_wait bench_rc] rc txt
    set d $B/bench_rc
    foreach l [lsearch -all -inline [split $txt \n] {tgate bench: *Ron*}] { puts $l }
    foreach l [lsearch -all -inline [split $txt \n] FAIL*] { puts $l }
    lassign [flow::run $d/check_tgate.log [info nameofexecutable] [file join $TOP flow checker.tcl] $d/results.txt \
                 [variant_limits [file join $CELL bench tgate.limits] tgate_m $d/limits.txt $d/limits_tgate.txt]] crc ctxt
    foreach l [lsearch -all -inline [split $ctxt \n] FAIL*] { puts "tgate.limits: $l" }
    list [ledger::incomplete $rc $txt $d [file join $d limits.txt] $ci_tags] [ledger::foreign_fails $txt tgate/test/bench_rc/results.txt] $crc \
        [regexp {checker: (\d+) checked, \1 passed, 0 failed} $ctxt]
} -result {{} {} 0 1}

# ---------------------------------------------------------------- second methods (issue 28)
# Every figure of the benches above (ron_1v0, ron_max, settle and its two directions, ped and
# ped_nodum at 0.8/1.0/1.2 V, ped_gain, ft: the datasheet docs/tgate.md and the ledger's
# switch_settle, the settle of bench_rc) found a second way at every corner the bench ran
# (tbench::second, cells/tgate/bench/run_bench.tcl): Ron from a second deck of DC operating points
# (IN and OUT held by grounded sources, V/I, the largest and the 1.0 V point taken in Tcl); the
# transient figures in Tcl from the wrdata waves of the same runs (the sampling instant found on
# the clock wave, the pedestal and the feedthrough levels as means over 200 ps, the input levels
# from the wave, not the deck's parameters).
# Tolerances (|bench - second| <= abs + rel |second|): Ron 0.5 % (0.04 % seen: the ops and the dc
# sweep solve the same circuit); settle and its directions 5 uV + 0.5 %, ped 5 uV + 1 %, ped_gain
# 2e-5 + 1 %, ft 1e-4 + 1 % (seen: 1 uV, 2 uV, 1e-5 relative, 0.03 %). The smallest figures
# (ff settle 3 mV, ss ped at 0.8 V 74 uV, ped_gain 0.0037, ft 0.032, Ron 78 ohm) stay 10x above
# the tolerance, so a factor 2 and a sign fail; so do the smaller direction's error for the worst
# one, the least Ron of the window for the largest, and each figure taken at the other clock
# edge (tgate-second-faults plants each).
set tol_tg {ron_1v0 {0 0.005} ron_max {0 0.005} settle {5e-6 0.005} settle_up {5e-6 0.005} settle_dn {5e-6 0.005}
            ped {5e-6 0.01} ped_nodum {5e-6 0.01} ped_gain {2e-5 0.01} ft {1e-4 0.01}}
# {q key bench second} of every figure of a bench directory at one corner
proc tgate_pairs {d c} {
    set tag [dict get $c tag]
    set r [results $d/results.txt]
    set raw [tbench::read_raw $d/raw_$tag.txt]
    set s [tbench::second $d $tag [dict get $c vddl]]
    set n [tbench::second $d $tag [dict get $c vddl] nodum_]
    set p {}
    foreach q {ron_1v0 ron_max settle ped_gain ft} { lappend p [list $q $tag [dict get $r $q,$tag] [dict get $s $q]] }
    foreach q {settle_up settle_dn} { lappend p [list $q $tag [dict get $raw $q] [dict get $s $q]] }
    foreach x {0.8 1.0 1.2} {
        lappend p [list ped $tag/in$x [dict get $r ped,$tag/in$x] [dict get $s ped_$x]]
        lappend p [list ped_nodum $tag/in$x [dict get $r ped_nodum,$tag/in$x] [dict get $n ped_$x]]
    }
    return $p
}
# the pairs that disagree beyond the tolerance of their quantity
proc tgate_xcheck {pairs} {
    global tol_tg
    set bad {}
    foreach p $pairs {
        lassign $p q k a b
        if {![dict exists $tol_tg $q]} { error "tgate_xcheck: no tolerance for $q" }
        lassign [dict get $tol_tg $q] abs rel
        if {![string is double -strict $a] || abs($a - $b) > $abs + $rel * abs($b)} { lappend bad "$q $k: bench $a, second $b" }
    }
    return $bad
}
proc tgate_second {d corners} {
    set bad {}
    foreach c $corners {
        set p [tgate_pairs $d $c]
        foreach x $p { if {[lindex $x 0] in {ron_max settle ped_gain ft}} { puts [format "  %s %-9s %-28s bench %-11s second %.6g" [file tail $d] [lindex $x 0] [lindex $x 1] [lindex $x 2] [lindex $x 3]] } }
        lappend bad {*}[tgate_xcheck $p]
    }
    return $bad
}
test tgate-second-sch {second method: every figure of the schematic bench (bench_sch) at the ci corners agrees with the Ron operating points and the Tcl reductions of its waves} -body {
    tgate_second $B/bench_sch [matchgrid::corners::set_of ci]
} -result {}
test tgate-second-c {second method: every figure of the extracted C bench (bench_c, tt) agrees} -body {
    tgate_second $B/bench_c [matchgrid::corners::set_of nominal]
} -result {}
test tgate-second-rc {second method: every figure of the extracted R+C bench (bench_rc: the ledger's switch_settle) at the ci corners agrees} -body {
    bench_wait bench_rc
    tgate_second $B/bench_rc [matchgrid::corners::set_of ci]
} -result {}
test tgate-second-faults {planted faults, bench_rc at ss: each figure x2 and negated, the smaller direction's settling error for the worst, the least Ron over the window for the largest and the 0.8 V Ron for the 1.0 V one, settle and ped taken at the other clock edge: every one rejected} -body {
    bench_wait bench_rc
    set d $B/bench_rc
    set c [lindex [matchgrid::corners::set_of ci] 1]
    set tag [dict get $c tag]
    set vdd [dict get $c vddl]
    set pairs [tgate_pairs $d $c]
    set wrong {}
    foreach p $pairs {
        lassign $p q k a b
        lappend wrong [list x2 $q $k [expr {2 * $a}] $b] [list neg $q $k [expr {-$a}] $b]
    }
    set s [tbench::second $d $tag $vdd]
    # the least of the reductions
    lappend wrong [list least settle $tag [expr {min(abs([dict get $s settle_up]), abs([dict get $s settle_dn]))}] [dict get $s settle]]
    set rons {}
    foreach l [split [string trim [flow::slurp $d/ronop_$tag.txt]] \n] { lassign $l - vi vo io; lappend rons [expr {($vi - $vo) / $io}] }
    lappend wrong [list least ron_max $tag [lindex [lsort -real $rons] 0] [dict get $s ron_max]]
    lappend wrong [list other ron_1v0 $tag [lindex $rons 0] [dict get $s ron_1v0]]
    # the other clock edge: 20 ps before the window's rising edge (settle), before the falling one (ped)
    foreach dir {up dn} {
        set w [tbench::wave_read $d/wave_settle_${dir}_$tag.txt]
        set tr ""; set pt ""
        foreach {t a b ck} $w { if {$pt ne "" && $pc < $vdd / 2 && $ck >= $vdd / 2} { set tr $t }; set pt $t; set pc $ck }
        set ts [expr {$tr - 20e-12}]
        lappend wrong [list other settle_$dir $tag [expr {[tbench::at $w 2 $ts] - [tbench::at $w 1 $ts]}] [dict get $s settle_$dir]]
    }
    foreach x {0.8 1.0 1.2} {
        set w [tbench::wave_read $d/wave_ped_${x}_$tag.txt]
        set ts [expr {[tbench::last_fall $w $vdd] - 20e-12}]
        lappend wrong [list other ped $tag/in$x [expr {[tbench::at $w 2 $ts] - [tbench::at $w 1 $ts]}] [dict get $s ped_$x]]
    }
    set accepted {}
    foreach x $wrong {
        lassign $x how q k a b
        if {![llength [tgate_xcheck [list [list $q $k $a $b]]]]} { lappend accepted "$how $q $k ($a for $b)" }
    }
    list [llength $wrong] $accepted [tgate_xcheck $pairs]
} -result {34 {} {}}

# a selection of tests (-match) leaves the background bench running: collect it before the end
foreach name [array names ::job] { bench_wait $name }
cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# sg13_lv current mirrors (issue 5): parameter checks, patterns, sign-off of three sizes (Magic +
# KLayout DRC, KLayout + netgen LVS, parasitics), matched-group checker, the dummies in both LVS
# tools, the bench on the schematic and on the extracted RC netlist (ci corners, seeded MC), and
# the negative controls: a dummy finger removed (checker fails), a ratio drawn wrong (bench fails
# its limit), dummies missing from the schematic (both LVS tools fail).
# Output: build/mirror/test/.  About 2 minutes.

set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP flow signoff.tcl]
namespace eval matchgrid {}
foreach f {tap place mos mirror checker} { source [file join $TOP lib matchgrid $f.tcl] }
set B [flow::build mirror test]
file delete -force $B
file mkdir $B
set CELL [file join $TOP cells mirror]
set mirror_params {}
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

# ---------------------------------------------------------------- parameters
foreach {name params pat} {
    ratio-zero     {ratio {1 0}}             {*ratio entries must be >= 1*}
    ratio-negative {ratio {1 -2}}            {*ratio entries must be >= 1*}
    ratio-fraction {ratio {1 1.5}}           {*whole numbers of units*}
    ratio-single   {ratio 1}                 {*at least 2 integers*}
    w-below-rule   {w 0.3}                   {*w=0.3 is below the minimum 0.45*}
    l-below-rule   {l 0.1}                   {*l=0.1 is below the minimum 0.13*}
    unknown-key    {ratio {1 2} colour red}  {*unknown parameter 'colour'*}
    off-grid       {w 1.0013}                {*not on the 0.005 um grid*}
    ring-kind      {type p ring psub}        {*pmos mirror needs ring nwell*}
    rows-too-many  {ratio {1 1} rows 7}      {*rows=7 is above 6*}
} {
    test mirror-check-$name "mirror_check rejects $params" -body {
        list [catch {matchgrid::mirror_check $params} e] $e
    } -match glob -result [list 1 $pat]
}

test mirror-check-no-cell {invalid parameters: the layout script writes no cell} -body {
    set d [file join $B bad]
    set r [catch {flow::magic_build [file join $CELL mag mirror.tcl] $d mirror_bad [list MG_CELL mirror_bad MG_PARAMS {ratio {1 0}}]} e]
    list $r [file exists [file join $d mirror_bad.mag]] [file exists [file join $d mirror_bad.gds]] \
        [regexp {MG_BUILD_ERROR matchgrid::mirror: ratio entries must be >= 1} [flow::slurp [file join $d magic_build.log]]]
} -result {1 0 0 1}

test mirror-patterns {required ratios: common centroid, dummy at both ends of every row} -body {
    set out {}
    foreach {r rows} {{1 1} 1 {1 2} 1 {1 4} 2 {2 3} 1 {1 1 2} 2 {1 1 2} 1} {
        set pl [matchgrid::mirror_plan [list ratio $r rows $rows]]
        set pat [dict get $pl pattern]
        set units {}
        foreach row $pat { foreach ch [split $row ""] { dict incr units $ch } }
        # units per letter proportional to the ratio
        set k [dict get $pl k]
        set prop [expr {[lmap l [dict get $pl letters] x $r {expr {[dict get $units $l] == $x * $k}}] eq [lrepeat [llength $r] 1]}]
        lappend out [list [join $r :] [matchgrid::pattern_is_cc [lmap row $pat {string range $row 1 end-1}]] \
                         [expr {[matchgrid::pattern_sides_ok $pat lr] eq ""}] $prop]
    }
    set out
} -result {{1:1 1 1 1} {1:2 1 1 1} {1:4 1 1 1} {2:3 1 1 1} {1:1:2 1 1 1} {1:1:2 1 1 1}}

test mirror-schematics-current {committed schematics equal the generator's output} -body {
    lassign [flow::run $B/gen.log [info nameofexecutable] [file join $CELL bench gen_sch.tcl] $B/sch] rc txt
    set diff {}
    foreach v [dict keys $mirror_params] {
        foreach ext {sch sym} {
            if {[flow::slurp [file join $CELL xschem $v.$ext]] ne [flow::slurp [file join $B sch $v.$ext]]} { lappend diff $v.$ext }
        }
    }
    list $rc $diff
} -result {0 {}}

# ---------------------------------------------------------------- sign-off of three sizes
foreach v {mirror_n12 mirror_p112 mirror_nc12} {
    test mirror-signoff-$v "$v: every sign-off step passes (DRC both decks, LVS both tools, parasitics)" -body {
        ok_steps [signoff::run $CELL [file join $B $v] {} $v]
    } -result ok
    test mirror-groups-$v "$v: the matched-group checker accepts the layout" -body {
        lassign [lindex [matchgrid::check_groups [file join $B $v $v.mag]] 0] n verdict why
        list $n $verdict [string match "*common centroid*" $why]
    } -result {mirror PASS 1}
}

test mirror-lvs-dummies {dummies counted by both LVS tools: dropping them from the schematic fails both} -body {
    set v mirror_n12
    set d [file join $B $v]
    set sp [flow::slurp [file join $d ${v}_sch.spice]]
    regsub -all -line {^XMDUM .*$} $sp {} sp2
    flow::spit [file join $B nodum.spice] $sp2
    flow::spice_to_cdl [file join $B nodum.spice] [file join $B nodum.cdl]
    set k [flow::klayout_lvs [file join $d $v.gds] [file join $B nodum.cdl] $v [file join $B klvs_nodum] [flow::layout_ports [file join $d $v.gds] $v]]
    set n [flow::netgen_lvs [file join $d ${v}_lvs.spice] [file join $B nodum.spice] $v [file join $B netgen_nodum.out]]
    list [regexp {XMDUM} $sp] [dict get $k pass] [dict get $n pass] [dict get $k layout]
} -result {1 0 0 {sg13_lv_nmos 3}}

test mirror-lvs-size {the output device XMB 2 % wide or 2 % long in the schematic (the kit's netgen setup allows 1 %): both LVS steps FAIL, netgen on a property error} -body {
    set v mirror_n12
    set d [file join $B $v]
    set sp [flow::slurp [file join $d ${v}_sch.spice]]
    set r {}
    foreach {tag re} {w {^(XMB .* w=)(\S+)} l {^(XMB .* l=)(\S+)}} {
        if {![regexp -line $re $sp -> - val]} { error "no XMB $tag in the schematic" }
        set val [expr {[string map {u e-6} $val] * 1.02}]
        regsub -line $re $sp "\\1$val" bad
        flow::spit [file join $B size_$tag.spice] $bad
        flow::spice_to_cdl [file join $B size_$tag.spice] [file join $B size_$tag.cdl]
        set k [flow::klayout_lvs [file join $d $v.gds] [file join $B size_$tag.cdl] $v [file join $B klvs_size_$tag] [flow::layout_ports [file join $d $v.gds] $v]]
        set n [flow::netgen_lvs [file join $d ${v}_lvs.spice] [file join $B size_$tag.spice] $v [file join $B netgen_size_$tag.out]]
        puts "  $tag +2 %: netgen [dict get $n reason]"
        lappend r [dict get $k pass] [dict get $n pass] [string match *property* [dict get $n reason]]
    }
    set r
} -result {0 0 1 0 0 1}

# ---------------------------------------------------------------- benches
test mirror-bench-sch {mirror_n12 schematic bench: ci corners, 30-run seeded MC, all limits pass} -body {
    lassign [bench -variant mirror_n12 -dut sch -out $B/bench_sch -runs 30 -seed 1] rc txt
    list $rc [regexp {MC OUT1 mean \S+ % sigma \S+ % \(30 runs, seed 1\)} $txt] [regexp {checker: (\d+) checked, \1 passed, 0 failed} $txt]
} -result {0 1 1}

test mirror-bench-rc {mirror_p112 extracted RC re-simulation: all limits pass, systematic error below 0.5 %} -body {
    lassign [bench -variant mirror_p112 -dut rc -layout $B/mirror_p112 -out $B/bench_rc -runs 20 -seed 2] rc txt
    set worst 0
    foreach l [split [flow::slurp $B/bench_rc/results.txt] \n] {
        if {[lindex $l 0] eq "err_op"} { set worst [expr {max($worst, abs([lindex $l 2]))}] }
    }
    list $rc [expr {$worst > 0 && $worst < 0.5}] [regexp {MC done: 20 runs, seed 2} [flow::slurp $B/bench_rc/tb_mc.spice]]
} -result {0 1 1}

# ---------------------------------------------------------------- negative controls
test mirror-ctl-dummy-removed {a dummy finger removed: the matched-group checker fails} -body {
    set v mirror_n12
    set d [file join $B ctl_dummy]
    file delete -force $d; file mkdir $d
    foreach ext {mag gds} { file copy [file join $B $v $v.$ext] $d }
    set ok [lindex [matchgrid::check_groups [file join $d $v.mag]] 0 1]
    # the site of the left dummy (row 0, col 0), from its mark
    set m [matchgrid::read_mag [file join $d $v.mag]]
    foreach lb [dict get $m labels] { if {[lindex $lb end] eq "mg_unit:mirror:D:0:0"} { lassign $lb - x1 y1 x2 y2 } }
    flow::magic_edit $d $v "box values ${x1}um ${y1}um ${x2}um ${y2}um\nerase nfet\nerase ndiff\nerase ndc\n"
    set r [lindex [matchgrid::check_groups [file join $d $v.mag]] 0]
    list $ok [lindex $r 1] [string match "*unit D row 0 col 0: no nmos device paint*" [lindex $r 2]]
} -result {PASS FAIL 1}

test mirror-ctl-ratio-wrong {a 1:2 mirror drawn as 1:3: the extracted bench fails its ratio limit} -body {
    set v mirror_n12
    set d [file join $B ctl_ratio]
    set p [dict replace [dict get $mirror_params $v] ratio {1 3}]
    flow::magic_build [file join $CELL mag mirror.tcl] $d $v [list MG_CELL $v MG_PARAMS $p]
    lassign [bench -variant $v -dut rc -layout $d -out $B/bench_wrong -runs 20] rc txt
    set e ""
    regexp {FAIL err_op tt\S+/OUT1 (\S+) limits} $txt -> e
    list $rc [expr {$e ne "" && $e > 40 && $e < 60}]
} -result {1 1}

cleanupTests

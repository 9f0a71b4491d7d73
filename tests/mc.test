# A Monte Carlo that draws no mismatch fails (issue 25, case shared/cases/c-zero-mc).
#
# The kit's _mismatch sections give every sg13_lv device, rppd and cap_cmim a per-instance spread;
# a deck on the corner's plain section, or runs that are never re-drawn, simulate the same circuit
# every time and their sigma comes out as 0. Three guards, each tested here with its planted fault:
#   - the deck: flow::ngspice and spec/run.tcl refuse a deck with `setseed` whose .lib sections are
#     not all _mismatch ones (flow::mc_deck_problem); the CACE lint refuses a Monte Carlo parameter
#     on a plain section (datasheets.test datasheets-neg-mc-plain);
#   - the figure: every Monte Carlo sigma in a .limits file has a floor above 0 (0.4 x what the kit's
#     mismatch gives the drawn devices; docs/spec.md section 4);
#   - the law: the caparray and ladder benches judge each sample sigma against the kit's mismatch
#     law for the drawn sizes (flow::bench::cmim_sigma / rppd_sigma, ratio_sigma_rel and
#     tap_sigma_rel within 0.4 .. 2); the law itself is checked here against a plain Monte Carlo
#     of single devices.
# Part 1 of the case: tests/cases/c-zero-mc (planted results files); part 2: the real benches,
# copied with a deliberate bug (plain section; runs never re-drawn).
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP flow flow.tcl]
source [file join $TOP flow bench.tcl]
source [file join $TOP flow checker.tcl]
source [file join $TOP flow cace.tcl]
set ::env(PDK) ihp-sg13g2
set OUT [file join $TOP build tests mc]
file delete -force $OUT
file mkdir $OUT
set CASE [file join $TOP tests cases c-zero-mc]
set CORNERS {tt_typ_typ_T27_Lnom_Hnom ss_wcs_wcs_T85_Llow_Hlow ff_bcs_bcs_T-40_Lhigh_Hhigh}

proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out]
}
# the checker on a results file and a limits file: {exit-code output}
proc judge {results limits} { run [info nameofexecutable] [file join $::TOP flow checker.tcl] $results $limits }
# the mirror's limits of a variant in the checker's form (mbench::limits_for, in an interp of its own)
proc mirror_limits {v nout runs} {
    set i [interp create]
    $i eval [list source [file join $::TOP cells mirror bench run_bench.tcl]]
    set l [$i eval [list mbench::limits_for [file join $::TOP cells mirror bench mirror.limits] $v 3 $nout $runs]]
    interp delete $i
    set f [file join $::OUT limits_$v.txt]
    flow::spit $f $l
    return $f
}
# FAIL lines of a checker output for quantity q
proc fails {out q} { regexp -all -inline -line "^FAIL $q (?!- )\\S+ .*" $out }

# ---------------------------------------------------------------- the deck
test mc-deck-problem {flow::mc_deck_problem: a setseed deck on a plain section (alone or beside _mismatch ones) or on none is refused; a _mismatch deck and a deck without setseed pass} -body {
    set ok ".lib cornerMOSlv.lib mos_tt_mismatch\n.lib cornerRES.lib res_wcs_mismatch\n.control\nsetseed 1\nreset\n"
    list [flow::mc_deck_problem $ok] \
        [flow::mc_deck_problem ".lib cornerMOSlv.lib mos_tt_mismatch\n.lib cornerRES.lib res_wcs\n.control\nsetseed 1\n"] \
        [flow::mc_deck_problem ".lib cornerCAP.lib cap_typ\n.control\n  setseed 3\n"] \
        [flow::mc_deck_problem ".include dut.spice\n.control\nsetseed 1\n"] \
        [flow::mc_deck_problem ".lib cornerMOSlv.lib mos_tt\n.control\nop\n"]
} -result {{} {a Monte Carlo deck that loads the plain section res_wcs: it draws no mismatch (the kit's section is res_wcs_mismatch)} {a Monte Carlo deck that loads the plain section cap_typ: it draws no mismatch (the kit's section is cap_typ_mismatch)} {a Monte Carlo deck that loads no library section (.lib FILE SECTION_mismatch)} {}}

test mc-ngspice-plain {flow::ngspice refuses a flow::mc_control deck on res_typ before running it; on res_typ_mismatch the runs differ} -body {
    set body "  op\n  let va = v(a)\n  echo \"MCV \$&va\"\n"
    set deck "* mc\n.lib cornerRES.lib %s\nI1 0 a 10u\nXA a 0 0 rppd w=2u l=2u b=0 m=1\n[flow::mc_control 1 3 $body].end\n"
    flow::spit $OUT/plain/mc.cir [format $deck res_typ]
    flow::spit $OUT/mm/mc.cir [format $deck res_typ_mismatch]
    set e [list [catch {flow::ngspice $OUT/plain/mc.cir $OUT/plain} m] $m]
    set v [regexp -all -inline -line {^MCV (\S+)} [flow::ngspice $OUT/mm/mc.cir $OUT/mm]]
    list {*}$e [llength [lsort -unique [lmap {- x} $v {set x}]]] [file exists $OUT/plain/mc.log]
} -match glob -result {1 {FLOW: ngspice: *mc.cir: a Monte Carlo deck that loads the plain section res_typ: it draws no mismatch*} 3 0}

# A CACE datasheet's Monte Carlo parameter: its per-iteration results must spread (the committed
# summaries of tgate_m and mirror_n12 as CACE wrote them pass; with min = max in every row of the
# Monte Carlo parameter's own specs they fail).
test mc-cace-spread {flow::cace_summary_problem: tgate_m and mirror_n12 summaries pass; with every Monte Carlo row at one value (min = max) they fail: no mismatch was drawn} -body {
    set out {}
    foreach {cell v edits} {
        tgate  tgate_m    {{(\| ped_mc\s+\|\s+\S+ V \|)\s+-0.005 V} {\1 0.000 V}}
        mirror mirror_n12 {{(\| err_mc\s+\|\s+\S+ % \|)\s+-6.530 %} {\1 4.411 %}}
    } {
        set s [flow::slurp [file join $TOP cells $cell docs ${v}_cace_summary.md]]
        set y [file join $TOP cells $cell cace $v.yaml]
        set n [regexp -all {Pass} $s]
        lappend out [flow::cace_summary_problem $s $y $n]
        foreach {re sub} $edits { if {![regsub -- $re $s $sub s]} { error "planted fault '$re' not found" } }
        lappend out [flow::cace_summary_problem $s $y $n]
    }
    set out
} -result {{} {Monte Carlo parameter 'montecarlo': every spec shows one value over all iterations (min = max): no mismatch was drawn} {} {Monte Carlo parameter 'montecarlo': every spec shows one value over all iterations (min = max): no mismatch was drawn}}

# ---------------------------------------------------------------- part 1: planted results
test mc-zero-caparray {case c-zero-mc: cap1248 extracted ratio_sigma 0.0 at the three ci corners, judged with caparray.limits: each line FAILs below its minimum} -body {
    lassign [judge $CASE/caparray_cap1248_rc.txt [file join $TOP cells caparray bench caparray.limits]] rc out
    list $rc [join [fails $out ratio_sigma] \n]
} -result [list 1 [join [lmap c $CORNERS {set _ "FAIL ratio_sigma rc/$c 0.0 limits \[0.05, 0.5\]: below minimum"}] \n]]

test mc-zero-ladder16 {case c-zero-mc: ladder16 extracted tap_sigma 1.1e-14 LSB at the three ci corners, judged with ladder16.limits: each line FAILs below its minimum} -body {
    lassign [judge $CASE/ladder16_rc.txt [file join $TOP cells ladder bench ladder16.limits]] rc out
    list $rc [join [fails $out tap_sigma] \n]
} -result [list 1 [join [lmap c $CORNERS {set _ "FAIL tap_sigma rc/$c 1.1e-14 limits \[0.0025, 0.05\]: below minimum"}] \n]]

test mc-zero-mirror {case c-zero-mc: mirror_n12 schematic sigma_mc 4.1e-20 %, judged with mirror_n12's lines of mirror.limits: FAIL below its minimum} -body {
    lassign [judge $CASE/mirror_n12_sch.txt [mirror_limits mirror_n12 1 30]] rc out
    list $rc [join [fails $out sigma_mc] \n]
} -result {1 {FAIL sigma_mc OUT1 4.1e-20 limits [1.19, 3.9]: below minimum}}

# ---------------------------------------------------------------- every Monte Carlo sigma has a floor
# Every line of a cells/*/bench/*.limits whose quantity names a sigma (either layout: quantity first,
# or variant first): a minimum that is a number above zero.
test mc-floors-everywhere {every Monte Carlo sigma limit of every cell has a minimum above 0 (zero is never a pass)} -body {
    set bad {}; set seen 0
    foreach f [lsort [glob [file join $TOP cells * bench *.limits]]] {
        foreach line [split [flow::slurp $f] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {![llength $w] || [string index [lindex $w 0] 0] eq "#"} continue
            foreach i {0 1} {
                if {![string match *sigma* [lindex $w $i]]} continue
                incr seen
                set mn [lindex $w [expr {$i + 1}]]
                if {![::checker::isnum $mn] || $mn <= 0} { lappend bad "[file tail $f]: $line" }
                break
            }
        }
    }
    list [expr {$seen >= 14}] $bad
} -result {1 {}}

# Each side of each floor: just past it fails, the limit itself passes, 0 and NaN fail.
set NULL [open /dev/null w]
proc edges {limits q cond} {
    set L [::checker::read_limits $limits]
    lassign [dict get $L $q] mn mx
    set out {}
    foreach v [list [expr {$mn * 0.999}] $mn 0 nan $mx [expr {$mx * 1.001}]] {
        set d [::checker::check [list [list $q $cond $v]] [dict create $q [list $mn $mx {}]] $::NULL]
        lappend out [expr {[dict get $d failed] ? "FAIL" : "PASS"}]
    }
    return $out
}
foreach {name lim q} {
    caparray-ratio_sigma     cells/caparray/bench/caparray.limits ratio_sigma
    caparray-ratio_sigma_rel cells/caparray/bench/caparray.limits ratio_sigma_rel
    ladder16-tap_sigma       cells/ladder/bench/ladder16.limits   tap_sigma
    ladder16-tap_sigma_rel   cells/ladder/bench/ladder16.limits   tap_sigma_rel
    ladder-tap_sigma         cells/ladder/bench/ladder.limits     tap_sigma
    ladder-tap_sigma_rel     cells/ladder/bench/ladder.limits     tap_sigma_rel
} {
    test mc-edges-$name "$lim $q: 0.1 % below the floor, 0 and NaN fail, the floor and the maximum pass, 0.1 % above the maximum fails" -body {
        edges [file join $TOP $lim] $q x
    } -result {FAIL PASS FAIL FAIL PASS FAIL}
}
foreach v {mirror_n11 mirror_n12 mirror_n14 mirror_n23 mirror_p112 mirror_nc12} {
    test mc-edges-$v-sigma_mc "mirror.limits $v sigma_mc: 0.1 % below the floor, 0 and NaN fail, the floor and the maximum pass, 0.1 % above the maximum fails" -body {
        edges [mirror_limits $v 1 30] sigma_mc OUT1
    } -result {FAIL PASS FAIL FAIL PASS FAIL}
}
test mc-count-missing {caparray ratio_sigma and ladder16 tap_sigma: five of the six results, or none, fail the count / as missing; no ratio_sigma_rel / tap_sigma_rel result fails as missing} -body {
    set r5 {}; foreach k {sch rc} { foreach c $CORNERS { lappend r5 "ratio_sigma $k/$c 0.2" "tap_sigma $k/$c 0.006" } }
    flow::spit $OUT/five.txt [join [lrange $r5 0 end-2] \n]
    flow::spit $OUT/none.txt "c_cross rc/x 1.0\n"
    set out {}
    foreach {lim q} {caparray/bench/caparray.limits ratio_sigma ladder/bench/ladder16.limits tap_sigma} {
        lassign [judge $OUT/five.txt [file join $TOP cells $lim]] - o5
        lassign [judge $OUT/none.txt [file join $TOP cells $lim]] - o0
        lappend out [regexp "FAIL $q - count 5: expected 6 results" $o5] [regexp "FAIL $q - <missing> .*no result for quantity '$q'" $o0] \
            [regexp "FAIL ${q}_rel - <missing> .*no result for quantity '${q}_rel'" $o0]
    }
    set out
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- the kit's mismatch law
test mc-kit-law {flow::bench::kit_mismatch reads the kit's constants: cap_cmim 1 % um, rppd smm_rsh 1.5 %, smm_w/l 0.01 um, rzspec 35e-6, rsh 260} -body {
    flow::bench::kit_mismatch
} -result {cap_area 0.01 rsh 1.5 w 0.01 l 0.01 rzspec 35e-6 rsh_typ 260.0}

test mc-kit-law-changed {a kit whose cap_cmim mismatch is no longer scaled over sqrt(l w) (or whose rppd lost smm_rsh) is an error naming the law, never a silent estimate} -body {
    set out {}
    foreach {name file re sub} {
        cap capacitors_mod_mismatch.lib {/sqrt\(l\*w\*1e12\)} {/sqrt(l*1e6)}
        res resistors_mod_mismatch.lib  {\+smm_rsh=1.5 } {+smm_rsh_x=1.5 }
    } {
        set kit [file join $OUT kit_$name ihp-sg13g2]
        set md [file join $kit libs.tech ngspice models]
        file mkdir $md
        foreach f {capacitors_mod_mismatch.lib resistors_mod_mismatch.lib cornerRES.lib} { file copy -force [file join [flow::kit] libs.tech ngspice models $f] $md }
        set t [flow::slurp [file join $md $file]]
        if {![regsub -all -- $re $t $sub t]} { error "planted fault '$re' not found in $file" }
        flow::spit [file join $md $file] $t
        set s [file join $OUT kit_$name probe.tcl]
        flow::spit $s "source [file join $TOP flow flow.tcl]\nsource [file join $TOP flow bench.tcl]\nputs \[flow::bench::kit_mismatch\]\n"
        set env_old $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $OUT kit_$name]
        lassign [run [info nameofexecutable] $s] rc msg
        set ::env(PDK_ROOT) $env_old
        lappend out $rc [regexp {kit_mismatch: (cap_cmim's mismatch law|rppd has no .*smm_rsh)} $msg]
    }
    set out
} -result {1 1 1 1}

# The law against the kit itself: 200 seeded runs of single devices (one ngspice process); the
# sample sigma of 200 runs is within +-20 % of the true one with probability > 0.9999.
test mc-kit-law-vs-mc {rppd 2 x 1.4 and 0.5 x 2 um strips and a 4 x 4 um cap_cmim: 200-run sigma within 0.8 .. 1.25 of flow::bench::rppd_sigma / cmim_sigma} -body {
    set d [file join $OUT law]
    set body "  op\n  let ra = v(a)\n  let rb = v(b)\n  echo \"MCR \$&ra \$&rb\"\n  ac lin 1 1e6 1e6\n  let cc = mag(i(VC))\n  echo \"MCC \$&cc\"\n"
    flow::spit $d/law.cir "* the kit's mismatch law\n.lib cornerRES.lib res_typ_mismatch\n.lib cornerCAP.lib cap_typ_mismatch\nIA 0 a 10u\nXA a 0 0 rppd w=2u l=1.4u b=0 m=1\nIB 0 b 10u\nXB b 0 0 rppd w=0.5u l=2u b=0 m=1\nVC c 0 dc 0 ac 1\nXC c 0 cap_cmim w=4u l=4u\n[flow::mc_control 5 200 $body].end\n"
    set log [flow::ngspice $d/law.cir $d]
    set ra {}; set rb {}; set cc {}
    foreach {- a b} [regexp -all -inline -line {^MCR (\S+) (\S+)} $log] { lappend ra $a; lappend rb $b }
    foreach {- c} [regexp -all -inline -line {^MCC (\S+)} $log] { lappend cc $c }
    set out [list [llength $ra] [llength $cc]]
    foreach {vals est} [list $ra [flow::bench::rppd_sigma 2.0 1.4] $rb [flow::bench::rppd_sigma 0.5 2.0] $cc [flow::bench::cmim_sigma 4.0 4.0]] {
        set m [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
        set r [expr {[flow::bench::sample_sigma $vals] / $m / $est}]
        puts "law: measured/estimated [format %.3f $r]"
        lappend out [expr {$r > 0.8 && $r < 1.25}]
    }
    set out
} -result {200 200 1 1 1}

# ---------------------------------------------------------------- part 2: the real benches, broken
# A private tree (flow, spec, lib linked; the cell's folder copied) whose bench is changed by
# `edits` (regsub pairs, each must apply) and headed as a deliberate test bug.
proc bench_copy {name cell edits} {
    set root [file join $::OUT $name]
    file delete -force $root
    file mkdir [file join $root cells]
    foreach d {flow spec lib} { file link -symbolic [file join $root $d] [file join $::TOP $d] }
    file copy [file join $::TOP cells $cell] [file join $root cells $cell]
    set f [file join $root cells $cell bench run_bench.tcl]
    set t [flow::slurp $f]
    foreach {re sub} $edits {
        if {![regsub -all -- $re $t $sub t]} { error "bench_copy: '$re' not found in cells/$cell/bench/run_bench.tcl" }
    }
    flow::spit $f "# DELIBERATE TEST BUG (tests/mc.test, issue 25): $name\n$t"
    return $f
}
# the bug "runs never re-drawn": flow::mc_control without the reset at the end of each run
set NOREDRAW [list {(source \[file join \$(?:lbench::)?top flow bench.tcl\]\n)} \
    "\\1rename flow::mc_control flow::mc_control_kit\nproc flow::mc_control {seed runs body} {\n    if {!\[regsub {\\n  reset\\nend\\n} \[flow::mc_control_kit \$seed \$runs \$body\] \"\\nend\\n\" c\]} { error \"no reset to drop\" }\n    return \$c\n}\n"]
set PLAIN_SECTION {{\$mc \? "_mismatch" : ""} {$mc ? "" : ""}}

foreach v {cap1248 ladder16} { flow::xschem_netlist [file join $TOP cells [expr {$v eq "cap1248" ? "caparray" : "ladder"}] xschem $v.sch] $OUT/$v.spice }

foreach {cell v q lim} {caparray cap1248 ratio_sigma caparray.limits ladder ladder16 tap_sigma ladder16.limits} {
    test mc-bench-$cell-plain "case c-zero-mc part 2: the $cell bench with its Monte Carlo deck on the corner's plain section FAILs (the deck is refused)" -body {
        set b [bench_copy ${cell}_plain $cell $PLAIN_SECTION]
        lassign [run [info nameofexecutable] $b -cell $v -netlist $OUT/$v.spice -out $OUT/${cell}_plain/out -runs 20 \
                     -limits [file join $TOP cells $cell bench $lim]] rc out
        list [expr {$rc != 0}] [regexp {loads the plain section (cap|res)_typ: it draws no mismatch} $out]
    } -result {1 1}
    test mc-bench-$cell-noredraw "the $cell bench whose runs are never re-drawn: sigma 0, the floor and the kit's law both FAIL; the unchanged bench passes them" -body {
        set b [bench_copy ${cell}_noredraw $cell $NOREDRAW]
        set l [file join $TOP cells $cell bench $lim]
        lassign [run [info nameofexecutable] $b -cell $v -netlist $OUT/$v.spice -out $OUT/${cell}_noredraw/out -runs 20 -limits $l] rc out
        lassign [run [info nameofexecutable] [file join $TOP cells $cell bench run_bench.tcl] -cell $v -netlist $OUT/$v.spice \
                     -out $OUT/${cell}_ok -runs 20 -limits $l] rc2 out2
        list $rc [llength [fails $out $q]] [expr {[llength [fails $out ${q}_rel]] >= 6}] \
             [llength [fails $out2 $q]] [llength [fails $out2 ${q}_rel]] [regexp -all -line "^$q sch/" [flow::slurp $OUT/${cell}_ok/results.txt]]
    } -result {1 3 1 0 0 3}
}

test mc-bench-mirror-plain {case c-zero-mc part 2: the mirror bench with mos_tt instead of mos_tt_mismatch FAILs (the deck is refused)} -body {
    set b [bench_copy mirror_plain mirror {{mos_tt_mismatch\]} {mos_tt]}}]
    lassign [run [info nameofexecutable] $b -variant mirror_n12 -dut sch -out $OUT/mirror_plain/out -runs 20] rc out
    list [expr {$rc != 0}] [regexp {loads the plain section mos_tt: it draws no mismatch} $out]
} -result {1 1}

test mc-bench-mirror-noredraw {the mirror bench whose runs are never re-drawn: sigma_mc 0 FAILs its floor; the unchanged bench passes it} -body {
    set b [bench_copy mirror_noredraw mirror $NOREDRAW]
    lassign [run [info nameofexecutable] $b -variant mirror_n12 -dut sch -out $OUT/mirror_noredraw/out -runs 20] rc out
    lassign [run [info nameofexecutable] [file join $TOP cells mirror bench run_bench.tcl] -variant mirror_n12 -dut sch -out $OUT/mirror_ok -runs 20] rc2 out2
    list $rc [llength [fails $out sigma_mc]] [regexp {below minimum} [lindex [fails $out sigma_mc] 0]] $rc2 [llength [fails $out2 sigma_mc]] \
        [regexp -all -line {^sigma_mc OUT1 } [flow::slurp $OUT/mirror_ok/results.txt]]
} -result {1 1 1 0 0 1}

cleanupTests

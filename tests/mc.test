# A Monte Carlo that draws no mismatch fails (issue 25, case shared/cases/c-zero-mc).
#
# The kit's _mismatch sections give every sg13_lv device, rppd and cap_cmim a per-instance spread;
# a deck on the corner's plain section, or runs that are never re-drawn, simulate the same circuit
# every time and their sigma comes out as 0. Three guards, each tested here with its planted fault:
#   - the deck: flow::ngspice and spec/run.tcl refuse a deck with `setseed` whose .lib sections are
#     not all _mismatch ones (flow::mc_deck_problem); the CACE lint refuses a Monte Carlo parameter
#     on a plain section (datasheets.test datasheets-neg-mc-plain);
#   - the figure: every Monte Carlo sigma in a .limits file has a floor above 0 (0.4 x what the kit's
#     mismatch gives the drawn devices; docs/spec.md section 4); the comparator's sigmas are judged
#     over what the kit gives its drawn slice at each netlist and corner (offset_mc_sigma_rel,
#     offset_pre_mc_sigma_rel; case shared/cases/c-mc-floor, issue 39);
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
source [file join $TOP flow datasheet.tcl]
source [file join $TOP flow ledger.tcl]
source [file join $TOP spec corners.tcl]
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
    set L {}; foreach r [::datasheet::read_limits $limits] { dict set L [lindex $r 0] [lrange $r 1 2] }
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
    comparator-offset_mc_sigma_rel     cells/comparator/bench/comparator.limits offset_mc_sigma_rel
    comparator-offset_pre_mc_sigma_rel cells/comparator/bench/comparator.limits offset_pre_mc_sigma_rel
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
test mc-kit-law {flow::bench::kit_mismatch reads the kit's constants: cap_cmim 1 % um, rppd smm_rsh 1.5 %, smm_w/l 0.01 um, rzspec 35e-6, rsh 260, npn13G2 area 10 % per instance} -body {
    flow::bench::kit_mismatch
} -result {cap_area 0.01 rsh 1.5 w 0.01 l 0.01 rzspec 35e-6 rsh_typ 260.0 npn_area 0.1}

test mc-kit-law-changed {a kit whose cap_cmim mismatch is no longer scaled over sqrt(l w) (or whose rppd lost smm_rsh, or whose npn13G2 no longer takes its area from qarea) is an error naming the law, never a silent estimate} -body {
    set out {}
    foreach {name file re sub} {
        cap capacitors_mod_mismatch.lib {/sqrt\(l\*w\*1e12\)} {/sqrt(l*1e6)}
        res resistors_mod_mismatch.lib  {\+smm_rsh=1.5 } {+smm_rsh_x=1.5 }
        npn sg13g2_hbt_mod_mismatch.lib {(Qnpn13G2 c b e s1 t npn13G2_NX_vbic [^\n]*)area=qarea} {\1area=1}
        npnq sg13g2_hbt_mod_mismatch.lib {agauss\(1, 0.1, \(mm_ok} {agauss(1, 0.1*le*1e6, (mm_ok}
    } {
        set kit [file join $OUT kit_$name ihp-sg13g2]
        set md [file join $kit libs.tech ngspice models]
        file mkdir $md
        foreach f {capacitors_mod_mismatch.lib resistors_mod_mismatch.lib cornerRES.lib sg13g2_hbt_mod_mismatch.lib} { file copy -force [file join [flow::kit] libs.tech ngspice models $f] $md }
        set t [flow::slurp [file join $md $file]]
        if {![regsub -all -- $re $t $sub t]} { error "planted fault '$re' not found in $file" }
        flow::spit [file join $md $file] $t
        set s [file join $OUT kit_$name probe.tcl]
        flow::spit $s "source [file join $TOP flow flow.tcl]\nsource [file join $TOP flow bench.tcl]\nputs \[flow::bench::kit_mismatch\]\n"
        set env_old $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $OUT kit_$name]
        lassign [run [info nameofexecutable] $s] rc msg
        set ::env(PDK_ROOT) $env_old
        lappend out $rc [regexp {kit_mismatch: (cap_cmim's mismatch law|rppd has no .*smm_rsh|npn13G2's mismatch law)} $msg]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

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

# The npn13G2 law against the kit: 400 seeded runs of a diode-connected single instance and of a
# device of two instances in parallel, at 27 C and -40 C (the Vbe at a fixed current); the sample
# sigma of 400 runs is within +-12 % of the true one with probability > 0.999, and 1000 runs put
# the kit 4-6 % above the law (ln(area), the area-scaled series resistances): 0.85 .. 1.25 holds
# both and fails a law off by a factor sqrt(2) (seed 7 gives 1.09-1.12).
test mc-kit-law-npn {npn13G2 1 and 2 instances at 27 C and -40 C: 400-run sigma of Vbe within 0.85 .. 1.25 of flow::bench::npn_vbe_sigma} -body {
    set out {}
    foreach temp {27 -40} {
        set d [file join $OUT npnlaw$temp]
        set body "  op\n  let a = v(a)\n  let b = v(b)\n  echo \"MCV \$&a \$&b\"\n"
        flow::spit $d/law.cir "* the kit's npn13G2 mismatch\n.lib cornerHBT.lib hbt_typ_mismatch\n.temp $temp\nIA 0 a 20u\nXA a a 0 0 npn13G2 Nx=1\nIB 0 b 40u\nXB1 b b 0 0 npn13G2 Nx=1\nXB2 b b 0 0 npn13G2 Nx=1\n[flow::mc_control 7 400 $body].end\n"
        set va {}; set vb {}
        foreach {- a b} [regexp -all -inline -line {^MCV (\S+) (\S+)} [flow::ngspice $d/law.cir $d]] { lappend va $a; lappend vb $b }
        lappend out [llength $va]
        foreach vals [list $va $vb] n {1 2} {
            set r [expr {[flow::bench::sample_sigma $vals] / [flow::bench::npn_vbe_sigma $n $temp]}]
            puts "npn law, $n instance(s), $temp C: measured/law [format %.3f $r]"
            lappend out [expr {$r > 0.85 && $r < 1.25}]
        }
    }
    set out
} -result {400 1 1 400 1 1}

# ---------------------------------------------------------------- the comparator's floor (issue 39)
# Case shared/cases/c-mc-floor (fixture tests/fixtures/c-mc-floor/README.md; the shared copy byte
# for byte when it is beside the project): a tt Monte Carlo of the extracted slice reporting a
# quarter of what the kit's mismatch gives it. The comparator's sigmas are judged over what the kit
# gives the drawn slice (run_bench.tcl crun::kit_rel: the preamp over the kit's npn13G2 law, the
# slice over mc_kit.txt), 0.4 .. 2; the ledger rows read the same ratio (src kit).
set CMF_FIX [file join $TOP tests fixtures c-mc-floor README.md]
set CMF_SHARED [file join $TOP .. shared cases c-mc-floor README.md]
set CMF [expr {[file exists $CMF_SHARED] ? $CMF_SHARED : $CMF_FIX}]
# the case's results lines (the README's indented "<quantity> <condition> <value>" lines)
proc cmf_lines {f} {
    set out {}
    foreach l [split [flow::slurp $f] \n] {
        if {[regexp {^    ([a-z_]+) (\S+/\S+) (\S+)$} $l -> q c v]} { lappend out [list $q $c $v] }
    }
    return $out
}
# the comparator's bench procs, in an interp of their own
set CMP [interp create]
$CMP eval [list source [file join $TOP cells comparator bench run_bench.tcl]]
proc kit_rel {res {corner ""}} { lindex [$::CMP eval [list crun::kit_rel $res $corner]] 0 }
# the comparator's Monte Carlo limit lines for one Monte Carlo corner (mc:one; the per-run lines aside)
proc cmp_mc_limits {name} {
    set l ""
    foreach line [split [flow::slurp [file join $::TOP cells comparator bench comparator.limits]] \n] {
        lassign [regexp -all -inline {\S+} $line] q mn mx
        if {$q in {offset_mc_mean offset_mc_sigma offset_pre_mc_sigma mc_runs offset_mc_sigma_rel offset_pre_mc_sigma_rel}} { append l "$q $mn $mx 1\n" }
    }
    set f [file join $::OUT $name.limits]
    flow::spit $f $l
    return $f
}
# results lines {quantity condition value} written to file f (or $OUT/<name>.txt): the file
proc write_lines {f lines} { flow::spit $f "[join [lmap l $lines {join $l " "}] \n]\n"; return $f }
proc lines_file {name lines} { write_lines [file join $::OUT $name.txt] $lines }

test mc-floor-0 {case c-mc-floor: the fixture is the case's README (the shared copy byte for byte when it is there); its four results lines} -body {
    list [expr {$CMF eq $CMF_FIX || [flow::slurp $CMF] eq [flow::slurp $CMF_FIX]}] [cmf_lines $CMF]
} -result {1 {{offset_mc_mean pex/mc/tt_typ_typ_T27_Lnom_Hnom 0.0002} {offset_mc_sigma pex/mc/tt_typ_typ_T27_Lnom_Hnom 0.0012} {mc_runs pex/mc/tt_typ_typ_T27_Lnom_Hnom/seed1 20} {offset_pre_mc_sigma pex/mc/tt_typ_typ_T27_Lnom_Hnom 0.0010}}}

test mc-floor-1 {case c-mc-floor: its lines as the bench derives them (crun::kit_rel), judged with the comparator's Monte Carlo limit lines: the slice 0.27 x and the preamp 0.27 x what the kit gives FAIL below 0.4; the four lines of the case alone FAIL for the two ratios they lack} -body {
    set lines [cmf_lines $CMF]
    set rel [kit_rel $lines]
    lassign [judge [lines_file cmf_derived [concat $lines $rel]] [cmp_mc_limits cmf]] rc out
    lassign [judge [lines_file cmf_raw $lines] [cmp_mc_limits cmf]] rc2 out2
    list $rc [regexp -all -inline -line {^FAIL .*} $out] [regexp {checker: 6 checked, 4 passed, 2 failed} $out] \
        $rc2 [regexp -all -inline -line {^FAIL \S+} $out2]
} -result {1 {{FAIL offset_mc_sigma_rel pex/mc/tt_typ_typ_T27_Lnom_Hnom 0.2665 limits [0.4, 2]: below minimum} {FAIL offset_pre_mc_sigma_rel pex/mc/tt_typ_typ_T27_Lnom_Hnom 0.2734 limits [0.4, 2]: below minimum}} 1 1 {{FAIL offset_mc_sigma_rel} {FAIL offset_pre_mc_sigma_rel}}}

# a pex results file for the ledger's two comparator Monte Carlo rows: the case's tt lines (or
# those given) and, at the extremes, sigmas of what the kit gives there (60 / 20 / 20 runs)
proc cmf_results {dir tt} {
    set lines $tt
    foreach {ct s p} {ss_wcs_wcs_T85_Llow_Hlow 3.5e-3 3.8e-3 ff_bcs_bcs_T-40_Lhigh_Hhigh 3.3e-3 2.8e-3} {
        lappend lines [list offset_mc_sigma pex/mc/$ct $s] [list offset_pre_mc_sigma pex/mc/$ct $p] [list mc_runs pex/mc/$ct/seed1 20]
    }
    write_lines [file join $dir comparator test pex results.txt] [concat $lines [kit_rel $lines]]
}
test mc-floor-2 {case c-mc-floor through the ledger: offset_sigma (its 95 % bound 1.6 mV) and preamp_offset_sigma NOT MET at tt, naming the ratio to the kit's; the same rows with sigmas near what the kit gives (tt 3.9 / 3.7 mV on 60 runs) MET; the case's lines without the ratios NOT MET too} -body {
    set rows [ledger::load]
    set out {}
    foreach {name tt} [list case [cmf_lines $CMF] kit {{offset_mc_sigma pex/mc/tt_typ_typ_T27_Lnom_Hnom 3.9e-3} {offset_pre_mc_sigma pex/mc/tt_typ_typ_T27_Lnom_Hnom 3.7e-3} {mc_runs pex/mc/tt_typ_typ_T27_Lnom_Hnom/seed1 60}}] {
        cmf_results $OUT/ledger_$name $tt
        foreach id {offset_sigma preamp_offset_sigma} {
            set f [ledger::fill [lindex $rows [lsearch -index 1 $rows $id]] $OUT/ledger_$name ""]
            lappend out $name $id [dict get $f status] [regexp -all -inline {nominal: sigma \S+ x what the kit's mismatch gives, outside \[0.4, 2\.0\] \(\S+\)} [dict get $f reason]]
        }
    }
    # the case's lines without the ratios the bench writes
    write_lines [file join $OUT ledger_raw comparator test pex results.txt] [cmf_lines $CMF]
    set r [ledger::fill [lindex $rows [lsearch -index 1 $rows preamp_offset_sigma]] $OUT/ledger_raw ""]
    lappend out [dict get $r status] [regexp {nominal: no offset_pre_mc_sigma_rel: the sigma is not judged} [dict get $r reason]]
} -result {case offset_sigma {NOT MET} {{nominal: sigma 0.2665 x what the kit's mismatch gives, outside [0.4, 2.0] (offset_mc_sigma_rel)}} case preamp_offset_sigma {NOT MET} {{nominal: sigma 0.2734 x what the kit's mismatch gives, outside [0.4, 2.0] (offset_pre_mc_sigma_rel)}} kit offset_sigma MET {} kit preamp_offset_sigma MET {} {NOT MET} 1}

# Every netlist and corner the comparator's Monte Carlo runs at: a slice sigma and a preamp sigma just
# past each side of 0.4 .. 2 x what the kit gives there FAIL, just inside PASS; NaN FAILs; a corner
# that mc_kit.txt does not cover (sf at 27 C) gets no ratio for the slice: FAIL (missing value).
test mc-floor-3 {the comparator's floors at every netlist and corner of mc_kit.txt (slice) and every ci corner (preamp law): 0.399 x and 2.001 x FAIL, 0.401 x and 1.999 x PASS, NaN and an uncovered corner FAIL} -body {
    set table [$CMP eval crun::kit_table]
    set lines {}; set want {}
    dict for {key d} $table {
        lassign [split $key /] tag ct
        foreach k {0.399 0.401 1.999 2.001} {
            lappend lines [list offset_mc_sigma $tag/mc/$ct [expr {$k * [dict get $d slice]}]]
            regexp {_T(-?[0-9]+)_} $ct -> temp
            lappend lines [list offset_pre_mc_sigma $tag/mc/$ct [expr {$k * [$CMP eval [list crun::preamp_law $temp]]}]]
            lappend want {*}[lrepeat 2 [expr {$k in {0.401 1.999} ? "PASS" : "FAIL"}]]
        }
    }
    lappend lines {offset_mc_sigma pex/mc/tt_typ_typ_T27_Lnom_Hnom nan} {offset_mc_sigma pex/mc/sf_typ_typ_T27_Lnom_Hnom 4.5e-3}
    lappend want FAIL FAIL
    set got {}
    foreach r [kit_rel $lines] {
        lassign $r q c v
        set d [::checker::check [list $r] [dict create $q {0.4 2 {}}] $::NULL]
        lappend got [expr {[dict get $d failed] ? "FAIL" : "PASS"}]
    }
    list [dict size $table] [expr {$got eq $want}] [llength $got]
} -result {4 1 34}

test mc-floor-4 {the preamp's law (kit's npn13G2 area sigma, two Nx=1 instances per input device, four devices): 3.66 mV at 27 C, 4.36 at 85 C, 2.84 at -40 C; mc_kit.txt: malformed lines are errors} -body {
    set law [lmap t {27 85 -40} { format %.3f [expr {1e3 * [$CMP eval [list crun::preamp_law $t]]}] }]
    set errs {}
    foreach {name text} {
        fields "pex/tt_typ_typ_T27_Lnom_Hnom 4.5e-3 3.7e-3 300\n"
        zero   "pex/tt_typ_typ_T27_Lnom_Hnom 0 3.7e-3 300 1\n"
        few    "pex/tt_typ_typ_T27_Lnom_Hnom 4.5e-3 3.7e-3 60 1\n"
        twice  "pex/tt_typ_typ_T27_Lnom_Hnom 4.5e-3 3.7e-3 300 1\npex/tt_typ_typ_T27_Lnom_Hnom 4.4e-3 3.7e-3 300 2\n"
        nokey  "tt_typ_typ_T27_Lnom_Hnom 4.5e-3 3.7e-3 300 1\n"
    } {
        flow::spit $OUT/kit_$name.txt $text
        lappend errs $name [catch {$CMP eval [list crun::kit_table $OUT/kit_$name.txt]}]
    }
    list $law $errs
} -result {{3.658 4.365 2.841} {fields 1 zero 1 few 1 twice 1 nokey 1}}

# mc_kit.txt against the law: its long Monte Carlos drew the kit's mismatch (the preamp column
# within 0.9 .. 1.2 of the law; the slice at least 0.9 x the preamp's law), and it covers every
# netlist and corner the project runs the comparator's Monte Carlo at (make comparator: sch and pex
# at nominal; tests/comparator.test: pex at the ci corners, sch at nominal).
proc kit_table_problems {table} {
    set bad {}
    dict for {key d} $table {
        regexp {_T(-?[0-9]+)_} $key -> temp
        set law [$::CMP eval [list crun::preamp_law $temp]]
        set rp [expr {[dict get $d preamp] / $law}]; set rs [expr {[dict get $d slice] / $law}]
        puts "mc_kit.txt $key: preamp [format %.3f $rp] x the law, slice [format %.3f $rs] x ([dict get $d runs] runs, seeds [dict get $d seeds])"
        if {$rp < 0.9 || $rp > 1.2} { lappend bad "$key: preamp [format %.3f $rp] x the law" }
        if {$rs < 0.9} { lappend bad "$key: slice [format %.3f $rs] x the preamp's law" }
    }
    set need [list sch/[dict get [lindex [matchgrid::corners::set_of nominal] 0] tag]]
    foreach c [matchgrid::corners::set_of ci] { lappend need pex/[dict get $c tag] }
    foreach k $need { if {![dict exists $table $k]} { lappend bad "$k: no line" } }
    return $bad
}
test mc-floor-5 {mc_kit.txt: every line's preamp sigma within 0.9 .. 1.2 of the kit's law and its slice sigma at least 0.9 x the law; lines for sch at nominal and pex at the three ci corners. Planted: a preamp column x 1.25, a slice at 0.85 x the law, a line missing: each named} -body {
    set table [$CMP eval crun::kit_table]
    set tt pex/tt_typ_typ_T27_Lnom_Hnom
    set p $table
    dict set p $tt preamp [expr {1.25 * [dict get $table $tt preamp]}]
    dict set p sch/tt_typ_typ_T27_Lnom_Hnom slice [expr {0.85 * [$CMP eval {crun::preamp_law 27}]}]
    dict unset p pex/ff_bcs_bcs_T-40_Lhigh_Hhigh
    list [kit_table_problems $table] [lmap b [kit_table_problems $p] { lindex [split $b :] 0 }]
} -result {{} {sch/tt_typ_typ_T27_Lnom_Hnom pex/tt_typ_typ_T27_Lnom_Hnom pex/ff_bcs_bcs_T-40_Lhigh_Hhigh}}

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

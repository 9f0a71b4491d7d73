# flow/bench.tcl -- helpers shared by the cells' make drivers (cells/*/bench/*_flow.tcl,
# make_<cell>.tcl). Source after flow/flow.tcl.
#
#   flow::bench::init prefix             log prefix ("ladder_flow") for say/verdict
#   flow::bench::say msg                 "<prefix>: msg", flushed
#   flow::bench::verdict name ok why     record one check (listed by flow::bench::verdicts)
#   flow::bench::runcmd log args         run a command, log to LOG, return the log text (raises
#                                        only when the command cannot be started)
#   flow::bench::gen_stale gendir proj   files under gendir/{xschem,cace} that differ from proj's
#   flow::bench::sch_stale gendir xdir variants    <v>.sch/<v>.sym of variants that differ
#   flow::bench::signoff_lines txt       dict variant -> {PASS|FAIL rest-of-line} of SIGNOFF lines
#   flow::bench::strip_count cir re      sum of m= on the lines of cir matching re (0 if no file)
#   flow::bench::cace_variant drv v build cace docs   run bench/cace_flow.tcl of a cell: {rc line}
#   flow::bench::summary NAME nvariants t0   "NAME: PASS|FAIL (...)" of the recorded checks: {ok line}
#   flow::bench::kit_mismatch            the kit's local-mismatch constants (read from its models)
#   flow::bench::cmim_sigma w l          relative sigma of one cap_cmim of w x l um (kit's law)
#   flow::bench::rppd_sigma w l          relative sigma of one rppd strip of w x l um (kit's law)
#   flow::bench::npn_vbe_sigma n temp    sigma (V) of the Vbe of one npn13G2 device of n Nx=1
#                                        instances at a fixed collector current, temp in C (kit's law)
#   flow::bench::sample_sigma values     the sample standard deviation (n - 1)

namespace eval flow::bench {
    variable prefix bench
    variable verdicts {}
    namespace export say verdict runcmd
}

proc flow::bench::init {p} { variable prefix $p; variable verdicts {} }
proc flow::bench::say {s} { variable prefix; puts "$prefix: $s"; flush stdout }
proc flow::bench::verdict {name ok why} {
    variable verdicts
    lappend verdicts [list $name $ok $why]
    say "[expr {$ok ? "PASS" : "FAIL"}] $name: $why"
}
proc flow::bench::runcmd {log args} {
    set rc [catch {exec {*}$args > $log 2>@1} msg opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "cannot run $args: $msg" }
    return [flow::slurp $log]
}

# Generated xschem/ and cace/ files (gendir/xschem/*, gendir/cace/*) not identical to proj's.
proc flow::bench::gen_stale {gdir proj} {
    set stale {}
    foreach f [concat [glob -directory $gdir/xschem *] [glob -directory $gdir/cace *]] {
        set rel [file join [file tail [file dirname $f]] [file tail $f]]
        set mine [file join $proj $rel]
        if {![file exists $mine] || [flow::slurp $mine] ne [flow::slurp $f]} { lappend stale $rel }
    }
    return $stale
}

# <v>.sch and <v>.sym of each variant: committed (xdir) against regenerated (gendir).
proc flow::bench::sch_stale {gdir xdir variants} {
    set stale {}
    foreach v $variants {
        foreach ext {sch sym} {
            set a [file join $xdir $v.$ext]; set b [file join $gdir $v.$ext]
            if {![file exists $a] || ![file exists $b] || [flow::slurp $a] ne [flow::slurp $b]} { lappend stale $v.$ext }
        }
    }
    return $stale
}

# "SIGNOFF <v>: PASS|FAIL <rest>" lines of flow/signoff.tcl -> dict v {verdict rest}
proc flow::bench::signoff_lines {txt} {
    set so {}
    foreach l [split $txt \n] {
        if {[regexp {^SIGNOFF (\S+): (PASS|FAIL) (.*)$} $l -> v verdict why]} { dict set so $v [list $verdict $why] }
    }
    return $so
}

# Sum of the m= of the extracted devices of cir whose line matches re (re captures m).
proc flow::bench::strip_count {cir re} {
    set got 0
    if {[file exists $cir]} {
        foreach l [flow::spice_lines $cir] {
            if {[regexp -nocase $re $l -> m]} { incr got $m }
        }
    }
    return $got
}

# Run a cell's bench/cace_flow.tcl for variant v; returns {rc "cace_flow: ..." line}.
proc flow::bench::cace_variant {drv log v build cace docs} {
    lassign [flow::run $log [info nameofexecutable] $drv -variant $v -build $build -cace $cace -docs $docs] rc txt
    set cl "cace_flow: no verdict"; regexp -line {^cace_flow: .*$} $txt cl
    return [list $rc $cl]
}

# Last line of a driver over the recorded verdicts: {ok line}
proc flow::bench::summary {name nvariants t0} {
    variable verdicts
    set ok 1; set parts {}
    foreach r $verdicts { lassign $r n k; if {!$k} { set ok 0; lappend parts "$n FAIL" } }
    set t [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list $ok "$name: [expr {$ok ? "PASS" : "FAIL"}] ([llength $verdicts] checks[expr {$ok ? "" : ": [join $parts {, }]"}]; $nvariants variants; $t s)"]
}

# ---------------------------------------------------------------- bench scripts (run_bench.tcl)
# DUT netlist of a cell variant: kind sch (xschem netlist of xschem/<v>.sch into out), c or rc
# (flow::magic_extract of <layout>/<v>.mag; layout defaults to build/<cell>/signoff/<v>), or a
# netlist file. Raises an error when there is no layout.
proc flow::bench::dut_netlist {kind cell v xdir out layout} {
    switch -- $kind {
        sch { return [flow::xschem_netlist [file join $xdir $v.sch] [file join $out ${v}_sch.spice]] }
        c - rc {
            set lay [expr {$layout ne "" ? $layout : [flow::build $cell signoff $v]}]
            if {![file exists [file join $lay $v.mag]]} { error "no layout $lay/$v.mag (run make $cell first)" }
            return [flow::magic_extract $lay $v $kind]
        }
        default { return [file normalize $kind] }
    }
}

# Write out/results.txt (one "quantity netlist/corner value" per line), print them, then judge them
# with flow/checker.tcl when limits is given; exits 0 (pass or no limits) or 1.
proc flow::bench::results_exit {out res t0 limits} {
    set fh [open [file join $out results.txt] w]
    foreach r $res { puts $fh [join $r " "] }
    close $fh
    foreach r $res { puts "run_bench: [join $r { }]" }
    puts "run_bench: [llength $res] results in [expr {([clock milliseconds]-$t0)/1000.0}] s -> $out/results.txt"
    if {$limits ne ""} {
        set rc [catch {exec tclsh [file join [flow::root] flow checker.tcl] [file join $out results.txt] $limits 2>@1} msg]
        puts [join [lsearch -all -inline -regexp [split $msg \n] {^(FAIL|checker)}] \n]
        exit [expr {$rc ? 1 : 0}]
    }
    exit 0
}

# ---------------------------------------------------------------- array cells (ladder, caparray)
# Everything `make <cell>` does for a matched-array cell whose variants are in cell.tcl:
#  0. xschem/gen_sch.tcl output matches the committed files
#  1. flow/signoff.tcl on the cell (its SIGNOFF lines are read)
#  2. the KLayout deck sees every unit: the m= of the extracted devices matching unit_re add up
#     to [want $prm]
#  3. lib/matchgrid/checker.tcl on each variant's .mag
#  4. bench/run_bench.tcl on the schematic and the extracted R+C netlist (+ Monte Carlo), judged
#     by flow/checker.tcl with bench/<variant>.limits or bench/<cell>.limits
#  5. with -cace: the CACE datasheet of each variant (bench/cace_flow.tcl)
#  6. docs/<cell>_results.md
# cfg (dict): cell, params (variant -> parameter dict), unit (word for the count, e.g. "rppd strips"),
# unit_re, want (lambda {prm} -> count), title, intro (lines under the title), pattern (lambda
# {prm} -> text for the results note), value (lambda {q val} -> formatted value).
# argv: -build -runs -seed -variants -cace -docs. Ends with "<CELL>: PASS|FAIL (...)"; exit 0 on PASS.
proc flow::bench::array_flow {cfg proj argv} {
    dict with cfg {}
    set here [file join $proj bench]
    set top [flow::root]
    array set o [list -build [file join $top build $cell] -runs 100 -seed 1 -variants [dict keys $params] \
                     -cace "" -docs [file join $proj docs]]
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "${cell}_flow: unknown option $k"; exit 2 }
        set o($k) $v
    }
    set b [file normalize $o(-build)]
    file mkdir $b
    set T0 [clock milliseconds]
    init ${cell}_flow

    # 0. the committed schematics/benches/datasheets are what xschem/gen_sch.tcl makes of cell.tcl
    set gdir $b/gen_sch
    file delete -force $gdir; file mkdir $gdir/xschem $gdir/cace
    runcmd $b/gen_sch.log tclsh [file join $proj xschem gen_sch.tcl] $gdir/xschem
    set stale [gen_stale $gdir $proj]
    verdict generated [expr {![llength $stale]}] [expr {[llength $stale] ? "stale (run tclsh xschem/gen_sch.tcl): $stale" : "schematics, symbols, benches and CACE YAML match cell.tcl"}]

    # 1. sign-off, all variants in one driver run (variants not asked for are still signed off)
    say "sign-off of cells/$cell -> $b/signoff"
    set log [runcmd $b/signoff.log tclsh [file join $top flow signoff.tcl] $proj $b/signoff]
    foreach v $o(-variants) {
        if {[regexp -line "^SIGNOFF $v: (PASS|FAIL) \\((.*)\\)$" $log -> s why]} {
            verdict signoff/$v [expr {$s eq "PASS"}] $why
        } else { verdict signoff/$v 0 "no SIGNOFF line (see $b/signoff.log)" }
    }

    set summary {}
    foreach v $o(-variants) {
        set prm [dict get $params $v]
        set d $b/signoff/$v
        # 2. KLayout saw every unit
        set nwant [apply $want $prm]
        set got [strip_count $d/klayout_lvs/${v}_extracted.cir $unit_re]
        verdict units/$v [expr {$got == $nwant}] "KLayout extracted $got $unit (m summed), layout has $nwant"
        dict set summary $v units "$got/$nwant"
        # 3. matched-group checker
        set rc [catch {exec tclsh [file join $top lib matchgrid checker.tcl] $d/$v.mag 2>@1} msg]
        verdict groups/$v [expr {!$rc && [regexp {GROUP \S+ PASS} $msg]}] [string trim $msg]
        dict set summary $v checker [string trim $msg]
        # 4. benches
        set lim [file join $here $v.limits]
        if {![file exists $lim]} { set lim [file join $here $cell.limits] }
        set all {}
        foreach {kind net} [list sch $d/${v}_sch.spice rc $d/${v}_rc.spice] {
            say "bench $v $kind ($o(-runs) MC runs per corner)"
            set out $b/bench/${v}_$kind
            set blog [runcmd $b/bench_${v}_$kind.log tclsh [file join $here run_bench.tcl] -cell $v -netlist $net \
                          -out $out -kind $kind -runs $o(-runs) -seed $o(-seed)]
            if {![file exists $out/results.txt]} { verdict bench/$v/$kind 0 "no results ([lindex [split [string trim $blog] \n] end])"; continue }
            append all [flow::slurp $out/results.txt]
        }
        flow::spit $b/bench/$v.results.txt $all
        set rc [catch {exec tclsh [file join $top flow checker.tcl] $b/bench/$v.results.txt $lim 2>@1} msg]
        flow::spit $b/bench/$v.check.txt $msg
        verdict bench/$v [expr {!$rc}] "[lindex [split [string trim $msg] \n] end] ([file tail $lim])"
        dict set summary $v results $all
    }

    # 5. CACE datasheets
    if {$o(-cace) ne ""} {
        foreach v $o(-variants) {
            say "CACE datasheet of $v"
            lassign [cace_variant [file join $here cace_flow.tcl] $b/cace_$v.log $v $b/cace_$v $o(-cace) $o(-docs)] crc cl
            verdict cace/$v [string match "cace_flow: PASS*" $cl] $cl
        }
    }

    # 6. results note
    set md "# $title: measured results\n\nWritten by `make $cell` (bench/${cell}_flow.tcl), [clock format [clock seconds] -format %Y-%m-%d].\n"
    append md $intro
    append md "Monte Carlo: seed $o(-seed), $o(-runs) runs per corner (mismatch library of the corner).\n\n"
    foreach v $o(-variants) {
        if {![dict exists $summary $v results]} continue
        append md "## $v  `[dict get $params $v]`\n\n"
        append md "- [apply $pattern [dict get $params $v]], KLayout [lindex $unit end] [dict get $summary $v units], checker: [dict get $summary $v checker]\n\n"
        append md "| quantity | netlist/corner | value |\n|---|---|---|\n"
        foreach l [split [string trim [dict get $summary $v results]] \n] {
            lassign $l q c val
            append md "| $q | $c | [apply $value $q $val] |\n"
        }
        append md "\n"
    }
    file mkdir $o(-docs)
    flow::spit [file join $o(-docs) ${cell}_results.md] $md

    lassign [summary [string toupper $cell] [llength $o(-variants)] $T0] ok line
    puts $line
    exit [expr {!$ok}]
}

# ---------------------------------------------------------------- the kit's mismatch law
# A Monte Carlo sigma is judged against what the kit's mismatch model must give for the drawn
# sizes (issue 25: a deck on the plain section, or runs that never re-draw, give exactly 0).
# The constants are read from the kit's own model files, so the estimate follows the kit; a file
# that no longer has them in this form is an error, never a silent default:
#   cap_area   cap_cmim (capacitors_mod_mismatch.lib): cap_carea_mm = agauss(1, cap_area, 1),
#              scale 1 + (cap_carea_mm - 1) / sqrt(l w 1e12): sigma(dC/C) = cap_area / sqrt(W L/um^2)
#   rsh w l    rppd (resistors_mod_mismatch.lib, R3_CMC): smm_rsh (% um), smm_w, smm_l (um um^0.5)
#   rzspec     rppd head resistance times width (ohm m): rz = rzspec / w at each end, not varied
#   rsh_typ    rppd sheet of res_typ (cornerRES.lib), ohm/sq
#   npn_area   npn13G2 (sg13g2_hbt_mod_mismatch.lib): qarea = agauss(1, npn_area, 1) per instance,
#              whatever its size, multiplies the instance's area (its saturation current): at a
#              fixed collector current sigma(dVbe) = kT/q npn_area / sqrt(n) for n instances in
#              parallel
proc flow::bench::kit_mismatch {} {
    variable kit_mm
    if {[info exists kit_mm]} { return $kit_mm }
    set dir [file join [flow::kit] libs.tech ngspice models]
    set cap [flow::slurp [file join $dir capacitors_mod_mismatch.lib]]
    if {![regexp {cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+),} $cap -> ca] ||
        ![regexp {scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'} $cap]} {
        flow::fail "kit_mismatch: cap_cmim's mismatch law (cap_carea_mm, scale over sqrt(l*w)) not found in $dir/capacitors_mod_mismatch.lib"
    }
    set res [flow::slurp [file join $dir resistors_mod_mismatch.lib]]
    if {![regexp {\.subckt rppd .*?\.ends rppd} $res rp]} { flow::fail "kit_mismatch: no .subckt rppd in $dir/resistors_mod_mismatch.lib" }
    set m [dict create cap_area $ca]
    foreach {k re} {rsh {\n\+smm_rsh=([^\s;]+)} w {\n\+smm_w=([^\s;]+)} l {\n\+smm_l=([^\s;]+)} rzspec {\n\+rzspec=([^\s;]+)}} {
        if {![regexp $re $rp -> v] || ![string is double -strict $v]} { flow::fail "kit_mismatch: rppd has no $re in $dir/resistors_mod_mismatch.lib" }
        dict set m $k $v
    }
    foreach sw {sw_mman=1 {nsmm_rsh='gauss(1, 1,} {nsmm_w='gauss(1, 1,} {nsmm_l='gauss(1, 1,}} {
        if {[string first $sw $rp] < 0} { flow::fail "kit_mismatch: rppd no longer has '$sw' (its mismatch law changed)" }
    }
    set cr [flow::slurp [file join $dir cornerRES.lib]]
    if {![regexp {\.LIB res_typ\n.*?\.ENDL res_typ} $cr typ] || ![regexp {\n\s*\.param rsh_rppd\s*=\s*([0-9.]+)} $typ -> rs]} { flow::fail "kit_mismatch: no rsh_rppd in res_typ of $dir/cornerRES.lib" }
    dict set m rsh_typ $rs
    set hbt [flow::slurp [file join $dir sg13g2_hbt_mod_mismatch.lib]]
    if {![regexp {\.subckt npn13G2 c b e bn\n.*?\.ends npn13G2} $hbt q] ||
        ![regexp {\n\.param qarea='agauss\(1,\s*([0-9.eE+-]+),\s*\(mm_ok != 1 \? 0 : 1\)\)'} $q -> qa] ||
        ![string is double -strict $qa] || ![regexp {\nQnpn13G2 c b e s1 t npn13G2_NX_vbic [^\n]*\marea=qarea\M} $q]} {
        flow::fail "kit_mismatch: npn13G2's mismatch law (qarea = agauss(1, sigma, 1), the instance's area=qarea) not found in $dir/sg13g2_hbt_mod_mismatch.lib"
    }
    dict set m npn_area $qa
    set kit_mm $m
    return $m
}
# sigma(dC/C) of one cap_cmim, w x l in um
proc flow::bench::cmim_sigma {w l} {
    return [expr {[dict get [kit_mismatch] cap_area] / sqrt($w * $l)}]
}
# sigma(dR/R) of one rppd strip (b = 0), w x l in um: the R3_CMC mismatch of sheet, width and
# length, sqrt((smm_rsh/100)^2/(w l) + (smm_w/w)^2/l + (smm_l/l)^2/w), diluted by the two heads
# (rzspec/w each, not varied): times R_body / (R_body + 2 rz). Against 400 seeded runs of single
# strips (res_typ_mismatch): 2 x 1.4 um 0.93 % (measured 0.98), 1 x 2 1.21 (1.19),
# 0.5 x 2 1.92 (1.93), 2 x 10 0.368 (0.367).
proc flow::bench::rppd_sigma {w l} {
    set k [kit_mismatch]
    set body [expr {[dict get $k rsh_typ] * $l / $w}]
    set heads [expr {2.0 * [dict get $k rzspec] / ($w * 1e-6)}]
    set var [expr {([dict get $k rsh] / 100.0) ** 2 / ($w * $l) + ([dict get $k w] / $w) ** 2 / $l + ([dict get $k l] / $l) ** 2 / $w}]
    return [expr {$body / ($body + $heads) * sqrt($var)}]
}
# sigma (V) of the Vbe of one npn13G2 device made of n Nx=1 instances in parallel, at a fixed
# collector current and temp (C): kT/q times npn_area / sqrt(n) (the instances' areas add).
# Against 400 seeded runs of 1 and 2 instances at 27 and -40 C (tests/mc.test mc-kit-law-npn).
proc flow::bench::npn_vbe_sigma {n temp} {
    return [expr {8.617333e-5 * ($temp + 273.15) * [dict get [kit_mismatch] npn_area] / sqrt($n)}]
}
# sample standard deviation (n - 1) of a list of numbers
proc flow::bench::sample_sigma {vals} {
    set n [llength $vals]
    if {$n < 2} { error "sample_sigma: $n values" }
    set m [expr {[tcl::mathop::+ {*}$vals] / double($n)}]
    set ss 0.0; foreach v $vals { set ss [expr {$ss + ($v - $m) ** 2}] }
    return [expr {sqrt($ss / ($n - 1))}]
}

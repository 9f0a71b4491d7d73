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

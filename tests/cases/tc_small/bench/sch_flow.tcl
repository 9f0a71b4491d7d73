# sch_flow.tcl -- schematic-level sign-off of tc_small: plain ngspice bench,
# CACE datasheet, and their comparison. Used by `make tc_small-sch`.
#
#   tclsh sch_flow.tcl -build DIR -cace PATH_TO_cace ?-docs DIR? ?-proj DIR?
#
#  1. bench/run_bench.tcl  -> DIR/bench/results.txt, judged by flow/checker.tcl
#  2. CACE 2.13 on a fresh copy of the project (cace/ xschem/) in DIR/cace_proj
#     (fresh, so a stale netlist/ can never be simulated), -s schematic, runs in
#     DIR/cace_proj/runs. Exit code read: 0 pass, 2 spec fail, 1 error, other =
#     unexpected; a run that wrote no summary.md or no docs is an error too.
#  3. the datasheet (docs/*.md, *.svg) copied to the project docs/ folder
#     (only when CACE passed).
#  4. bench/compare_cace.tcl: CACE numbers vs plain bench; CACE's numbers also
#     judged by flow/checker.tcl with the same limits.
# Prints the time of each step. Exit 0 all good, 1 a check failed, 2 an error.

set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
set top  [file normalize [file join $proj .. .. ..]]

proc step {name script} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $script} msg]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend ::times $name $dt
    puts "sch_flow: step $name: [expr {$rc ? "FAILED ($msg)" : "ok"}] in $dt s"
    flush stdout
    if {$rc} { lappend ::failed $name }
    return $rc
}

proc run_tool {log args} {
    # Runs a command, tees output to log, returns its exit code.
    set rc [catch {exec {*}$args > $log 2>@1} msg opts]
    if {$rc == 0} { return 0 }
    set ec [lindex [dict get $opts -errorcode] 0]
    if {$ec eq "CHILDSTATUS"} { return [lindex [dict get $opts -errorcode] 2] }
    error "cannot run [lindex $args 0]: $msg"
}

array set o [list -build "" -cace "" -docs [file join $proj docs] -proj $proj -seed 1 -runs 20]
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "sch_flow: unknown option $k"; exit 2 }
    set o($k) $v
}
if {$o(-build) eq "" || $o(-cace) eq ""} {
    puts stderr "usage: tclsh sch_flow.tcl -build DIR -cace PATH_TO_cace ?-docs DIR? ?-proj DIR?"
    exit 2
}
if {![file executable $o(-cace)]} { puts stderr "sch_flow: CACE not found at '$o(-cace)' (run make venv)"; exit 2 }
set ::env(PDK) ihp-sg13g2
set build [file normalize $o(-build)]
set src [file normalize $o(-proj)]
file mkdir $build
set times {}; set failed {}
set T0 [clock milliseconds]

# 1. plain bench
step bench {
    set rc [run_tool $build/bench.log tclsh [file join $here run_bench.tcl] -out $build/bench \
                -sch $src/xschem/tc_small.sch -seed $o(-seed) -runs $o(-runs)]
    set fh [open $build/bench.log]; set l [read $fh]; close $fh
    puts [join [lsearch -all -inline -regexp [split $l \n] {^(run_bench|FAIL|checker)}] \n]
    if {$rc} { error "plain bench exit $rc (log $build/bench.log)" }
}

# 2. CACE
step cace {
    set cp $build/cace_proj
    file delete -force $cp
    file mkdir $cp
    foreach d {cace xschem} {
        if {![file isdirectory $src/$d]} { error "project folder $src/$d missing" }
        file copy $src/$d $cp/$d
    }
    if {![file exists $cp/cace/tc_small.yaml]} { error "datasheet cace/tc_small.yaml missing" }
    set cwd [pwd]; cd $cp
    set rc [run_tool $build/cace.log $o(-cace) cace/tc_small.yaml -s schematic --run-path runs \
                --no-progress-bar -j 2]
    cd $cwd
    set ::cace_rc $rc
    set runs [lsort [glob -nocomplain -type d $cp/runs/RUN_*]]
    set ::cace_run [lindex $runs end]
    set verdict [dict get {0 "all specs pass" 1 "error" 2 "a spec fails" 3 "unknown result" 4 "cancelled"} \
                     [expr {$rc in {0 1 2 3 4} ? $rc : 3}]]
    puts "sch_flow: CACE exit $rc ($verdict), run $::cace_run"
    if {$rc != 0} { error "CACE exit $rc: $verdict (log $build/cace.log)" }
    if {$::cace_run eq "" || ![file exists $::cace_run/summary.md]} {
        error "CACE exit 0 but no run summary was written (log $build/cace.log)"
    }
    set fh [open $::cace_run/summary.md]; set s [read $fh]; close $fh
    if {[regexp -all {Fail} $s] || [regexp -all {Pass} $s] != 8} {
        error "CACE summary does not show 8 passing results: $::cace_run/summary.md"
    }
    if {![file exists $cp/docs/tc_small_schematic.md]} { error "CACE wrote no datasheet in $cp/docs" }
}

# 3. datasheet into the project docs/
if {"cace" ni $failed} {
    step docs {
        file mkdir $o(-docs)
        foreach f [glob -directory $build/cace_proj/docs *.md *.svg] {
            file copy -force $f $o(-docs)
        }
        # CACE 2.13 exports the schematic/symbol SVGs with xschem -x and no
        # zoom: the files hold only a background rectangle. Redraw them.
        foreach {kind f} {schematic tc_small.sch symbol tc_small.sym} {
            set svg [file join $o(-docs) tc_small_$kind.svg]
            catch {exec xschem -x -q --rcfile $src/xschem/xschemrc --tcl "set dark_colorscheme 0" \
                       --command "xschem zoom_full; xschem print svg $svg" $src/xschem/$f 2>@1} log
            set fh [open $svg]; set t [read $fh]; close $fh
            if {[regexp -all {<path|<text} $t] < 5} { error "xschem drew an empty $kind SVG ($svg)" }
        }
        puts "sch_flow: datasheet written to $o(-docs): [lsort [glob -tails -directory $o(-docs) *]]"
    }
}

# 4. comparison
if {"bench" ni $failed && [info exists ::cace_run] && $::cace_run ne ""} {
    step compare {
        set rc [run_tool $build/compare.log tclsh [file join $here compare_cace.tcl] $::cace_run \
                    $build/bench/results.txt $build/cace_results.txt]
        set fh [open $build/compare.log]; set l [read $fh]; close $fh
        puts [join [lsearch -all -inline -regexp [split $l \n] {^(FAIL|corners:|AGREE \S+_mc|compare_cace)}] \n]
        if {$rc} { error "CACE and plain bench disagree (log $build/compare.log)" }
        set rc [run_tool $build/cace_check.log tclsh [file join $top flow checker.tcl] \
                    $build/cace_results.txt [file join $here tc_small.limits]]
        set fh [open $build/cace_check.log]; set l [read $fh]; close $fh
        puts "sch_flow: checker on CACE numbers: [lindex [split [string trim $l] \n] end]"
        if {$rc} { error "checker fails CACE's numbers (log $build/cace_check.log)" }
    }
}
puts "sch_flow: times (s): $times; total [expr {([clock milliseconds] - $T0) / 1000.0}] s"
if {[llength $failed]} {
    puts "sch_flow: FAIL ($failed)"
    exit 1
}
puts "sch_flow: PASS"
exit 0

# flow/cace.tcl -- the CACE datasheet of one variant of a cell (schematic level), shared by the
# cells' bench/cace_flow.tcl drivers.
#
#   flow::cace_datasheet proj variant build cace docs ?jobs? ?nspec_re?  -> {ok message}
#
# Copies the project's cace/ and xschem/ to a fresh BUILD/proj (a stale netlist/ can never be
# simulated), runs CACE 2.13 on cace/<variant>.yaml with -s schematic, reads its exit code
# (0 pass, 2 a spec fails, 1 error; CACE's exit 0 alone is never trusted) and its summary (every
# result Pass, the expected count = lines of the YAML matching nspec_re), then copies the
# datasheet (V.md, V_*.md/svg) to DOCS and redraws the schematic/symbol SVGs (CACE 2.13 exports
# empty ones). Returns {1 msg} on pass, {0 reason} on the first failure. The summary is judged by
# flow::cace_summary_problem (a Monte Carlo parameter's own specs must spread over its iterations).

namespace eval flow {}
source [file join [file dirname [info script]] checker.tcl]
source [file join [file dirname [info script]] datasheet.tcl]

# default count: specs with a maximum/minimum value that is not 'any'
proc flow::cace_datasheet {proj v build cace docs {jobs 2} {nspec_re {^\s+value: (?!any)\S}}} {
    if {![file executable $cace]} { return [list 0 "CACE not found at '$cace' (run make venv)"] }
    set ::env(PDK) ihp-sg13g2
    set yaml [file join $proj cace $v.yaml]
    if {![file exists $yaml]} { return [list 0 "no datasheet $yaml"] }
    set fh [open $yaml]; set nspec [regexp -all -line $nspec_re [read $fh]]; close $fh
    set b [file normalize $build]
    set cp [file join $b proj]
    file delete -force $cp
    file mkdir $cp
    foreach d {cace xschem} { file copy [file join $proj $d] [file join $cp $d] }
    set t0 [clock milliseconds]
    set cwd [pwd]; cd $cp
    set rc [catch {exec $cace cace/$v.yaml -s schematic --run-path runs --no-progress-bar -j $jobs > $b/cace.log 2>@1} msg opts]
    cd $cwd
    if {$rc} {
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { return [list 0 "cannot run CACE: $msg"] }
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set run [lindex [lsort [glob -nocomplain -type d $cp/runs/RUN_*]] end]
    if {$rc != 0} { return [list 0 "CACE exit $rc ([expr {$rc == 2 ? "a spec fails" : "error"}]) for $v in $dt s; log $b/cace.log"] }
    if {$run eq "" || ![file exists $run/summary.md]} { return [list 0 "CACE exit 0 but no summary.md (log $b/cace.log)"] }
    set fh [open $run/summary.md]; set s [read $fh]; close $fh
    set why [cace_summary_problem $s $yaml $nspec]
    if {$why ne ""} { return [list 0 "$why: $run/summary.md"] }
    set npass [regexp -all {Pass} $s]
    if {![file exists $cp/docs/$v.md]} { return [list 0 "CACE wrote no datasheet $cp/docs/$v.md"] }
    file mkdir $docs
    foreach f [glob -directory $cp/docs $v.md ${v}_*.md ${v}_*.svg] { file copy -force $f $docs }
    file copy -force $run/summary.md [file join $docs ${v}_cace_summary.md]
    foreach {kind f} [list schematic $v.sch symbol $v.sym] {
        set svg [file join $docs ${v}_$kind.svg]
        if {![flow::xschem_svg $proj $f $svg]} { return [list 0 "xschem drew no $kind SVG"] }
        set fh [open $svg]; set t [read $fh]; close $fh
        if {[regexp -all {<path|<text} $t] < 5} { return [list 0 "xschem drew an empty $kind SVG ($svg)"] }
    }
    return [list 1 "$v: CACE exit 0, $npass/$nspec specs pass, $dt s, datasheet in $docs"]
}

# Judge a CACE summary.md (text) of the datasheet yaml: "" when it passes, else the reason.
# CACE 2.13 exits 0 on a result of 0 (summary: Fail) and on a NaN (summary: Pass): every row of
# the summary table is judged (each Min/Typ/Max value a finite number, each status Pass), and the
# Pass count must be nspec. A Monte Carlo parameter (collate: iterations) whose specs of its own
# show the same Min and Max value over all iterations drew no mismatch (a plain library section,
# a template that never re-draws): that fails too (issue 25).
proc flow::cace_summary_problem {s yaml nspec} {
    set judged 0
    set rows {}
    foreach line [split $s \n] {
        set c [lmap x [split $line |] {string trim $x}]
        if {[llength $c] < 11 || ![regexp {^(Pass|Fail)} [lindex $c 10]]} continue
        incr judged
        foreach i {5 7 9} {
            set val [lindex [split [lindex $c $i]] 0]
            if {$val ni {"" any -} && ![::checker::isnum $val]} {
                return "spec '[lindex $c 1]' has the result '[lindex $c $i]', not a number (CACE passes it)"
            }
        }
        if {![string match Pass* [lindex $c 10]]} {
            return "spec '[lindex $c 1]' fails (min [lindex $c 5], max [lindex $c 9]) although CACE exited 0"
        }
        dict lappend rows [lindex $c 3] [list [lindex $c 5] [lindex $c 9]]
    }
    if {!$judged} { return "no result row in the summary table (its layout changed?)" }
    set npass [regexp -all {Pass} $s]
    if {[regexp {Fail} $s] || $npass != $nspec} { return "summary shows $npass Pass, expected $nspec, or a Fail" }
    # Monte Carlo spread: over the specs only Monte Carlo parameters have
    set params [::datasheet::yaml_params $yaml]
    set plain {}
    foreach p $params { if {![dict get $p mc]} { foreach sp [dict get $p specs] { lappend plain [lindex $sp 0] } } }
    foreach p $params {
        if {![dict get $p mc]} continue
        set own [lmap sp [dict get $p specs] {expr {[lindex $sp 0] in $plain ? [continue] : [lindex $sp 0]}}]
        set seen 0; set spread 0
        foreach q $own {
            if {![dict exists $rows $q]} continue
            foreach mm [dict get $rows $q] { incr seen; if {[lindex $mm 0] ne [lindex $mm 1]} { set spread 1 } }
        }
        if {!$seen} { return "Monte Carlo parameter '[dict get $p name]': no summary row of a spec of its own ([join $own {, }])" }
        if {!$spread} { return "Monte Carlo parameter '[dict get $p name]': every spec shows one value over all iterations (min = max): no mismatch was drawn" }
    }
    return ""
}

# Draw proj/xschem/<file> (.sch or .sym) as an SVG with the project's xschemrc; 1 if the file exists.
proc flow::xschem_svg {proj f svg} {
    catch {exec xschem -x -q --rcfile [file join $proj xschem xschemrc] --tcl "set dark_colorscheme 0" \
               --command "xschem zoom_full; xschem print svg $svg" [file join $proj xschem $f] 2>@1}
    return [file exists $svg]
}

# The command-line driver of a cell's bench/cace_flow.tcl:
#   tclsh cace_flow.tcl -variant V -build DIR -cace PATH_TO_cace ?-docs DIR? ?-jobs 2?
# Last line "cace_flow: PASS|FAIL ...". Exits 0 on PASS.
proc flow::cace_main {proj argv {nspec_re {^\s+value: (?!any)\S}}} {
    array set o [list -variant "" -build "" -cace "" -docs [file join $proj docs] -jobs 2]
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "cace_flow: unknown option $k"; exit 2 }
        set o($k) $v
    }
    if {$o(-variant) eq "" || $o(-build) eq "" || $o(-cace) eq ""} {
        puts stderr "usage: tclsh cace_flow.tcl -variant V -build DIR -cace PATH_TO_cace ?-docs DIR?"; exit 2
    }
    lassign [cace_datasheet $proj $o(-variant) $o(-build) $o(-cace) $o(-docs) $o(-jobs) $nspec_re] ok msg
    puts "cace_flow: [expr {$ok ? "PASS" : "FAIL"}] $msg"
    exit [expr {!$ok}]
}

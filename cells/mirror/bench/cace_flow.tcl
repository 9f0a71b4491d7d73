# cace_flow.tcl -- the CACE datasheet of one variant of this cell (schematic level).
# (Same procedure as cells/ladder/bench/cace_flow.tcl, copied for this cell.)
#
#   tclsh cace_flow.tcl -variant V -build DIR -cace PATH_TO_cace ?-docs DIR? ?-jobs 2?
#
# Copies the project's cace/ and xschem/ to a fresh DIR/proj (a stale netlist/ can never be
# simulated), runs CACE 2.13 on cace/V.yaml with -s schematic, reads its exit code (0 pass,
# 2 a spec fails, 1 error) and its summary (every result Pass, the expected count), then copies
# the datasheet (V.md, V_*.md/svg) to the docs folder and redraws the schematic/symbol SVGs
# (CACE 2.13 exports empty ones). Last line "cace_flow: PASS|FAIL ...". Exit 0 on PASS.
set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
array set o [list -variant "" -build "" -cace "" -docs [file join $proj docs] -jobs 2]
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "cace_flow: unknown option $k"; exit 2 }
    set o($k) $v
}
if {$o(-variant) eq "" || $o(-build) eq "" || $o(-cace) eq ""} {
    puts stderr "usage: tclsh cace_flow.tcl -variant V -build DIR -cace PATH_TO_cace ?-docs DIR?"; exit 2
}
proc done {ok msg} { puts "cace_flow: [expr {$ok ? "PASS" : "FAIL"}] $msg"; exit [expr {!$ok}] }
if {![file executable $o(-cace)]} { done 0 "CACE not found at '$o(-cace)' (run make venv)" }
set ::env(PDK) ihp-sg13g2
set v $o(-variant)
set yaml [file join $proj cace $v.yaml]
if {![file exists $yaml]} { done 0 "no datasheet $yaml" }
# expected result count: one summary row per spec entry (each has a `minimum:` block)
set nspec [regexp -all -line {^        minimum:} [read [set fh [open $yaml]]]]; close $fh
set b [file normalize $o(-build)]
set cp [file join $b proj]
file delete -force $cp
file mkdir $cp
foreach d {cace xschem} { file copy [file join $proj $d] [file join $cp $d] }
set t0 [clock milliseconds]
set cwd [pwd]; cd $cp
set rc [catch {exec $o(-cace) cace/$v.yaml -s schematic --run-path runs --no-progress-bar -j $o(-jobs) > $b/cace.log 2>@1} msg opts]
cd $cwd
if {$rc} {
    if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { done 0 "cannot run CACE: $msg" }
    set rc [lindex [dict get $opts -errorcode] 2]
}
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
set run [lindex [lsort [glob -nocomplain -type d $cp/runs/RUN_*]] end]
if {$rc != 0} { done 0 "CACE exit $rc ([expr {$rc == 2 ? "a spec fails" : "error"}]) for $v in $dt s; log $b/cace.log" }
if {$run eq "" || ![file exists $run/summary.md]} { done 0 "CACE exit 0 but no summary.md (log $b/cace.log)" }
set fh [open $run/summary.md]; set s [read $fh]; close $fh
set npass [regexp -all {Pass} $s]
if {[regexp {Fail} $s] || $npass != $nspec} { done 0 "summary shows $npass Pass, expected $nspec, or a Fail: $run/summary.md" }
if {![file exists $cp/docs/$v.md]} { done 0 "CACE wrote no datasheet $cp/docs/$v.md" }
file mkdir $o(-docs)
foreach f [glob -directory $cp/docs $v.md ${v}_*.md ${v}_*.svg] { file copy -force $f $o(-docs) }
file copy -force $run/summary.md [file join $o(-docs) ${v}_cace_summary.md]
foreach {kind f} [list schematic $v.sch symbol $v.sym] {
    set svg [file join $o(-docs) ${v}_$kind.svg]
    catch {exec xschem -x -q --rcfile [file join $proj xschem xschemrc] --tcl "set dark_colorscheme 0" \
               --command "xschem zoom_full; xschem print svg $svg" [file join $proj xschem $f] 2>@1} log
    if {![file exists $svg]} { done 0 "xschem drew no $kind SVG" }
    set fh [open $svg]; set t [read $fh]; close $fh
    if {[regexp -all {<path|<text} $t] < 5} { done 0 "xschem drew an empty $kind SVG ($svg)" }
}
done 1 "$v: CACE exit 0, $npass/$nspec specs pass, $dt s, datasheet in $o(-docs)"

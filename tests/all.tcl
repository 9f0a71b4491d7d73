# matchgrid test suite. Runs every tests/*.test file in its own tclsh (a hung
# or crashing file cannot take the others down), sums tcltest's own counts and
# ends with the single line "N passed, N failed, N skipped". Exit 1 on any
# failure, on a file that printed no counts, or when nothing ran.
#   TESTS="quad*.test"  selects files;  MATCH="name*" selects tests.
set here [file dirname [file normalize [info script]]]
set pattern [expr {[info exists ::env(TESTS)] ? $::env(TESTS) : "*.test"}]
set files [lsort [glob -nocomplain -directory $here {*}$pattern]]
set P 0; set F 0; set S 0; set broken {}
set t0 [clock seconds]
foreach f $files {
    set name [file tail $f]
    puts "==== $name"; flush stdout
    set args [list -singleproc 1]
    if {[info exists ::env(MATCH)]} { lappend args -match $::env(MATCH) }
    set t1 [clock seconds]
    set rc [catch {exec [info nameofexecutable] $f {*}$args 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr P $p; incr S $s; incr F $fl
        puts "---- $name: $p passed, $fl failed, $s skipped ([expr {[clock seconds]-$t1}] s)"
    } else {
        incr F; lappend broken $name
        puts "---- $name: printed no tcltest counts (counted as 1 failure)"
    }
    flush stdout
}
if {[llength $broken]} { puts "files that broke: $broken" }
puts "suite time: [expr {[clock seconds]-$t0}] s"
puts "$P passed, $F failed, $S skipped"
if {[info exists ::env(SUITE_SUMMARY)]} {
    set fh [open $::env(SUITE_SUMMARY) w]; puts $fh "$P passed, $F failed, $S skipped"; close $fh
}
exit [expr {($F > 0 || $P == 0) ? 1 : 0}]

# status.tcl — collects every sign-off result under build/ (signoff.txt files written by
# flow/signoff.tcl) into docs/signoff.md: one table row per cell and step, with verdict,
# time and reason; before it, the targets of the last `make` with their verdicts
# (<builddir>/make/targets.txt, written by the Makefile's `all`: "target PASS|FAIL exit seconds").
# Usage: tclsh flow/status.tcl ?builddir? ?outfile?
set root [file dirname [file dirname [file normalize [info script]]]]
set bdir [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build]}]
set outf [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root docs signoff.md]}]
proc find {dir} {
    set r {}
    foreach f [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $f]} {
            if {[file tail $f] in {tests ext_lvs ext_c ext_rc klayout_drc klayout_lvs}} continue
            lappend r {*}[find $f]
        } elseif {[file tail $f] eq "signoff.txt"} { lappend r $f }
    }
    return $r
}
set rows {}; set ncell 0; set nfail 0
foreach f [lsort [find $bdir]] {
    set cell [file tail [file dirname $f]]
    if {$cell eq "signoff"} { set cell [file tail [file dirname [file dirname $f]]] }
    set fh [open $f]; set txt [read $fh]; close $fh
    set ok 1
    foreach l [split [string trim $txt] \n] {
        if {[regexp {^(\S+) (PASS|FAIL) (\S+) s: (.*)$} $l -> step v t why]} {
            if {$v ne "PASS"} { set ok 0 }
            lappend rows "| $cell | $step | $v | $t | [string map {| /} $why] |"
        }
    }
    incr ncell; if {!$ok} { incr nfail }
}
set targets {}; set tfail {}
set tf [file join $bdir make targets.txt]
if {[file exists $tf]} {
    set fh [open $tf]; set ttxt [read $fh]; close $fh
    foreach l [split [string trim $ttxt] \n] {
        if {![regexp {^(\S+) (PASS|FAIL) (\d+) (\d+)$} $l -> t v rc dt]} {
            puts stderr "status: $tf: not a line 'target PASS|FAIL exit seconds': '$l'"
            exit 1
        }
        lappend targets "| $t | $v | $rc | $dt |"
        if {$v ne "PASS"} { lappend tfail $t }
    }
    set twhen [clock format [file mtime $tf] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
}
set fh [open $outf w]
puts $fh "# Sign-off status\n"
puts $fh "Written by `make` (flow/status.tcl) from build/ on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1].\n"
if {[llength $targets]} {
    puts $fh "## Targets of the last `make` ($twhen)\n"
    puts $fh "Each target ran in a make of its own, in turn, whatever the ones before it gave; the"
    puts $fh "targets listed after `status` are not in this table (they had not run when it was written).\n"
    puts $fh "| target | verdict | exit | time (s) |"
    puts $fh "|---|---|---|---|"
    foreach r $targets { puts $fh $r }
    puts $fh "\n[llength $targets] targets before status, [llength $tfail] failed[expr {[llength $tfail] ? ": [join $tfail {, }]" : ""}].\n"
}
puts $fh "## Sign-off steps\n"
puts $fh "Each row is one step of flow/signoff.tcl: the tool's own verdict, device counts compared on both sides.\n"
puts $fh "| cell | step | verdict | time (s) | detail |"
puts $fh "|---|---|---|---|---|"
foreach r $rows { puts $fh $r }
puts $fh "\n$ncell cells, [expr {$ncell-$nfail}] pass, $nfail fail."
close $fh
puts "status: $ncell cells signed off, $nfail failing[expr {[llength $targets] ? "; [llength $targets] targets of make before it, [llength $tfail] failed" : ""}] -> $outf"

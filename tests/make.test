package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# `make` itself (issue 27): it runs every target of ALL_TARGETS in turn, each in a make of its own,
# whatever the ones before it gave; each ends with "make: <target>: PASS|FAIL (...)"; the last line
# names every target that failed and make exits non-zero then. Case c-make-all
# (tests/cases/c-make-all/planted.mk) plants failing, crashing, rule-less and passing targets in the
# real Makefile through GNU make's MAKEFILES variable. Scratch: build/tests/make/.

set TOP [file normalize [file join [file dirname [info script]] ..]]
set CASE [file join $TOP tests cases c-make-all]
set W   [file join $TOP build tests make]
file delete -force $W
file mkdir $W
set env(PDK) ihp-sg13g2

proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out]
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# `make` with the planted targets: its exit status, output, and the build folder it wrote
proc planted_make {name targets} {
    set b $::W/$name
    file mkdir $b
    lassign [run env MAKEFILES=$::CASE/planted.mk make --no-print-directory -C $::TOP \
                 BUILD=$b STATUS_OUT=$b/signoff.md ALL_TARGETS=$targets] rc out
    return [list $rc $out $b]
}
proc loop_lines {out} { regexp -all -inline -line {^make: (?:target \d+ of \d+: \S+|\S+: (?:PASS|FAIL) \(.*\)|PASS: .*|FAIL: .*)$} $out }

set SIX {planted-fail planted-pass planted-crash planted-norule planted-last status}
lassign [planted_make six $SIX] RC6 OUT6 B6

test make-1.1 {every target runs, in order, after a failure, a crash and a target without a rule; make exits non-zero} -body {
    list [expr {$RC6 != 0}] [lmap m {fail pass crash last} { file exists $B6/planted/$m }] \
        [regexp -all -inline -line {^make: target \d+ of 6: \S+$} $OUT6] [file exists $B6/signoff.md]
} -result {1 {1 1 1 1} {{make: target 1 of 6: planted-fail} {make: target 2 of 6: planted-pass} {make: target 3 of 6: planted-crash} {make: target 4 of 6: planted-norule} {make: target 5 of 6: planted-last} {make: target 6 of 6: status}} 1}

test make-1.2 {each target reports PASS or FAIL, and the loop's last line names every target that failed} -body {
    set v [lmap l [loop_lines $OUT6] { if {[regexp {^make: (\S+): (PASS|FAIL) } $l -> t s]} { list $t $s } else continue }]
    list $v [lindex [loop_lines $OUT6] end]
} -result {{{planted-fail FAIL} {planted-pass PASS} {planted-crash FAIL} {planted-norule FAIL} {planted-last PASS} {status PASS}} {make: FAIL: 3 of 6 targets failed: planted-fail planted-crash planted-norule}}

test make-1.3 {status writes the targets before it, with their verdicts, into signoff.md} -body {
    set md [slurp $B6/signoff.md]
    list [regexp -all -inline -line {^\| planted-\S+ \| (?:PASS|FAIL) \| \d+ \| \d+ \|$} $md] \
        [regexp -line {^5 targets before status, 3 failed: planted-fail, planted-crash, planted-norule\.$} $md]
} -match regexp -result {^\{\{\| planted-fail \| FAIL \| 2 \| \d+ \|\} \{\| planted-pass \| PASS \| 0 \| \d+ \|\} \{\| planted-crash \| FAIL \| 2 \| \d+ \|\} \{\| planted-norule \| FAIL \| 2 \| \d+ \|\} \{\| planted-last \| PASS \| 0 \| \d+ \|\}\} 1$}

test make-1.4 {with no target failing make exits 0 and says so; the earlier run's rows are not carried over (3 rows: the two targets and status)} -body {
    lassign [planted_make six {planted-pass planted-last status}] rc out b
    list $rc [lindex [loop_lines $out] end] [llength [split [string trim [slurp $b/make/targets.txt]] \n]] \
        [regexp -line {^2 targets before status, 0 failed\.$} [slurp $b/signoff.md]]
} -result {0 {make: PASS: all 3 targets passed} 3 1}

test make-1.5 {a failing last target still fails make and is named} -body {
    lassign [planted_make last {planted-pass planted-fail}] rc out
    list [expr {$rc != 0}] [lindex [loop_lines $out] end]
} -result {1 {make: FAIL: 1 of 2 targets failed: planted-fail}}

test make-1.6 {the project's own list: a dry run (make -n) walks every target that `make help` names, in order} -body {
    lassign [run make --no-print-directory -C $TOP help] hrc help
    regexp -line {^targets:\s+(.*)$} $help -> names
    file mkdir $W/dry
    lassign [run make --no-print-directory -n -C $TOP BUILD=$W/dry STATUS_OUT=$W/dry/signoff.md] rc out
    set walked [lmap l [regexp -all -inline -line {^make: target \d+ of \d+: \S+$} $out] { lindex $l end }]
    list $hrc $rc [expr {[llength $names] >= 10}] [expr {$walked eq $names}] \
        [lsearch -all -inline $names status] [lindex $names end] \
        [expr {[lindex [loop_lines $out] end] eq "make: PASS: all [llength $names] targets passed"}]
} -result {0 0 1 1 status status 1}

test make-1.7 {status refuses a targets file it cannot read (a garbled line), naming the line} -body {
    file mkdir $W/garbled/make
    set fh [open $W/garbled/make/targets.txt w]; puts $fh "caparray PASS 0 12\ncomparator FAIL"; close $fh
    lassign [run tclsh $TOP/flow/status.tcl $W/garbled $W/garbled/signoff.md] rc out
    list $rc [string match "*targets.txt: not a line*'comparator FAIL'*" $out]
} -result {1 1}

cleanupTests

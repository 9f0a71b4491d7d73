# Matched-group infrastructure (docs/matched_groups.md): pattern procs, place_group input errors
# (nothing drawn), the demo group + guard ring (tests/cases/groups/demo.tcl) DRC-clean in Magic
# (full) and the kit KLayout deck, guard rings around pmos (nwell ring), rppd, cmim and npn13G2
# DRC-clean in both, the checker's PASS on the demo and its FAILs on planted faults.
# Output: <repo>/build/groups/test/.
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP flow flow.tcl]
flow::env_setup
source [file join $TOP lib matchgrid place.tcl]
source [file join $TOP lib matchgrid checker.tcl]
set B [file join $TOP build groups test]
file delete -force $B
file mkdir $B
set DEMO [file join $TOP tests cases groups demo.tcl]
set CHECKER [file join $TOP lib matchgrid checker.tcl]

# checker from the command line: {exitcode output}
proc check_cli {args} {
    set rc [catch {exec [info nameofexecutable] $::CHECKER {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $rc $out]
}
# copy the built demo to a fault directory
proc fault_copy {name} {
    set d [file join $::B fault_$name]
    file delete -force $d; file mkdir $d
    file copy [file join $::B demo groups_demo.mag] $d
    return $d
}
proc um {v} { return [format %.3fum $v] }

# ---------------------------------------------------------------- pattern procs (plain Tcl)
test groups-pat-1 {pattern_check normalises and keeps bottom-first rows} -body {
    matchgrid::pattern_check {{D A B B A D} DBAABD}
} -result {DABBAD DBAABD}
test groups-pat-2 {pattern_check errors} -body {
    set r {}
    foreach bad {{} {AB ABC} {AxB} {{} AB} {ab} {"A B" "A"}} {
        lappend r [catch {matchgrid::pattern_check $bad} e]
    }
    lappend r [catch {matchgrid::pattern_check {A.B} 0} e] [string match *empty\ site* $e]
    catch {matchgrid::pattern_check {AB ABC}} e
    lappend r [string match *ragged* $e]
} -result {1 1 1 1 1 1 1 1 1}
test groups-pat-3 {pattern_centroid} -body {
    list [matchgrid::pattern_centroid {DABBAD DBAABD} A] [matchgrid::pattern_centroid {DABBAD DBAABD} B] \
        [matchgrid::pattern_centroid {DABBAD DBAABD} D] [catch {matchgrid::pattern_centroid {AB} C}]
} -result {{2.5 0.5} {2.5 0.5} {2.5 0.5} 1}
test groups-pat-4 {pattern_common_centroid} -body {
    set r [list [matchgrid::pattern_common_centroid 2 AB] [matchgrid::pattern_common_centroid 1 {A B C} 2] \
               [matchgrid::pattern_common_centroid 2 AB 2]]
    foreach p $r { lappend r [matchgrid::pattern_is_cc $p] }
    lappend r [catch {matchgrid::pattern_common_centroid 2 AB 3} e] [string match *no\ common-centroid* $e]
    lappend r [catch {matchgrid::pattern_common_centroid 2 AD}] [catch {matchgrid::pattern_common_centroid x AB}]
} -result {{ABBA BAAB} ABCCBA {AB BA} 1 1 1 1 1 1 1}
test groups-pat-5 {pattern_interleave, pattern_dummies, sides} -body {
    list [matchgrid::pattern_interleave 2 AB 1] [matchgrid::pattern_interleave 3 AB] \
        [matchgrid::pattern_dummies {ABBA BAAB} lrtb] \
        [matchgrid::pattern_sides_ok {DABBAD DBAABD} lr] \
        [string match *broken* [matchgrid::pattern_sides_ok {DABBAD DBAABD} lrtb]] \
        [catch {matchgrid::pattern_sides_ok {DAD} lx}] [matchgrid::pattern_is_cc {ABAB}]
} -result {DABBAD ABABAB {DDDDDD DABBAD DBAABD DDDDDD} {} 1 1 0}

# ---------------------------------------------------------------- place_group / guard_ring errors (Magic)
test groups-place-errors {invalid place_group / guard_ring input: clear errors, nothing drawn} -body {
    set d [file join $B errors]
    file mkdir $d
    flow::spit [file join $d errors.tcl] [string map [list @TOP@ $TOP @D@ $d] {
        source @TOP@/lib/matchgrid/matchgrid.tcl
        box values 0 0 0 0
        load errcell -silent
        proc u {l r c x y} { matchgrid::nmos_draw [list x $x y $y w 1.0 l 0.5] }
        set fh [open @D@/errors.txt w]
        foreach call {
            {matchgrid::place_group g1 {DABBAD DBAABA} 1.8 2.4 0 0 u nmos lr}
            {matchgrid::place_group g1 {DABBAD DABBAD} 1.8 2.4 0 0 u nmos lrtb}
            {matchgrid::place_group g1 {} 1.8 2.4 0 0 u nmos lr}
            {matchgrid::place_group g1 {DAD DA} 1.8 2.4 0 0 u nmos lr}
            {matchgrid::place_group g1 {DAxD} 1.8 2.4 0 0 u nmos lr}
            {matchgrid::place_group g1 {DAD} abc 2.4 0 0 u nmos lr}
            {matchgrid::place_group g1 {DAD} 1.8 -2 0 0 u nmos lr}
            {matchgrid::place_group g1 {DAD} 1.8 2.4 0.001 0 u nmos lr}
            {matchgrid::place_group g1 {DAD} 1.8 2.4 0 0 u bjt lr}
            {matchgrid::place_group g1 {DAD} 1.8 2.4 0 0 u nmos lq}
            {matchgrid::place_group "g 1" {DAD} 1.8 2.4 0 0 u nmos lr}
            {matchgrid::place_group g1 {DAD} 1.8 2.4 0 0 {} nmos lr}
            {matchgrid::guard_ring g1 {0 0 1} {}}
            {matchgrid::guard_ring g1 {0 0 5 5} {kind pwell}}
            {matchgrid::guard_ring g1 {0 0 5 5} {width 0.2}}
            {matchgrid::guard_ring g1 {0 0 5 5} {pitch 0.2}}
            {matchgrid::guard_ring g1 {0 0 5 5} {colour red}}
            {matchgrid::guard_ring g1 {0 0 5 5} {pinlayer metal2}}
        } {
            set rc [catch $call e]
            puts $fh "$rc [string map {\n " "} $e]"
        }
        close $fh
        cd @D@
        writeall force errcell
        quit -noprompt
    }]
    lassign [flow::magic [file join $d errors.tcl] [file join $d errors.log]] rc out
    set res [split [string trim [flow::slurp [file join $d errors.txt]]] \n]
    set mag [matchgrid::read_mag [file join $d errcell.mag]]
    list [llength $res] [lsearch -all -not -glob $res {1 matchgrid::*}] \
        [string match {*sides 'lr' broken: r:row 1 col 5 is 'A'*} [lindex $res 0]] \
        [string match *ragged* [lindex $res 3]] [string match *number* [lindex $res 5]] \
        [dict size [dict get $mag paint]] [llength [dict get $mag labels]]
} -result {18 {} 1 1 1 0 0}

# ---------------------------------------------------------------- the demo: nmos group in a psub ring
test groups-demo-build {demo builds: group + ring, checker PASS} -body {
    set d [file join $B demo]
    flow::magic_build $DEMO $d groups_demo
    check_cli [file join $d groups_demo.mag]
} -result {0 {GROUP g1 PASS 12 units, ring g1 closed, common centroid}}

test groups-demo-drc {demo DRC-clean: Magic full style and the kit KLayout deck} -body {
    set d [file join $B demo]
    set m [flow::magic_drc $d groups_demo]
    set k [flow::klayout_drc [file join $d groups_demo.gds] groups_demo [file join $d kl]]
    list [dict get $m count] [dict get $k count]
} -result {0 0}

test groups-demo-marks {marks: sticky comment labels; group label fields; tolerance in um} -body {
    set mag [matchgrid::read_mag [file join $B demo groups_demo.mag]]
    set g [lsearch -inline -index 5 [dict get $mag labels] mg_group:*]
    set r [lsearch -inline -index 5 [dict get $mag labels] mg_ring:*]
    set n [llength [lsearch -all -index 5 [dict get $mag labels] mg_unit:g1:*]]
    set f [flow::slurp [file join $B demo groups_demo.mag]]
    list [lindex $g 5] [lrange $g 1 4] [lindex $r 5] $n [regexp -all {rlabel comment s [^\n]* mg_} $f]
} -result {mg_group:g1:nmos:lr:DABBAD-DBAABD {0.0 0.0 10.8 4.8} mg_ring:g1:psub:0.3 12 14}

# ---------------------------------------------------------------- rings around other devices
foreach what {pmos rppd cmim npn cell} {
    test groups-ring-$what "guard ring around $what: DRC-clean in Magic and KLayout" -body {
        set d [file join $B ring_$what]
        set gds [flow::magic_build $DEMO $d groups_demo [list MG_DEMO $what]]
        set m [flow::magic_drc $d groups_demo]
        set k [flow::klayout_drc $gds groups_demo [file join $d kl]]
        list [dict get $m count] [dict get $m rules] [dict get $k count] [dict get $k rules]
    } -result {0 {} 0 {}}
}
test groups-ring-pmos-check {pmos group in an nwell ring: checker PASS} -body {
    lindex [check_cli [file join $B ring_pmos groups_demo.mag]] 0
} -result 0

# ---------------------------------------------------------------- checker: negative controls
test groups-fault-ring {a side of the guard ring erased -> FAIL ring} -body {
    set d [fault_copy ring]
    set mag [matchgrid::read_mag [file join $d groups_demo.mag]]
    lassign [lsearch -inline -index 5 [dict get $mag labels] mg_ring:*] t x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    flow::magic_edit $d groups_demo "box values [um [expr {$x1 - 0.1}]] [um [expr {$ym - 0.5}]] [um [expr {$x1 + 0.5}]] [um [expr {$ym + 0.5}]]\nerase psc\nerase psd\n"
    lassign [check_cli [file join $d groups_demo.mag]] rc out
    list $rc [regexp {^GROUP g1 FAIL ring: g1 psub tap paint open: left at} $out]
} -result {1 1}

test groups-fault-ring-gone {the whole ring erased, its mark left -> FAIL ring} -body {
    set d [fault_copy ringgone]
    set mag [matchgrid::read_mag [file join $d groups_demo.mag]]
    lassign [lsearch -inline -index 5 [dict get $mag labels] mg_ring:*] t x1 y1 x2 y2
    flow::magic_edit $d groups_demo "box values [um $x1] [um $y1] [um $x2] [um $y2]\nerase psc\nerase psd\n"
    lassign [check_cli [file join $d groups_demo.mag]] rc out
    list $rc [regexp {^GROUP g1 FAIL ring: .*bottom.*top.*left.*right} $out]
} -result {1 1}

test groups-fault-dummy {a dummy's transistor erased (mark kept) -> FAIL naming the unit} -body {
    set d [fault_copy dummy]
    flow::magic_edit $d groups_demo "box values 0um 0um 1.8um 2.4um\nerase nfet\n"
    lassign [check_cli [file join $d groups_demo.mag]] rc out
    list $rc $out
} -result {1 {GROUP g1 FAIL unit D row 0 col 0: no nmos device paint (nmos/nfet/ntransistor) in its site}}

test groups-fault-moved {unit A (row 0 col 1) moved by 0.1 um -> FAIL centroid} -body {
    set d [fault_copy moved]
    flow::magic_edit $d groups_demo "box values 1.8um 0um 3.6um 2.4um\nselect area\nmove e 0.1um\nselect clear\n"
    lassign [check_cli [file join $d groups_demo.mag]] rc out
    list $rc [regexp {^GROUP g1 FAIL .*centroid: A \(5\.425, 2\.400\), B \(5\.400, 2\.400\) differ} $out] \
        [regexp {unit A row 0 col 1: mark off its site by \(0\.100, 0\.000\)} $out]
} -result {1 1 1}

test groups-fault-moved-tol {the same move passes with a 0.2 um tolerance} -body {
    lassign [check_cli [file join $B fault_moved groups_demo.mag] 0.2] rc out
    list $rc $out
} -result {0 {GROUP g1 PASS 12 units, ring g1 closed, common centroid}}

test groups-fault-none {a cell without groups -> exit 1, NO GROUPS} -body {
    check_cli [file join $B ring_npn groups_demo.mag]
} -match glob -result {1 {NO GROUPS: no mg_group mark in *}}

test groups-fault-label {a unit mark deleted -> FAIL naming the site} -body {
    set d [fault_copy label]
    flow::magic_edit $d groups_demo "box values 3.6um 2.4um 5.4um 4.8um\nselect area label\ndelete\nselect clear\n"
    lassign [check_cli [file join $d groups_demo.mag]] rc out
    list $rc $out
} -result {1 {GROUP g1 FAIL unit A row 1 col 2: no mg_unit mark}}

test groups-checker-usage {checker: bad arguments and files -> exit 2} -body {
    list [lindex [check_cli] 0] [lindex [check_cli [file join $B nonexistent.mag]] 0] \
        [lindex [check_cli [file join $B demo groups_demo.mag] abc] 0] \
        [lindex [check_cli [file join $B demo groups_demo.gds]] 0]
} -result {2 2 2 2}

test groups-checker-api {check_groups returns {name PASS|FAIL reason} per group} -body {
    lindex [matchgrid::check_groups [file join $B fault_dummy groups_demo.mag]] 0 1
} -result FAIL

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# spec area: corner data, one deck end to end, and the verdicts of docs/spec.md.
set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top spec corners.tcl]

test spec-corners-1 {corner data has the required corners} -body {
    set c [matchgrid::corners::get]
    list [dict get $c mos] [dict get $c hbt] [dict get $c res] [dict get $c cap] [llength [dict get $c temp]]
} -result {{tt ss ff sf fs} {typ bcs wcs} {typ bcs wcs} {typ bcs wcs} 3}

test spec-corners-2 {supplies: nominal, tolerance and high supply consistent} -body {
    set bad {}
    foreach d {vddl vddh} {
        set s [matchgrid::corners::field supply $d]
        set hi [expr {[dict get $s nom]*(1+[dict get $s tol_pct]/100.0)}]
        set lo [expr {[dict get $s nom]*(1-[dict get $s tol_pct]/100.0)}]
        if {abs($hi-[dict get $s high]) > 1e-9 || abs($lo-[dict get $s low]) > 1e-9} { lappend bad $d }
    }
    # HBT high supply must stay below the npn13G2 model's vce_max of 1.6 V
    if {[matchgrid::corners::field supply vddh high] >= 1.6} { lappend bad vddh_over_vcemax }
    set bad
} -result {}

test spec-corners-3 {named sets resolve; ci has 3 corners with volts} -body {
    set ci [matchgrid::corners::set_of ci]
    list [llength $ci] [dict get [lindex $ci 1] vddl] [dict get [lindex $ci 2] vddh] [llength [matchgrid::corners::set_of full]]
} -result {3 1.08 1.575 1215}

test spec-deck-1 {hbt_dc deck runs in ngspice; Vbe and beta at 100 uA land in range} -body {
    set out [file join $top build spec test]
    file delete -force $out
    set log [exec [info nameofexecutable] [file join $top spec run.tcl] -out $out hbt_dc 2>@1]
    set f [open [file join $out results.txt]]; set t [read $f]; close $f
    set vbe [lindex [regexp -inline -line {^hbt\.vbe\.tt_typ_typ_T27_Lnom_Hnom\.ic100u\s+(\S+)} $t] 1]
    set beta [lindex [regexp -inline -line {^hbt\.beta\.tt_typ_typ_T27_Lnom_Hnom\.ic100u\s+(\S+)} $t] 1]
    list [expr {$vbe > 0.75 && $vbe < 0.83}] [expr {$beta > 300 && $beta < 1500}]
} -result {1 1}

# run.tcl on a private copy of the spec dir (flow/ linked) whose only deck is `text`; its output
proc private_spec {name text} {
    set out [file join $::top build spec $name]
    file delete -force $out; file mkdir $out
    set d [file join $out spec]; file mkdir $d
    foreach f {corners.tcl run.tcl} { file copy [file join $::top spec $f] $d }
    file link -symbolic [file join $out flow] [file join $::top flow]
    set g [open [file join $d decks.tcl] w]
    puts $g {set ::spec_decks {bad nominal}; proc deck_corners {s} { matchgrid::corners::set_of $s }}
    close $g
    set g [open [file join $d bad.cir] w]; puts $g $text; close $g
    set rc [catch {exec [info nameofexecutable] [file join $d run.tcl] -out [file join $out b] -nmc 5 2>@1} msg]
    return [list $rc $msg]
}

test spec-deck-2 {a deck with a broken measurement makes run.tcl fail} -body {
    # a deck that measures a node that does not exist
    lassign [private_spec test_fail "* bad\n.lib cornerHBT.lib hbt_@HBT@\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nmeas op x find v(nonode)\necho RESULT bad.x \$&x V\nquit\n.endc\n.end"] rc msg
    list $rc [regexp {FAIL} $msg] [regexp {FAIL: bad \S+: ngspice reported} $msg]
} -result {1 1 1}

test spec-deck-2b {a RESULT line without a value (no ngspice error beside it) makes run.tcl fail, naming the line; it is never skipped} -body {
    lassign [private_spec test_noval "* bad\n.lib cornerHBT.lib hbt_@HBT@\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho RESULT bad.y 1.0 V\necho RESULT bad.x\nquit\n.endc\n.end"] rc msg
    list $rc [regexp {a RESULT or MC line that cannot be read: 'RESULT bad.x'} $msg]
} -result {1 1}

test spec-deck-3 {a Monte Carlo deck (setseed) on the plain rppd section fails before ngspice runs: it draws no mismatch (issue 25); on res_typ_mismatch the same deck passes} -body {
    set mc {
.temp 27
I1 0 a 10u
XA a 0 0 rppd w=2u l=2u b=0 m=1
.control
setseed @SEED@
let k = 0
while k < @NMC@
  reset
  op
  echo MC bad.r.@TAG@ $&k $&v(a) V
  destroy all
  let k = k + 1
end
quit
.endc
.end}
    lassign [private_spec test_mc_plain "* mc\n.lib cornerRES.lib res_@RES@$mc"] rc1 msg1
    lassign [private_spec test_mc_ok "* mc\n.lib cornerRES.lib res_@RES@_mismatch$mc"] rc2 msg2
    list $rc1 [regexp {loads the plain section res_typ: it draws no mismatch} $msg1] $rc2
} -result {1 1 0}

# Known answers for the hand analysis's reductions (spec/analysis.tcl maxof / minof, issue 28):
# the procs as the file defines them, on planted numbers, the extreme first and last.
proc analysis_procs {} {
    set f [open [file join $::top spec analysis.tcl]]; set t [read $f]; close $f
    set a [string first "proc maxof" $t]; set b [string first "set D \{\}" $t]
    if {$a < 0 || $b < $a} { error "spec/analysis.tcl: maxof/minof not found" }
    namespace eval ::kat [string range $t $a [expr {$b - 1}]]
}
test spec-analysis-1 {maxof/minof: the largest and the smallest of unequal numbers, whether they come first or last in name order; only the names that match} -body {
    analysis_procs
    set out {}
    foreach vals {{0.9 1.4 -0.2 1.1} {1.1 -0.2 1.4 0.9}} {
        array unset ::R; array set ::R {other.x 99}
        foreach v $vals k {a b c d} { set ::R(vce.$k) $v }
        lappend out [::kat::maxof vce.*] [::kat::minof vce.*]
    }
    set out
} -result {1.4 -0.2 1.4 -0.2}
test spec-analysis-2 {maxof/minof: nan, a word, no match are errors naming the value, never skipped} -body {
    analysis_procs
    set out {}
    foreach bad {nan abc inf} {
        array unset ::R; array set ::R [list vce.a 1.0 vce.b $bad vce.c 1.2]
        lappend out [catch {::kat::maxof vce.*} m] [string match "*vce.b is '$bad'*" $m]
    }
    lappend out [catch {::kat::minof none.*} m] [string match "*no measured number matches none.*" $m]
} -result {1 1 1 1 1 1 1 1}

test spec-doc-1 {every line of the spec table has a CONFIRMED or REVISED verdict} -body {
    set f [open [file join $top docs spec.md]]; set t [read $f]; close $f
    set lines {}
    foreach line [split $t \n] {
        if {[regexp {^\|\s*(full scale|rate|comparator input offset sigma|static DNL and INL|total power|converter area)\s*\|} $line -> name]} {
            lappend lines $name [regexp {\*\*(CONFIRMED|REVISED)\*\*} $line]
        }
    }
    set lines
} -result {{full scale} 1 rate 1 {comparator input offset sigma} 1 {static DNL and INL} 1 {total power} 1 {converter area} 1}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# flow/checker.tcl, the result checker every bench uses: each gate gets a case
# just past its limit that must fail, and the boundary cases that must pass.
# Limits are inclusive (value == min or value == max passes; see the checker's
# header). Each test writes its inputs from the literal text shown in the test
# into build/checker/test/<test name>/ and runs `tclsh flow/checker.tcl RESULTS
# LIMITS` (exit 0 pass, 1 a failure, 2 bad input).

set TOP [file normalize [file join [file dirname [info script]] ..]]
set CHK $TOP/flow/checker.tcl
set OUT $TOP/build/checker/test
file delete -force $OUT
file mkdir $OUT

# Run a command; return {exit-code output}.
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        # exec appends this line to the output of a child that exits non-zero
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $rc $out]
}
proc wfile {name text} {
    set f $::OUT/$name
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
# chk NAME RESULTS_TEXT LIMITS_TEXT -> {exit-code output} of the checker on those two files
proc chk {name results limits} {
    run tclsh $::CHK [wfile $name/results.txt $results] [wfile $name/limits.txt $limits]
}

set LIM [wfile lim.txt "vout 0.40 0.95 2\nf3db 0.8e9 1.6e9\n"]

# ---------------------------------------------------------------- basics
test checker-1 {all values inside limits: exit 0, one PASS line each} -body {
    set r [wfile r1.txt "vout mos_tt/27 0.676714\nvout mos_ss/27 0.772684\nf3db mos_tt/27 1.14319E+09\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp -all -line {^PASS } $out] [regexp {PASS f3db mos_tt/27 1.14319E\+09 limits \[0.8e9, 1.6e9\]} $out] \
        [regexp {3 checked, 3 passed, 0 failed} $out]
} -result {0 3 1 1}

test checker-2 {negative control: a violated limit fails, for that value and reason} -body {
    set r [wfile r2.txt "vout mos_tt/27 0.676714\nvout mos_ff/-40 0.3\nf3db mos_tt/27 1.7e9\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp {FAIL vout mos_ff/-40 0.3 limits \[0.40, 0.95\]: below minimum} $out] \
        [regexp {FAIL f3db mos_tt/27 1.7e9 limits \[0.8e9, 1.6e9\]: above maximum} $out] \
        [regexp {PASS vout mos_tt/27} $out] [regexp {3 checked, 1 passed, 2 failed} $out]
} -result {1 1 1 1 1}

test checker-3 {negative control: a missing result file fails} -body {
    lassign [run tclsh $CHK $OUT/no_such_results.txt $LIM] rc out
    list $rc [regexp {result file '.*no_such_results.txt' does not exist} $out]
} -result {2 1}

test checker-4 {negative control: an empty result file fails} -body {
    set r [wfile r4.txt "# only a comment\n\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp {is empty} $out]
} -result {2 1}

test checker-5 {negative control: a missing value, a NaN, a missing quantity and a short count fail} -body {
    set r [wfile r5.txt "vout mos_tt/27\nvout mos_ss/27 nan\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp {FAIL vout mos_tt/27 <missing> .*: missing value} $out] \
        [regexp {FAIL vout mos_ss/27 nan .*: value is not a number} $out] \
        [regexp {FAIL f3db - <missing> .*: no result for quantity 'f3db'} $out]
} -result {1 1 1 1}

test checker-6 {negative control: a count mismatch and a result without limit fail} -body {
    set r [wfile r6.txt "vout mos_tt/27 0.6\nf3db mos_tt/27 1e9\nzzz a 1\n"]
    lassign [run tclsh $CHK $r $LIM] rc out
    list $rc [regexp {FAIL vout - count 1: expected 2 results} $out] [regexp {FAIL zzz a 1: no limit} $out]
} -result {1 1 1}

test checker-7 {the checker is a sourceable proc library (no exit on source)} -body {
    set i [interp create]
    $i eval [list source $CHK]
    set d [$i eval {::checker::check {{vout a 0.5} {vout b 1.5}} {vout {0.4 0.95 {}}} [open /dev/null w]}]
    interp delete $i
    list [dict get $d passed] [dict get $d failed]
} -result {1 1}

# ---------------------------------------------------------------- minimum / maximum, 0.1 % past
test checker-min-below {0.1 % below the minimum (min 0.4, value 0.3996) fails "below minimum"} -body {
    chk min-below "vout a 0.3996\n" "vout 0.4 0.95\n"
} -result {1 {FAIL vout a 0.3996 limits [0.4, 0.95]: below minimum
checker: 1 checked, 0 passed, 1 failed}}

test checker-max-above {0.1 % above the maximum (max 0.95, value 0.95095) fails "above maximum"} -body {
    chk max-above "vout a 0.95095\n" "vout 0.4 0.95\n"
} -result {1 {FAIL vout a 0.95095 limits [0.4, 0.95]: above maximum
checker: 1 checked, 0 passed, 1 failed}}

# ---------------------------------------------------------------- exactly at a limit: inclusive
test checker-min-equal {a value exactly at the minimum passes (inclusive), however it is written} -body {
    chk min-equal "vout a 0.4\nvout b 0.40\nvout c 4e-1\nvout d 4.0E-01\n" "vout 0.4 0.95 4\n"
} -result {0 {PASS vout a 0.4 limits [0.4, 0.95]
PASS vout b 0.40 limits [0.4, 0.95]
PASS vout c 4e-1 limits [0.4, 0.95]
PASS vout d 4.0E-01 limits [0.4, 0.95]
checker: 4 checked, 4 passed, 0 failed}}

test checker-max-equal {a value exactly at the maximum passes (inclusive)} -body {
    chk max-equal "vout a 0.95\nf3db a 1.6e9\nf3db b 1600000000\n" "vout 0.4 0.95\nf3db 0.8e9 1.6E+09\n"
} -result {0 {PASS vout a 0.95 limits [0.4, 0.95]
PASS f3db a 1.6e9 limits [0.8e9, 1.6E+09]
PASS f3db b 1600000000 limits [0.8e9, 1.6E+09]
checker: 3 checked, 3 passed, 0 failed}}

# ---------------------------------------------------------------- negative two-sided limit
test checker-neg-below {limits -0.5e-3 .. 0.5e-3: -0.5005e-3 (0.1 % past the negative side) fails} -body {
    chk neg-below "offs a -0.5005e-3\n" "offs -0.5e-3 0.5e-3\n"
} -result {1 {FAIL offs a -0.5005e-3 limits [-0.5e-3, 0.5e-3]: below minimum
checker: 1 checked, 0 passed, 1 failed}}

test checker-neg-inside {limits -0.5e-3 .. 0.5e-3: -0.4995e-3 passes, and so does the limit itself} -body {
    chk neg-inside "offs a -0.4995e-3\noffs b -0.5e-3\n" "offs -0.5e-3 0.5e-3\n"
} -result {0 {PASS offs a -0.4995e-3 limits [-0.5e-3, 0.5e-3]
PASS offs b -0.5e-3 limits [-0.5e-3, 0.5e-3]
checker: 2 checked, 2 passed, 0 failed}}

test checker-neg-above {limits -0.5e-3 .. 0.5e-3: 0.5005e-3 fails on the positive side} -body {
    chk neg-above "offs a 0.5005e-3\n" "offs -0.5e-3 0.5e-3\n"
} -result {1 {FAIL offs a 0.5005e-3 limits [-0.5e-3, 0.5e-3]: above maximum
checker: 1 checked, 0 passed, 1 failed}}

# ---------------------------------------------------------------- an open side (-)
test checker-open-max {no maximum: 1e300 passes; 0.1 % below the minimum still fails} -body {
    chk open-max "gain a 1e300\ngain b 0.8991\n" "gain 0.9 -\n"
} -result {1 {PASS gain a 1e300 limits [0.9, +inf]
FAIL gain b 0.8991 limits [0.9, +inf]: below minimum
checker: 2 checked, 1 passed, 1 failed}}

test checker-open-min {no minimum: -1e300 passes; 0.1 % above the maximum still fails} -body {
    chk open-min "leak a -1e300\nleak b 1.001e-9\n" "leak - 1e-9\n"
} -result {1 {PASS leak a -1e300 limits [-inf, 1e-9]
FAIL leak b 1.001e-9 limits [-inf, 1e-9]: above maximum
checker: 2 checked, 1 passed, 1 failed}}

# ---------------------------------------------------------------- counts
test checker-count-low {count 3, 2 results: fails} -body {
    chk count-low "vout a 0.5\nvout b 0.6\n" "vout 0.4 0.95 3\n"
} -result {1 {PASS vout a 0.5 limits [0.4, 0.95]
PASS vout b 0.6 limits [0.4, 0.95]
FAIL vout - count 2: expected 3 results
checker: 3 checked, 2 passed, 1 failed}}

test checker-count-high {count 3, 4 results: fails} -body {
    chk count-high "vout a 0.5\nvout b 0.6\nvout c 0.7\nvout d 0.8\n" "vout 0.4 0.95 3\n"
} -result {1 {PASS vout a 0.5 limits [0.4, 0.95]
PASS vout b 0.6 limits [0.4, 0.95]
PASS vout c 0.7 limits [0.4, 0.95]
PASS vout d 0.8 limits [0.4, 0.95]
FAIL vout - count 4: expected 3 results
checker: 5 checked, 4 passed, 1 failed}}

test checker-count-exact {count 2, 2 results: passes (the counterpart of the two above)} -body {
    lindex [chk count-exact "vout a 0.5\nvout b 0.6\n" "vout 0.4 0.95 2\n"] 0
} -result 0

# ---------------------------------------------------------------- not a number
test checker-missing-value {a result line without a value fails "missing value"} -body {
    chk missing-value "vout a\n" "vout 0.4 0.95\n"
} -result {1 {FAIL vout a <missing> limits [0.4, 0.95]: missing value
checker: 1 checked, 0 passed, 1 failed}}

# nan, NaN, -nan (glibc prints -nan), inf, -inf, +Inf: each fails; so do the spellings Tcl's
# "string is double" accepts and scan reads as 0.0 or Inf (0x5 -> 0.0, 1e999 -> Inf): before
# the fix of this commit, 0x5 passed [-1, 1] and 1e999 passed an open maximum.
foreach {name v} {nan nan NaN NaN -nan -nan inf inf -inf -inf +Inf +Inf Infinity Infinity
                  hex 0x5 binary 0b1 overflow 1e999 overflow-neg -1e999 junk 0.5V two-words {0.5 0.6}} {
    test checker-nan-$name "value '$v' fails as not a number, on open and closed limits alike" -body {
        list {*}[chk nan-$name "vout a $v\ngain a $v\nleak a $v\n" "vout -1 1\ngain 0.9 -\nleak - 1e-9\n"]
    } -result [list 1 "FAIL vout a $v limits \[-1, 1\]: value is not a number
FAIL gain a $v limits \[0.9, +inf\]: value is not a number
FAIL leak a $v limits \[-inf, 1e-9\]: value is not a number
checker: 3 checked, 0 passed, 3 failed"]
}

# ---------------------------------------------------------------- malformed limits files: exit 2
foreach {name limits msg} {
    2-words        "vout 0.4\n"              {limits.txt:1: expected '<quantity> <min> <max> ?<count>?', got 'vout 0.4'}
    5-words        "vout 0.4 0.95 3 7\n"     {limits.txt:1: expected '<quantity> <min> <max> ?<count>?', got 'vout 0.4 0.95 3 7'}
    nonnum-min     "vout abc 0.95\n"         {limits.txt:1: limit 'abc' is not a number or -}
    nonnum-max     "# c\nvout 0.4 0.95V\n"   {limits.txt:2: limit '0.95V' is not a number or -}
    nan-limit      "vout nan 0.95\n"         {limits.txt:1: limit 'nan' is not a number or -}
    inf-limit      "vout 0.4 inf\n"          {limits.txt:1: limit 'inf' is not a number or -}
    hex-limit      "vout 0x1 0.95\n"         {limits.txt:1: limit '0x1' is not a number or -}
    count-float    "vout 0.4 0.95 2.5\n"     {limits.txt:1: count '2.5' is not a non-negative integer}
    count-word     "vout 0.4 0.95 many\n"    {limits.txt:1: count 'many' is not a non-negative integer}
    count-negative "vout 0.4 0.95 -1\n"      {limits.txt:1: count '-1' is not a non-negative integer}
    empty          ""                        {limits.txt' holds no limits}
    comments-only  "# nothing\n\n"           {limits.txt' holds no limits}
} {
    test checker-limits-$name "malformed limits file ($name): exit 2 with a clear message" -body {
        lassign [chk limits-$name "vout a 0.5\n" $limits] rc out
        list $rc [string match "FAIL checker: checker: *$msg" $out] [llength [split $out \n]] $out
    } -match glob -result [list 2 1 1 *]
}

test checker-limits-missing {a limits file that does not exist: exit 2 naming it} -body {
    lassign [run tclsh $CHK [wfile limits-missing/results.txt "vout a 0.5\n"] $OUT/limits-missing/none.txt] rc out
    list $rc [regexp {limits file '.*/none.txt' does not exist} $out]
} -result {2 1}

# ---------------------------------------------------------------- quantities on one side only
test checker-no-limit {a result quantity with no limit fails} -body {
    chk no-limit "vout a 0.5\nvcm a 0.6\n" "vout 0.4 0.95\n"
} -result {1 {PASS vout a 0.5 limits [0.4, 0.95]
FAIL vcm a 0.6: no limit for quantity 'vcm'
checker: 2 checked, 1 passed, 1 failed}}

test checker-no-result {a limit quantity with no result fails} -body {
    chk no-result "vout a 0.5\n" "vout 0.4 0.95\nidd 100e-6 350e-6\n"
} -result {1 {PASS vout a 0.5 limits [0.4, 0.95]
FAIL idd - <missing> limits [100e-6, 350e-6]: no result for quantity 'idd'
checker: 2 checked, 1 passed, 1 failed}}

cleanupTests

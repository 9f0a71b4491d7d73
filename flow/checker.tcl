# checker.tcl -- result checker for matchgrid benches.
#
# Sourceable proc library (namespace ::checker) plus a command line entry:
#   tclsh flow/checker.tcl RESULTS LIMITS
# exit 0 when every measurement passes, 1 on any failure, 2 on bad input
# (missing/empty results file; a missing or empty limits file, a limits line
# that is not 3 or 4 words, a limit that is not a number or -, a count that
# is not a non-negative integer).
#
# RESULTS: one measurement per line:   <quantity> <condition> <value>
#   e.g.   vout mos_tt/-40 0.595084
#   Blank lines and lines starting with # are ignored.
# LIMITS:  one quantity per line:      <quantity> <min> <max> ?<count>?
#   min/max: a number, or - for "no limit". count: the exact number of
#   results expected for that quantity (catches a run that wrote nothing).
#
# Limits are INCLUSIVE: a value equal to its minimum or maximum passes
# (min <= value <= max, compared as doubles, so 0.4, 0.40 and 4e-1 are the
# same limit). A value fails "below minimum" only when value < min and
# "above maximum" only when value > max.
# A number (value or limit) is a plain decimal: optional sign, digits with
# an optional fraction, optional exponent (0.5, -1.2E+09, .5, 3e-4), finite
# as a double. NaN, inf (any spelling), hex/binary/octal (0x10, which Tcl
# would read as a double but scan as 0.0) and overflows (1e999 = inf) are
# "not a number": a value fails, a limit is bad input (exit 2).
#
# Every result line is judged and printed as one line:
#   PASS vout mos_tt/-40 0.595084 limits [0.40, 0.95]
#   FAIL vout mos_tt/-40 1.02 limits [0.40, 0.95]: above maximum
# and so is every missing thing (FAIL ... missing value / no result / no limit
# / count). The last line is "checker: N checked, N passed, N failed".

namespace eval ::checker {
    namespace export read_results read_limits check run main isnum
}

# Parse a results file. Returns a list of {quantity condition value} with
# value "" when the line has no value. Errors on a missing or empty file.
proc ::checker::read_results {file} {
    if {![file exists $file]} {
        error "checker: result file '$file' does not exist"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        # Tolerate a value glued to junk (ngspice error text): keep the raw words.
        set words [regexp -all -inline {\S+} $line]
        # (no expr here: expr would reformat "1.2E+09" and choke on "nan")
        set q [lindex $words 0]
        set c [lindex $words 1]
        set v [join [lrange $words 2 end] " "]
        lappend out [list $q $c $v]
    }
    if {[llength $out] == 0} {
        error "checker: result file '$file' is empty"
    }
    return $out
}

# Parse a limits file. Returns a dict quantity -> {min max count}.
proc ::checker::read_limits {file} {
    if {![file exists $file]} {
        error "checker: limits file '$file' does not exist"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set lim [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 3 || [llength $w] > 4} {
            error "checker: $file:$n: expected '<quantity> <min> <max> ?<count>?', got '$line'"
        }
        lassign $w q mn mx cnt
        foreach x [list $mn $mx] {
            if {$x ne "-" && ![isnum $x]} {
                error "checker: $file:$n: limit '$x' is not a number or -"
            }
        }
        if {$cnt ne "" && ![regexp {^[0-9]+$} $cnt]} {
            error "checker: $file:$n: count '$cnt' is not a non-negative integer"
        }
        dict set lim $q [list $mn $mx $cnt]
    }
    if {[dict size $lim] == 0} {
        error "checker: limits file '$file' holds no limits"
    }
    return $lim
}

# 1 if x is a number as the header defines it (plain decimal, finite). The one rule for what a
# number is: flow/ledger.tcl, flow/datasheet.tcl and flow/cace.tcl call it too.
# Not "string is double": that accepts nan, inf, 0x10 and 1e999, which scan
# %g then reads as nothing, Inf or 0.0 (0x5 judged as 0.0 passed [-1, 1];
# 1e999 passed an open maximum; a limit "nan" crashed the checker).
proc ::checker::isnum {x} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} { return 0 }
    if {[scan $x %g n] != 1} { return 0 }
    return [expr {abs($n) <= 1.7976931348623157e308}]
}

# Numeric value of a limit without touching the caller's string (Tcl would
# otherwise reprint "1.17498E+09" as "1174980000.0").
proc ::checker::_num {x} { scan $x %g n; return $n }

proc ::checker::_fmt {mn mx} {
    if {$mn eq "-"} { set mn -inf }
    if {$mx eq "-"} { set mx +inf }
    return "\[$mn, $mx\]"
}

# Judge results against limits. Prints one line per measurement on chan.
# Returns a dict: checked passed failed fails (list of failure lines).
proc ::checker::check {results limits {chan stdout}} {
    set checked 0; set passed 0; set fails {}
    set seen [dict create]
    foreach r $results {
        lassign $r q c v
        incr checked
        dict incr seen $q
        if {![dict exists $limits $q]} {
            set line "FAIL $q $c $v: no limit for quantity '$q'"
        } else {
            lassign [dict get $limits $q] mn mx
            set lt [_fmt $mn $mx]
            if {$v eq ""} {
                set line "FAIL $q $c <missing> limits $lt: missing value"
            } elseif {![isnum $v]} {
                set line "FAIL $q $c $v limits $lt: value is not a number"
            } elseif {[scan $v %g num] != 1} {
                set line "FAIL $q $c $v limits $lt: value is not a number"
            } elseif {$mn ne "-" && $num < [_num $mn]} {
                set line "FAIL $q $c $v limits $lt: below minimum"
            } elseif {$mx ne "-" && $num > [_num $mx]} {
                set line "FAIL $q $c $v limits $lt: above maximum"
            } else {
                set line "PASS $q $c $v limits $lt"
            }
        }
        puts $chan $line
        if {[string match PASS* $line]} { incr passed } else { lappend fails $line }
    }
    # Quantities with limits but no (or the wrong number of) results.
    dict for {q l} $limits {
        lassign $l mn mx cnt
        set n [expr {[dict exists $seen $q] ? [dict get $seen $q] : 0}]
        if {$n == 0} {
            set line "FAIL $q - <missing> limits [_fmt $mn $mx]: no result for quantity '$q'"
            puts $chan $line; lappend fails $line; incr checked
        } elseif {$cnt ne "" && $n != $cnt} {
            set line "FAIL $q - count $n: expected $cnt results"
            puts $chan $line; lappend fails $line; incr checked
        }
    }
    set nf [llength $fails]
    puts $chan "checker: $checked checked, $passed passed, $nf failed"
    return [dict create checked $checked passed $passed failed $nf fails $fails]
}

# Files in, verdict out: 0 all pass, 1 a failure, 2 bad input (message on chan).
proc ::checker::run {resultfile limitfile {chan stdout}} {
    if {[catch {read_limits $limitfile} lim]} {
        puts $chan "FAIL checker: $lim"
        return 2
    }
    if {[catch {read_results $resultfile} res]} {
        puts $chan "FAIL checker: $res"
        return 2
    }
    set d [check $res $lim $chan]
    return [expr {[dict get $d failed] > 0 ? 1 : 0}]
}

proc ::checker::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checker.tcl RESULTS LIMITS"
        return 2
    }
    return [run {*}$argv]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::checker::main $::argv]
}

# flow/ledger.tcl -- the spec ledger (spec/ledger.tcl) filled with the values measured in one run.
#
#   tclsh flow/ledger.tcl ?-build DIR? ?-ledger FILE? ?-since STAMP? ?-release 0|1? ?-out FILE?
#                         ?-met FILE|none? ?-rules 0|1? ?-check 1? ?-spec FILE? ?-git DIR?
#
# For every row of the ledger: the values its bench wrote (results files under -build, one
# "<quantity> <condition> <value>" line each), at the row's three corners (typical and two
# extremes of spec/corners.tcl), judged against the limit in force; one line per row
#   id | brief | limit | typical | extreme 1 | extreme 2 | MC (runs, seed) | margin | STATUS
# with STATUS MET, NOT MET (a value past its limit, or a value that is not a number) or NOT
# MEASURED (no bench yet, no result at a corner, or a result file older than -since). Then the
# unmet list: every row NOT MET or NOT MEASURED, one per line. Limits are inclusive: a value equal
# to its limit meets it. A Monte Carlo sigma row (stat ucb95) is judged on the 95 % upper
# confidence bound of the sample sigma (chi-square with runs-1 degrees of freedom); a row whose src
# has `kit` is met at a corner only when the bench's ratio of that sigma over what the kit's
# mismatch gives is inside the bench's limits for it (its floor: issue 39).
# -since STAMP: only result files modified at or after STAMP count (make test touches it first,
# so a value from an earlier run can never fill a row). Default: build/ledger/run.stamp if it exists.
# -met FILE|none: the record of the rows met on main (default spec/met_rows.txt with the
# project's ledger, none with another -ledger). A recorded row that is not MET in this run (NOT MET,
# or NOT MEASURED: a met row may not silently become unmeasured) is MISSED and fails the run; a
# row not recorded stands in the unmet list only. A row MET and not recorded is named ("newly met":
# record it in the same change, so that a later miss fails).
# -rules 0|1 (default 1 with the project's ledger, 0 with another -ledger): first hold every limit
# to the specification (limit_violations: the limit rule; the brief's figure and the table of
# docs/spec.md section 13 (-spec, default the project's); the figures each row was first committed
# with, from the git history of spec/ledger.tcl in -git DIR, default the project). Each finding is
# a "ledger: FAIL: limit: <row>: ..." line and fails the run; a history that cannot be read is one.
# -check 1: those checks only, no report.
# Exit: 0 printed; 1 when a row met on main is missed, a limit is not the specification's, and with
# -release 1 while the unmet list holds a row ("release: REFUSED"); 2 on a malformed ledger or
# record, or bad arguments.
#
# Sourceable (namespace ::ledger): load, load_met, validate, rule_violations, spec_violations,
# history_violations, record_violations, limit_violations, figure, brief_figure, committed, fill,
# report, met_check, record_lines, quantities, foreign_fails, incomplete (for the tests of the
# benches), ucb95, kit_limits.

source [file join [file dirname [info script]] checker.tcl]
namespace eval ::ledger {
    variable top [file normalize [file join [file dirname [info script]] ..]]
    variable keys {id line brief from first limit revision unit scale block bench src corners mc use}
}

proc ::ledger::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# ---------------------------------------------------------------- loading and the schema
# Rows of a ledger file (default spec/ledger.tcl), validated; errors name the row and the field.
proc ::ledger::load {{file ""}} {
    variable top
    if {$file eq ""} { set file [file join $top spec ledger.tcl] }
    if {![file exists $file]} { error "ledger: '$file' does not exist" }
    if {[catch {read_rows [slurp $file]} rows]} { error "ledger: '$file' does not read as a ledger: $rows" }
    set errs [validate $rows]
    if {[llength $errs]} { error "ledger: '$file' is malformed:\n  [join $errs "\n  "]" }
    return $rows
}

# The rows a ledger's text sets (::matchgrid::ledger::rows), read in a safe interpreter, unchecked.
proc ::ledger::read_rows {text} {
    set i [interp create -safe]
    set rc [catch {$i eval $text; $i eval {set ::matchgrid::ledger::rows}} rows]
    interp delete $i
    if {$rc} { error $rows }
    return $rows
}

# The lines of a record of met rows that say something: {number text} each, "#" starting a
# comment (also after an id), blank lines left out.
proc ::ledger::record_lines {text} {
    set out {}; set n 0
    foreach l [split $text \n] {
        incr n
        set l [string trim [lindex [split $l #] 0]]
        if {$l ne ""} { lappend out [list $n $l] }
    }
    return $out
}

# The record of the rows met on main: ids of `rows`, one per line (record_lines). Errors: no
# file, an id that is not a row, an id twice, a line of two words.
proc ::ledger::load_met {file rows} {
    if {![file isfile $file]} { error "ledger: the record of met rows '$file' does not exist" }
    set ids [lmap r $rows { dict get $r id }]
    set met {}; set errs {}
    foreach nl [record_lines [slurp $file]] {
        lassign $nl n l
        if {[llength [regexp -all -inline {\S+} $l]] != 1} { lappend errs "line $n: one row id per line, got '$l'"; continue }
        if {$l ni $ids} { lappend errs "line $n: '$l' is not a row of the ledger"; continue }
        if {$l in $met} { lappend errs "line $n: '$l' is recorded twice"; continue }
        lappend met $l
    }
    if {[llength $errs]} { error "ledger: the record of met rows '$file' is malformed:\n  [join $errs "\n  "]" }
    return $met
}

proc ::ledger::is_limit {x} { expr {$x eq "-" || [string is double -strict $x]} }

# Schema errors of a list of rows (empty: well-formed).
proc ::ledger::validate {rows} {
    variable keys
    set errs {}; set ids {}
    if {![llength $rows]} { return [list "no rows"] }
    set sets [corner_sets]
    foreach r $rows {
        if {[catch {dict size $r}]} { lappend errs "a row is not a key-value list: [string range $r 0 60]"; continue }
        set id [expr {[dict exists $r id] ? [dict get $r id] : "?"}]
        foreach k $keys { if {![dict exists $r $k]} { lappend errs "$id: no field '$k'" } }
        foreach k [dict keys $r] { if {$k ni $keys} { lappend errs "$id: unknown field '$k'" } }
        if {[llength $errs]} continue
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { lappend errs "$id: id must be lower-case letters, digits, _" }
        if {$id in $ids} { lappend errs "$id: id appears twice" }
        lappend ids $id
        foreach k {first limit} {
            set l [dict get $r $k]
            if {[llength $l] != 2 || ![is_limit [lindex $l 0]] || ![is_limit [lindex $l 1]]} {
                lappend errs "$id: $k must be {min max}, each a number or -: '$l'"; continue
            }
            lassign $l mn mx
            if {$mn eq "-" && $mx eq "-"} { lappend errs "$id: $k has no side" }
            if {$mn ne "-" && $mx ne "-" && $mn > $mx} { lappend errs "$id: $k min $mn above max $mx" }
        }
        if {[string trim [dict get $r brief]] eq ""} { lappend errs "$id: empty brief" }
        set from [dict get $r from]
        if {[dict get $r brief] eq "derived"} {
            if {![regexp {^docs/spec\.md \S+} $from]} { lappend errs "$id: a derived row names its docs/spec.md section in 'from'" }
        } elseif {$from ne "brief"} { lappend errs "$id: a brief row has from 'brief'" }
        if {![string is double -strict [dict get $r scale]] || [dict get $r scale] <= 0} { lappend errs "$id: scale must be a positive number" }
        if {[dict get $r mc] ni {0 1}} { lappend errs "$id: mc must be 0 or 1" }
        set cs [dict get $r corners]
        if {![llength $cs]} { lappend errs "$id: no corners" }
        foreach c $cs { if {$c ni $sets} { lappend errs "$id: corner '$c' is not a one-corner set of spec/corners.tcl" } }
        set src [dict get $r src]
        if {$src ne "none"} {
            if {[catch {dict size $src}] || ![dict exists $src file] || ![dict exists $src q]} {
                lappend errs "$id: src must be none or {file F q Q ...}"
            } else {
                foreach k [dict keys $src] { if {$k ni {file q si stat runs minruns cond kit}} { lappend errs "$id: src has an unknown key '$k'" } }
                if {[dict exists $src kit] && [catch {kit_limits $src} msg]} { lappend errs "$id: $msg" }
                set st [expr {[dict exists $src stat] ? [dict get $src stat] : "value"}]
                if {$st ni {value ucb95}} { lappend errs "$id: src stat must be value or ucb95" }
                if {$st eq "ucb95" && ![dict exists $src runs]} { lappend errs "$id: src stat ucb95 needs 'runs'" }
                if {[dict exists $src minruns] && (![string is integer -strict [dict get $src minruns]] || [dict get $src minruns] < 2)} {
                    lappend errs "$id: src minruns must be an integer >= 2"
                }
                if {[dict exists $src si] && (![string is double -strict [dict get $src si]] || [dict get $src si] <= 0)} {
                    lappend errs "$id: src si must be a positive number"
                }
            }
        }
        set rev [dict get $r revision]
        if {[llength $rev]} {
            if {[catch {dict size $rev}] || [lsort [dict keys $rev]] ne {factor reason section}} {
                lappend errs "$id: revision must be {} or one {section S factor F reason R}"
            }
        }
        foreach u [dict get $r use] {
            if {[llength $u] ni {3 4} || [lindex $u 2] ni {min max both}} {
                lappend errs "$id: use entry '$u' must be {file quantity min|max|both ?si?}"
            }
        }
    }
    return $errs
}

# Names of the sets of spec/corners.tcl that are one corner each.
proc ::ledger::corner_sets {} {
    variable top
    if {![llength [info commands ::matchgrid::corners::set_of]]} {
        uplevel #0 [list source [file join $top spec corners.tcl]]
    }
    set out {}
    foreach n [dict keys [matchgrid::corners::field sets]] {
        if {$n ne "full" && [llength [matchgrid::corners::set_of $n]] == 1} { lappend out $n }
    }
    return $out
}

# The tags by which a bench names the corner of set `name`: the full tag of spec/corners.tcl
# (tt_typ_typ_T27_Lnom_Hnom) and the logic benches' tag (tt_T27_Lnom).
proc ::ledger::tags {name} {
    corner_sets
    set c [lindex [matchgrid::corners::set_of $name] 0]
    return [list [dict get $c tag] "[dict get $c mos]_T[dict get $c temp]_L[dict get $c vddl_name]"]
}

# docs/spec.md as dict: section number (the "N" of a heading "## N. title") -> its text
proc ::ledger::spec_sections {md} {
    set out [dict create]; set cur ""
    foreach l [split $md \n] {
        if {[regexp {^#+ (\d+)\.} $l -> n]} { set cur $n; dict set out $cur "$l\n"; continue }
        if {$cur ne ""} { dict append out $cur "$l\n" }
    }
    return $out
}

# ---------------------------------------------------------------- the limit rule
# Rows that break the limit rule: a limit differs from its first figure only through one revision,
# by a factor of 2 at most (same sign), whose section (its number) is a heading of docs/spec.md
# that names the row; the stated factor is the real one (within 1 %); a derived row's 'from'
# section exists.
proc ::ledger::rule_violations {rows {specmd ""}} {
    variable top
    if {$specmd eq ""} { set specmd [file join $top docs spec.md] }
    set secs [spec_sections [slurp $specmd]]
    set bad {}
    foreach r $rows {
        set id [dict get $r id]
        set rev [dict get $r revision]
        set first [dict get $r first]; set lim [dict get $r limit]
        if {[regexp {^docs/spec\.md (\S+)$} [dict get $r from] -> fs] && ![dict exists $secs $fs]} {
            lappend bad "$id: its line comes from docs/spec.md section $fs, which is not a numbered heading there"
        }
        if {![llength $rev]} {
            if {$first ne $lim} { lappend bad "$id: limit {$lim} differs from its first figure {$first} without a revision" }
            continue
        }
        set worst 1.0
        foreach a $first b $lim side {min max} {
            if {$a eq $b} continue
            if {$a eq "-" || $b eq "-"} { lappend bad "$id: revision opens or closes the $side side ($a -> $b)"; continue }
            if {$a == 0 || $b == 0 || ($a < 0) != ($b < 0)} { lappend bad "$id: revision of the $side side $a -> $b is not a factor"; continue }
            set f [expr {double($b) / $a}]
            if {$f > 2.0 + 1e-9 || $f < 0.5 - 1e-9} { lappend bad "$id: $side limit revised by a factor of [format %.3g $f] ($a -> $b): at most 2" }
            if {abs(log($f)) > abs(log($worst))} { set worst $f }
        }
        if {$worst == 1.0} { lappend bad "$id: a revision that changes nothing" }
        set sf [dict get $rev factor]
        if {![string is double -strict $sf] || $sf <= 0 || abs($sf / $worst - 1.0) > 0.01} {
            lappend bad "$id: revision states factor $sf, the limit moved by [format %.4g $worst]"
        }
        set sec [dict get $rev section]
        if {![dict exists $secs $sec]} {
            lappend bad "$id: revision section '$sec' is not a numbered heading of docs/spec.md"
        } elseif {[string first $id [dict get $secs $sec]] < 0} {
            lappend bad "$id: docs/spec.md section $sec does not name the row"
        }
        if {[string trim [dict get $rev reason]] eq ""} { lappend bad "$id: revision without a reason" }
    }
    return $bad
}

# ---------------------------------------------------------------- the specification's figures
# A limit is the specification's figure: a brief row's is read from the brief's own words (its
# `brief` field, held verbatim by tests/ledger.test), every row's is written in the table of
# docs/spec.md section 13, and each row's figures are the ones it was first committed with. A
# number moved in the ledger (its first figure and its limit together, with or without a datasheet)
# is a revision whether or not one is written, and fails here unless it is one that follows the rule.

# The units a figure is written in: the SI value of one unit.
namespace eval ::ledger {
    variable units {{} 1 V 1 Vpp 1 mV 1e-3 LSB 1 dB 1 GS/s 1e9 GHz 1e9 mW 1e-3 mm^2 1e-6
                    um^2 1e-12 fF 1e-15 ps 1e-12 uA 1e-6}
    variable numre {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}
proc ::ledger::si {x u what} {
    variable units
    if {![string is double -strict $x]} { error "$what: '$x' is not a number" }
    if {![dict exists $units $u]} { error "$what: unknown unit '$u' (known: [lsort [dict keys $units]])" }
    return [expr {double($x) * [dict get $units $u]}]
}

# A figure as docs/spec.md section 13 writes it, as {min max} in SI units:
#   "<= X unit" (a maximum), ">= X unit" (a minimum), "A .. B unit", "+-X unit", "= X unit".
proc ::ledger::figure {text} {
    variable numre
    set t [string trim $text]
    set w "figure '$text'"
    if {[regexp "^(<=|>=|=|\\+-) *($numre) *(\\S*)\$" $t -> op x u]} {
        set v [si $x $u $w]
        switch -- $op {
            <= { return [list - $v] }
            >= { return [list $v -] }
            =  { return [list $v $v] }
            +- { return [list [expr {-$v}] $v] }
        }
    }
    if {[regexp "^($numre) *\\.\\. *($numre) *(\\S*)\$" $t -> a b u]} { return [list [si $a $u $w] [si $b $u $w]] }
    error "$w does not read as a limit (<= X unit, >= X unit, A .. B unit, +-X unit, = X unit)"
}

# The brief's figure, from its own words, as {min max} in SI units:
#   "< X unit", "<= X unit", "no ... above X unit": a maximum; ">= X unit", and a rate without a
#   sign ("X GS/s ..."): a minimum; "within X unit": +-X; "A unit +-D unit": A-D .. A+D;
#   "X Vpp ... (LSB Y mV)": the full scale, X +- LSB/2 (docs/spec.md section 13: the gain error
#   the INL line allows).
proc ::ledger::brief_figure {text} {
    variable numre
    set n $numre
    set w "the brief's figure '$text'"
    if {[regexp "^($n) (Vpp) .*\\(LSB ($n) (\\S+)\\)\$" $text -> x u l lu]} {
        set x [si $x $u $w]; set h [expr {[si $l $lu $w] / 2.0}]
        return [list [expr {$x - $h}] [expr {$x + $h}]]
    }
    if {[regexp "^<=? ($n) (\\S+)\$" $text -> x u]}              { return [list - [si $x $u $w]] }
    if {[regexp "^no \\S+ above ($n) (\\S+)( |\$)" $text -> x u]} { return [list - [si $x $u $w]] }
    if {[regexp "^>= ($n) (\\S+)( |\$)" $text -> x u]}          { return [list [si $x $u $w] -] }
    if {[regexp "^($n) (GS/s)( |\$)" $text -> x u]}             { return [list [si $x $u $w] -] }
    if {[regexp "^within ($n) (\\S+)( |\$)" $text -> x u]}      { set v [si $x $u $w]; return [list [expr {-$v}] $v] }
    if {[regexp "^($n) (\\S+) \\+-($n) (\\S+)\$" $text -> x u d du]} {
        set x [si $x $u $w]; set d [si $d $du $w]
        return [list [expr {$x - $d}] [expr {$x + $d}]]
    }
    error "$w does not read as a limit"
}

# Two limits {min max} the same: the same open sides, the numbers equal to 1e-9.
proc ::ledger::same_limit {a b} {
    foreach x $a y $b {
        if {($x eq "-") != ($y eq "-")} { return 0 }
        if {$x eq "-"} continue
        if {![string is double -strict $x] || ![string is double -strict $y]} { return 0 }
        if {abs($x - $y) > 1e-9 * max(abs($x), abs($y))} { return 0 }
    }
    return [expr {[llength $a] == 2 && [llength $b] == 2}]
}

# A limit {min max} as a message prints it (6 digits).
proc ::ledger::limit_text {l} { lmap x $l { expr {[string is double -strict $x] ? [format %.6g $x] : $x} } }

# The table of docs/spec.md section 13 (sec13: its text): id -> {figure limit section}, one line
# "| `id` | figure as first written | limit in force | section | reason |" per row; a row with
# more than one line maps to "dup".
proc ::ledger::spec_table {sec13} {
    set out [dict create]
    foreach l [split $sec13 \n] {
        if {![regexp {^\| *`([a-z0-9_]+)` *\|([^|]*)\|([^|]*)\|([^|]*)\|} $l -> id f lim s]} continue
        if {[dict exists $out $id]} { dict set out $id {dup} ; continue }
        dict set out $id [list [string trim $f] [string trim $lim] [string trim $s]]
    }
    return $out
}

# Rows whose figures are not the specification's: first against the brief's words (brief rows)
# and against the table of docs/spec.md section 13 (every row), the limit in force against the
# table, the table's section against the row's; a table line naming no row.
proc ::ledger::spec_violations {rows {specmd ""}} {
    variable top
    if {$specmd eq ""} { set specmd [file join $top docs spec.md] }
    set secs [spec_sections [slurp $specmd]]
    if {![dict exists $secs 13]} { return [list "docs/spec.md has no section 13 (the table of every row's figure)"] }
    set tab [spec_table [dict get $secs 13]]
    if {![dict size $tab]} { return [list "docs/spec.md section 13 has no table of the rows' figures (| `id` | figure | limit in force | section | reason |)"] }
    set bad {}; set ids {}
    foreach r $rows {
        set id [dict get $r id]; lappend ids $id
        set first [dict get $r first]; set lim [dict get $r limit]
        if {[dict get $r from] eq "brief"} {
            if {[catch {brief_figure [dict get $r brief]} b]} {
                lappend bad "$id: $b"
            } elseif {![same_limit $first $b]} {
                lappend bad "$id: first {$first} is not the brief's figure '[dict get $r brief]' {[limit_text $b]}: a changed limit is a revision"
            }
        }
        if {![dict exists $tab $id]} { lappend bad "$id: no line in the table of docs/spec.md section 13"; continue }
        if {[dict get $tab $id] eq "dup"} { lappend bad "$id: more than one line in the table of docs/spec.md section 13"; continue }
        lassign [dict get $tab $id] ft lt st
        foreach {what txt val} [list "first" $ft $first "limit" $lt $lim] {
            if {[catch {figure $txt} v]} { lappend bad "$id: docs/spec.md section 13: $v"; continue }
            if {![same_limit $val $v]} {
                lappend bad "$id: $what {$val} is not docs/spec.md's figure '$txt' {[limit_text $v]}: a changed limit is a revision"
            }
        }
        set fs [expr {[dict get $r from] eq "brief" ? "brief" : [lindex [dict get $r from] 1]}]
        if {$st ne $fs} { lappend bad "$id: docs/spec.md section 13 gives its line to '$st', the ledger to '$fs'" }
    }
    foreach id [dict keys $tab] { if {$id ni $ids} { lappend bad "$id: docs/spec.md section 13 has a line for it, the ledger no row" } }
    return $bad
}

# What git said, without Tcl's own line for its exit status.
proc ::ledger::git_said {t} { string trim [regsub {\s*child process exited abnormally$} $t ""] }

# The committed versions of `path` in the git repository at `dir`, oldest first: {commit text}
# each. An error when the history cannot be read (no git, no repository, a git error) or holds
# no version: a check that cannot read it must fail, not pass on an empty history.
proc ::ledger::committed {dir path} {
    set dir [file normalize $dir]
    if {[catch {exec git -C $dir rev-parse --show-prefix --show-toplevel 2>@1} gtop opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "POSIX"} { error "git is not on PATH" }
        error "'$dir' is not a git repository: [git_said $gtop]"
    }
    # a tree without its history inside another repository must not read that one's history:
    # the folder is the repository's top (git's prefix for it is empty)
    lassign [split $gtop \n] prefix gtop
    if {$prefix ne ""} { error "'$dir' is not the top of a git repository (git answers for '$gtop')" }
    # a shallow clone holds only its last commits: an older version would be missed unseen
    if {[catch {exec git -C $dir rev-parse --is-shallow-repository 2>@1} shallow]} {
        error "git rev-parse in '$dir' failed: [git_said $shallow]"
    }
    if {$shallow ne "false"} { error "'$dir' is a shallow clone: its history is cut short (git fetch --unshallow gives the whole of it)" }
    if {[catch {exec git -C $dir log --reverse --format=%H -- $path 2>@1} revs]} {
        error "git log of $path in '$dir' failed: [git_said $revs]"
    }
    if {![llength $revs]} { error "no committed version of $path in '$dir'" }
    set out {}
    foreach c $revs {
        if {[catch {exec git -C $dir show $c:$path 2>@1} t]} {
            if {[string match "*does not exist in*" $t] || [string match "*exists on disk, but not in*" $t]} continue
            error "git show $c:$path in '$dir' failed: [git_said $t]"
        }
        lappend out [list $c $t]
    }
    return $out
}

# Rows once recorded as met that left the record without a reason (issue 40): every id that any
# committed version of spec/met_rows.txt in the repository at `dir` (default: the project) held
# must be in `met` (the record now, ids) or named under "Rows given up" in section 13 of `spec`
# (default docs/spec.md). A history that cannot be read is a finding naming why, and so is a
# section 13 without that line: a check that cannot compare must fail, not pass on nothing.
proc ::ledger::record_violations {met {dir ""} {spec ""}} {
    variable top
    if {$dir eq ""} { set dir $top }
    if {$spec eq ""} { set spec [file join $top docs spec.md] }
    if {[catch {committed $dir spec/met_rows.txt} vers]} {
        return [list "the history of spec/met_rows.txt cannot be read ($vers): the rows once recorded as met cannot be compared"]
    }
    set secs [spec_sections [slurp $spec]]
    set sec [expr {[dict exists $secs 13] ? [dict get $secs 13] : ""}]
    if {![regexp -line {^Rows given up \([^)]*\): (.*)$} $sec -> up]} {
        return [list "no 'Rows given up' line in section 13 of $spec"]
    }
    set given [lmap g [regexp -all -inline {`[a-z0-9_]+`} $up] { string trim $g `}]
    set last [dict create]
    foreach v $vers {
        lassign $v c t
        foreach nl [record_lines $t] { dict set last [lindex $nl 1] [string range $c 0 9] }
    }
    set bad {}
    foreach id [lsort [dict keys $last]] {
        if {$id ni $met && $id ni $given} {
            lappend bad "$id: recorded as met in spec/met_rows.txt up to commit [dict get $last $id], not recorded now and not named under 'Rows given up' in docs/spec.md section 13"
        }
    }
    return $bad
}

# Rows whose figures moved since they were committed: a first figure that is not the one the row
# was first committed with; a limit that has taken more than one value besides its first over the
# committed versions and now (a limit changes once). dir: the repository holding spec/ledger.tcl's
# history (default: the project). An unreadable history is a violation.
proc ::ledger::history_violations {rows {dir ""}} {
    variable top
    if {$dir eq ""} { set dir $top }
    if {[catch {committed $dir spec/ledger.tcl} vers]} {
        return [list "the history of spec/ledger.tcl cannot be read ($vers): the figures the rows were committed with cannot be compared"]
    }
    set orig [dict create]; set lims [dict create]
    foreach v $vers {
        lassign $v c t
        if {[catch {read_rows $t} old]} { return [list "spec/ledger.tcl of commit [string range $c 0 9] does not read: $old"] }
        foreach r $old {
            if {[catch {dict get $r id} id] || ![dict exists $r first] || ![dict exists $r limit]} continue
            if {![dict exists $orig $id]} { dict set orig $id [list [dict get $r first] [string range $c 0 9]] }
            dict lappend lims $id [dict get $r limit]
        }
    }
    set bad {}
    foreach r $rows {
        set id [dict get $r id]
        if {![dict exists $orig $id]} continue
        lassign [dict get $orig $id] f0 c0
        if {![same_limit [dict get $r first] $f0]} {
            lappend bad "$id: first {[dict get $r first]} is not the figure the row was committed with {$f0} (commit $c0): a first figure never changes"
        }
        set seen {}
        foreach l [concat [dict get $lims $id] [list [dict get $r limit]]] {
            if {[same_limit $l $f0]} continue
            set new 1
            foreach s $seen { if {[same_limit $s $l]} { set new 0 } }
            if {$new} { lappend seen $l }
        }
        if {[llength $seen] > 1} {
            lappend bad "$id: its limit has taken [llength $seen] values besides its first figure {$f0}: [join [lmap s $seen {list $s}] {, }]; a limit changes once"
        }
    }
    return $bad
}

# Every check of the ledger's limits: the schema's rule, the specification's figures, the history.
proc ::ledger::limit_violations {rows {specmd ""} {dir ""}} {
    concat [rule_violations $rows $specmd] [spec_violations $rows $specmd] [history_violations $rows $dir]
}

# ---------------------------------------------------------------- results
# {quantity condition value} lines of a results file ("" when it does not exist).
proc ::ledger::read_results {f} {
    set out {}
    if {![file exists $f]} { return $out }
    foreach l [split [slurp $f] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        lappend out [list [lindex $w 0] [lindex $w 1] [join [lrange $w 2 end] " "]]
    }
    return $out
}

# src kit {q Q limits FILE}: a Monte Carlo sigma row is judged only with the bench's own ratio of
# that sigma over what the kit's mismatch gives (Q, e.g. offset_mc_sigma_rel) inside FILE's limits
# for Q (a .limits file of the project; its minimum is the floor, above 0). Returns {min max}.
proc ::ledger::kit_limits {src} {
    variable top
    set k [dict get $src kit]
    if {[catch {dict size $k}] || [lsort [dict keys $k]] ne {limits q}} { error "src kit must be {q Q limits FILE}" }
    if {![llength [info commands ::datasheet::read_limits]]} { source [file join $top flow datasheet.tcl] }
    set f [file join $top [dict get $k limits]]
    variable kit_cache
    set key [list $f [expr {[file exists $f] ? [file mtime $f] : ""}]]
    if {![info exists kit_cache] || ![dict exists $kit_cache $key]} {
        if {[catch {::datasheet::read_limits $f} L]} { error "src kit: $L" }
        dict set kit_cache $key $L
    }
    set L [dict get $kit_cache $key]
    set i [lsearch -exact -index 0 $L [dict get $k q]]
    if {$i < 0 || [llength [lindex $L $i]] != 4} { error "src kit: [dict get $k limits] has no line for [dict get $k q]" }
    lassign [lindex $L $i] - mn mx
    if {$mn eq "-" || $mn <= 0} { error "src kit: [dict get $k q] in [dict get $k limits] has no minimum above 0" }
    return [list $mn $mx]
}

# Is a results line's condition one of the row's at the corner with these tags?
proc ::ledger::at {src cond tags} {
    if {[dict exists $src cond]} { return [string match [dict get $src cond] $cond] }
    return [cond_at $cond $tags]
}

# Does condition `cond` belong to the corner with these tags (one /-separated segment)?
proc ::ledger::cond_at {cond tags} {
    foreach s [split $cond /] { if {$s in $tags} { return 1 } }
    return 0
}

# a number as flow/checker.tcl reads values (::checker::isnum) as a double, else "" (nan, inf,
# 0x5, 1e999, junk are not numbers)
proc ::ledger::num {v} {
    if {![::checker::isnum $v]} { return "" }
    return [expr {double($v)}]
}

# chi-square quantile (Wilson-Hilferty), p = 0.05, k degrees of freedom; UCB95 of a sample sigma
proc ::ledger::ucb95 {s n} {
    set k [expr {$n - 1.0}]
    set z -1.6448536
    set q [expr {$k * (1.0 - 2.0 / (9.0 * $k) + $z * sqrt(2.0 / (9.0 * $k))) ** 3}]
    return [expr {$s * sqrt($k / $q)}]
}

# Margin of value v against {min max} in SI: the smaller of the two sides' distances, relative
# to the limit where it is not zero. Returns {margin relative?} with margin < 0 past the limit.
# A zero limit side is measured against the width of a two-sided limit instead (0 .. 400 ps:
# 316 ps is 21 % from the maximum and 79 % of the width from the minimum); a lone zero side
# (= 0, >= 0 alone) gives an absolute margin.
proc ::ledger::margin {v lim} {
    lassign $lim mn mx
    set best ""
    set width [expr {$mn ne "-" && $mx ne "-" ? abs($mx - $mn) : 0}]
    foreach l [list $mn $mx] s {1 -1} {
        if {$l eq "-"} continue
        set d [expr {$s * ($v - $l)}]
        set ref [expr {$l != 0 ? abs($l) : $width}]
        set m [expr {$ref != 0 ? $d / $ref : $d}]
        set rel [expr {$ref != 0}]
        if {$best eq "" || $m < [lindex $best 0]} { set best [list $m $rel] }
    }
    return $best
}

# One row filled: dict status, cols (list of display strings), mc, margin, reason, worst
proc ::ledger::fill {r build since} {
    set src [dict get $r src]
    set lim [dict get $r limit]
    set scale [dict get $r scale]
    set ncol [llength [dict get $r corners]]
    set cols [lrepeat $ncol "-"]
    if {$src eq "none"} {
        return [dict create status "NOT MEASURED" cols $cols mc - margin - reason "no bench yet: [dict get $r block] not built"]
    }
    set f [file join $build [dict get $src file]]
    if {![file exists $f]} {
        return [dict create status "NOT MEASURED" cols $cols mc - margin - reason "no results: [dict get $src file] not written in this run"]
    }
    if {$since ne "" && [file mtime $f] < $since} {
        return [dict create status "NOT MEASURED" cols $cols mc - margin - reason "stale: [dict get $src file] is older than this run"]
    }
    set si [expr {[dict exists $src si] ? [dict get $src si] : 1.0}]
    set stat [expr {[dict exists $src stat] ? [dict get $src stat] : "value"}]
    # one read per file and version, however many rows read it
    variable cache
    set key [list $f [file mtime $f] [file size $f]]
    if {![info exists cache] || ![dict exists $cache $key]} { dict set cache $key [read_results $f] }
    set res [dict get $cache $key]
    set cols {}; set missing {}; set failed {}; set worst ""; set mcs {}
    foreach c [dict get $r corners] {
        set tags [tags $c]
        set vals {}
        foreach l $res {
            lassign $l q cond v
            if {$q ni [dict get $src q] || ![at $src $cond $tags]} continue
            lappend vals $v
        }
        if {![llength $vals]} { lappend cols "-"; lappend missing $c; continue }
        if {[dict exists $src kit]} {
            # the sigma counts only as a draw of the kit's mismatch: the bench's ratio over it
            set kq [dict get $src kit q]
            lassign [kit_limits $src] kmn kmx
            set kv {}
            foreach l $res { lassign $l q cond v; if {$q eq $kq && [at $src $cond $tags]} { lappend kv $v } }
            if {[llength $kv] != 1 || [num [lindex $kv 0]] eq ""} {
                set what [expr {[llength $kv] > 1 ? "[llength $kv] values of $kq" : [llength $kv] == 0 ? "no $kq" : [lindex $kv 0] eq "" ? "$kq without a value" : "$kq '[lindex $kv 0]'"}]
                lappend failed "$c: $what: the sigma is not judged against what the kit's mismatch gives"
            } elseif {[set x [num [lindex $kv 0]]] < $kmn || ($kmx ne "-" && $x > $kmx)} {
                lappend failed "$c: sigma [fmt $x] x what the kit's mismatch gives, outside \[$kmn, $kmx\] ($kq)"
            }
        }
        set show ""
        if {$stat eq "ucb95"} {
            set runs ""; set seed ""
            foreach l $res {
                lassign $l q cond v
                if {$q eq [dict get $src runs] && [cond_at $cond $tags] && [regexp {/seed(\d+)$} $cond -> sd]} { set runs $v; set seed $sd }
            }
            if {$runs eq "" || ![string is integer -strict $runs]} {
                lappend cols "no run count"; lappend missing $c; continue
            }
            set minruns [expr {[dict exists $src minruns] ? [dict get $src minruns] : 20}]
            if {$runs < $minruns} { lappend cols "$runs runs < $minruns"; lappend missing $c; continue }
            lappend mcs "$runs runs seed $seed"
            set s [num [lindex $vals 0]]
            if {[llength $vals] != 1} { lappend cols "[llength $vals] sigmas"; lappend failed "$c: [llength $vals] sigma values"; continue }
            if {$s eq ""} { lappend cols [lindex $vals 0]; lappend failed "$c: sigma [lindex $vals 0]"; continue }
            set u [expr {[ucb95 [expr {$s * $si}] $runs]}]
            set vals [list [expr {$u / $si}]]
            set show "s [fmt [expr {$s * $si / $scale}]] ucb "
        }
        # every value judged; the column shows the one with the least margin (a value that is not
        # a number fails the row and is shown as written)
        set cw ""; set cv ""; set bad ""
        foreach v $vals {
            set x [num $v]
            if {$x eq ""} { if {$v eq ""} { set bad "(no value)" } else { set bad $v }; break }
            set x [expr {$x * $si}]
            set m [margin $x $lim]
            if {$cw eq "" || [lindex $m 0] < [lindex $cw 0]} { set cw $m; set cv $x }
        }
        if {$bad ne ""} { lappend cols "$show$bad"; lappend failed "$c: value $bad"; continue }
        # past the limit: beyond a part in 1e9 of it (a value written at its limit in the file's
        # unit, 0.3 mV = 0.3 * 1e-3, lands one rounding step off the limit written in SI)
        if {[lindex $cw 0] < ([lindex $cw 1] ? -1e-9 : 0)} { lappend failed [string map {"  " " "} "$c: [fmt [expr {$cv / $scale}]] [dict get $r unit] past the limit"] }
        if {$worst eq "" || [lindex $cw 0] < [lindex $worst 0]} { set worst $cw }
        lappend cols "$show[fmt [expr {$cv / $scale}]]"
    }
    set mc [expr {[llength $mcs] ? [join [lsort -unique $mcs] ", "] : "-"}]
    set mtxt "-"
    if {$worst ne ""} {
        set m [expr {[lindex $worst 0] + 0.0}]
        if {[lindex $worst 1]} {
            set mtxt "[format %+.1f [expr {abs($m) < 5e-4 ? 0.0 : 100.0 * $m}]] %"
        } else { set mtxt [string trim "[format %+.4g [expr {$m / $scale}]] [dict get $r unit]"] }
    }
    if {[llength $failed]} {
        set st "NOT MET"; set why [join $failed "; "]
    } elseif {[llength $missing]} {
        set st "NOT MEASURED"; set why "no result at [join $missing {, }]"
    } else { set st MET; set why "" }
    return [dict create status $st cols $cols mc $mc margin $mtxt reason $why]
}

proc ::ledger::fmt {x} { return [format %.4g $x] }

proc ::ledger::fmt_limit {r} {
    lassign [dict get $r limit] mn mx
    set s [dict get $r scale]; set u [dict get $r unit]
    if {$mn ne "-" && $mx ne "-" && $mn == $mx} { set t "= [fmt [expr {$mn / $s}]]" } \
    elseif {$mn ne "-" && $mx ne "-"} { set t "[fmt [expr {$mn / $s}]] .. [fmt [expr {$mx / $s}]]" } \
    elseif {$mn ne "-"} { set t ">= [fmt [expr {$mn / $s}]]" } else { set t "<= [fmt [expr {$mx / $s}]]" }
    if {$u ne ""} { append t " $u" }
    if {[llength [dict get $r revision]]} { append t " (rev. [dict get $r revision section], x[dict get $r revision factor])" }
    return $t
}

# ---------------------------------------------------------------- the report
# Prints the ledger and the unmet list on chan; returns the unmet list (one "id: STATUS ..." each).
proc ::ledger::report {rows build since {chan stdout}} {
    variable top
    set hdr [list id brief limit]
    set cnames [dict get [lindex $rows 0] corners]
    lappend hdr "typical ([lindex $cnames 0])" "extreme 1 ([lindex $cnames 1])" "extreme 2 ([lindex $cnames 2])" "MC (runs, seed)" margin STATUS
    puts $chan "ledger: [llength $rows] rows, values measured [expr {$since eq "" ? "(no run stamp)" : "since [clock format $since -format {%Y-%m-%d %H:%M:%S}]"}] in $build"
    puts $chan [join $hdr " | "]
    set unmet {}; set n [dict create MET 0 "NOT MET" 0 "NOT MEASURED" 0]
    foreach r $rows {
        set f [fill $r $build $since]
        set cols [dict get $f cols]
        while {[llength $cols] < 3} { lappend cols "" }
        set u [dict get $r unit]
        set line [list [dict get $r id] [dict get $r brief] [fmt_limit $r]]
        foreach c $cols {
            if {$u ne "" && [llength $c] && [string is double -strict [lindex $c end]]} { append c " $u" }
            lappend line $c
        }
        lappend line [dict get $f mc] [dict get $f margin] [dict get $f status]
        puts $chan [join $line " | "]
        dict incr n [dict get $f status]
        if {[dict get $f status] ne "MET"} {
            lappend unmet "[dict get $r id]: [dict get $f status] - [dict get $r line] ([dict get $f reason])"
        }
    }
    puts $chan ""
    puts $chan "unmet list ([llength $unmet] rows):"
    foreach u $unmet { puts $chan "  $u" }
    puts $chan "ledger: [llength $rows] rows, [dict get $n MET] met, [dict get $n {NOT MET}] not met, [dict get $n {NOT MEASURED}] not measured"
    return $unmet
}

# The rows met on main (`met`, ids) against this run's unmet list (report's, "id: STATUS ..."
# entries) over the ids of the ledger's rows: dict missed {entry ...} (recorded and NOT MET or NOT
# MEASURED) and newly {id ...} (MET, not recorded).
proc ::ledger::met_check {met ids unmet} {
    set missed {}; set out {}
    foreach u $unmet {
        set id [lindex [split $u :] 0]
        lappend out $id
        if {$id in $met} { lappend missed $u }
    }
    set newly [lmap id $ids { if {$id in $out || $id in $met} continue; set id }]
    return [dict create missed $missed newly $newly]
}

# Prints the check of the rows met on main on chan; returns 1 when one is missed.
proc ::ledger::met_report {met metfile ids unmet {chan stdout}} {
    set c [met_check $met $ids $unmet]
    set missed [dict get $c missed]
    puts $chan ""
    puts $chan "rows met on main ([llength $met] recorded in $metfile): [expr {[llength $met] - [llength $missed]}] met, [llength $missed] missed"
    foreach m $missed { puts $chan "  MISSED $m" }
    if {[llength [dict get $c newly]]} {
        puts $chan "newly met (not in $metfile; record them in this change, so that a later miss fails): [join [dict get $c newly] {, }]"
    }
    if {[llength $missed]} {
        puts $chan "ledger: FAIL: [llength $missed] row(s) met on main missed: [join [lmap m $missed { lindex [split $m :] 0 }] {, }]"
        return 1
    }
    return 0
}

# ---------------------------------------------------------------- for the tests of the benches
# Quantities that the ledger reads from results file `rel` (path under build/).
proc ::ledger::quantities {rel {rows ""}} {
    if {$rows eq ""} { set rows [load] }
    set qs {}
    foreach r $rows {
        set s [dict get $r src]
        if {$s eq "none" || [dict get $s file] ne $rel} continue
        foreach q [dict get $s q] { lappend qs $q }
        if {[dict exists $s runs]} { lappend qs [dict get $s runs] }
    }
    return [lsort -unique $qs]
}

# FAIL lines of a flow/checker.tcl output that the ledger does not cover for results file `rel`:
# a missing result, a count, a result without a limit, a malformed file (the bench did not measure
# everything), and any limit verdict of a quantity that no ledger row reads from that file. A
# verdict on a ledger quantity (below minimum, above maximum, not a number, and a result line
# whose value the bench could not obtain: "missing value", e.g. a decision that never came) is
# the ledger's: it shows NOT MET there, and fails the run when the row is met on main
# (spec/met_rows.txt).
proc ::ledger::foreign_fails {out rel {rows ""}} {
    set qs [quantities $rel $rows]
    set bad {}
    foreach l [split $out \n] {
        if {![string match "FAIL *" $l]} continue
        set q [lindex $l 1]
        if {$q in $qs && [regexp {: (below minimum|above maximum|value is not a number|missing value)$} $l]} continue
        lappend bad $l
    }
    return $bad
}

# What the ledger needs of a bench run (the rows read results.txt at each corner): the bench ran
# to its verdict (exit 0 or 1, a checker summary line), the checker judged everything (its only
# FAIL lines are limit verdicts: below minimum, above maximum, not a number; none of missing value,
# no result, count, no limit), and every quantity of the limits file `limits` (checker format: the
# quantity first) has a result in dir/results.txt at every corner tag (one `/`-separated segment of
# the condition). Returns the problems found (empty: complete).
proc ::ledger::incomplete {rc out dir limits tags} {
    set bad {}
    if {$rc ni {0 1}} { lappend bad "bench exit status $rc" }
    if {![regexp -line {^checker: \d+ checked} $out]} { lappend bad "no checker summary" }
    foreach l [split $out \n] {
        if {[string match FAIL* $l] && ![regexp {: (below minimum|above maximum|value is not a number)$} $l]} { lappend bad $l }
    }
    set have {}
    set rf [file join $dir results.txt]
    if {![file exists $rf]} { lappend bad "no results.txt" }
    foreach r [read_results $rf] {
        lassign $r q cond v
        if {$v eq ""} continue
        foreach seg [split $cond /] { dict set have $q,$seg 1 }
    }
    if {![file exists $limits]} { lappend bad "no limits file [file tail $limits]"; return $bad }
    foreach l [split [slurp $limits] \n] {
        set q [lindex [regexp -all -inline {\S+} $l] 0]
        if {$q eq "" || [string index $q 0] eq "#"} continue
        foreach t $tags { if {![dict exists $have $q,$t]} { lappend bad "no $q at $t" } }
    }
    return $bad
}

# ---------------------------------------------------------------- command line
proc ::ledger::main {argv} {
    variable top
    array set o [list -build [file join $top build] -ledger "" -since "" -release 0 -out "" -met "" -rules "" -check 0 -spec "" -git ""]
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "ledger: unknown option '$k'"; return 2 }
        set o($k) $v
    }
    if {[catch {load $o(-ledger)} rows]} { puts "ledger: ERROR $rows"; return 2 }
    if {$o(-check)} { set o(-rules) 1 }
    if {$o(-rules) eq ""} { set o(-rules) [expr {$o(-ledger) eq ""}] }
    set rfail 0
    if {$o(-rules)} {
        if {[catch {limit_violations $rows $o(-spec) $o(-git)} bad]} { puts "ledger: ERROR the limits cannot be checked: $bad"; return 2 }
        foreach b $bad { puts "ledger: FAIL: limit: $b" }
        if {[llength $bad]} {
            puts "ledger: FAIL: [llength $bad] finding(s): a limit that is not the specification's figure or breaks the limit rule (docs/spec.md section 13)"
            set rfail 1
        } else {
            puts "ledger: the limits of [llength $rows] rows are the specification's figures and follow the limit rule"
        }
        if {$o(-check)} { return $rfail }
    }
    if {$o(-met) eq ""} { set o(-met) [expr {$o(-ledger) eq "" ? [file join $top spec met_rows.txt] : "none"}] }
    set met none
    if {$o(-met) ne "none" && [catch {load_met $o(-met) $rows} met]} { puts "ledger: ERROR $met"; return 2 }
    set since ""
    set stamp $o(-since)
    if {$stamp eq ""} { set stamp [file join $o(-build) ledger run.stamp] ; if {![file exists $stamp]} { set stamp "" } }
    if {$stamp ne ""} {
        if {![file exists $stamp]} { puts "ledger: ERROR run stamp '$stamp' does not exist"; return 2 }
        set since [file mtime $stamp]
    }
    set chans [list stdout]
    if {$o(-out) ne ""} { file mkdir [file dirname $o(-out)]; lappend chans [open $o(-out) w] }
    set fail 0
    foreach ch $chans {
        if {[catch {report $rows $o(-build) $since $ch} unmet]} { puts "ledger: ERROR $unmet"; return 2 }
        if {$met ne "none"} {
            set fail [met_report $met [file tail $o(-met)] [lmap r $rows { dict get $r id }] $unmet $ch]
        }
    }
    foreach ch [lrange $chans 1 end] { close $ch }
    if {$o(-release)} {
        if {[llength $unmet]} {
            puts "release: REFUSED: the unmet list holds [llength $unmet] rows (above); no release while a figure is not met or not measured"
            return 1
        }
        puts "release: every row of the ledger is MET"
    }
    return [expr {$fail || $rfail}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::ledger::main $::argv]
}

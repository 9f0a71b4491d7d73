package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# The spec ledger (issue 14): spec/ledger.tcl read and held to its rules, flow/ledger.tcl's
# judgement on every kind of case just past (and exactly at) a limit, the unmet list, the stamp
# that keeps an earlier run's values out, and `make release` refusing while a row is unmet.
# Fixtures: tests/cases/ledger/ (mini_ledger.tcl: one row per judging case over
# out/demo/results.txt; met_ledger.tcl: every row met). Scratch: build/tests/ledger/.

set TOP [file normalize [file join [file dirname [info script]] ..]]
set FIX [file join $TOP tests cases ledger]
set W   [file join $TOP build tests ledger]
file delete -force $W
file mkdir $W
source [file join $TOP flow ledger.tcl]
set env(PDK) ihp-sg13g2

proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out]
}
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc row {rows id} { foreach r $rows { if {[dict get $r id] eq $id} { return $r } }; error "no row $id" }
# the ledger's rows with row `id` changed by `args` (key value ...)
proc changed {rows id args} {
    lmap r $rows { if {[dict get $r id] eq $id} { foreach {k v} $args { dict set r $k $v } }; set r }
}
set ROWS [ledger::load]
set MINI [ledger::load [file join $FIX mini_ledger.tcl]]
proc status {id} {
    set f [ledger::fill [row $::MINI $id] [file join $::FIX out] ""]
    list [dict get $f status] [dict get $f cols]
}

# ---------------------------------------------------------------- the ledger itself
test ledger-1.1 {the ledger reads and is well-formed} -body {
    list [expr {[llength $ROWS] >= 35}] [ledger::validate $ROWS]
} -result {1 {}}

test ledger-1.2 {every line of the brief's table is a row, its figure verbatim} -body {
    set got {}
    foreach r $ROWS { if {[dict get $r from] eq "brief"} { lappend got [dict get $r id] [dict get $r brief] } }
    set got
} -result {full_scale {0.8 Vpp differential (LSB 50 mV)} rate {5 GS/s aggregate} rate_channel {1.25 GS/s per channel} offset_sigma {<= 5 mV} dnl {within 0.5 LSB over corners and mismatch} inl {within 0.5 LSB over corners and mismatch} power_total {< 50 mW} area {< 0.15 mm^2} npn_vce {no Vce above 1.5 V at the fast corner and high supply} ctle_gain {0 dB +-1 dB} ctle_peaking {>= 6 dB near 2.5 GHz} ctle_offset {<= 3 mV}}

test ledger-1.3 {the derived lines of docs/spec.md are rows (hold node, latch tau and P(meta), encoder, pulses, switch settling)} -body {
    set ids [lmap r $ROWS {dict get $r id}]
    lmap id {hold_cap latch_tau p_meta encoder_bubble encoder_settle pulse_gap pulse_window channel_skew switch_settle} { expr {$id in $ids} }
} -result {1 1 1 1 1 1 1 1 1}

test ledger-1.4 {every row with corners has typical and the two extremes of spec/corners.tcl (the two layout-area rows: one column); the Monte Carlo rows are marked} -body {
    set bad {}
    foreach r $ROWS {
        set c [dict get $r corners]
        if {$c ne {nominal speed_worst vce_worst} && !([dict get $r id] in {area comparator_area} && $c eq {nominal})} { lappend bad [dict get $r id] }
    }
    list $bad [lmap r $ROWS { expr {[dict get $r mc] ? [dict get $r id] : [continue]} }]
} -result {{} {offset_sigma dnl inl ctle_offset preamp_offset_sigma}}

test ledger-1.5 {every limit rule holds for the ledger as it is (no revision yet)} -body {
    ledger::rule_violations $ROWS
} -result {}

test ledger-1.6 {a malformed ledger is an error naming the row and field; the command exits 2} -body {
    set r [row $ROWS npn_vce]
    set out {}
    foreach {k v} {limit {1.5} limit {- abc} corners {nominal hot} src {q vce} mc 2 revision {factor 2}} {
        set x $r; dict set x $k $v
        lappend out [llength [ledger::validate [list $x]]]
    }
    set dup [ledger::validate [list $r $r]]
    set x $r; dict unset x unit
    spit $W/broken.tcl "namespace eval matchgrid::ledger { variable rows {[list $x]} }"
    lassign [run tclsh $TOP/flow/ledger.tcl -ledger $W/broken.tcl -build $W] rc txt
    list $out [string match "*id appears twice*" $dup] $rc [regexp {npn_vce: no field 'unit'} $txt]
} -result {{1 1 1 1 1 1} 1 2 1}

test ledger-1.7 {docs/spec.md section 13 names every row of the ledger (the index of reasons)} -body {
    set s13 [dict get [ledger::spec_sections [ledger::slurp [file join $TOP docs spec.md]]] 13]
    lmap r $ROWS { expr {[string first "`[dict get $r id]`" $s13] >= 0 ? [continue] : [dict get $r id]} }
} -result {}

# ---------------------------------------------------------------- the limit rule (negative controls)
test ledger-2.1 {negative control: a limit revised by 2.5x fails the rule, even with a section and a reason} -body {
    set bad [ledger::rule_violations [changed $ROWS offset_sigma limit {- 12.5e-3} \
        revision {section 1 factor 2.5 reason "offset_sigma: wider to pass"}]]
    llength [lsearch -all -regexp $bad {^offset_sigma: max limit revised by a factor of 2.5 \(5e-3 -> 12.5e-3\): at most 2$}]
} -result 1

test ledger-2.2 {negative control: a limit changed without a revision fails the rule} -body {
    ledger::rule_violations [changed $ROWS npn_vce limit {- 1.55}]
} -result {{npn_vce: limit {- 1.55} differs from its first figure {- 1.5} without a revision}}

test ledger-2.3 {a 1.5x revision with its reason in a numbered docs/spec.md section that names the row passes; a missing section, a section that does not name the row, a wrong stated factor fail} -body {
    spit $W/spec.md "# spec\n## 1. Table\nrows\n## 13. Revisions\n- offset_sigma: the reason, with numbers.\n## 14. Other\nnothing\n"
    set ok  [ledger::rule_violations [changed $ROWS offset_sigma limit {- 7.5e-3} revision {section 13 factor 1.5 reason "x"}] $W/spec.md]
    set nos [ledger::rule_violations [changed $ROWS offset_sigma limit {- 7.5e-3} revision {section 15 factor 1.5 reason "x"}] $W/spec.md]
    set non [ledger::rule_violations [changed $ROWS offset_sigma limit {- 7.5e-3} revision {section 14 factor 1.5 reason "x"}] $W/spec.md]
    set wf  [ledger::rule_violations [changed $ROWS offset_sigma limit {- 7.5e-3} revision {section 13 factor 1.2 reason "x"}] $W/spec.md]
    set ok [lsearch -all -inline -glob $ok offset_sigma*]
    list $ok [regexp {section '15' is not a numbered heading} $nos] [regexp {section 14 does not name the row} $non] [regexp {states factor 1.2, the limit moved by 1.5} $wf]
} -result {{} 1 1 1}

test ledger-2.4 {negative control: a second revision, a revision that opens a side, a derived row whose section is gone} -body {
    set two [ledger::validate [changed $ROWS npn_vce revision {{section 1 factor 1.1 reason a} {section 1 factor 1.1 reason b}}]]
    set open [ledger::rule_violations [changed $ROWS npn_vce limit {- -} revision {section 1 factor 2 reason "npn_vce"}]]
    set gone [ledger::rule_violations [changed $ROWS latch_tau from "docs/spec.md 99"]]
    list [regexp {npn_vce: revision must be} $two] [regexp {opens or closes the max side} $open] [regexp {latch_tau: its line comes from docs/spec.md section 99} $gone]
} -result {1 1 1}

# ---------------------------------------------------------------- the specification's figures (issue 38)
# A row's first figure and limit are the specification's: the brief's own words for a brief row,
# the table of docs/spec.md section 13 for every row, and the figure the row was first committed
# with (git history). Moving a number in the ledger, with or without the table, fails.
# the rows with each finite `side` (0 min, 1 max) of first and limit multiplied by f (a zero side
# moved by one display unit instead), and the ids so moved
proc moved {rows side f} {
    set ids {}
    set out [lmap r $rows {
        if {[lindex [dict get $r first] $side] ne "-"} {
            set r0 $r
            # a window must stay a window: a min moved past its max is moved the other way
            foreach {g z} [list $f 1 [expr {1.0 / $f}] -1] {
                set r $r0
                foreach k {first limit} {
                    set x [lindex [dict get $r0 $k] $side]
                    dict set r $k [lreplace [dict get $r0 $k] $side $side [expr {$x == 0 ? $z * [dict get $r scale] : $x * $g}]]
                }
                lassign [dict get $r first] mn mx
                if {$mn eq "-" || $mx eq "-" || $mn <= $mx} break
            }
            lappend ids [dict get $r id]
        }
        set r
    }]
    list $out $ids
}
# the ids named by messages matching `glob` (first word before ':')
proc named {msgs glob} { lsort -unique [lmap m [lsearch -all -inline -glob $msgs $glob] { lindex [split $m :] 0 }] }
# a scratch folder outside any repository (under TMPDIR): matchgrid-<name>-<pid>
proc outside_repo {name} { file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] matchgrid-$name-[pid] }
proc git_q {dir args} { exec git -C $dir -c user.name=matchgrid -c user.email=ci@matchgrid.invalid -c commit.gpgsign=false {*}$args 2>@1 }

test ledger-2.5 {the project's ledger: every row's figures are the specification's (brief, docs/spec.md section 13's table, the committed figures); flow/ledger.tcl -check 1 says so and exits 0} -body {
    lassign [run tclsh $TOP/flow/ledger.tcl -check 1] rc txt
    list [ledger::spec_violations $ROWS] [ledger::history_violations $ROWS] $rc \
        [regexp -line "^ledger: the limits of [llength $ROWS] rows are the specification's figures and follow the limit rule\$" $txt]
} -result {{} {} 0 1}

test ledger-2.6 {the figure notation of docs/spec.md section 13, in SI units; an unknown unit, a figure without a relation, a word for a number: errors} -body {
    set got {}
    foreach {t want} {
        "<= 50 mW" {- 50e-3}  ">= 10 ps" {10e-12 -}  "150 .. 200 ps" {150e-12 200e-12}  "+-0.5 LSB" {-0.5 0.5}
        "= 1" {1 1}  "= 0" {0 0}  "<= 1e-6" {- 1e-6}  "-1 .. 1 dB" {-1 1}  "<= 0.15 mm^2" {- 0.15e-6}
        ">= 1.25 GS/s" {1.25e9 -}  "<= 1500 um^2" {- 1500e-12}  "150 .. 280 uA" {150e-6 280e-6}  "<= 150 fF" {- 150e-15}
    } { lappend got [ledger::same_limit [ledger::figure $t] $want] }
    foreach t {"<= 5 kV" "about 5 mV" "<= five mV" "5 .. mV" ""} { lappend got [catch {ledger::figure $t}] }
    set got
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test ledger-2.7 {the brief's figures read from its words (ledger-1.2 holds them verbatim): < and <= a maximum, a rate a minimum, within and +- a window, the full scale +-1/2 LSB; a wording that does not read is an error} -body {
    set want {full_scale {0.775 0.825} rate {5e9 -} rate_channel {1.25e9 -} offset_sigma {- 5e-3} dnl {-0.5 0.5}
              inl {-0.5 0.5} power_total {- 50e-3} area {- 0.15e-6} npn_vce {- 1.5} ctle_gain {-1 1} ctle_peaking {6 -} ctle_offset {- 3e-3}}
    set got {}
    foreach r $ROWS {
        if {[dict get $r from] ne "brief"} continue
        lappend got [dict get $r id] [ledger::same_limit [ledger::brief_figure [dict get $r brief]] [dict get $want [dict get $r id]]]
    }
    list [expr {[llength $got] == 2 * [dict size $want]}] [lsort -unique [lmap {a b} $got {set b}]] \
        [catch {ledger::brief_figure "about 50 mW"}] [catch {ledger::brief_figure "< 50 kW"}]
} -result {1 1 1 1}

test ledger-2.8 {negative control, every row: its first figure and limit moved together (x1.25 and x0.8, each side it has; a zero side by one unit) are named against docs/spec.md (and the brief for a brief row); the limit rule alone passes them} -body {
    set out {}
    foreach side {0 1} {
        foreach f {1.25 0.8} {
            lassign [moved $ROWS $side $f] rows ids
            set v [ledger::spec_violations $rows]
            set brief [lmap r $ROWS { expr {[dict get $r from] eq "brief" && [dict get $r id] in $ids ? [dict get $r id] : [continue]} }]
            lappend out [expr {[llength $ids] > 0}] [expr {[named $v "*: first * is not docs/spec.md's figure *"] eq [lsort $ids]}] \
                [expr {[named $v "*: limit * is not docs/spec.md's figure *"] eq [lsort $ids]}] \
                [expr {[named $v "*: first * is not the brief's figure *"] eq [lsort $brief]}] [ledger::rule_violations $rows]
        }
    }
    set out
} -result {1 1 1 1 {} 1 1 1 1 {} 1 1 1 1 {} 1 1 1 1 {}}

test ledger-2.9 {a number moved in the ledger and in docs/spec.md's table together is named by the history (the figure the row was committed with); a brief row still by the brief} -body {
    set md [ledger::slurp $TOP/docs/spec.md]
    set md [string map {"| `mux_setup` | >= 10 ps | >= 10 ps |" "| `mux_setup` | >= 5 ps | >= 5 ps |" "| `power_total` | <= 50 mW | <= 50 mW |" "| `power_total` | <= 60 mW | <= 60 mW |"} $md]
    spit $W/spec_moved.md $md
    set rows [changed [changed $ROWS mux_setup first {5e-12 -} limit {5e-12 -}] power_total first {- 60e-3} limit {- 60e-3}]
    set s [ledger::spec_violations $rows $W/spec_moved.md]
    set h [ledger::history_violations $rows]
    list [named $s *] [lsearch -all -inline -glob $s "power_total: first * is not the brief's figure '< 50 mW' {- 0.05}*"] [named $h "*is not the figure the row was committed with*"]
} -match glob -result {power_total {{power_total: first {- 60e-3} is not the brief's figure '< 50 mW' {- 0.05}: a changed limit is a revision}} {mux_setup power_total}}

test ledger-2.10 {the table itself: a row without a line, a line twice, a line naming no row, another section, a figure that does not read, no table at all} -body {
    set md [ledger::slurp $TOP/docs/spec.md]
    set cases [list \
        [regsub -line {^\| `hold_cap` .*$} $md ""] \
        [regsub -line {^(\| `hold_cap` .*)$} $md "\\1\n\\1"] \
        "$md| `no_such_row` | <= 1 ps | <= 1 ps | 13 | none |\n" \
        [string map {"| `latch_tau` | <= 27 ps | <= 27 ps | 5 |" "| `latch_tau` | <= 27 ps | <= 27 ps | 12 |"} $md] \
        [string map {"| `latch_tau` | <= 27 ps | <= 27 ps | 5 |" "| `latch_tau` | about 27 ps | <= 27 ps | 5 |"} $md] \
        [regsub -all -line {^\| `[a-z0-9_]+` \|.*$} $md ""]]
    set out {}
    set k 0
    foreach c $cases {
        spit $W/spec_t[incr k].md $c
        lappend out [ledger::spec_violations $ROWS $W/spec_t$k.md]
    }
    join [lmap v $out { list [llength $v] [lindex $v 0] }] \n
} -result {1 {hold_cap: no line in the table of docs/spec.md section 13}
1 {hold_cap: more than one line in the table of docs/spec.md section 13}
1 {no_such_row: docs/spec.md section 13 has a line for it, the ledger no row}
1 {latch_tau: docs/spec.md section 13 gives its line to '12', the ledger to '5'}
1 {latch_tau: docs/spec.md section 13: figure 'about 27 ps' does not read as a limit (<= X unit, >= X unit, A .. B unit, +-X unit, = X unit)}
1 {docs/spec.md section 13 has no table of the rows' figures (| `id` | figure | limit in force | section | reason |)}}

test ledger-2.10b {the table's findings name the row and say what is wrong} -body {
    set md [ledger::slurp $TOP/docs/spec.md]
    spit $W/spec_t7.md [string map {"| `latch_tau` | <= 27 ps | <= 27 ps | 5 |" "| `latch_tau` | about 27 ps | <= 27 ps | 12 |"} [regsub -line {^\| `hold_cap` .*$} $md ""]]
    join [ledger::spec_violations $ROWS $W/spec_t7.md] \n
} -result "hold_cap: no line in the table of docs/spec.md section 13
latch_tau: docs/spec.md section 13: figure 'about 27 ps' does not read as a limit (<= X unit, >= X unit, A .. B unit, +-X unit, = X unit)
latch_tau: docs/spec.md section 13 gives its line to '12', the ledger to '5'"

test ledger-2.11 {a history that cannot be read is a finding, naming why: a tree that is not the top of a repository (inside another one), a tree outside any, git not on PATH, spec/ledger.tcl never committed} -body {
    file delete -force $W/norepo $W/empty_repo
    file mkdir $W/norepo $W/empty_repo
    set a [ledger::history_violations $ROWS $W/norepo]
    # the same tree outside any repository
    set out [outside_repo norepo]
    file mkdir $out
    set a2 [ledger::history_violations $ROWS $out]
    file delete -force $out
    set path $env(PATH); set env(PATH) $W/norepo
    set b [ledger::history_violations $ROWS]
    set env(PATH) $path
    git_q $W/empty_repo init -q
    spit $W/empty_repo/README "no ledger here\n"
    git_q $W/empty_repo add README
    git_q $W/empty_repo commit -q -m "a file, not the ledger"
    set c [ledger::history_violations $ROWS $W/empty_repo]
    list [llength $a] [regexp {^the history of spec/ledger.tcl cannot be read \('.*/norepo' is not the top of a git repository \(git answers for '.*'\)\): the figures} [lindex $a 0]] \
        [regexp {^the history of spec/ledger.tcl cannot be read \('.*matchgrid-norepo-\d+' is not a git repository: fatal: not a git repository[^\n]*\): the figures} [lindex $a2 0]] \
        [lindex $b 0] [regexp {no committed version of spec/ledger.tcl} [lindex $c 0]]
} -result {1 1 1 {the history of spec/ledger.tcl cannot be read (git is not on PATH): the figures the rows were committed with cannot be compared} 1}

test ledger-2.12 {a limit changes once: a second revision over the committed history is a finding; one revision is not} -body {
    set d $W/hist_repo
    file delete -force $d
    file mkdir $d/spec
    git_q $d init -q
    file copy $TOP/spec/ledger.tcl $d/spec/ledger.tcl
    git_q $d add spec/ledger.tcl
    git_q $d commit -q -m "the committed ledger"
    set once [ledger::history_violations $ROWS $d]
    # commit a ledger in which comparator_power's limit is 0.70 mW, then hold today's 0.60 mW against it
    set t [ledger::slurp $TOP/spec/ledger.tcl]
    spit $d/spec/ledger.tcl [string map {"first {- 0.83e-3} limit {- 0.60e-3}" "first {- 0.83e-3} limit {- 0.70e-3}"} $t]
    git_q $d commit -q -a -m "a first revision"
    set twice [ledger::history_violations $ROWS $d]
    list $once $twice
} -result {{} {{comparator_power: its limit has taken 2 values besides its first figure {- 0.83e-3}: {- 0.60e-3}, {- 0.70e-3}; a limit changes once}}}

test ledger-2.13 {a revision that follows the rule passes every check (limit x1.5 with its section, its factor and the table's limit in force); the same without the table's line, or x2.5, fails} -body {
    set md [string map {"| `offset_sigma` | <= 5 mV | <= 5 mV |" "| `offset_sigma` | <= 5 mV | <= 7.5 mV |"} [ledger::slurp $TOP/docs/spec.md]]
    spit $W/spec_rev.md $md
    set rev [changed $ROWS offset_sigma limit {- 7.5e-3} revision {section 13 factor 1.5 reason "offset_sigma: the reason"}]
    set ok [ledger::limit_violations $rev $W/spec_rev.md]
    set notab [named [ledger::limit_violations $rev] *]
    set far [changed $ROWS offset_sigma limit {- 12.5e-3} revision {section 13 factor 2.5 reason "offset_sigma: wider"}]
    set md2 [string map {"| `offset_sigma` | <= 5 mV | <= 5 mV |" "| `offset_sigma` | <= 5 mV | <= 12.5 mV |"} [ledger::slurp $TOP/docs/spec.md]]
    spit $W/spec_far.md $md2
    list $ok $notab [ledger::limit_violations $far $W/spec_far.md]
} -result {{} offset_sigma {{offset_sigma: max limit revised by a factor of 2.5 (5e-3 -> 12.5e-3): at most 2}}}

# ---------------------------------------------------------------- judging: every kind of case
test ledger-3.1 {a value exactly at a maximum or a minimum meets it (limits are inclusive)} -body {
    list [status at_max] [status at_min]
} -result {{MET {0.5 0.9 1}} {MET {0.4 0.5 0.6}}}

test ledger-3.1b {a value written at its minimum in the file's unit meets it though the product with si is one rounding step below (0.7 ps: 0.7 * 1e-12 < 0.7e-12); 1e-6 below fails} -body {
    set r [dict create id at_si limit {0.7e-12 -} scale 1e-12 unit ps corners {nominal speed_worst vce_worst} \
        src {file si/results.txt q w si 1e-12}]
    file mkdir $W/si/si
    set out {}
    foreach v {0.7 0.6999993} {
        spit $W/si/si/results.txt "w tt_T27_Lnom 0.9\nw ss_T85_Llow $v\nw ff_T-40_Lhigh 0.8\n"
        lappend out [dict get [ledger::fill $r $W/si ""] status]
    }
    list [expr {0.7 * 1e-12 < 0.7e-12}] {*}$out
} -result {1 MET {NOT MET}}

test ledger-3.2 {0.1 % above a maximum and 0.1 % below a minimum fail} -body {
    list [lindex [status past_max] 0] [lindex [status past_min] 0]
} -result {{NOT MET} {NOT MET}}

test ledger-3.3 {a negative two-sided limit: 0.1 % past on the negative side fails, just inside passes} -body {
    list [lindex [status neg_past] 0] [lindex [status neg_in] 0]
} -result {{NOT MET} MET}

test ledger-3.4 {an open side takes any value (1e30 against min 0 only)} -body { lindex [status open_side] 0 } -result MET

test ledger-3.5 {a corner without a result is NOT MEASURED, never MET} -body { status one_missing } -result {{NOT MEASURED} {1 - 1}}

test ledger-3.6 {NaN, inf and a line without a value fail the row} -body {
    list [status is_nan] [status is_inf] [status no_value]
} -result {{{NOT MET} {1 nan 1}} {{NOT MET} {1 1 inf}} {{NOT MET} {1 {(no value)} 1}}}

test ledger-3.6b {0x5 and 1e999 are not numbers to the ledger (as to flow/checker.tcl)} -body { status is_hex } -result {{NOT MET} {0x5 1 1e999}}

test ledger-3.7 {every value at a corner is judged, not only the first (many taps)} -body { status many } -result {{NOT MET} {1.6 1.1 1.3}}

test ledger-3.8 {logic-bench tags (tt_T27_Lnom) and a file in ps are read; a two-sided window} -body { status logic_ps } -result {MET {1.5e-10 1.6e-10 1.9e-10}}

test ledger-3.9 {Monte Carlo sigma rows are judged on the 95 % upper confidence bound: 4.1 mV on 20 runs is 5.62 mV, past 5 mV; 3.0 mV on 60 runs is 3.54 mV} -body {
    set a [ledger::fill [row $MINI sigma] $FIX/out ""]
    set b [ledger::fill [row $MINI sigma_ok] $FIX/out ""]
    list [dict get $a status] [lindex [dict get $a cols] 2] [dict get $a mc] [dict get $b status] [dict get $b mc] \
        [format %.3f [expr {1e3 * [ledger::ucb95 4.1e-3 20]}]] [format %.3f [expr {1e3 * [ledger::ucb95 3.0e-3 60]}]]
} -result {{NOT MET} {s 0.0041 ucb 0.00562} {20 runs seed 1} MET {60 runs seed 7} 5.620 3.541}

test ledger-3.8b {margin: relative to the limit; a zero side of a two-sided limit against its width; a lone zero side absolute} -body {
    lmap {v l} {316e-12 {0 400e-12} 80e-12 {0 400e-12} 0.9 {- 1.0} 1.2 {1.0 -} -0.6e-3 {-0.5e-3 0.5e-3} 0.25 {0 0}} {
        format %.3f [lindex [ledger::margin $v $l] 0]
    }
} -result {0.210 0.200 0.100 0.200 -0.200 -0.250}

test ledger-3.9b {a Monte Carlo with fewer runs than the row needs (19 < 20) is NOT MEASURED, not judged} -body { status sigma_few } -result {{NOT MEASURED} {{19 runs < 20}}}

test ledger-3.10 {the upper bound agrees with the chi-square quantiles of a table (19 dof: 10.117, 59 dof: 42.339, 299 dof: 259.96) within 0.3 %} -body {
    lmap {n q} {20 10.117 60 42.339 300 259.96} {
        expr {abs([ledger::ucb95 1.0 $n] / sqrt(($n - 1) / $q) - 1.0) < 0.003}
    }
} -result {1 1 1}

test ledger-3.11 {a sigma without its run count, a quantity the file lacks, a file not written, a block not built: NOT MEASURED} -body {
    lmap id {sigma_nr absent no_file no_bench} { lindex [status $id] 0 }
} -result {{NOT MEASURED} {NOT MEASURED} {NOT MEASURED} {NOT MEASURED}}

test ledger-3.12 {a results file older than the run stamp is stale: NOT MEASURED, whatever it says} -body {
    file mkdir $W/old/demo
    file copy -force $FIX/out/demo/results.txt $W/old/demo/results.txt
    file mtime $W/old/demo/results.txt [expr {[clock seconds] - 100}]
    spit $W/old/run.stamp ""
    set f [ledger::fill [row $MINI at_max] $W/old [file mtime $W/old/run.stamp]]
    set g [ledger::fill [row $MINI at_max] $W/old [expr {[file mtime $W/old/run.stamp] - 1000}]]
    list [dict get $f status] [regexp {stale} [dict get $f reason]] [dict get $g status]
} -result {{NOT MEASURED} 1 MET}

test ledger-3.13 {the printed ledger: one line per row with brief, limit, three corners, MC, margin, status; then the unmet list} -body {
    lassign [run tclsh $TOP/flow/ledger.tcl -ledger $FIX/mini_ledger.tcl -build $FIX/out -out $W/mini.txt] rc txt
    set lines [split $txt \n]
    set rowlines [lsearch -all -inline -regexp $lines {^[a-z_]+ \| (?!brief)}]
    set unmet [lrange $lines [expr {[lsearch $lines {unmet list*}] + 1}] end-1]
    list $rc [llength $rowlines] [lindex $rowlines 0] [llength $unmet] [lindex $lines end] [expr {[file size $W/mini.txt] > 0}]
} -result {0 21 {at_max | derived | <= 1 | 0.5 | 0.9 | 1 | - | +0.0 % | MET} 15 {ledger: 21 rows, 6 met, 9 not met, 6 not measured} 1}

# Known answers for the ledger's reductions in both orders (issue 28): each column shows the value
# of its corner with the least margin, the margin column the least over the columns; planted so
# that the answer is the first value of the file in one order and the last in the other, on a
# one-sided limit and on both sides of a window.
proc kat_fill {name lim lines} {
    file mkdir $::W/kat_$name/demo
    spit $::W/kat_$name/demo/results.txt [join $lines \n]\n
    set r [dict merge [row $::MINI many] [list src {file demo/results.txt q x} limit $lim first $lim]]
    set f [ledger::fill $r $::W/kat_$name ""]
    list [dict get $f status] [dict get $f cols] [dict get $f margin]
}
test ledger-3.14 {reductions, one-sided (<= 1.5): the largest of four values per corner is shown whether it comes first or last; the margin is the least over the corners, in both orders of the corners} -body {
    set tt sch/tt_typ_typ_T27_Lnom_Hnom; set ss sch/ss_wcs_wcs_T85_Llow_Hlow; set ff sch/ff_bcs_bcs_T-40_Lhigh_Hhigh
    set a [kat_fill max_first {- 1.5} [list "x $tt/a 1.4" "x $tt/b 1.0" "x $tt/c 1.2" "x $tt/d 0.9" "x $ss/a 1.3" "x $ff/a 0.5" "x $ff/b 0.7"]]
    set b [kat_fill max_last {- 1.5} [list "x $ff/b 0.7" "x $ff/a 0.5" "x $ss/a 1.3" "x $tt/d 0.9" "x $tt/c 1.2" "x $tt/b 1.0" "x $tt/a 1.4"]]
    list $a $b
} -result {{MET {1.4 1.3 0.7} {+6.7 %}} {MET {1.4 1.3 0.7} {+6.7 %}}}
test ledger-3.15 {reductions, a window (150 .. 200): the value nearest either side is shown, whichever side and order; a value past the low side among values inside fails the row in both orders} -body {
    set tt tt_T27_Lnom; set ss ss_T85_Llow; set ff ff_T-40_Lhigh
    set a [kat_fill win_lo {150 200} [list "x $tt 152" "x $tt 190" "x $ss 197" "x $ss 160" "x $ff 170" "x $ff 149"]]
    set b [kat_fill win_hi {150 200} [list "x $ff 149" "x $ff 170" "x $ss 160" "x $ss 197" "x $tt 190" "x $tt 152"]]
    list $a $b
} -result {{{NOT MET} {152 197 149} {-0.7 %}} {{NOT MET} {152 197 149} {-0.7 %}}}

# ---------------------------------------------------------------- release
# src kit (issue 39): a Monte Carlo sigma counts at a corner only with the bench's ratio of it over
# what the kit's mismatch gives there inside the bench's limits for that ratio (comparator.limits
# offset_pre_mc_sigma_rel 0.4 .. 2)
test ledger-3.16 {src kit: at each corner the ratio is judged: 0.399 below the floor and 2.001 above it NOT MET naming the corner; 0.4 and 2 MET; no ratio, a ratio without a value, NaN, two ratios NOT MET} -body {
    set r [dict create id kitrow limit {0.5e-3 4e-3} scale 1e-3 unit mV corners {nominal speed_worst vce_worst} \
        src {file kit/results.txt q s kit {q offset_pre_mc_sigma_rel limits cells/comparator/bench/comparator.limits}}]
    set out {}
    foreach {name k} {below 0.399 at_min 0.4 at_max 2 above 2.001 none "" empty "offset_pre_mc_sigma_rel ss_T85_Llow\n" nan "offset_pre_mc_sigma_rel ss_T85_Llow nan\n" two "offset_pre_mc_sigma_rel ss_T85_Llow 1\noffset_pre_mc_sigma_rel ss_T85_Llow/x 1\n"} {
        set txt "s tt_T27_Lnom 2e-3\ns ss_T85_Llow 2e-3\ns ff_T-40_Lhigh 2e-3\noffset_pre_mc_sigma_rel tt_T27_Lnom 1\noffset_pre_mc_sigma_rel ff_T-40_Lhigh 1\n"
        if {[string is double -strict $k]} { append txt "offset_pre_mc_sigma_rel ss_T85_Llow $k\n" } else { append txt $k }
        file mkdir $W/kit_$name/kit
        spit $W/kit_$name/kit/results.txt $txt
        set f [ledger::fill $r $W/kit_$name ""]
        lappend out $name [dict get $f status] [dict get $f reason]
    }
    set out
} -result {below {NOT MET} {speed_worst: sigma 0.399 x what the kit's mismatch gives, outside [0.4, 2.0] (offset_pre_mc_sigma_rel)} at_min MET {} at_max MET {} above {NOT MET} {speed_worst: sigma 2.001 x what the kit's mismatch gives, outside [0.4, 2.0] (offset_pre_mc_sigma_rel)} none {NOT MET} {speed_worst: no offset_pre_mc_sigma_rel: the sigma is not judged against what the kit's mismatch gives} empty {NOT MET} {speed_worst: offset_pre_mc_sigma_rel without a value: the sigma is not judged against what the kit's mismatch gives} nan {NOT MET} {speed_worst: offset_pre_mc_sigma_rel 'nan': the sigma is not judged against what the kit's mismatch gives} two {NOT MET} {speed_worst: 2 values of offset_pre_mc_sigma_rel: the sigma is not judged against what the kit's mismatch gives}}

test ledger-3.17 {src kit in the ledger: the two comparator Monte Carlo rows carry it; a kit that is not {q Q limits FILE}, a limits file that does not exist, a quantity it has no line for, or one without a minimum above 0 is a malformed row} -body {
    set carry [lmap r $ROWS { expr {[dict get $r src] ne "none" && [dict exists [dict get $r src] kit] ? [dict get $r id] : [continue]} }]
    set r [row $ROWS preamp_offset_sigma]
    set out {}
    foreach k {{q offset_pre_mc_sigma_rel} {q offset_pre_mc_sigma_rel limits cells/comparator/bench/nokit.limits}
               {q offset_nokit_rel limits cells/comparator/bench/comparator.limits} {q offset_mc_mean limits cells/comparator/bench/comparator.limits}} {
        set x $r; dict set x src kit $k
        lappend out [ledger::validate [list $x]]
    }
    list $carry $out
} -match glob -result {{offset_sigma preamp_offset_sigma} {{{preamp_offset_sigma: src kit must be {q Q limits FILE}}} {{preamp_offset_sigma: src kit: *nokit.limits*}} {{preamp_offset_sigma: src kit: cells/comparator/bench/comparator.limits has no line for offset_nokit_rel}} {{preamp_offset_sigma: src kit: offset_mc_mean in cells/comparator/bench/comparator.limits has no minimum above 0}}}}

test ledger-4.1 {release: refused, with the unmet list, while it holds a row} -body {
    lassign [run tclsh $TOP/flow/ledger.tcl -ledger $FIX/mini_ledger.tcl -build $FIX/out -release 1] rc txt
    list $rc [regexp {release: REFUSED: the unmet list holds 15 rows} $txt] [regexp {past_max: NOT MET} $txt]
} -result {1 1 1}

test ledger-4.2 {release: allowed when every row is met} -body {
    lassign [run tclsh $TOP/flow/ledger.tcl -ledger $FIX/met_ledger.tcl -build $FIX/out -release 1] rc txt
    list $rc [regexp {release: every row of the ledger is MET} $txt]
} -result {0 1}

test ledger-4.3 {make release refuses with the project's ledger (rows for blocks not built yet) and writes no archive} -body {
    file mkdir $W/rel
    lassign [run make -s -C $TOP release BUILD=$W/rel] rc txt
    list [expr {$rc != 0}] [regexp {release: REFUSED} $txt] [regexp {full_scale: NOT MEASURED} $txt] [glob -nocomplain $W/rel/release/*]
} -result {1 1 1 {}}

# ---------------------------------------------------------------- what the benches' tests ask of it
test ledger-5.1 {quantities: what the ledger reads from one results file} -body {
    ledger::quantities demo/results.txt $MINI
} -result {absent at_max at_min is_hex is_inf is_nan logic_ps many neg_in neg_past no_value one_missing open_side past_max past_min runs runs_few runs_nr runs_ok sigma sigma_few sigma_nr sigma_ok}

test ledger-5.2 {foreign_fails: limit verdicts (and a value the bench could not obtain) of ledger quantities are the ledger's; a missing result, a count, a verdict on another quantity are the test's} -body {
    set out "FAIL at_max sch/x 2 limits \[-inf, 1\]: above maximum\nFAIL is_nan sch/x nan limits \[-inf, 2\]: value is not a number\nFAIL no_value sch/x <missing> limits \[-inf, 2\]: missing value\nFAIL gain sch/x <missing> limits \[2.5, 5\]: missing value\nFAIL at_max - <missing> limits \[-inf, 1\]: no result for quantity 'at_max'\nFAIL at_max - count 2: expected 3 results\nFAIL gain sch/x 9 limits \[2.5, 5\]: above maximum\nPASS at_min sch/x 0.5 limits \[0.4, +inf\]\nchecker: 6 checked, 1 passed, 5 failed"
    ledger::foreign_fails $out demo/results.txt $MINI
} -result {{FAIL gain sch/x <missing> limits [2.5, 5]: missing value} {FAIL at_max - <missing> limits [-inf, 1]: no result for quantity 'at_max'} {FAIL at_max - count 2: expected 3 results} {FAIL gain sch/x 9 limits [2.5, 5]: above maximum}}

test ledger-5.3 {incomplete: a bench run the ledger cannot use (bad exit, no checker line, a FAIL that is not a limit verdict, a quantity of the limits without a value at a corner)} -body {
    spit $W/demo.limits "# q min max\nat_max - 1\nno_value - 2\nabsent - 1\n"
    set tags {tt_typ_typ_T27_Lnom_Hnom ss_wcs_wcs_T85_Llow_Hlow}
    set ok "FAIL at_max sch/x 2 limits \[-inf, 1\]: above maximum\nchecker: 7 checked, 6 passed, 1 failed"
    spit $W/one.limits "at_max - 1\n"
    set a [ledger::incomplete 1 $ok $FIX/out/demo $W/one.limits $tags]
    set b [ledger::incomplete 2 "FAIL at_max - count 1: expected 3 results" $FIX/out/demo $W/demo.limits $tags]
    list $a $b
} -result {{} {{bench exit status 2} {no checker summary} {FAIL at_max - count 1: expected 3 results} {no no_value at ss_wcs_wcs_T85_Llow_Hlow} {no absent at tt_typ_typ_T27_Lnom_Hnom} {no absent at ss_wcs_wcs_T85_Llow_Hlow}}}

# ---------------------------------------------------------------- rows met on main (issue 26)
# Case c-met-row (tests/cases/c-met-row, README): the project's ledger, a planted record of rows met
# on main (pulse_window, channel_skew, npn_vce) and planted results. A recorded row that a run does
# not meet (NOT MET, or NOT MEASURED) fails the ledger; a row never met only stands in the unmet list.
set MR [file join $TOP tests cases c-met-row]
# {exit status, the four rows' statuses, MISSED ids, unmet-list ids of the four, newly-met line};
# the ledger's output is left in ::metout
proc metcase {case} {
    lassign [run tclsh $::TOP/flow/ledger.tcl -met $::MR/met_rows.txt -build $::MR/$case] rc txt
    set ::metout $txt
    set st {}
    foreach id {pulse_window channel_skew npn_vce switch_settle} {
        regexp -line "^$id \\|.* \\| (\[A-Z \]+)\$" $txt -> s
        lappend st $s
    }
    set missed {}
    foreach {- id} [regexp -all -inline -line {^  MISSED (\w+):} $txt] { lappend missed $id }
    set unmet {}
    foreach id {pulse_window channel_skew npn_vce switch_settle} { if {[regexp -line "^  $id: NOT" $txt]} { lappend unmet $id } }
    set newly [expr {[regexp -line {^newly met [^:]*: (.*)$} $txt -> n] ? $n : ""}]
    list $rc $st $missed $unmet $newly [regexp -line {^ledger: FAIL: } $txt]
}
test ledger-6.1 {c-met-row 1: pulse_window, met on main, 0.1 % below its minimum at ss (149.85 ps): NOT MET, missed, the ledger fails} -body {
    metcase case1
} -result {1 {{NOT MET} MET MET {NOT MET}} pulse_window {pulse_window switch_settle} {} 1}

test ledger-6.2 {c-met-row 2: channel_skew, met on main, 0.1 % above its maximum at ff (5.005 ps): NOT MET, missed, the ledger fails} -body {
    metcase case2
} -result {1 {MET {NOT MET} MET {NOT MET}} channel_skew {channel_skew switch_settle} {} 1}

test ledger-6.3 {c-met-row 3: npn_vce, met on main, 0.1 % above 1.5 V at ff: NOT MET, missed, the ledger fails} -body {
    metcase case3
} -result {1 {MET MET {NOT MET} {NOT MET}} npn_vce {npn_vce switch_settle} {} 1}

test ledger-6.4 {c-met-row 4: switch_settle, never met, NOT MET: in the unmet list only; the ledger passes} -body {
    metcase case4
} -result {0 {MET MET MET {NOT MET}} {} switch_settle {} 0}

test ledger-6.5 {c-met-row 5: the four rows exactly at their limits at an extreme corner are MET; the ledger passes and names switch_settle newly met} -body {
    metcase case5
} -result {0 {MET MET MET MET} {} {} switch_settle 0}

test ledger-6.6 {c-met-row 6: case 1 without its ss values: pulse_window NOT MEASURED, and for a row met on main that fails too} -body {
    lassign [metcase case6] rc st missed
    list $rc $st $missed [regexp -line {^  MISSED pulse_window: NOT MEASURED - .* \(no result at speed_worst\)$} $metout]
} -result {1 {{NOT MEASURED} MET MET {NOT MET}} pulse_window 1}

test ledger-6.7 {met_check: recorded rows of the unmet list are missed (NOT MET and NOT MEASURED alike); MET rows not recorded are newly met} -body {
    set c [ledger::met_check {a b c} {a b c d e} {{b: NOT MET - x (y)} {c: NOT MEASURED - x (z)} {e: NOT MET - x (w)}}]
    list [dict get $c missed] [dict get $c newly]
} -result {{{b: NOT MET - x (y)} {c: NOT MEASURED - x (z)}} d}

test ledger-6.8 {a malformed record of met rows (an id not in the ledger, an id twice, two words on a line) or none at all: exit 2, naming the line} -body {
    spit $W/met_bad.txt "# record\npulse_window\nno_such_row\npulse_window # again\nnpn_vce channel_skew\n"
    lassign [run tclsh $TOP/flow/ledger.tcl -met $W/met_bad.txt -build $MR/case4] rc1 t1
    lassign [run tclsh $TOP/flow/ledger.tcl -met $W/met_none.txt -build $MR/case4] rc2 t2
    list $rc1 [regexp {line 3: 'no_such_row' is not a row} $t1] [regexp {line 4: 'pulse_window' is recorded twice} $t1] \
        [regexp {line 5: one row id per line} $t1] $rc2 [regexp {met_none.txt' does not exist} $t2]
} -result {2 1 1 1 2 1}

test ledger-6.9 {the project's record (spec/met_rows.txt) reads; `make ledger` on a run that measured nothing fails and names every recorded row MISSED} -body {
    set met [ledger::load_met $TOP/spec/met_rows.txt $ROWS]
    file mkdir $W/empty
    lassign [run make -s -C $TOP ledger BUILD=$W/empty] rc txt
    set missed [regexp -all -inline -line {^  MISSED (\w+): NOT MEASURED} $txt]
    list [expr {[llength $met] > 0}] [expr {$rc != 0}] [expr {[llength $missed] / 2 == [llength $met]}] \
        [regexp "ledger: FAIL: [llength $met] row\\(s\\) met on main missed" $txt]
} -result {1 1 1 1}

test ledger-6.10 {`make test`: the ledger's failure is one more failure on the suite's closing line, and make exits non-zero} -body {
    file mkdir $W/mt
    lassign [run env TESTS=smoke.test make -s -C $TOP test BUILD=$W/mt] rc txt
    list [expr {$rc != 0}] [regexp -line {^suite: 1 passed, 1 failed, 0 skipped \(1 of them the ledger: a row met on main is missed} $txt]
} -result {1 1}

test ledger-6.11 {a row leaves the record of met rows only with its reason: every id that any committed version of spec/met_rows.txt held is recorded now or named under "Rows given up" in docs/spec.md section 13; a history that cannot be read fails naming why (ledger::record_violations; case c-no-git-history, ledger-8.*)} -body {
    join [ledger::record_violations [ledger::load_met $TOP/spec/met_rows.txt $ROWS]] \n
} -result {}

# ---------------------------------------------------------------- case c-brief-limits (issue 38)
# tests/fixtures/c-brief-limits/README.md (the shared copy, byte for byte, when it is beside the
# project): numbered cases, each a copy of the project with named lines changed. The copy is a
# clone of the project (its history) with the working tree's files over it, then the edits; its
# own ledger is run there, with -check 1 and as `make ledger` runs it (-met none: only the limits
# decide). A case with edits must fail naming its row; the control must pass.
set CBL_FIX [file join $TOP tests fixtures c-brief-limits README.md]
set CBL_SHARED [file join $TOP .. shared cases c-brief-limits README.md]
# {n id edits} per numbered case; edits {file old new} (file "" : the row's lines in spec/ledger.tcl)
proc cbl_cases {readme} {
    set items {}; set cur ""
    foreach l [split [ledger::slurp $readme] \n] {
        if {[regexp {^(\d+)\. (.*)$} $l -> n t]} { if {$cur ne ""} { lappend items $cur }; set cur [list $n $t]; continue }
        if {$cur ne "" && [regexp {^\s+(\S.*)$} $l -> t]} { lset cur 1 "[lindex $cur 1] $t"; continue }
        if {$cur ne ""} { lappend items $cur; set cur "" }
    }
    if {$cur ne ""} { lappend items $cur }
    lmap it $items {
        lassign $it n t
        set id [expr {[regexp {`([a-z0-9_]+)`} $t -> x] ? $x : ""}]
        set edits {}
        foreach {- f a b} [regexp -all -inline {(?:in (\S+) )?`([^`]+)` -> `([^`]+)`} $t] { lappend edits [list $f $a $b] }
        list $n $id $edits
    }
}
# a copy of the project at `d` with `edits` made; an error when an edit finds nothing to change
proc cbl_copy {d id edits} {
    file delete -force $d
    exec git clone -q --no-checkout $::TOP $d 2>@1
    tree_copy $d
    edit_copy $d $id $edits
}
# the project's tracked files as they are in the working tree, copied into `d`
proc tree_copy {d} {
    foreach f [exec git -C $::TOP ls-files] {
        if {![file isfile $::TOP/$f]} continue
        file mkdir [file dirname $d/$f]
        file copy -force $::TOP/$f $d/$f
    }
}
proc edit_copy {d id edits} {
    foreach e $edits {
        lassign $e f a b
        if {$f eq ""} {
            set t [ledger::slurp $d/spec/ledger.tcl]
            set i [string first "\{id $id " $t]
            if {$i < 0} { error "no row $id in spec/ledger.tcl" }
            set j [string first "\{id " $t [expr {$i + 1}]]
            if {$j < 0} { set j [string length $t] }
            set row [string range $t $i [expr {$j - 1}]]
            if {[string first $a $row] < 0} { error "'$a' is not in row $id" }
            spit $d/spec/ledger.tcl "[string range $t 0 [expr {$i - 1}]][string map [list $a $b] $row][string range $t $j end]"
        } else {
            set t [ledger::slurp $d/$f]
            if {[string first $a $t] < 0} { error "'$a' is not in $f" }
            spit $d/$f [string map [list $a $b] $t]
        }
    }
}
set CBL [cbl_cases $CBL_FIX]
if {[file exists $CBL_SHARED]} { set CBL [cbl_cases $CBL_SHARED] }

test ledger-7.0 {case c-brief-limits: the fixture is the case's README (the shared copy byte for byte when it is there); five cases with edits, each naming its row, and one control} -body {
    set same [expr {[file exists $CBL_SHARED] ? [ledger::slurp $CBL_SHARED] eq [ledger::slurp $CBL_FIX] : 1}]
    list $same [lmap c [cbl_cases $CBL_FIX] { list [lindex $c 0] [lindex $c 1] [llength [lindex $c 2]] }]
} -result {1 {{1 power_total 1} {2 area 1} {3 rate 1} {4 full_scale 1} {5 mux_setup 2} {6 {} 0}}}

file mkdir $W/cbl_empty
foreach c $CBL {
    lassign $c n id edits
    set what [expr {[llength $edits] ? "$id changed ([llength $edits] edit(s)): fails naming $id" : "the copy unchanged: passes"}]
    test ledger-7.$n "case c-brief-limits $n: $what, in the copy's own ledger (-check 1, and as make ledger runs it)" -body {
        set d $W/cbl$n
        cbl_copy $d $id $edits
        lassign [run tclsh $d/flow/ledger.tcl -check 1] rc1 t1
        lassign [run tclsh $d/flow/ledger.tcl -met none -build $W/cbl_empty] rc2 t2
        if {[llength $edits]} {
            list $rc1 $rc2 [regexp -line "^ledger: FAIL: limit: $id: first \\{\[^\}\]*\\} is not " $t1] [regexp -line "^ledger: FAIL: limit: $id: " $t2] \
                [regexp -line {^ledger: FAIL: \d+ finding} $t2] [lsort -unique [regexp -all -inline -line {^ledger: FAIL: limit: [a-z0-9_]+} $t1]]
        } else {
            list $rc1 $rc2 [regexp -line {^ledger: the limits of \d+ rows are the specification's} $t1] [regexp -line {^ledger: FAIL} $t2]
        }
    } -result [expr {[llength $edits] ? [list 1 1 1 1 1 [list "ledger: FAIL: limit: $id"]] : {0 0 1 0}}]
}

# ---------------------------------------------------------------- case c-no-git-history (issue 40)
# tests/fixtures/c-no-git-history/README.md (the shared copy, byte for byte, when it is beside the
# project): the project's tree without its git history, the recorded row mux_hold deleted from
# spec/met_rows.txt and no reason written; the copy's own `tests/ledger.test -match ledger-6.11`
# must fail naming why. The tree is the working tree's tracked files (what `git archive HEAD`
# exports on a clean clone), in a folder outside any repository and in one inside the project's.
set CNG_FIX [file join $TOP tests fixtures c-no-git-history README.md]
set CNG_SHARED [file join $TOP .. shared cases c-no-git-history README.md]
set NOREPO [outside_repo nohistory]
set NO_MUX_HOLD [list [list spec/met_rows.txt "\nmux_hold\n" "\n"]]
# the copy's ledger-6.11, run in the copy with PATH `path`: {failed? output}
proc cng_run {d {path ""}} {
    set env_path $::env(PATH)
    if {$path ne ""} { set ::env(PATH) $path }
    lassign [run [info nameofexecutable] $d/tests/ledger.test -match ledger-6.11] rc out
    set ::env(PATH) $env_path
    list [regexp -line {Total\s+\d+\s+Passed\s+0\s+Skipped\s+\d+\s+Failed\s+1$} $out] $out
}
# the finding the copy's ledger-6.11 printed as its result ("" when none)
proc cng_said {out} { expr {[regexp -- {---- Result was:\n(.*?)\n---- Result should have been} $out -> r] ? $r : ""} }

test ledger-8.0 {case c-no-git-history: the fixture is the case's README (the shared copy byte for byte when it is there); it names the test and the row} -body {
    set same [expr {[file exists $CNG_SHARED] ? [ledger::slurp $CNG_SHARED] eq [ledger::slurp $CNG_FIX] : 1}]
    set t [ledger::slurp $CNG_FIX]
    list $same [regexp {ledger-6\.11} $t] [regexp {`mux_hold`} $t] [expr {"mux_hold" in [ledger::load_met $TOP/spec/met_rows.txt $ROWS]}]
} -result {1 1 1 1}

test ledger-8.1 {case c-no-git-history: the tree without its history, mux_hold deleted from the record: the copy's ledger-6.11 fails naming why, outside any repository (not a git repository) and inside the project's (not the top of one)} -body {
    file delete -force $NOREPO $W/nohistory
    file mkdir $NOREPO $W/nohistory
    set r {}
    foreach d [list $NOREPO $W/nohistory] {
        tree_copy $d
        edit_copy $d "" $NO_MUX_HOLD
        lassign [cng_run $d] failed out
        lappend r $failed [cng_said $out]
    }
    file delete -force $NOREPO
    list [lindex $r 0] [regexp {^the history of spec/met_rows.txt cannot be read \('[^']*matchgrid-nohistory-\d+' is not a git repository: fatal: not a git repository[^\n]*\): the rows once recorded as met cannot be compared$} [lindex $r 1]] \
        [lindex $r 2] [regexp {^the history of spec/met_rows.txt cannot be read \('[^']*/nohistory' is not the top of a git repository \(git answers for '[^']*'\)\): the rows} [lindex $r 3]]
} -result {1 1 1 1}

test ledger-8.2 {case c-no-git-history in a clone: mux_hold deleted fails naming mux_hold, and with git not on PATH fails naming that; the clone unchanged passes} -body {
    set d $W/nohistory_clone
    cbl_copy $d "" {}
    lassign [cng_run $d] f0 o0
    edit_copy $d "" $NO_MUX_HOLD
    lassign [cng_run $d] f1 o1
    file mkdir $W/nogit_bin
    lassign [cng_run $d $W/nogit_bin] f2 o2
    list $f0 [regexp -line {Failed\s+0$} $o0] $f1 [regexp {^mux_hold: recorded as met in spec/met_rows.txt up to commit [0-9a-f]{10}, not recorded now and not named under 'Rows given up'} [cng_said $o1]] \
        $f2 [cng_said $o2]
} -result {0 1 1 1 1 {the history of spec/met_rows.txt cannot be read (git is not on PATH): the rows once recorded as met cannot be compared}}

test ledger-8.3 {record_violations: a row given up with its reason is no finding; a section 13 without its "Rows given up" line, a record never committed, a shallow clone and a git error (a version's object missing) are findings naming why} -body {
    set d $W/record_repo
    file delete -force $d
    file mkdir $d/spec
    git_q $d init -q
    spit $d/spec/met_rows.txt "npn_vce\nmux_hold # a comment\n"
    git_q $d add spec/met_rows.txt
    git_q $d commit -q -m "two rows met"
    spit $d/spec/met_rows.txt "npn_vce\n"
    set md [ledger::slurp $TOP/docs/spec.md]
    spit $W/given.md [regsub -line {^Rows given up (\([^)]*\)): .*$} $md {Rows given up \1: `mux_hold` (a design change gives it up).}]
    spit $W/noline.md [regsub -line {^Rows given up .*$} $md ""]
    set a [ledger::record_violations {npn_vce} $d]
    set b [ledger::record_violations {npn_vce} $d $W/given.md]
    set c [ledger::record_violations {npn_vce mux_hold} $d $W/noline.md]
    # never committed
    set e $W/record_empty
    file delete -force $e; file mkdir $e; git_q $e init -q
    spit $e/README "no record here\n"; git_q $e add README; git_q $e commit -q -m "a file"
    set n [ledger::record_violations {} $e]
    # shallow: the last commit only
    set s $W/record_shallow
    file delete -force $s
    git_q $d commit -q -a -m "mux_hold given up"
    exec git clone -q --depth 1 file://$d $s 2>@1
    set sh [ledger::record_violations {npn_vce} $s]
    set hs [ledger::history_violations $ROWS $s]
    # a git error: the first version's object gone
    set g $W/record_broken
    file delete -force $g
    exec git clone -q --no-local $d $g 2>@1
    # loose objects (unpack-objects skips those already in a pack, so the pack goes first)
    foreach p [glob $g/.git/objects/pack/*.pack] {
        file rename $p $W/record_broken.pack
        file delete {*}[glob $g/.git/objects/pack/*]
        set fh [open $W/record_broken.pack rb]; exec git -C $g unpack-objects -q <@ $fh; close $fh
    }
    set blob [git_q $g rev-parse HEAD~1:spec/met_rows.txt]
    file delete $g/.git/objects/[string range $blob 0 1]/[string range $blob 2 end]
    set ge [ledger::record_violations {npn_vce} $g]
    list [regexp {^mux_hold: recorded as met in spec/met_rows.txt up to commit [0-9a-f]{10}, not recorded now} [lindex $a 0]] [llength $a] $b \
        [regexp {^no 'Rows given up' line in section 13 of .*noline.md$} [lindex $c 0]] \
        [regexp {cannot be read \(no committed version of spec/met_rows.txt in '[^']*record_empty'\)} [lindex $n 0]] \
        [regexp {cannot be read \('[^']*record_shallow' is a shallow clone: its history is cut short} [lindex $sh 0]] \
        [regexp {^the history of spec/ledger.tcl cannot be read \('[^']*record_shallow' is a shallow clone} [lindex $hs 0]] \
        [regexp {cannot be read \(git show [0-9a-f]+:spec/met_rows.txt in '[^']*record_broken' failed: [^)]+\)} [lindex $ge 0]]
} -result {1 1 {} 1 1 1 1 1}

cleanupTests

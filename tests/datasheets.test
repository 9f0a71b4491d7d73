package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# Datasheets against their sources (issue 14, item 5: limits from one source). A datasheet is a
# cell's .limits file (cells/*/bench/*.limits) or its CACE YAML (cells/*/cace/*.yaml); the sources
# are the spec ledger (spec/ledger.tcl, read with flow/ledger.tcl) and the corner set
# (spec/corners.tcl). The readers are flow/datasheet.tcl's; they fail loudly on what they do not
# understand (datasheets-read-*).
#
#   datasheets-ledger-<row id>    every `use` entry {file quantity side ?si?} of the row: the
#                                 datasheet's limit for that quantity, at every occurrence (every
#                                 line of a .limits, every CACE parameter that has it), equals the
#                                 row's `limit` on the side(s) named, in SI, within 1e-9 relative.
#                                 A missing file or quantity fails.
#   datasheets-limits-<variant>   every limit of the CACE YAML has a line of the same name in the
#                                 cell's .limits (bench/<variant>.limits, else bench/<cell>.limits;
#                                 a variant's own line over '*') with the same value (SI; the
#                                 .limits' "# units:" directive gives its units). A side the YAML
#                                 leaves open (any) is not compared.
#                                 Per-run Monte Carlo specs named <x>_mc: the same rule, no
#                                 exception. <x>_mc (one value per mismatch run) is a quantity of its
#                                 own and never borrows the corner limit of <x>; its counterpart is
#                                 the .limits line <x>_mc (comparator and quad offset_mc, mirror
#                                 err_mc, tgate settle_mc and ped_mc). A per-run limit without such a line has no source and is
#                                 not written into a CACE YAML: that Monte Carlo is judged through
#                                 the .limits quantities that exist (ladder tap_sigma, caparray
#                                 ratio_sigma).
#   datasheets-corners-<variant>  every condition of the YAML uses names and values of
#                                 spec/corners.tcl: MOS/HBT/RES/CAP sections (_mismatch only in a
#                                 Monte Carlo parameter, and there only _mismatch: a plain section
#                                 draws no mismatch), temperatures, vddl/vddh low/nom/high volts.
#   datasheets-ci-<variant>       the `ci` set (typical and the two extremes), projected on the
#                                 corner conditions the YAML has, is among the corners of every
#                                 quantity (the union of the cross products of its non-Monte-Carlo
#                                 parameters' conditions).
#   datasheets-generated-<cell>   the committed YAML is what its generator writes now (ladder,
#                                 caparray: xschem/gen_sch.tcl; mirror, tgate: bench/gen_sch.tcl;
#                                 run into build/). The comparator and quad generators
#                                 (bench/gen_cace.tcl) write into the project only: not run here.
#   datasheets-neg-*              negative controls: drifted copies written into
#                                 build/tests/datasheets/ from the committed files must fail.
#
# tests/cases/tc_small/cace/tc_small.yaml is a flow fixture, not a cell datasheet (it uses 125 C
# on purpose): only cells/*/cace/*.yaml are checked.

set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP flow datasheet.tcl]
source [file join $TOP flow ledger.tcl]
set OUT [file join $TOP build tests datasheets]
file delete -force $OUT
file mkdir $OUT

set ROWS [ledger::load]
set YAMLS [lsort [glob -directory $TOP cells/*/cace/*.yaml]]
proc rel {f} { return [string range $f [string length $::TOP/] end] }
proc wfile {name text} {
    set f [file join $::OUT $name]
    file mkdir [file dirname $f]
    set fh [open $f w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $text; close $fh
    return $f
}
proc rtext {f} { set fh [open $f]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh; return $t }
proc fmt {x} { if {$x eq "-"} { return - }; return [format %.4g $x] }
proc errof {script} { if {[catch {uplevel 1 $script} m]} { return $m }; return "no error" }
# A copy of committed file `rel` (relative to the repository) under build/tests/datasheets/<dir>/,
# with the regexp `re` replaced by `sub` (first match, or every one with all 1). Errors when the
# pattern is not found: a negative control never runs on an unchanged copy.
proc mutate {dir rel re sub {all 0}} {
    set t [rtext [file join $::TOP $rel]]
    set n [expr {$all ? [regsub -all -line -- $re $t $sub t2] : [regsub -line -- $re $t $sub t2]}]
    if {!$n} { error "mutate: '$re' not found in $rel" }
    return [wfile [file join $dir $rel] $t2]
}
# every use entry of the live ledger: {row-id use-entry limit}
proc uses {rows} {
    set out {}
    foreach r $rows { foreach u [dict get $r use] { lappend out [list [dict get $r id] $u [dict get $r limit]] } }
    return $out
}

# ---------------------------------------------------------------- the readers
test datasheets-read-1 {.limits, checker format: SI records, counts (<bench>:<count> too) and comments dropped} -body {
    set f [wfile read1/a.limits "# header\nvout  0.40 0.95 6\nf3db 1.8e9 -  static:corner   # a comment\noff -0.5e-3 0.5e-3 neighbour+offset_sys:corner\nc - -\n"]
    datasheet::read_limits $f
} -result {{vout 0.4 0.95 1.0} {f3db 1800000000.0 - 1.0} {off -0.0005 0.0005 1.0} {c - - 1.0}}

test datasheets-read-2 {.limits, variant format: a variant's own line wins over '*'} -body {
    set f [wfile read2/b.limits "*  err -0.5 0.5\n*  win -8 8\nv1 win -2 2\nv2 err -1 1\n"]
    set r [datasheet::read_limits $f]
    list [llength $r] [lsort [datasheet::limits_for $r v1]] [lsort [datasheet::limits_for $r v3]]
} -result {4 {{err -0.5 0.5 1.0} {win -2.0 2.0 1.0}} {{err -0.5 0.5 1.0} {win -8.0 8.0 1.0}}}

test datasheets-read-3 {.limits: the units directive, and the caller's si for the other quantities} -body {
    set f [wfile read3/c.limits "# units: a=mV b=% d=fF/um^2\na 1 2\nb - 0.1\nd 1.3 1.8\ne 5 -\n"]
    lmap r [datasheet::read_limits $f 1e-12] { list [lindex $r 0] [fmt [lindex $r 1]] [fmt [lindex $r 2]] [fmt [lindex $r 3]] }
} -result {{a 0.001 0.002 0.001} {b - 0.001 0.01} {d 0.0013 0.0018 0.001} {e 5e-12 - 1e-12}}

test datasheets-read-4 {.limits: malformed input is an error, never a guess} -body {
    set out {}
    foreach {name text} {
        mixed   "a 0 1\nv1 b 0 1\n"
        words   "a 0 1 2 3\n"
        nan     "a nan 1\n"
        hex     "a 0x10 1\n"
        count   "a 0 1 x\n"
        twice   "a 0 1\na 0 2\n"
        unit    "# units: a=furlong\na 0 1\n"
        orphan  "# units: b=mV\na 0 1\n"
        empty   "# nothing\n"
    } {
        lappend out $name [expr {[catch {datasheet::read_limits [wfile read4/$name.limits $text]}] ? "error" : "read"}]
    }
    set out
} -result {mixed error words error nan error hex error count error twice error unit error orphan error empty error}

set Y5 {# a comment
name: demo
description: 'it''s a demo, with commas'
cace_format: 5.2
default_conditions:
  corner:
    display: Corner
    typical: mos_tt
  temperature:
    unit: °C
    typical: 27
parameters:
  p1:
    spec:
      a:
        display: A
        unit: mV
        minimum:
          value: -0.5
        typical:
          value: any
        maximum:
          value: 0.5
      b:
        unit: "ps"
        maximum:
          value: 400
      c:
        unit: GHz
        minimum:
          value: 1.8
      d:
        unit: uA
        maximum:
          value: any
      e:
        unit: '%'
        maximum:
          value: 0.1
      f:
        unit: "fF/um²"
        maximum:
          value: 1.8
      g:
        unit: V/V
        minimum:
          value: 5
      h:
        unit: LSB
        maximum:
          value: 0.1
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss]
}
test datasheets-read-5 {CACE YAML: the tree, every spec in SI by its unit, conditions with defaults} -body {
    set f [wfile read5/demo.yaml $Y5]
    set t [datasheet::read_yaml $f]
    set lims [lmap r [datasheet::yaml_limits $f] {
        lassign $r q mn mx si v p
        list $q [fmt $mn] [fmt $mx] $v $p
    }]
    set p [lindex [datasheet::yaml_params $f] 0]
    list [datasheet::ystr [datasheet::yget $t description]] [datasheet::ystr [datasheet::yget $t cace_format]] $lims \
        [dict get $p conditions] [dict get $p mc]
} -result {{it's a demo, with commas} 5.2 {{a -0.0005 0.0005 demo p1} {b - 4e-10 demo p1} {c 1.8e+09 - demo p1} {d - - demo p1} {e - 0.001 demo p1} {f - 0.0018 demo p1} {g 5 - demo p1} {h - 0.1 demo p1}} {corner {mos_tt mos_ss} temperature 27} 0}

test datasheets-read-6 {CACE YAML: what the reader does not understand is an error} -body {
    set out {}
    set base "name: x\nparameters:\n  p:\n    spec:\n      a:\n        unit: V\n        maximum:\n          value: 1\n"
    foreach {name text} [list \
        blockseq  "name: x\nlist:\n  - a\n" \
        tab       "name: x\n\tk: v\n" \
        anchor    "name: &a x\n" \
        flowmap   "name: {a: 1}\n" \
        literal   "name: |\n  text\n" \
        trailing  "name: x # comment\n" \
        dupkey    "name: x\nname: y\n" \
        indent    "name: x\n  k: v\n" \
        novalue   "name:\nother: 1\n" \
        docmark   "---\nname: x\n" \
        nested    "name: \[a, \[b\]\]\n" \
        noun      [string map {"        unit: V\n" ""} $base] \
        badunit   [string map {"unit: V" "unit: furlongs"} $base] \
        badlimit  [string map {"value: 1" "value: big"} $base] \
        nanlimit  [string map {"value: 1" "value: nan"} $base] \
        speckey   [string map {"        unit: V\n" "        unit: V\n        calc: max\n"} $base] \
        limitkey  [string map {"          value: 1\n" "          value: 1\n          fail: true\n"} $base] \
    ] {
        set f [wfile read6/$name.yaml $text]
        lappend out $name [expr {[catch {datasheet::read_yaml $f; datasheet::yaml_limits $f}] ? "error" : "read"}]
    }
    set out
} -result {blockseq error tab error anchor error flowmap error literal error trailing error dupkey error indent error novalue error docmark error nested error noun error badunit error badlimit error nanlimit error speckey error limitkey error}

test datasheets-read-7 {every committed datasheet reads: each .limits and each CACE YAML (with at least one limit)} -body {
    set bad {}
    foreach f [lsort [glob -directory $TOP cells/*/bench/*.limits]] {
        if {[catch {datasheet::read_limits $f} m]} { lappend bad "[rel $f]: $m" }
    }
    foreach f $YAMLS {
        if {[catch {datasheet::yaml_limits $f} m]} { lappend bad "[rel $f]: $m" } elseif {![llength $m]} { lappend bad "[rel $f]: no limit" }
    }
    list [llength $YAMLS] $bad
} -match regexp -result {^([1-9][0-9]*) \{\}$}

test datasheets-read-8 {units: SI prefixes, %, LSB, V/V, compound; an unknown unit is an error} -body {
    list [lmap u {V mV uV s ns ps Hz MHz GHz A mA uA W mW uW F fF % LSB V/V ohm kohm fF/um^2 fF/um²} { format %g [datasheet::unit_si $u] }] \
        [errof { datasheet::unit_si furlong }]
} -result {{1 0.001 1e-06 1 1e-09 1e-12 1 1e+06 1e+09 1 0.001 1e-06 1 0.001 1e-06 1 1e-15 0.01 1 1 1 1000 0.001 0.001} {datasheet: unit 'furlong' is not one this reader knows}}

# ---------------------------------------------------------------- the ledger's `use` entries
test datasheets-ledger-uses {the ledger names datasheets: use entries exist, each a file under cells/} -body {
    set u [uses $ROWS]
    list [expr {[llength $u] > 0}] [lmap x $u {expr {[string match cells/* [lindex $x 1 0]] ? [continue] : [lindex $x 1]}}]
} -result {1 {}}

foreach r $ROWS {
    if {![llength [dict get $r use]]} continue
    set id [dict get $r id]
    test datasheets-ledger-$id "ledger row $id: every datasheet in its use list carries the limit [dict get $r limit]" -body {
        set bad {}
        foreach u [dict get $r use] { lappend bad {*}[datasheet::use_problems $u [dict get $r limit] $TOP] }
        set bad
    } -result {}
}

# ---------------------------------------------------------------- CACE YAML against the cell's .limits
foreach y $YAMLS {
    set v [file rootname [file tail $y]]
    test datasheets-limits-$v "[rel $y]: every limit equals the cell's .limits line of the same name" -body {
        datasheet::yaml_vs_limits $y
    } -result {}
    test datasheets-corners-$v "[rel $y]: every condition is a name or value of spec/corners.tcl" -body {
        datasheet::corner_problems $y
    } -result {}
    test datasheets-ci-$v "[rel $y]: the ci corners (projected on its conditions) are among every quantity's corners" -body {
        datasheet::ci_missing $y
    } -result {}
}

# ---------------------------------------------------------------- the committed YAML is the generator's output
foreach {cell gen} {ladder xschem/gen_sch.tcl caparray xschem/gen_sch.tcl mirror bench/gen_sch.tcl tgate bench/gen_sch.tcl} {
    test datasheets-generated-$cell "cells/$cell/cace/*.yaml: what $gen writes from the .limits and spec/corners.tcl" -body {
        set d [file join $OUT gen $cell]
        file delete -force $d; file mkdir $d/xschem $d/cace
        set rc [catch {exec [info nameofexecutable] [file join $TOP cells $cell $gen] $d/xschem 2>@1} msg]
        set stale {}
        set made [lsort [glob -nocomplain -tails -directory $d/cace *.yaml]]
        foreach f $made {
            set c [file join $TOP cells $cell cace $f]
            if {![file exists $c] || [rtext $c] ne [rtext [file join $d cace $f]]} { lappend stale $f }
        }
        set committed [lsort [glob -nocomplain -tails -directory [file join $TOP cells $cell cace] *.yaml]]
        list $rc [expr {$made eq $committed}] $stale
    } -result {0 1 {}}
}

# ---------------------------------------------------------------- negative controls
proc row_of {rows file q} {
    foreach r $rows { foreach u [dict get $r use] { if {[lindex $u 0] eq $file && [lindex $u 1] eq $q} { return [list $r $u] } } }
    error "no ledger row uses $file $q"
}

test datasheets-neg-1 {a drifted .limits (comparator.limits vce_max 1.55) fails the ledger check; the original passes} -body {
    lassign [row_of $ROWS cells/comparator/bench/comparator.limits vce_max] r u
    mutate neg1 cells/comparator/bench/comparator.limits {^(vce_max\s+\S+\s+)1\.5(\s)} {\11.55\2}
    list [datasheet::use_problems $u [dict get $r limit] $TOP] [datasheet::use_problems $u [dict get $r limit] $OUT/neg1]
} -match regexp -result {^\{\} \{\{cells/comparator/bench/comparator.limits vce_max \(line\): max 1.55, the ledger's limit 1.5\}\}$}

test datasheets-neg-2 {a drifted limit by a factor of 1+1e-8 (past the 1e-9 tolerance) fails; 1+1e-10 passes} -body {
    lassign [row_of $ROWS cells/comparator/bench/comparator.limits tau] r u
    mutate neg2a cells/comparator/bench/comparator.limits {^(tau\s+\S+\s+)27e-12(\s)} {\127.00000027e-12\2}
    mutate neg2b cells/comparator/bench/comparator.limits {^(tau\s+\S+\s+)27e-12(\s)} {\127.0000000027e-12\2}
    list [llength [datasheet::use_problems $u [dict get $r limit] $OUT/neg2a]] [llength [datasheet::use_problems $u [dict get $r limit] $OUT/neg2b]]
} -result {1 0}

test datasheets-neg-3 {a YAML with a changed maximum in one parameter fails the ledger check and the .limits check} -body {
    lassign [row_of $ROWS cells/comparator/cace/comparator.yaml vce_max] r u
    # the last corner parameter's vce_max maximum 1.5 -> 1.6 (the other parameters keep 1.5)
    set t [rtext [file join $TOP cells/comparator/cace/comparator.yaml]]
    set i [string last "      vce_max:" $t]
    set j [string first "          value: 1.5\n" $t $i]
    if {$i < 0 || $j < 0} { error "vce_max block not found" }
    set j [expr {$j + [string length "          value: "]}]
    set f [wfile neg3/cells/comparator/cace/comparator.yaml [string replace $t $j [expr {$j + 2}] 1.6]]
    set led [datasheet::use_problems $u [dict get $r limit] $OUT/neg3]
    set lim [datasheet::yaml_vs_limits $f [file join $TOP cells/comparator/bench/comparator.limits]]
    list [llength $led] [regexp {vce_max \(parameter corner_\S+\): max 1.6, the ledger's limit 1.5} $led] \
        [llength $lim] [regexp {vce_max \(parameter corner_\S+\): max 1.6 in the YAML, 1.5 in comparator.limits} $lim]
} -result {1 1 1 1}

test datasheets-neg-4 {ladder16.yaml with tap_errl max 0.12 fails against ladder16.limits and the ledger} -body {
    lassign [row_of $ROWS cells/ladder/cace/ladder16.yaml tap_errl] r u
    set t [rtext [file join $TOP cells/ladder/cace/ladder16.yaml]]
    if {![regsub {(      tap_errl:\n(?:        .*\n)*?        maximum:\n          value: )0\.1\n} $t "\\10.12\n" t2]} { error "tap_errl block not found" }
    set f [wfile neg4/cells/ladder/cace/ladder16.yaml $t2]
    list [datasheet::yaml_vs_limits $f [file join $TOP cells/ladder/bench/ladder16.limits]] [llength [datasheet::use_problems $u [dict get $r limit] $OUT/neg4]]
} -result {{{tap_errl (parameter corners): max 0.12 in the YAML, 0.1 in ladder16.limits}} 1}

test datasheets-neg-5 {a CACE per-run MC spec without a .limits line of its name (tap_errl_mc) fails} -body {
    set t [rtext [file join $TOP cells/ladder/cace/ladder16.yaml]]
    append t "\n  montecarlo:\n    display: MC\n    spec:\n      tap_errl_mc:\n        unit: LSB\n        maximum:\n          value: 0.15\n"
    append t "    conditions:\n      rcorner:\n        typical: res_typ_mismatch\n      iterations:\n        enumerate: \[1, 2, 3\]\n"
    set f [wfile neg5/ladder16.yaml $t]
    list [datasheet::yaml_vs_limits $f [file join $TOP cells/ladder/bench/ladder16.limits]] [datasheet::corner_problems $f] [datasheet::ci_missing $f]
} -result {{{tap_errl_mc (parameter montecarlo): no line in ladder16.limits}} {} {}}

test datasheets-neg-6 {a caparray YAML whose cdens maximum is read without the units directive fails (wrong units)} -body {
    set f [mutate neg6 cells/caparray/bench/caparray.limits {^# units:.*$} {# (units directive removed)}]
    datasheet::yaml_vs_limits [file join $TOP cells/caparray/cace/cap1248.yaml] $f
} -match glob -result {*cdens (parameter corners): max 0.0018 in the YAML, 1.8 in caparray.limits*}

test datasheets-neg-7 {a YAML condition outside spec/corners.tcl fails: temperature 125, mos_xx, a supply of 1.25 V} -body {
    set a [mutate neg7a cells/mirror/cace/mirror_n12.yaml {^(        enumerate: \[-40, 27, )85\]} {\1125]}]
    set b [mutate neg7b cells/mirror/cace/mirror_n12.yaml {^(        enumerate: \[mos_tt, mos_ss, )mos_ff\]} {\1mos_xx]}]
    set c [mutate neg7c cells/quad/cace/quad_e2.yaml {^(        typical: )1\.425$} {\11.25}]
    list [datasheet::corner_problems $a] [datasheet::corner_problems $b] [datasheet::corner_problems $c]
} -result {{{corners: temperature 125}} {{corners: corner mos_xx}} {{corner_ss_wcs_wcs_T85_Llow_Hlow: vcc 1.25}}}

test datasheets-neg-8 {a _mismatch section outside Monte Carlo, and an unplaceable condition, fail} -body {
    set a [mutate neg8a cells/ladder/cace/ladder16.yaml {^(        enumerate: \[res_typ, res_wcs, )res_bcs\]} {\1res_bcs_mismatch]}]
    set b [mutate neg8b cells/ladder/cace/ladder16.yaml {^default_conditions:$} "default_conditions:\n  flavour:\n    display: Flavour\n    typical: vanilla"]
    list [datasheet::corner_problems $a] [errof { datasheet::corner_problems $b }]
} -match glob -result {{{corners: rcorner res_bcs_mismatch}} {*condition 'flavour' (values vanilla) is no corner of spec/corners.tcl*}}

test datasheets-neg-mc-plain {a Monte Carlo parameter on a plain section (mos_tt, hbt_typ, no _mismatch) fails: it draws no mismatch (issue 25)} -body {
    set a [mutate negmca cells/mirror/cace/mirror_n12.yaml {^(        typical: )mos_tt_mismatch$} {\1mos_tt}]
    set b [mutate negmcb cells/tgate/cace/tgate_m.yaml {^(        typical: )mos_tt_mismatch$} {\1mos_tt}]
    set c [mutate negmcc cells/quad/cace/quad_e2.yaml {^(        typical: )hbt_typ_mismatch$} {\1hbt_typ}]
    list [datasheet::corner_problems $a] [datasheet::corner_problems $b] [datasheet::corner_problems $c]
} -result {{{montecarlo: corner mos_tt (a Monte Carlo parameter on a plain section draws no mismatch)}} {{montecarlo: corner mos_tt (a Monte Carlo parameter on a plain section draws no mismatch)}} {{montecarlo: hcorner hbt_typ (a Monte Carlo parameter on a plain section draws no mismatch)}}}

test datasheets-neg-9 {a datasheet whose corners miss a ci corner fails (ladder16 without 85 C; comparator without its ss corner)} -body {
    set a [mutate neg9a cells/ladder/cace/ladder16.yaml {^(        enumerate: \[-40, 27), 85\]} {\1]}]
    # the comparator: its ss/wcs/85 C parameter moved to -40 C (ss at -40 C is already there: the ci extreme is gone)
    set b [mutate neg9b cells/comparator/cace/comparator.yaml {^(      temperature:\n        typical: )85$} {\1-40}]
    list [datasheet::corner_problems $a] [datasheet::ci_missing $a] [llength [datasheet::ci_missing $b]] [lsort -unique [lmap m [datasheet::ci_missing $b] {lindex [regexp -inline {temp \S+} $m] 0}]]
} -result {{} {{tap_err: res res_wcs temp 85} {tap_errl: res res_wcs temp 85} {t_kick: res res_wcs temp 85}} 4 {{temp 85}}}

test datasheets-neg-10 {a ledger use entry naming a quantity (or a file) the datasheet lacks fails, through ledger::load} -body {
    set t [rtext [file join $TOP spec ledger.tcl]]
    # the first use entry of a .limits file: its quantity renamed
    if {![regexp -indices {use \{\{cells/\S+\.limits (\S+) } $t -> qi]} { error "no .limits use entry in the ledger" }
    set q [string range $t {*}$qi]
    set t2 [string replace $t {*}$qi no_such_quantity]
    set f [wfile neg10/ledger.tcl $t2]
    set rows [ledger::load $f]
    set bad {}
    foreach x [uses $rows] { lassign $x id u lim; lappend bad {*}[datasheet::use_problems $u $lim $TOP] }
    set miss [datasheet::use_problems {cells/comparator/bench/no_such.limits tau max} {- 27e-12} $TOP]
    list [llength $bad] [regexp {: no quantity 'no_such_quantity'$} [lindex $bad 0]] $miss
} -result {1 1 {{cells/comparator/bench/no_such.limits: no such file}}}

test datasheets-neg-11 {a ledger si that contradicts the .limits units directive fails} -body {
    datasheet::use_problems {cells/caparray/bench/caparray.limits cdens max 1e-15} {- 1.8e-3} $TOP
} -result {{cells/caparray/bench/caparray.limits cdens: the ledger reads it with si 1e-15, the file's units directive says fF/um^2}}

cleanupTests

# caparray_flow.tcl -- everything `make caparray` does, for every variant in ../cell.tcl:
#
#   tclsh caparray_flow.tcl ?-build DIR? ?-runs 100? ?-seed 1? ?-variants {cap11 ...}?
#                         ?-cace PATH_TO_cace? ?-docs DIR?
#
#  0. xschem/gen_sch.tcl output matches the committed files (schematics follow cell.tcl)
#  1. flow/signoff.tcl cells/caparray   (build, extract, KLayout DRC/LVS, netgen, parasitics,
#     Magic DRC per variant; its SIGNOFF lines are read)
#  2. the KLayout deck sees every unit: the m= of its extracted cap_cmim add up to the sites
#  3. lib/matchgrid/checker.tcl on each variant's .mag (ring, dummies, centroid)
#  4. bench/run_bench.tcl on the schematic netlist and on the extracted R+C netlist over the
#     `ci` corner set (+ Monte Carlo), judged by flow/checker.tcl with bench/<variant>.limits
#     (or bench/caparray.limits)
#  5. with -cace: the CACE datasheet of each variant (schematic level, bench/cace_flow.tcl)
#  6. docs/caparray_results.md: the numbers of steps 1-4
# Last line: "CAPARRAY: PASS|FAIL (...)". Exit 0 on PASS.

set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
set top  [file normalize [file join $proj .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
source [file join $proj cell.tcl]
namespace eval matchgrid {}
proc matchgrid::snap {v} { return [expr {round($v / 0.005) * 0.005}] }
source [file join $top lib matchgrid place.tcl]
source [file join $top lib matchgrid caparray.tcl]
set ::env(PDK) ihp-sg13g2

array set o [list -build [file join $top build caparray] -runs 100 -seed 1 -variants [dict keys $caparray_params] \
                 -cace "" -docs [file join $proj docs]]
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "caparray_flow: unknown option $k"; exit 2 }
    set o($k) $v
}
set b [file normalize $o(-build)]
file mkdir $b
set T0 [clock milliseconds]
flow::bench::init caparray_flow
namespace import flow::bench::say flow::bench::verdict flow::bench::runcmd

# 0. the committed schematics/benches/datasheets are what xschem/gen_sch.tcl makes of cell.tcl
set gdir $b/gen_sch
file delete -force $gdir; file mkdir $gdir/xschem $gdir/cace
runcmd $b/gen_sch.log tclsh [file join $proj xschem gen_sch.tcl] $gdir/xschem
set stale [flow::bench::gen_stale $gdir $proj]
verdict generated [expr {![llength $stale]}] [expr {[llength $stale] ? "stale (run tclsh xschem/gen_sch.tcl): $stale" : "schematics, symbols, benches and CACE YAML match cell.tcl"}]

# 1. sign-off, all variants in one driver run (variants not asked for are still signed off)
say "sign-off of cells/caparray -> $b/signoff"
set log [runcmd $b/signoff.log tclsh [file join $top flow signoff.tcl] $proj $b/signoff]
foreach v $o(-variants) {
    if {[regexp -line "^SIGNOFF $v: (PASS|FAIL) \\((.*)\\)$" $log -> s why]} {
        verdict signoff/$v [expr {$s eq "PASS"}] $why
    } else { verdict signoff/$v 0 "no SIGNOFF line (see $b/signoff.log)" }
}

set summary {}
foreach v $o(-variants) {
    set prm [dict get $caparray_params $v]
    set d $b/signoff/$v
    # 2. KLayout saw every unit (dummy ring included)
    set want [expr {([dict get $prm rows] + 2) * ([dict get $prm cols] + 2)}]
    set cir $d/klayout_lvs/${v}_extracted.cir
    set got [flow::bench::strip_count $cir {^C\S*\s.*\scap_cmim\s.*\sm=(\d+)}]
    verdict units/$v [expr {$got == $want}] "KLayout extracted $got cap_cmim units (m summed), layout has $want"
    dict set summary $v strips "$got/$want"
    # 3. matched-group checker
    set rc [catch {exec tclsh [file join $top lib matchgrid checker.tcl] $d/$v.mag 2>@1} msg]
    verdict groups/$v [expr {!$rc && [regexp {GROUP \S+ PASS} $msg]}] [string trim $msg]
    dict set summary $v checker [string trim $msg]
    # 4. benches
    set lim [file join $here $v.limits]
    if {![file exists $lim]} { set lim [file join $here caparray.limits] }
    set all {}
    foreach {kind net} [list sch $d/${v}_sch.spice rc $d/${v}_rc.spice] {
        say "bench $v $kind ($o(-runs) MC runs per corner)"
        set out $b/bench/${v}_$kind
        set blog [runcmd $b/bench_${v}_$kind.log tclsh [file join $here run_bench.tcl] -cell $v -netlist $net \
                      -out $out -kind $kind -runs $o(-runs) -seed $o(-seed)]
        if {![file exists $out/results.txt]} { verdict bench/$v/$kind 0 "no results ([lindex [split [string trim $blog] \n] end])"; continue }
        append all [flow::slurp $out/results.txt]
    }
    flow::spit $b/bench/$v.results.txt $all
    set rc [catch {exec tclsh [file join $top flow checker.tcl] $b/bench/$v.results.txt $lim 2>@1} msg]
    flow::spit $b/bench/$v.check.txt $msg
    verdict bench/$v [expr {!$rc}] "[lindex [split [string trim $msg] \n] end] ([file tail $lim])"
    dict set summary $v results $all
}

# 5. CACE datasheets
if {$o(-cace) ne ""} {
    foreach v $o(-variants) {
        say "CACE datasheet of $v"
        lassign [flow::bench::cace_variant [file join $here cace_flow.tcl] $b/cace_$v.log $v $b/cace_$v $o(-cace) $o(-docs)] crc cl
        verdict cace/$v [string match "cace_flow: PASS*" $cl] $cl
    }
}

# 6. results note
set md "# cap_cmim unit arrays: measured results\n\nWritten by `make caparray` (bench/caparray_flow.tcl), [clock format [clock seconds] -format %Y-%m-%d].\n"
append md "Capacitances at 1 MHz (AC current into Pj per volt on BOT). Corners: `ci` set of spec/corners.tcl.\n"
append md "Monte Carlo: seed $o(-seed), $o(-runs) runs per corner (mismatch library of the corner).\n\n"
foreach v $o(-variants) {
    if {![dict exists $summary $v results]} continue
    append md "## $v  `[dict get $caparray_params $v]`\n\n"
    append md "- pattern (bottom row first) `[join [matchgrid::caparray_pattern [dict get $caparray_params $v]] /]`, KLayout units [dict get $summary $v strips], checker: [dict get $summary $v checker]\n\n"
    append md "| quantity | netlist/corner | value |\n|---|---|---|\n"
    foreach l [split [string trim [dict get $summary $v results]] \n] {
        lassign $l q c val
        if {0} { } elseif {[string is double -strict $val]} { set val [format %.4g $val] }
        append md "| $q | $c | $val |\n"
    }
    append md "\n"
}
file mkdir $o(-docs)
flow::spit [file join $o(-docs) caparray_results.md] $md

lassign [flow::bench::summary CAPARRAY [llength $o(-variants)] $T0] ok line
puts $line
exit [expr {!$ok}]

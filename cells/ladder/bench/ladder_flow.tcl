# ladder_flow.tcl -- everything `make ladder` does, for every variant in ../cell.tcl:
#
#   tclsh ladder_flow.tcl ?-build DIR? ?-runs 100? ?-seed 1? ?-variants {ladder16 ...}?
#                         ?-cace PATH_TO_cace? ?-docs DIR?
#
# The steps are flow::bench::array_flow's (flow/bench.tcl): generated views up to date, sign-off,
# the KLayout deck sees every strip (the m= of its extracted rppd add up to n*s + 2), the group
# checker, the benches on the schematic and extracted R+C netlists over the `ci` corners (+ MC),
# CACE datasheets with -cace, docs/ladder_results.md.
# Last line: "LADDER: PASS|FAIL (...)". Exit 0 on PASS.

set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
set top  [file normalize [file join $proj .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
source [file join $proj cell.tcl]
source [file join $top lib matchgrid ladder.tcl]
set ::env(PDK) ihp-sg13g2

flow::bench::array_flow [dict create cell ladder params $ladder_params title "rppd ladder" \
    intro "LSB = 2 x (0.4 V span) / n (50 mV for the 16-segment converter ladder). Corners: `ci` set of spec/corners.tcl.\n" \
    unit "rppd strips" unit_re {^R\S*\s.*\srppd\s.*\sm=(\d+)} \
    want {{prm} { expr {[dict get $prm n] * [dict get $prm s] + 2} }} \
    pattern {{prm} { return "pattern `[matchgrid::ladder_pattern $prm]`" }} \
    value {{q val} {
        if {[string match t_* $q]} { return "[format %.0f [expr {$val * 1e12}]] ps" }
        if {[string is double -strict $val]} { return [format %.4g $val] }
        return $val
    }}] $proj $argv

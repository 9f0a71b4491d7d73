# caparray_flow.tcl -- everything `make caparray` does, for every variant in ../cell.tcl:
#
#   tclsh caparray_flow.tcl ?-build DIR? ?-runs 100? ?-seed 1? ?-variants {cap11 ...}?
#                           ?-cace PATH_TO_cace? ?-docs DIR?
#
# The steps are flow::bench::array_flow's (flow/bench.tcl): generated views up to date, sign-off,
# the KLayout deck sees every unit (the m= of its extracted cap_cmim add up to the sites, dummy
# ring included), the group checker, the benches on the schematic and extracted R+C netlists over
# the `ci` corners (+ MC), CACE datasheets with -cace, docs/caparray_results.md.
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

flow::bench::array_flow [dict create cell caparray params $caparray_params title "cap_cmim unit arrays" \
    intro "Capacitances at 1 MHz (AC current into Pj per volt on BOT). Corners: `ci` set of spec/corners.tcl.\n" \
    unit "cap_cmim units" unit_re {^C\S*\s.*\scap_cmim\s.*\sm=(\d+)} \
    want {{prm} { expr {([dict get $prm rows] + 2) * ([dict get $prm cols] + 2)} }} \
    pattern {{prm} { return "pattern (bottom row first) `[join [matchgrid::caparray_pattern $prm] /]`" }} \
    value {{q val} { expr {[string is double -strict $val] ? [format %.4g $val] : $val} }}] $proj $argv

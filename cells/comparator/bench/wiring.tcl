# wiring.tcl -- per-net wiring report of the comparator's extracted middle slice (issue 15).
#
#   tclsh wiring.tcl STACK_C_NETLIST OUT.md ?RESULTS?
# From Magic's C extraction of the three-slice stack (mag/comparator.tcl MG_SLICES 3; the middle
# slice's nets carry their plain names): for each net of the slice's signal path (PP PN ON OP X Y
# T S R) and the clock, the total wiring capacitance (every C line touching the net: device
# junction and gate capacitance are in the device models, not here), its part to the supplies,
# the coupling to its pair partner and to the clock, and the largest couplings.  CKH is one strap
# shared by the three slices: its share per slice is the total / 3.  Pairs (PP/PN, ON/OP, X/Y,
# S/R) are compared: the difference of their totals and of their clock couplings.
# RESULTS (optional): "wire_c <net> <F>" and "wire_cc <net>-<net> <F>" lines (flow/checker.tcl
# format) for the tests and the datasheet.  Last line: "wiring: N nets".
lassign $argv in md rf
if {$in eq "" || $md eq ""} { puts stderr "usage: wiring.tcl STACK_C_NETLIST OUT.md ?RESULTS?"; exit 2 }
source [file join [file dirname [file normalize [info script]]] .. .. .. flow flow.tcl]
set tot {}; set cpl {}
proc num {v} {
    foreach {suf m} {f 1e-15 a 1e-18 p 1e-12 n 1e-9} { if {[regexp "^(\[-0-9.eE+\]+)$suf\$" $v -> x]} { return [expr {$x * $m}] } }
    return [expr {$v * 1.0}]
}
set nc 0
foreach l [flow::spice_lines $in] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
    if {[catch {num $v} v]} continue
    incr nc
    foreach {x y} [list $a $b $b $a] {
        dict set tot $x [expr {([dict exists $tot $x] ? [dict get $tot $x] : 0) + $v}]
        dict set cpl $x $y [expr {([dict exists $cpl $x $y] ? [dict get $cpl $x $y] : 0) + $v}]
    }
}
if {$nc == 0} { puts stderr "wiring: no capacitors in $in"; exit 2 }
proc c {x {y ""}} {
    if {$y eq ""} { return [expr {[dict exists $::tot $x] ? [dict get $::tot $x] : 0.0}] }
    return [expr {[dict exists $::cpl $x $y] ? [dict get $::cpl $x $y] : 0.0}]
}
set pairs {PP PN ON OP X Y S R}
set mate {PP PN PN PP ON OP OP ON X Y Y X S R R S T - CKH -}
set ff {apply {{v} {format %.2f [expr {$v * 1e15}]}}}
set s "# Comparator slice: wiring capacitance of the extracted middle slice\n\n"
append s "<!-- written by cells/comparator/bench/wiring.tcl from [file tail $in]; do not edit -->\n"
append s "Magic C extraction of the three-slice stack (the middle slice, its neighbours' coupling\n"
append s "included); wiring only (junction and gate capacitance are in the device models). fF.\n\n"
append s "| net | total | to supplies | to its pair | to CKH | largest couplings |\n|---|---:|---:|---:|---:|---|\n"
set res ""
foreach n {PP PN ON OP X Y T S R CKH} {
    set sup [expr {[c $n VSS] + [c $n VDDH] + [c $n VDDL]}]
    set m [dict get $mate $n]
    set total [c $n]
    if {$n eq "CKH"} { set total [expr {$total / 3.0}]; set sup [expr {$sup / 3.0}] }
    set top [lrange [lsort -stride 2 -index 1 -real -decreasing [expr {[dict exists $cpl $n] ? [dict get $cpl $n] : {}}]] 0 9]
    set tl [join [lmap {k v} $top {format "%s %s" $k [{*}$ff $v]}] ", "]
    if {$n eq "CKH"} { set tl "(strap shared by 3 slices; per slice: total / 3) $tl" }
    append s "| $n | [{*}$ff $total] | [{*}$ff $sup] | [expr {$m eq "-" ? "-" : [{*}$ff [c $n $m]]}] | [expr {$n eq "CKH" ? "-" : [{*}$ff [c $n CKH]]}] | $tl |\n"
    append res "wire_c $n $total\n"
}
append s "\n| pair | total difference | clock coupling difference |\n|---|---:|---:|\n"
foreach {a b} $pairs {
    append s "| $a / $b | [{*}$ff [expr {[c $a] - [c $b]}]] | [{*}$ff [expr {[c $a CKH] - [c $b CKH]}]] |\n"
    append res "wire_cc $a-$b [c $a $b]\nwire_dc $a-$b [expr {[c $a] - [c $b]}]\nwire_dck $a-$b [expr {[c $a CKH] - [c $b CKH]}]\n"
}
set fh [open $md w]; puts -nonewline $fh $s; close $fh
if {$rf ne ""} { set fh [open $rf w]; puts -nonewline $fh $res; close $fh }
puts $s
puts "wiring: 10 nets"

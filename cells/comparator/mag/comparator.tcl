# Magic Tcl layout of the comparator slice stack (issue 15), from cells/comparator/comparator.tcl.
#   env: MG_OUT (output dir), MG_ROOT (repo), MG_CELL (default comparator),
#        MG_SLICES n (default 1): slices abutted bottom to top at the pitch comparator::pitch,
#        MG_ENDS 0|1 (default 1): the array's dummy npn row below and above the stack and one p+
#        guard ring around everything,
#        MG_PITCH_DELTA d (default 0, um): added to the slice pitch (negative control: slices that
#        overlap must fail DRC),
#        MG_FAULT "" | "emitter": the test fault, one preamp emitter of the middle slice's quad
#        P1 (side A) drawn shorter (npn_draw allow_small_emitter): negative control of the
#        offset bench.
# Writes $MG_OUT/<cell>.mag and .gds, prints "MG_BUILD_DONE"; on an error "MG_BUILD_ERROR <msg>".
#
# Nets: comparator::slice_net (slice k's own nets carry the suffix _k, the middle slice's keep
# their names; VDDH VDDL VSS INP INN CKH IBIAS are straps shared by every slice).
#
# Floorplan of one slice (x from the npn block's left site edge, y from the slice's bottom;
# height comparator::pitch = 4 npn rows):
#   npn block   x 0..23.2: quad P1 (rows 0-1) and quad P2 (rows 2-3) in row form (quad.tcl,
#               dummy_sides lr, ring 0): DABD / DBAD; the neighbours' rows are the dummies above
#               and below, the array's end rows close the stack;
#   column B    bottom: the tail mirror (mirror.tcl, one row, spines left) and the NOR set/reset
#               row (VDDL); top: the rppd loads (own p+ ring), the StrongARM latch
#               (strongarm.tcl) and the S/R inverter row (VDDH);
#   wiring      blocks use Metal1-Metal4; the slice's nets run on Metal5 (horizontal tracks and
#               short vertical jogs); TopMetal1 straps run vertically over the whole stack for
#               VDDH VDDL VSS INP INN CKH IBIAS with TopVia1 where their block pins are;
#               REFP/REFN pins on Metal5 at the left edge (the ladder side), OUT/OUTB on Metal5
#               at the right edge (the encoder side).
set mg_top [expr {[info exists ::env(MG_ROOT)] ? $::env(MG_ROOT) : [file normalize [file join [file dirname [info script]] .. .. ..]]}]
source $mg_top/lib/matchgrid/matchgrid.tcl
source $mg_top/cells/comparator/comparator.tcl
# the setting as written (not through expr, which reads 1e9 as 1000000000.0 and 010 as octal 8)
proc env_or {n d} { return [matchgrid::env_or $n $d] }
set cell   [env_or MG_CELL comparator]
set out    [file normalize [env_or MG_OUT "$mg_top/build/comparator/mag"]]
set fault  [env_or MG_FAULT ""]
set NS     [env_or MG_SLICES 1]
set ENDS   [env_or MG_ENDS 1]
set P [comparator::params_x]

namespace eval cl {
    variable pidx {}        ;# net -> port index (one per name over the whole cell)
    variable nextport 100
}
proc cl::um {v} { return [format %.3fum $v] }
proc cl::bx {x1 y1 x2 y2} { matchgrid::box_um $x1 $y1 $x2 $y2 comparator }
proc cl::shift {b dx dy} { lassign $b a c d e; return [list [expr {$a + $dx}] [expr {$c + $dy}] [expr {$d + $dx}] [expr {$e + $dy}]] }
proc cl::cx {b} { return [matchgrid::snap [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]] }
proc cl::cy {b} { return [matchgrid::snap [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]] }
# move everything inside bbox (+ margin) by (dx, dy)
proc cl::move_block {bbox dx dy {m 1.0}} {
    lassign $bbox x1 y1 x2 y2
    bx [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    select clear
    select area
    move to [um [expr {$x1 - $m + $dx}]] [um [expr {$y1 - $m + $dy}]]
    select clear
}
# strip the port status of labels by name (the generators make ports; the cell decides)
proc cl::unport {names} {
    foreach n $names { for {set k 0} {$k < 100} {incr k} { if {[catch {port $n index}] || [catch {port $n remove}]} break } }
}
# one port index per net name over the whole cell (Magic refuses an index another name holds)
proc cl::portidx {net} {
    variable pidx; variable nextport
    if {![dict exists $pidx $net]} { dict set pidx $net [incr nextport] }
    return [dict get $pidx $net]
}
# rename the labels under a box
proc cl::relabel {b text} {
    bx {*}$b
    select clear; select area label
    setlabel text $text
    select clear
}
proc cl::via {n x y} {
    matchgrid::rect via$n [matchgrid::snap [expr {$x - 0.1}]] [matchgrid::snap [expr {$y - 0.1}]] [matchgrid::snap [expr {$x + 0.1}]] [matchgrid::snap [expr {$y + 0.1}]]
}

if {[catch {
matchgrid::num comparator MG_SLICES $NS int 1 15 "slices of one channel's array"
set pitch_delta [matchgrid::num comparator MG_PITCH_DELTA [env_or MG_PITCH_DELTA 0] len -5 5 "added to the slice pitch (negative controls)"]
if {$ENDS ni {0 1}} { error "MG_ENDS must be 0 or 1, got '$ENDS'" }
if {$fault ni {"" emitter}} { error "MG_FAULT must be empty or emitter, got '$fault'" }
file mkdir $out
cd $out
file delete -force $cell.mag $cell.gds
box values 0 0 0 0
load $cell -silent

set H [expr {$comparator::pitch + $pitch_delta}]
set GX 200.0; set GY 200.0        ;# lower-left site of slice 0 (moved to the origin at the end)
set SX -1500.0; set SY -1500.0    ;# scratch area for the generators
set mid [expr {($NS - 1) / 2}]

source [file join $mg_top cells comparator mag slice.tcl]

for {set k 0} {$k < $NS} {incr k} {
    set s [cl::slice $P $k $NS $GX [expr {$GY + $k * $H}] [expr {$fault eq "emitter" && $k == $mid}]]
    dict set slices $k $s
}
cl::finish $P $NS $ENDS $GX $GY $slices $cell

select top cell
puts "MG_EXTENT [box values]"
writeall force $cell
gds write $cell.gds
puts "MG_BUILD_DONE $out"
} msg]} {
    puts "MG_BUILD_ERROR $msg"
    puts $::errorInfo
}
quit -noprompt

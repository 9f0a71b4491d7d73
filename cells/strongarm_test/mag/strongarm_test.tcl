# Magic Tcl layout script of the compact StrongARM latch (lib/matchgrid/strongarm.tcl), scratch cell.
#   MG_CELL    cell name (default strongarm)       MG_OUT  output directory
#   MG_PARAMS  matchgrid::strongarm parameters (a Tcl dict), checked before anything is drawn:
#              invalid parameters stop the script with "MG_BUILD_ERROR <message>" and write no cell.
#   MG_FAULT   optional negative control: "no_mr1" erases the reset PMOS MR1 (its gate finger and
#              the ON contact column beside it), drawn as usual first.
# Writes $MG_OUT/<cell>.mag, .gds and <cell>.route.txt (route report, pins, bbox).
set mg_top [expr {[info exists ::env(MG_ROOT)] ? $::env(MG_ROOT) : [file normalize [file join [file dirname [info script]] .. .. ..]]}]
source $mg_top/lib/matchgrid/matchgrid.tcl
set params [expr {[info exists ::env(MG_PARAMS)] ? $::env(MG_PARAMS) : {}}]
proc ::mg_sa_report {r out cell} {
    if {[info exists ::env(MG_FAULT)] && $::env(MG_FAULT) eq "no_mr1"} {
        # MR1 is the gate at x = -3P in the reset row R1 (left island): its channel (the pfet
        # between VDDH and ON) is erased, so the device vanishes from the layout
        set pl [dict get $r plan]; set p [dict get $r params]
        set P [dict get $pl P]; set l [dict get $p l]
        lassign [dict get $r frame] dx dy
        set x [expr {$dx - 3 * $P}]
        set y1 [expr {$dy + [dict get $pl yr1]}]; set y2 [expr {$dy + [dict get $pl yr2]}]
        matchgrid::box_um [expr {$x - $l / 2.0}] $y1 [expr {$x + $l / 2.0}] $y2 strongarm_test
        erase pfet
        puts "MG_FAULT no_mr1 at x=$x"
    }
    set fh [open $out/$cell.route.txt w]
    foreach k {bbox pins pinlayers labels} { puts $fh "$k [dict get $r $k]" }
    dict for {k v} [dict get $r route] { puts $fh "route $k $v" }
    dict for {k v} [dict get $r plan] { puts $fh "plan $k $v" }
    close $fh
    puts "MG_ROUTE symmetric [dict get $r route symmetric] [dict get $r route diff]"
}
matchgrid::layout_main $mg_top strongarm [matchgrid::env_or MG_CELL strongarm] $params ::mg_sa_report

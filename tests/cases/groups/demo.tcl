# Demo of the matched-group infrastructure (docs/matched_groups.md): an nmos group placed by the
# pattern {DABBAD DBAABD} (sides lr: dummy columns at both ends) inside a p+ substrate guard ring.
# Units are not wired: this cell exercises placement, ring and checker (DRC-clean in both decks).
# Run:  MG_OUT=<dir> magic -dnull -noconsole -rcfile <patched magicrc> tests/cases/groups/demo.tcl
# Writes <dir>/<cell>.mag and .gds; cell = $MG_CELL or groups_demo.
# MG_DEMO selects what is drawn (for the ring tests): nmos (default) | pmos | rppd | cmim | npn | cell
set mg_top [file normalize [file join [file dirname [info script]] .. .. ..]]
set mg_out [file normalize [expr {[info exists ::env(MG_OUT)] && $::env(MG_OUT) ne "" ? $::env(MG_OUT) : "$mg_top/build/groups/demo"}]]
set mg_cell [expr {[info exists ::env(MG_CELL)] && $::env(MG_CELL) ne "" ? $::env(MG_CELL) : "groups_demo"}]
set mg_demo [expr {[info exists ::env(MG_DEMO)] && $::env(MG_DEMO) ne "" ? $::env(MG_DEMO) : "nmos"}]
file mkdir $mg_out
source $mg_top/lib/matchgrid/matchgrid.tcl

# unit commands: paint one unit with its lower-left site corner at (x, y)
proc demo_nmos {letter row col x y} {
    return [matchgrid::nmos_draw [list x [expr {$x + 0.31}] y [expr {$y + 0.50}] w 1.0 l 0.5 ng 1 body none]]
}
proc demo_pmos {letter row col x y} {
    return [matchgrid::pmos_draw [list x [expr {$x + 0.31}] y [expr {$y + 0.50}] w 1.0 l 0.5 ng 1 body none]]
}
proc demo_rppd {letter row col x y} {
    return [matchgrid::rppd_draw [list x [expr {$x + 0.30}] y [expr {$y + 0.70}] w 0.5 l 2.0]]
}
proc demo_cmim {letter row col x y} {
    return [matchgrid::cmim_draw [list x [expr {$x + 0.90}] y [expr {$y + 0.90}] w 3.0 l 3.0]]
}

box values 0 0 0 0
load $mg_cell -silent
switch -- $mg_demo {
    nmos {
        set g [matchgrid::place_group g1 {DABBAD DBAABD} 1.8 2.4 0 0 demo_nmos nmos lr]
        set r [matchgrid::guard_ring g1 [dict get $g bbox] {kind psub pin VSS pinindex 1}]
    }
    pmos {
        set g [matchgrid::place_group g1 {DABBAD DBAABD} 1.8 2.4 0 0 demo_pmos pmos lr]
        set r [matchgrid::guard_ring g1 [dict get $g bbox] {kind nwell pin VDD pinindex 1}]
    }
    rppd {
        set g [matchgrid::place_group g1 {DABBAD} 1.1 4.1 0 0 demo_rppd rppd lr]
        set r [matchgrid::guard_ring g1 [dict get $g bbox] {kind psub pin VSS pinindex 1}]
    }
    cmim {
        set g [matchgrid::place_group g1 {AB BA} 4.8 4.8 0 0 demo_cmim cmim none]
        set r [matchgrid::guard_ring g1 [dict get $g bbox] {kind psub pin VSS pinindex 1}]
    }
    npn {
        # one npn13G2 (Nx=1, no own ring) inside the guard ring; npn_draw paints at the origin
        matchgrid::npn_draw {Nx 1 ring 0}
        set r [matchgrid::guard_ring q1 {-0.925 -1.26 0.925 1.28} {kind psub pin sub! pinindex 4 space 0}]
    }
    cell {
        # guard_ring_cell around a whole (ungrouped) cell, separate contacts at 0.5 um pitch
        matchgrid::nmos_draw {x 0 y 0 w 1.0 l 0.5 ng 1 body none}
        matchgrid::rppd_draw {x 3 y 0 w 0.5 l 2.0}
        set r [matchgrid::guard_ring_cell "" {kind psub pitch 0.5 pin VSS pinindex 1}]
    }
    default { error "demo.tcl: unknown MG_DEMO '$mg_demo'" }
}
select top cell
cd $mg_out
writeall force $mg_cell
gds write $mg_cell.gds
quit -noprompt

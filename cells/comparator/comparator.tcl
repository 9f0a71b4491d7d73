# comparator.tcl -- the comparator slice (issue 15): one description, read by the schematic
# generator (xschem/gen_sch.tcl), the layout script (mag/comparator.tcl) and the benches.
# Plain tclsh (sources the pure-Tcl parts of lib/matchgrid).
#
# The slice is the unit cell of a channel's comparator array: copies abut vertically at the
# pitch H = 4 npn rows (4 x 6.21 um), the shared nets run as straps over the cells, the npn rows
# of the neighbours are the input pairs' dummies above and below, and the array supplies a dummy
# row at its top and bottom and one guard ring (stack_devices: the slice stack that signs off).
#
# Circuit (docs/design.md has the reasoning and the numbers):
#   preamp on VDDH (1.5 V +-5 %): two npn13G2 quads in row form (lib/matchgrid/quad.tcl,
#     dummy_sides lr: rows DABD / DBAD, 2 Nx=1 units per side, common centroid), cross-coupled
#     into one pair of rppd loads:
#       quad P1: A = INP -> PN, B = REFP -> PP, emitters E1 (tail 1)
#       quad P2: A = INN -> PP, B = REFN -> PN, emitters E2 (tail 2)
#     so PP - PN = gain * ((INP - INN) - (REFP - REFN)).  Loads RL1 (VC->PN), RL2 (VC->PP),
#     common resistor RC (VDDH->VC) carrying the constant tail current (lowers the collectors: SOA).
#     Tails: sg13_lv NMOS mirror (lib/matchgrid/mirror.tcl, one row) ratio 1:4:4 from IBIAS.
#     Two units per device (four in the issue-7 slice): the preamp's collector nodes carry half
#     the junctions, which is what the bandwidth at 2 x 80 uA needs (design.md).
#   latch on VDDH, clocked by CKH (0..VDDH, high = evaluate): StrongARM, one compact
#     mirror-symmetric cell (lib/matchgrid/strongarm.tcl): clocked NMOS tail (node T), NMOS input
#     pair (gates PP/PN, drains X/Y), cross-coupled NMOS and PMOS (ON/OP), PMOS reset of ON/OP,
#     ON-OP and X-Y equalisers, X/Y reset to VDDH.
#   output stage, lib/matchgrid/logic.tcl gates: inverters S = !ON, R = !OP on VDDH (buf_insts),
#     NOR set/reset latch on VDDL (1.2 V +-10 %) OUT = nor(R, OUTB), OUTB = nor(S, OUT)
#     (its inputs swing 0..VDDH: fine for lv gates).  OUT = 1 when INP-INN > REFP-REFN.
#   The issue-7 slice's preamp-output equaliser row (a PMOS switch PP-PN with half-size dummies
#   and a three-inverter clock delay) is gone: on the schematic with the compact wiring its
#   junctions cost 15 % of the preamp bandwidth and 0.1 mW, and the hysteresis stays within
#   0.5 mV without it (design.md, issue 15).
# Ports (this order, schematic symbol and layout):
#   VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2
#   E1/E2 (the emitter nodes of the two input pairs) are ports because the kit's KLayout DRC deck
#   recognises an npn13G2 only with a Metal2 pin on its emitter, and Magic writes pins only for
#   ports: they are test points, left open in the converter.

namespace eval comparator {
    variable here [file dirname [file normalize [info script]]]
    variable top  [file normalize [file join $here .. ..]]
    variable ports {VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2}
    # nets shared by the slices of a channel: straps over the cells (layout, stack)
    variable straps {VSS VDDH VDDL INP INN CKH IBIAS}
    # slice pitch (um): 4 npn rows of the quad's minimum pitch
    variable pitch [expr {4 * 6.21}]
}
foreach f {tap place mos mirror npn quad logic strongarm} {
    source [file join $comparator::top lib matchgrid $f.tcl]
}

# All sizes (um). Changing one here changes schematic, layout and benches together.
proc comparator::params {} {
    return [dict create \
        emitters 2 quad_track_pitch 1.1 \
        rl_w 1.0 rl_l 8.6   rc_w 2.0 rc_l 1.0 \
        mirror {type n w 2 l 0.5 nf 1 ratio {1 4 4} rows 1} \
        ibias 20e-6 \
        latch {wt 2.0 nt 2 wi 2.0 wn 1.5 wp 1.5 wr 0.6 wx 0.6 lx 0.13 l 0.13} \
        inv {wn 0.5 wp 1.0} nor {wn 0.6 wp 1.2}]
}
# Exploration only: COMPARATOR_OVERRIDE="key value ..." merges into params (never set in the flow).
proc comparator::params_x {} {
    set p [params]
    if {[info exists ::env(COMPARATOR_OVERRIDE)]} { set p [dict merge $p $::env(COMPARATOR_OVERRIDE)] }
    return $p
}

# Output stage, first part on VDDH (lib/matchgrid/logic.tcl gates; their VDD is VDDH): the
# inverters S = !ON, R = !OP.  On VDDH (issue 7, session 5) their PMOS conducts as soon as the
# losing latch node has fallen below VDDH - |Vtp|: the extracted edge-to-OUT time went from 327
# to 232 ps at tt (design.md).  S/R swing 0..VDDH into lv gates on VDDL: Vgs <= 1.575 V.
proc comparator::buf_insts {p} {
    set i [dict get $p inv]
    return [list \
        [list inv iS  {a ON y S}  $i] \
        [list inv iR  {a OP y R}  $i]]
}
# Second part on VDDL: the NOR set/reset latch OUT = nor(R, OUTB), OUTB = nor(S, OUT).
proc comparator::logic_insts {p} {
    set n [dict get $p nor]
    # nQB first: in the layout S enters the row from the left and R from the right
    return [list \
        [list nor2 nQB {a S b OUT y OUTB}  $n] \
        [list nor2 nQ  {a R b OUTB y OUT}  $n]]
}

# Flat device list of one slice: {name kind {pin net ...} {attr value ...}}
#   kind npn (pins C B E S), nmos/pmos (D G S B), rppd (P M; attr body)
proc comparator::devices {{p ""}} {
    if {$p eq ""} { set p [params] }
    set d {}
    # --- preamp quads in row form (dummy columns only: the neighbours' rows are the dummies
    # above and below); the dummies' C, B and E are the quad's emitter net, as quad.tcl draws them
    set ne [dict get $p emitters]
    set pat [matchgrid::quad_pattern $ne lr]
    set nd 0; foreach row $pat { incr nd [regexp -all D $row] }
    foreach {q ca cb ba bb e} {P1 PN PP INP REFP E1  P2 PP PN INN REFN E2} {
        for {set i 1} {$i <= $ne} {incr i} {
            lappend d [list Q${q}A$i npn [list C $ca B $ba E $e S VSS] {Nx 1}]
            lappend d [list Q${q}B$i npn [list C $cb B $bb E $e S VSS] {Nx 1}]
        }
        for {set i 1} {$i <= $nd} {incr i} {
            lappend d [list Q${q}D$i npn [list C $e B $e E $e S VSS] {Nx 1}]
        }
    }
    # --- loads
    lappend d [list RC  rppd {P VDDH M VC} [list w [dict get $p rc_w] l [dict get $p rc_l] body VSS]]
    lappend d [list RL1 rppd {P VC M PN}   [list w [dict get $p rl_w] l [dict get $p rl_l] body VSS]]
    lappend d [list RL2 rppd {P VC M PP}   [list w [dict get $p rl_w] l [dict get $p rl_l] body VSS]]
    # --- tail mirror (lib/matchgrid/mirror.tcl devices; IN=IBIAS OUT1=E1 OUT2=E2)
    foreach md [matchgrid::mirror_devices [dict get $p mirror]] {
        lassign $md name dn gn sn bn model w l ng m
        set map {IN IBIAS OUT1 E1 OUT2 E2 VSS VSS}
        lappend d [list MT[string range $name 1 end] nmos \
            [list D [string map $map $dn] G [string map $map $gn] S [string map $map $sn] B VSS] \
            [list w [string trimright $w u] l [string trimright $l u] ng $ng m $m]]
    }
    # --- latch (VDDH): lib/matchgrid/strongarm.tcl devices, one per letter (m = units)
    foreach ld [matchgrid::strongarm_devices [dict get $p latch]] {
        lassign $ld name model dn gn sn bn w ll m
        set kind [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
        lappend d [list $name $kind [list D $dn G $gn S $sn B $bn] [list w $w l $ll ng 1 m $m]]
    }
    # --- output stage: S/R inverters (VDDH), NOR set/reset latch (VDDL)
    foreach {insts vdd} [list [buf_insts $p] VDDH [logic_insts $p] VDDL] {
        foreach ld [matchgrid::logic_devices [matchgrid::logic_expand $insts]] {
            lassign $ld name side a g b w ll
            set kind [expr {$side eq "n" ? "nmos" : "pmos"}]
            set map [list VDD $vdd]
            set bulk [expr {$side eq "n" ? "VSS" : $vdd}]
            lappend d [list $name $kind [list D [string map $map $a] G [string map $map $g] S [string map $map $b] B $bulk] \
                           [list w $w l $ll ng 1 m 1]]
        }
    }
    return $d
}

# The slice stack that signs off (the array's unit: n slices abutted at the pitch, bottom to
# top, with the array's end rows): slice k's own nets get the suffix _k, except in the middle
# slice (k = (n-1)/2, the one every bench measures), whose nets keep their plain names; the
# straps (VDDH VDDL VSS INP INN CKH IBIAS) are one net for all.  ends 1 adds a dummy npn row
# below the first slice and above the last; each end-row unit's C, B and E are the emitter net of
# the row it abuts (E1 of the first slice, E2 of the last), like the quads' own dummies: a unit
# with every terminal on the substrate net is dropped by the kit's KLayout LVS deck and kept by
# netgen (measured), so the schematic could not serve both.
proc comparator::slice_suffix {k n} { return [expr {$k == ($n - 1) / 2 ? "" : "_$k"}] }
proc comparator::slice_net {net k n} {
    variable straps
    if {$net in $straps} { return $net }
    return $net[slice_suffix $k $n]
}
proc comparator::stack_ports {n} {
    variable ports
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        foreach pn $ports { set x [slice_net $pn $k $n]; if {$x ni $out} { lappend out $x } }
    }
    return $out
}
# units per end row: the npn block's columns
proc comparator::end_row_units {{p ""}} {
    if {$p eq ""} { set p [params] }
    return [string length [lindex [matchgrid::quad_pattern [dict get $p emitters] lr] 0]]
}
proc comparator::stack_devices {n {ends 1} {p ""}} {
    if {$p eq ""} { set p [params] }
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set sfx [slice_suffix $k $n]
        foreach dv [devices $p] {
            lassign $dv name kind pins attrs
            set pm {}
            dict for {pin net} $pins { dict set pm $pin [slice_net $net $k $n] }
            if {[dict exists $attrs body]} { dict set attrs body [slice_net [dict get $attrs body] $k $n] }
            lappend out [list $name$sfx $kind $pm $attrs]
        }
    }
    if {$ends} {
        foreach side {B T} e [list [slice_net E1 0 $n] [slice_net E2 [expr {$n - 1}] $n]] {
            for {set i 1} {$i <= [end_row_units $p]} {incr i} {
                lappend out [list QEND$side$i npn [list C $e B $e E $e S VSS] {Nx 1}]
            }
        }
    }
    return $out
}

# Device counts by model (what LVS must find): npn, nmos, pmos, rppd (m expanded).
proc comparator::counts {{p ""} {devs ""}} {
    if {$devs eq ""} { set devs [devices $p] }
    set c [dict create npn 0 nmos 0 pmos 0 rppd 0]
    foreach dv $devs {
        lassign $dv name kind pins attrs
        set m [expr {[dict exists $attrs m] ? [dict get $attrs m] : 1}]
        dict incr c $kind $m
    }
    return $c
}

# ngspice subcircuit text (same as xschem's netlist of the generated schematic, modulo
# formatting): used by the unit tests to cross-check the schematic.
proc comparator::spice {{p ""} {cell comparator} {devs ""} {pl ""}} {
    variable ports
    if {$devs eq ""} { set devs [devices $p] }
    if {$pl eq ""} { set pl $ports }
    set s ".subckt $cell [join $pl]\n"
    foreach dv $devs {
        lassign $dv name kind pins attrs
        switch $kind {
            npn  { append s "X$name [dict get $pins C] [dict get $pins B] [dict get $pins E] [dict get $pins S] npn13G2 Nx=1 [matchgrid::npn_emitter_spice]\n" }
            rppd { append s "X$name [dict get $pins P] [dict get $pins M] [dict get $attrs body] rppd w=[dict get $attrs w]u l=[dict get $attrs l]u m=1 b=0\n" }
            default {
                set model [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                append s "X$name [dict get $pins D] [dict get $pins G] [dict get $pins S] [dict get $pins B] $model w=[dict get $attrs w]u l=[dict get $attrs l]u ng=[dict get $attrs ng] m=[dict get $attrs m]\n"
            }
        }
    }
    append s ".ends $cell\n"
    return $s
}

# comparator.tcl -- the comparator slice (issue 7): one description, read by the schematic
# generator (xschem/gen_sch.tcl), the layout script (mag/comparator.tcl) and the benches.
# Plain tclsh (sources the pure-Tcl parts of lib/matchgrid).
#
# Circuit (docs/design.md has the reasoning and the numbers):
#   preamp on VDDH (1.5 V +-5 %): two npn13G2 quads (lib/matchgrid/quad.tcl, 4 Nx=1 units per
#     side, common centroid, 16 dummies each), cross-coupled into one pair of rppd loads:
#       quad P1: A = INP -> PN, B = REFP -> PP, emitters E1 (tail 1)
#       quad P2: A = INN -> PP, B = REFN -> PN, emitters E2 (tail 2)
#     so PP - PN = gain * ((INP - INN) - (REFP - REFN)).  Loads RL1 (VC->PN), RL2 (VC->PP),
#     common resistor RC (VDDH->VC) carrying the constant 200 uA (lowers the collectors: SOA).
#     Tails: sg13_lv NMOS mirror (lib/matchgrid/mirror.tcl) ratio 1:4:4 from IBIAS (25 uA in).
#   latch on VDDH, clocked by CKH (0..VDDH, high = evaluate): StrongARM-type: clocked NMOS tail
#     MT (node T), NMOS input pair (gates PP/PN, drains X/Y), cross-coupled NMOS (ON/OP over X/Y)
#     and PMOS, PMOS reset of ON/OP, ON-OP and X-Y equalisers, an X/Y reset to VDDH (1.0/0.13 um
#     since session 5: without a full X/Y reset the extracted latch started each decision from an
#     unequal X/Y/ON/OP: memory and a second-cycle offset; it was weak (0.5/0.5) while the
#     equaliser's clock kick set the worst npn Vce, see eq_insts).
#   preamp-output equaliser on VDDH: a PMOS switch PP-PN closed during the evaluate phase
#     (after the latch has taken its input), from CKH through three inverters, flanked by
#     half-size dummy switches on PP and PN driven by the complementary clock (eq_insts).
#   output stage, lib/matchgrid/logic.tcl gates: inverters S = !ON, R = !OP on VDDH (buf_insts),
#     NOR set/reset latch on VDDL (1.2 V +-10 %) OUT = nor(R, OUTB), OUTB = nor(S, OUT)
#     (its inputs swing 0..VDDH: fine for lv gates).  OUT = 1 when INP-INN > REFP-REFN.
# Ports (this order, schematic symbol and layout):
#   VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2
#   E1/E2 (the emitter nodes of the two input pairs) are ports because the kit's KLayout DRC deck
#   recognises an npn13G2 only with a Metal2 pin on its emitter, and Magic writes pins only for
#   ports: they are test points, left open in the converter.

namespace eval comparator {
    variable here [file dirname [file normalize [info script]]]
    variable top  [file normalize [file join $here .. ..]]
    variable ports {VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2}
    # nets shared by the slices of a channel: TopMetal1 straps edge to edge (layout, tile check)
    variable straps {VSS VDDH VDDL INP INN CKH IBIAS}
}
foreach f {tap place mos mirror quad logic latch} {
    source [file join $comparator::top lib matchgrid $f.tcl]
}

# All sizes (um). Changing one here changes schematic, layout and benches together.
proc comparator::params {} {
    return [dict create \
        emitters 4 quad_track_pitch 0.92 \
        rl_w 1.0 rl_l 6.0   rc_w 2.0 rc_l 1.0 \
        mirror {type n w 4 l 0.5 nf 2 ratio {1 4 4} rows 3} \
        ibias 25e-6 \
        latch {wt 5.5 nt 4 wi 4.0 wn 2.0 wp 2.0 wr 1.0 wx 1.0 lx 0.13 l 0.13} \
        inv {wn 0.6 wp 1.2} nor {wn 2 wp 4} \
        peq_w 8.0 eqdly {{wn 0.6 wp 1.2} {wn 0.6 wp 1.2} {wn 1.0 wp 2.0}}]
}
# Exploration only: COMPARATOR_OVERRIDE="key value ..." merges into params (never set in the flow).
proc comparator::params_x {} {
    set p [params]
    if {[info exists ::env(COMPARATOR_OVERRIDE)]} { set p [dict merge $p $::env(COMPARATOR_OVERRIDE)] }
    return $p
}

# Output stage, first part on VDDH (lib/matchgrid/logic.tcl gates; their VDD is VDDH): the
# inverters S = !ON, R = !OP.  On VDDH (session 5) their PMOS conducts as soon as the losing
# latch node has fallen below VDDH - |Vtp| instead of VDDL - |Vtp|, with the larger gate drive
# of VDDH: measured on the extracted slice (hand-edited netlist, 100 mV after full scale) the
# edge-to-OUT time went from 327 to 232 ps at tt and from > 490 to 352 ps at ss/wcs/85 C/low
# supplies (design.md, "Session 5").  S/R swing 0..VDDH into lv gates on VDDL: Vgs <= 1.575 V.
proc comparator::buf_insts {p} {
    set i [dict get $p inv]
    return [list \
        [list inv iS  {a ON y S}  $i] \
        [list inv iR  {a OP y R}  $i]]
}
# Second part on VDDL: the NOR set/reset latch OUT = nor(R, OUTB), OUTB = nor(S, OUT).
proc comparator::logic_insts {p} {
    set n [dict get $p nor]
    return [list \
        [list nor2 nQ  {a R b OUTB y OUT}  $n] \
        [list nor2 nQB {a S b OUT y OUTB}  $n]]
}

# Preamp-output equaliser row on VDDH (lib/matchgrid/logic.tcl gates; its VDD is VDDH): a PMOS
# switch PP-PN, on while CKB = 0, with CKB = CKH delayed and inverted by an odd chain of
# inverters (eqdly; D1, D2 internal).  The switch shorts the preamp outputs during the evaluate
# phase, after the latch has taken its input (three gate delays after the rising clock edge),
# and opens three gate delays after the falling edge: the preamp then settles from PP ~ PN
# instead of from the previous decision's full swing (the extracted preamp, f-3dB ~1 GHz, left
# 10-30 % of a full-scale step at the next edge: memory and no 1/4 LSB decision; design.md).
# The switch is two parallel PMOS of peq_w/2 (layout: PP and PN reach the channel from the two
# ends of the row, 2.9 um apart).
proc comparator::eq_insts {p} {
    set d [dict get $p eqdly]
    if {[llength $d] % 2 == 0} { error "comparator: eqdly needs an odd number of inverters (CKB = not CKH)" }
    set out {}; set a CKH; set k 1
    foreach sz $d {
        set y [expr {$k == [llength $d] ? "CKB" : "D$k"}]
        lappend out [list inv qD$k [list a $a y $y] $sz]
        set a $y; incr k
    }
    # half-size dummy switches (S = D on PP or PN, gate = the complement of CKB one gate
    # earlier): when the switch opens at the start of reset, CKB rising pushed PP and PN up
    # together through the switch's gate overlap and channel charge (PP/PN reached 1.73 V with
    # VDDH at 1.575 V: the worst npn Vce at ff/bcs, -40 C, high supplies); the dummies' gate
    # falls at the same time and takes that charge back (measured: design.md, "Session 5")
    set dq [expr {[llength $d] > 1 ? "D[expr {[llength $d] - 1}]" : "CKH"}]
    set wd [expr {[dict get $p peq_w] / 2.0}]
    lappend out [list pswitch qDP [list a PP y PP en $dq] [list wp $wd]]
    lappend out [list pswitch qEQ {a PP y PN en CKB} [list wp $wd m 2]]
    lappend out [list pswitch qDN [list a PN y PN en $dq] [list wp $wd]]
    return $out
}

# Flat device list: {name kind {pin net ...} {attr value ...}}
#   kind npn (pins C B E S), nmos/pmos (D G S B), rppd (P M; attr body)
proc comparator::devices {{p ""}} {
    if {$p eq ""} { set p [params] }
    set d {}
    # --- preamp quads (same devices as cells/quad/xschem/quad_e<N>.sch, dummies C=B=E=E)
    set ne [dict get $p emitters]
    set pat [matchgrid::quad_pattern $ne]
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
    # --- latch (VDDH): lib/matchgrid/latch.tcl devices, one per group letter (m = units)
    foreach ld [matchgrid::latch_devices [dict get $p latch]] {
        lassign $ld name model dn gn sn bn w ll m
        set kind [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
        lappend d [list $name $kind [list D $dn G $gn S $sn B $bn] [list w $w l $ll ng 1 m $m]]
    }
    # --- output stage (VDDL) and the preamp equaliser row (VDDH)
    foreach {insts vdd} [list [buf_insts $p] VDDH [logic_insts $p] VDDL [eq_insts $p] VDDH] {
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

# Device counts by model (what LVS must find): npn, nmos, pmos, rppd (m expanded).
proc comparator::counts {{p ""}} {
    set c [dict create npn 0 nmos 0 pmos 0 rppd 0]
    foreach dv [devices $p] {
        lassign $dv name kind pins attrs
        set m [expr {[dict exists $attrs m] ? [dict get $attrs m] : 1}]
        dict incr c $kind $m
    }
    return $c
}

# ngspice subcircuit text (same as xschem's netlist of the generated schematic, modulo
# formatting): used by the unit tests to cross-check the schematic.
proc comparator::spice {{p ""}} {
    variable ports
    set s ".subckt comparator [join $ports]\n"
    foreach dv [devices $p] {
        lassign $dv name kind pins attrs
        switch $kind {
            npn  { append s "X$name [dict get $pins C] [dict get $pins B] [dict get $pins E] [dict get $pins S] npn13g2 Nx=1\n" }
            rppd { append s "X$name [dict get $pins P] [dict get $pins M] [dict get $attrs body] rppd w=[dict get $attrs w]u l=[dict get $attrs l]u m=1 b=0\n" }
            default {
                set model [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                append s "X$name [dict get $pins D] [dict get $pins G] [dict get $pins S] [dict get $pins B] $model w=[dict get $attrs w]u l=[dict get $attrs l]u ng=[dict get $attrs ng] m=[dict get $attrs m]\n"
            }
        }
    }
    append s ".ends comparator\n"
    return $s
}

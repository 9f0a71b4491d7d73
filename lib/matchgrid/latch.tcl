# matchgrid: StrongARM-type CMOS latch of the comparator slice (issue 7), drawn from matched MOS
# groups (mos.tcl: mos_group_draw / mos_group_spines, place.tcl patterns, guard rings).
#
#   matchgrid::latch_groups params   -> list of group descriptions (pure Tcl)
#   matchgrid::latch_devices params  -> schematic devices {name model d g s b w l m} (pure Tcl;
#                                       one entry per letter: m = units, dummies included)
#   matchgrid::latch_draw params     -> draws the two columns (Magic); returns dict
#                                       spines {net {x1 y1 x2 y2} ...} (left Metal4 spines),
#                                       bbox, columns
# Parameters (um): wt (tail unit width, 2 units), wi (input unit, 2 units per side), wn / wp
# (cross-coupled NMOS / PMOS unit, 2 units per side), wr (reset / equaliser PMOS, 1 unit each),
# l (gate length), x y (lower-left of the nmos column), gap (between the columns).
# Circuit (nets): tail  MT: d T g CKH s VSS;  input MI1: d X g PP s T, MI2: d Y g PN s T;
#   cross NMOS MN1: d ON g OP s X, MN2: d OP g ON s Y;  cross PMOS MP1: d ON g OP, MP2: d OP g ON
#   (s VDDH);  reset MR1: d ON, MR2: d OP (s VDDH, g CKH);  equalisers MQ1: ON-OP, MQ2: X-Y
#   (g CKH).  Bodies: VSS (nmos), VDDH (pmos).
# Matched groups (pattern, bottom row first; D = dummy, never fully shorted so both LVS tools
#   keep them: nmos dummies gate VSS (off), source/drain VSS/T; pmos dummies gate CKH,
#   source/drain VDDH):
#   lt_tail DAAD, lt_in DABBAD (A = MI1, B = MI2), lt_xn DABBAD, lt_xp DABBAD,
#   lt_rst DAECBD (A = MR1, B = MR2, C = MQ1, E = MQ2).
# Column 1 (nmos, bottom to top): lt_tail, lt_in, lt_xn; column 2 (pmos): lt_xp, lt_rst.
# Each column's tracks go to Metal4 spines left and right of it (mos_group_spines).
# Track and spine orders keep the two nets of every differential pair (PP/PN, ON/OP, X/Y) apart,
# with another net between them: adjacent they couple 0.1-0.2 fF/um (Magic), which the latch
# sees as a differential (Miller) load.
namespace eval matchgrid {}

proc matchgrid::latch_defaults {} {
    return [dict create wt 6.0 wi 4.0 wn 2.0 wp 2.0 wr 1.5 l 0.13 x 0 y 0 gap 1.0]
}
proc matchgrid::latch_check {params} {
    return [_params latch [latch_defaults] {wt {len 0.45} wi {len 0.45} wn {len 0.45} wp {len 0.45}
        wr {len 0.45} l {len 0.13} x coord y coord gap {len 0.0}} $params]
}

proc matchgrid::latch_groups {params} {
    set p [latch_check $params]
    dict with p {}
    set g {}
    lappend g [dict create name lt_tail type n w $wt pattern {DAAD} \
        nets {A {g CKH s VSS d T} D {g VSS s VSS d T}} bot {VSS T} top {CKH VSS} ringnet VSS \
        models {A MT D MDT}]
    lappend g [dict create name lt_in type n w $wi pattern {DABBAD} \
        nets {A {g PP s T d X} B {g PN s T d Y} D {g VSS s T d T}} bot {X T Y} top {PP VSS PN} ringnet VSS \
        models {A MI1 B MI2 D MDI}]
    lappend g [dict create name lt_xn type n w $wn pattern {DABBAD} \
        nets {A {g OP s X d ON} B {g ON s Y d OP} D {g VSS s VSS d T}} bot {X ON VSS T OP Y} top {OP VSS ON} ringnet VSS \
        models {A MN1 B MN2 D MDN}]
    lappend g [dict create name lt_xp type p w $wp pattern {DABBAD} \
        nets {A {g OP s VDDH d ON} B {g ON s VDDH d OP} D {g CKH s VDDH d VDDH}} bot {ON VDDH OP} top {OP CKH ON} ringnet VDDH \
        models {A MP1 B MP2 D MDP}]
    lappend g [dict create name lt_rst type p w $wr pattern {DAECBD} \
        nets {A {g CKH s VDDH d ON} B {g CKH s VDDH d OP} C {g CKH s ON d OP} E {g CKH s X d Y} D {g CKH s VDDH d VDDH}} \
        bot {X ON VDDH OP Y} top {CKH} ringnet VDDH \
        models {A MR1 B MR2 C MQ1 E MQ2 D MDR}]
    return [lmap gr $g {dict set gr l $l}]
}

# schematic devices, one per letter: {name model d g s b w l m}
proc matchgrid::latch_devices {params} {
    set out {}
    foreach gr [latch_groups $params] {
        set cnt {}
        foreach row [dict get $gr pattern] { foreach ch [split $row ""] { dict incr cnt $ch } }
        set model [expr {[dict get $gr type] eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set bulk [expr {[dict get $gr type] eq "n" ? "VSS" : "VDDH"}]
        dict for {letter name} [dict get $gr models] {
            set n [dict get $gr nets $letter]
            lappend out [list $name $model [dict get $n d] [dict get $n g] [dict get $n s] $bulk \
                             [dict get $gr w] [dict get $gr l] [dict get $cnt $letter]]
        }
    }
    return $out
}

# Draw: column 1 (nmos groups stacked) at (x, y), column 2 (pmos groups) to its right.
proc matchgrid::latch_draw {params} {
    set p [latch_check $params]
    set groups [latch_groups $p]
    set x [dict get $p x]; set y [dict get $p y]
    set spines {}; set cols {}
    set col1 {lt_tail lt_in lt_xn}; set col2 {lt_xp lt_rst}
    set order1 {PP T PN VSS X ON CKH OP Y}
    set order2 {X ON CKH OP Y VDDH}
    set xcol [expr {$x + 0.7 * [llength $order1] + 1.5}]
    foreach names [list $col1 $col2] order [list $order1 $order2] {
        set drawn {}
        set yc $y
        set xr $xcol
        foreach gr $groups {
            if {[dict get $gr name] ni $names} continue
            set gp [dict create name [dict get $gr name] type [dict get $gr type] w [dict get $gr w] \
                        l [dict get $gr l] nf 1 pattern [dict get $gr pattern] nets [dict get $gr nets] \
                        top [dict get $gr top] bot [dict get $gr bot] x0 $xcol y0 $yc \
                        ring [dict create kind [expr {[dict get $gr type] eq "n" ? "psub" : "nwell"}]] \
                        ringnet [dict get $gr ringnet]]
            set r [mos_group_draw $gp]
            lappend drawn $r
            lassign [dict get $r ring outer] ox1 oy1 ox2 oy2
            set yc [snap [expr {$oy2 + 2.6 + ([dict get $gr type] eq "p" ? 0.6 : 0.0)}]]
            set xr [expr {max($xr, $ox2)}]
        }
        # spines: left of the column's rings, right of the widest ring
        set xl0 [expr {min(1e9, [tcl::mathfunc::min {*}[lmap r $drawn {lindex [dict get $r ring outer] 0}]])}]
        set sp [mos_group_spines $drawn $order {} [snap [expr {$xl0 - 0.8}]] [snap [expr {$xr + 0.8}]]]
        dict for {n b} $sp { dict lappend spines $n $b }
        lappend cols [dict create groups $drawn xl $xl0 xr $xr ytop $yc]
        set xcol [snap [expr {$xr + 0.8 + 0.7 * [llength $order] + [dict get $p gap] + 0.7 * [llength $order2] + 1.0}]]
    }
    return [dict create spines $spines columns $cols]
}

# matchgrid: StrongARM-type CMOS latch of the comparator slice (issue 7), drawn from matched MOS
# groups (mos.tcl: mos_group_draw / mos_group_spines, place.tcl patterns, guard rings).
#
#   matchgrid::latch_groups params   -> list of group descriptions (pure Tcl)
#   matchgrid::latch_devices params  -> schematic devices {name model d g s b w l m} (pure Tcl;
#                                       one entry per letter: m = units, dummies included)
#   matchgrid::latch_draw params     -> draws the two columns (Magic); returns dict
#                                       spines {net {x1 y1 x2 y2} ...} (left Metal4 spines),
#                                       bbox, columns
# Parameters (um): wt (tail unit width), nt (tail units, default 2), wi (input unit, 2 units per side), wn / wp
# (cross-coupled NMOS / PMOS unit, 2 units per side), wr (reset / equaliser PMOS, 1 unit each),
# wx / lx (X/Y reset PMOS unit width and length), l (gate length of the others), x y
# (lower-left of the nmos column), gap (between the columns).
# Circuit (nets): tail  MT: d T g CKH s VSS;  input MI1: d X g PP s T, MI2: d Y g PN s T;
#   cross NMOS MN1: d ON g OP s X, MN2: d OP g ON s Y;  cross PMOS MP1: d ON g OP, MP2: d OP g ON
#   (s VDDH);  reset MR1: d ON, MR2: d OP, MRX: d X, MRY: d Y (s VDDH, g CKH);  equalisers MQ1:
#   ON-OP, MQ2: X-Y (g CKH).  Bodies: VSS (nmos), VDDH (pmos).
#   X/Y reset (issue 7, session 4): without it X/Y recharged only through the cross NMOS from
#   ON/OP, and the extracted latch started the next decision with ON/OP up to 42 mV apart at
#   ss/85 C/low supplies (measured, design.md "Session 4").  Its strength is a parameter (wx, lx;
#   default 0.5/0.5, weak): in session 4 a 1.0/0.13 reset broke the npn Vce line of the
#   comparator; the cause was the preamp equaliser's clock kick, now cancelled by dummy
#   switches (cells/comparator/comparator.tcl eq_insts), and the comparator uses 1.0/0.13
#   (design.md "Session 5").  The X-Y equaliser stays.
# Matched groups (pattern, bottom row first; D = dummy, never fully shorted so both LVS tools
#   keep them: nmos dummies gate VSS (off), source/drain VSS/T (lt_xn: gate CKH, source/drain
#   VSS, so that no T track sits next to ON/OP); pmos dummies gate CKH, source/drain VDDH):
#   lt_tail DAAD (nt = 2; D, nt A, D), lt_in DABBAD (A = MI1, B = MI2), lt_xn DABBAD, lt_xp DABBAD,
#   lt_rst DAECCEBD (A = MR1, B = MR2, C = MQ1 (2 units), E = MQ2 (2 units): mirror symmetric),
#   lt_xyr DEFD (E = MRX, F = MRY: X/Y reset, its own unit width wx and length lx).
# Column 1 (nmos, bottom to top): lt_tail, lt_in, lt_xn; column 2 (pmos): lt_xp, lt_rst, lt_xyr.
# Each column's tracks go to Metal4 spines left and right of it (mos_group_spines).
# Track and spine orders keep the two nets of every differential pair (PP/PN, ON/OP, X/Y) apart,
# with another net between them: adjacent they couple 0.1-0.2 fF/um (Magic), which the latch
# sees as a differential (Miller) load.
namespace eval matchgrid {}

proc matchgrid::latch_defaults {} {
    return [dict create wt 6.0 nt 2 wi 4.0 wn 2.0 wp 2.0 wr 1.0 wx 0.5 lx 0.5 l 0.13 x 0 y 0 gap 1.0 sp 0.7]
}
proc matchgrid::latch_check {params} {
    return [_params latch [latch_defaults] {wt {len 0.45} nt {int 1} wi {len 0.45} wn {len 0.45} wp {len 0.45}
        wr {len 0.45} wx {len 0.45} lx {len 0.13} l {len 0.13} x coord y coord gap {len 0.0} sp {len 0.55}} $params]
}

proc matchgrid::latch_groups {params} {
    set p [latch_check $params]
    dict with p {}
    set g {}
    lappend g [dict create name lt_tail type n w $wt pattern [list D[string repeat A $nt]D] \
        nets {A {g CKH s VSS d T} D {g VSS s VSS d T}} bot {VSS T} top {CKH VSS} ringnet VSS \
        models {A MT D MDT}]
    lappend g [dict create name lt_in type n w $wi pattern {DABBAD} \
        nets {A {g PP s T d X} B {g PN s T d Y} D {g VSS s T d T}} bot {X T Y} top {PP VSS PN} ringnet VSS \
        models {A MI1 B MI2 D MDI}]
    lappend g [dict create name lt_xn type n w $wn pattern {DABBAD} \
        nets {A {g OP s X d ON} B {g ON s Y d OP} D {g CKH s VSS d VSS}} bot {X ON VSS OP Y} top {OP CKH ON} ringnet VSS \
        models {A MN1 B MN2 D MDN}]
    lappend g [dict create name lt_xp type p w $wp pattern {DABBAD} \
        nets {A {g OP s VDDH d ON} B {g ON s VDDH d OP} D {g CKH s VDDH d VDDH}} bot {ON VDDH OP} top {OP CKH ON} ringnet VDDH \
        models {A MP1 B MP2 D MDP}]
    lappend g [dict create name lt_rst type p w $wr pattern {DAECCEBD} \
        nets {A {g CKH s VDDH d ON} B {g CKH s VDDH d OP} C {g CKH s ON d OP} E {g CKH s X d Y} D {g CKH s VDDH d VDDH}} \
        bot {X ON VDDH OP Y} top {CKH} ringnet VDDH \
        models {A MR1 B MR2 C MQ1 E MQ2 D MDR}]
    lappend g [dict create name lt_xyr type p w $wx l $lx pattern {DEFD} \
        nets {E {g CKH s VDDH d X} F {g CKH s VDDH d Y} D {g CKH s VDDH d VDDH}} \
        bot {X VDDH Y} top {CKH} ringnet VDDH \
        models {E MRX F MRY D MDX}]
    return [lmap gr $g {if {![dict exists $gr l]} { dict set gr l $l }; set gr}]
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
    # column 1 bottom to top: tail, cross NMOS, input pair (the input pair on top: the PP/PN
    # spines run from its tracks to the column top only, short, and so does their riser)
    set col1 {lt_tail lt_xn lt_in}; set col2 {lt_xp lt_rst lt_xyr}
    # spine orders {left right} (from the ring outwards).  One spine per net and column: the
    # signal spines between the two columns (column 1 right, column 2 left), CKH alone on the
    # far side of each column.  Each order is symmetric by itself: the two nets of every pair
    # (PP/PN, ON/OP, X/Y) have the same kind of neighbours (T between PP and PN, empty slots
    # _s* around the others); the supply spine nearest the rings, so that the rings' Metal1
    # tabs cross no signal spine (with the supply between ON and OP the tabs crossed X and ON
    # only: X 1.4 fF more than Y).  Column 2's order is column 1's with the pairs swapped: in
    # the space between the columns X (ON) is the spine nearest column 1's ring and the one
    # farthest from column 2's, Y (OP) the other way round, so the pairs' spines balance.  Measured (Magic C extraction): CKH
    # between ON and OP (two-sided spines) coupled ~25 fF onto each; CKH two slots from Y put
    # 3.8 fF on Y and 0.3 fF on X and the extracted latch was 13 mV off.
    set order1 {{CKH} {_s0 PP T PN _s1 X _s2 ON VSS OP _s3 Y}}
    set order2 {{_s0 X _s1 ON VDDH OP _s2 Y} {CKH}}
    set xcol [expr {$x + 2.2}]
    foreach names [list $col1 $col2] order [list $order1 $order2] {
        set drawn {}
        set yc $y
        set xr $xcol
        foreach gname $names {
            set gr [lindex $groups [lsearch -index 1 $groups $gname]]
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
        # Metal4 spines on the left only (latch_spines): half the parallel wiring of
        # mos_group_spines' two-sided spines and tracks extended to the left only, so less
        # coupling between the latch nodes.  Names _s* in the order are spacers.
        # one-sided spines: column 1 on its right, column 2 on its left (both in the space
        # between the columns): one spine and one riser per net and column
        set sp [latch_spines $drawn [lindex $order 0] [lindex $order 1] [snap [expr {$xl0 - 0.8}]] [snap [expr {$xr + 0.8}]] [dict get $p sp]]
        dict for {n bl} $sp { foreach b $bl { dict lappend spines $n $b } }
        lappend cols [dict create groups $drawn xl $xl0 xr $xr ytop $yc]
        set xcol [snap [expr {$xr + 0.8 + [dict get $p sp] * [llength [lindex $order 1]] + [dict get $p gap] + [dict get $p sp] * [llength [lindex $order2 0]] + 1.0}]]
    }
    return [dict create spines $spines columns $cols]
}

# Spines for a column of mos groups on both sides: net n's left spine at xl - pitch*slot (lorder),
# its right spine at xr + pitch*slot (rorder; pitch default 0.7 um); spacer names _s* keep a slot empty. Every track is
# drawn (Metal3) from the outermost left to the outermost right spine (equal lengths), with via3
# cuts on its net's two spines; each group's ring is tied to its ring net's left spine by a Metal1
# tab (via stack 1-4 on the spine). Returns dict net -> {leftrect rightrect}.
proc matchgrid::latch_spines {groups lorder rorder xl xr {pitch 0.7}} {
    set offl {}; set offr {}; set k 0
    foreach n $lorder { dict set offl $n [snap [expr {$k * $pitch}]]; incr k }
    set k 0
    foreach n $rorder { dict set offr $n [snap [expr {$k * $pitch}]]; incr k }
    set ys [group_spine_ys $groups]
    set tracks [concat {*}[lmap gr $groups {dict get $gr tracks}]]
    foreach n [dict keys $ys] {
        if {![dict exists $offl $n] && ![dict exists $offr $n]} { error "matchgrid::latch_spines: net $n in neither order" }
    }
    set ytopall -1e9
    dict for {n l} $ys { foreach y $l { set ytopall [expr {max($ytopall, $y)}] } }
    # outermost spine on each side
    set xmin 1e9; set xmax -1e9
    dict for {n l} $ys {
        if {[dict exists $offl $n]} { set xmin [expr {min($xmin, [snap [expr {$xl - [dict get $offl $n]}]])}] }
        if {[dict exists $offr $n]} { set xmax [expr {max($xmax, [snap [expr {$xr + [dict get $offr $n]}]])}] }
    }
    set res {}
    dict for {n l} $ys {
        set l [lsort -real $l]
        set y1 [snap [expr {[lindex $l 0] - 0.60}]]; set y2 [snap [expr {$ytopall + 1.0}]]
        set rs {}
        foreach xc [_latch_sx $n $offl $offr $xl $xr] {
            rect metal4 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2
            lappend rs [list [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2]
        }
        dict set res $n $rs
    }
    # tracks: from the group across every spine of the side(s) its net has a spine on (all
    # tracks of a group on one side have the same length and cross the same spines, so the two
    # nets of a pair see the same track capacitance; ending each track at its own spine left
    # X/Y 3.3 fF apart and the extracted latch > 20 mV off)
    foreach t $tracks {
        lassign $t n y x1 x2 - - tw
        set th [expr {$tw / 2.0}]
        set ta [expr {([dict exists $offl $n] ? min($x1, $xmin) : $x1) - 0.15}]
        set tb [expr {([dict exists $offr $n] ? max($x2, $xmax) : $x2) + 0.15}]
        rect metal3 $ta [expr {$y - $th}] $tb [expr {$y + $th}]
        foreach xc [_latch_sx $n $offl $offr $xl $xr] {
            rect via3 [expr {$xc - 0.10}] [expr {$y - 0.10}] [expr {$xc + 0.10}] [expr {$y + 0.10}]
        }
    }
    foreach gr $groups {
        set n [dict get $gr ringnet]
        lassign [dict get $gr ring outer] ox1 oy1 ox2 oy2
        set y [snap [expr {$oy1 - 0.55}]]
        set xc [lindex [_latch_sx $n $offl $offr $xl $xr] 0]
        via_stack $xc $y 1 4
        if {$xc < $ox1} {
            rect metal1 [snap [expr {$xc - 0.2}]] [expr {$y - 0.2}] [snap [expr {$ox1 + 1.0}]] [expr {$oy1 + 0.2}]
        } else {
            rect metal1 [snap [expr {$ox2 - 1.0}]] [expr {$y - 0.2}] [snap [expr {$xc + 0.2}]] [expr {$oy1 + 0.2}]
        }
    }
    return $res
}

# spine x positions of net n: left if it is in the left order, right if in the right order
proc matchgrid::_latch_sx {n offl offr xl xr} {
    set xs {}
    if {[dict exists $offl $n]} { lappend xs [snap [expr {$xl - [dict get $offl $n]}]] }
    if {[dict exists $offr $n]} { lappend xs [snap [expr {$xr + [dict get $offr $n]}]] }
    return $xs
}

# slice.tcl -- one comparator slice and the stack's finish (sourced by mag/comparator.tcl inside
# Magic; procs in namespace cl).  Coordinates in um; the blocks are drawn in the scratch area and
# moved into place.  Every block pin a wire must reach is recorded in the slice's `feet`:
#   net -> list of {kind x y1 y2}: kind m4v = a vertical Metal4 piece (x, y1..y2: a via4 may land
#   anywhere along it), m3/m4 = a point on Metal3/Metal4 (x, y1 = y2).

# A logic row (lib/matchgrid/logic.tcl) as a block: drawn at the scratch origin, its labels made
# plain, its VSS/VDD rails carried to Metal4 by via stacks at the row's left end, the VDD label
# renamed to the supply net, moved so that its lower-left corner is at (x0, y0).  pins: {net
# gate|a|b}: the net's pmos gate stub (gate) or its leftmost/rightmost column (a/b), as Metal4
# points.  Returns dict bbox feet.
proc cl::logic_block {insts ports vdd x0 y0 pins} {
    set r [matchgrid::logic_row_draw $insts $ports]
    unport $ports
    set plan [dict get $r plan]; set ly [dict get $r y]
    set S $matchgrid::logic_slot
    lassign [dict get $r bbox] x1 y1 x2 y2
    set feet {}
    foreach {n how} $pins {
        lassign [dict get $plan tracks $n] t a b
        # the net's pmos pin (gate pad or column) of that slot: its Metal4 stub runs from the
        # net's track (yt - 0.15) up to the pad (gate: yp - 0.18, column: yp + 0.32)
        set kind [expr {$how eq "gate" ? "gate" : "col"}]
        set sl ""
        foreach pp [dict get $plan pins] {
            lassign $pp nn side kd s
            if {$nn eq $n && $side eq "p" && $kd eq $kind && ($how eq "gate" || $s == ($how eq "a" ? $a : $b))} { set sl $s; break }
        }
        if {$sl eq ""} {
            foreach pp [dict get $plan pins] { lassign $pp nn side kd s; if {$nn eq $n && $side eq "p" && $kd eq $kind} { set sl $s; break } }
        }
        if {$sl eq ""} { error "logic block: no pmos $kind pin of $n" }
        set yt [expr {[dict get $ly ytr0] + $t * $matchgrid::logic_tpitch}]
        set ytop [expr {[dict get $ly yp] + ($kind eq "gate" ? -0.18 : 0.32)}]
        dict lappend feet $n [list m4v [matchgrid::snap [expr {$sl * $S}]] [expr {$yt - 0.15}] $ytop]
    }
    # rails: via stacks 1-4 at the left end
    set xr0 [expr {$x1 - 0.6}]
    set k 0
    foreach n [list VSS $vdd] yr [list 0.2 [expr {[dict get $ly yv] + 0.2}]] {
        set xr [matchgrid::snap [expr {$xr0 - $k * 0.7}]]
        matchgrid::rect metal1 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$x1 + 0.5}] [expr {$yr + 0.2}]
        matchgrid::via_stack $xr $yr 1 4
        dict lappend feet $n [list m4 $xr $yr $yr]
        incr k
    }
    bx -0.6 [expr {[dict get $ly yv] + 0.05}] -0.1 [expr {[dict get $ly yv] + 0.35}]
    select clear; select area label; setlabel text $vdd; select clear
    set bb [list [expr {$xr0 - $k * 0.7 - 0.5}] [expr {$y1 - 0.3}] [expr {$x2 + 0.5}] $y2]
    # y0 "ytr0=Y": place the row so that its first channel track lies at Y
    if {[string match ytr0=* $y0]} { set y0 [expr {[string range $y0 5 end] - [dict get $ly ytr0] + [lindex $bb 1]}] }
    set dx [expr {$x0 - [lindex $bb 0]}]; set dy [expr {$y0 - [lindex $bb 1]}]
    move_block $bb $dx $dy 0.3
    return [dict create bbox [shift $bb $dx $dy] feet [shiftfeet $feet $dx $dy] plan $plan y $ly dx $dx dy $dy]
}
proc cl::shiftfeet {feet dx dy} {
    set o {}
    dict for {n l} $feet { foreach f $l { lassign $f k x a b; dict lappend o $n [list $k [expr {$x + $dx}] [expr {$a + $dy}] [expr {$b + $dy}]] } }
    return $o
}
proc cl::addfeet {var feet} {
    upvar $var F
    dict for {n l} $feet { foreach f $l { dict lappend F $n $f } }
}

# The rppd loads RL2 (VC -> PP), RL1 (VC -> PN) side by side, RC (VDDH -> VC) to their right,
# one p+ ring (the resistors' body is the substrate) drawn at (sx, sy). Feet: PN, PP at the
# bottom pads of RL1/RL2 (Metal4 points), VDDH on RC's top pad, VSS on the ring.
proc cl::loads {p sx sy N} {
    set wl [dict get $p rl_w]; set ll [dict get $p rl_l]; set wc [dict get $p rc_w]; set lc [dict get $p rc_l]
    set r1 [matchgrid::rppd_draw [list x $sx y $sy w $wl l $ll]]
    set r2 [matchgrid::rppd_draw [list x [expr {$sx + 2.0}] y $sy w $wl l $ll]]
    # RC's bottom pad at the height of the loads' top pads: one Metal1 bar joins the three (VC)
    set xc [expr {$sx + 4.0}]; set yc [expr {$sy + $ll + 0.56}]
    set rc [matchgrid::rppd_draw [list x $xc y $yc w $wc l $lc]]
    lassign [dict get $r1 p] a1 b1 c1 d1
    lassign [dict get $rc m] a3 b3 c3 d3
    if {abs($b3 - $b1) > 1e-6} { error "loads: RC's bottom pad ($b3) is not level with the loads' top pads ($b1)" }
    matchgrid::rect metal1 $a1 $b1 $c3 $d1
    bx $a1 $b1 [expr {$a1 + 0.5}] $d1
    label [dict get $N VC] c metal1
    set feet {}
    # RL2 (PP) left, RL1 (PN) right: the slice's PP and PN wires reach them without crossing
    foreach r [list $r1 $r2] net {PP PN} {
        lassign [dict get $r m] a b c d
        set cx [matchgrid::snap [expr {($a + $c) / 2.0}]]; set cy [matchgrid::snap [expr {($b + $d) / 2.0}]]
        matchgrid::via_stack $cx $cy 1 4
        dict lappend feet [dict get $N $net] [list m4 $cx $cy $cy]
    }
    lassign [dict get $rc p] a b c d
    set cx [matchgrid::snap [expr {($a + $c) / 2.0}]]; set cy [matchgrid::snap [expr {($b + $d) / 2.0}]]
    matchgrid::via_stack $cx $cy 1 4
    dict lappend feet VDDH [list m4 $cx $cy $cy]
    set bb [list [expr {$sx - 0.2}] [expr {$sy - 0.61}] [expr {$xc + $wc + 0.2}] [expr {$yc + $lc + 0.61}]]
    set ring [matchgrid::guard_ring rl[dict get $N _k] $bb {kind psub pin VSS}]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set vx [matchgrid::snap [expr {$sx + 1.0}]]; set vy [matchgrid::snap [expr {$oy1 + 0.2}]]
    matchgrid::via_stack $vx $vy 1 4
    dict lappend feet VSS [list m4 $vx $vy $vy]
    unport VSS
    return [dict create feet $feet bbox [dict get $ring outer]]
}

# One slice with its lower-left npn site at (ox, oy).  Returns dict feet bbox blocks.
proc cl::slice {P k n ox oy fault} {
    set N {}
    foreach net {PP PN VC E1 E2 REFP REFN ON OP X Y T S R OUT OUTB} { dict set N $net [comparator::slice_net $net $k $n] }
    dict set N _k $k
    set feet {}; set blocks {}
    # ---- npn block: P1 (rows 0-1), P2 (rows 2-3)
    set qbase [list emitters [dict get $P emitters] track_pitch [dict get $P quad_track_pitch] dummy_sides lr ring 0 pin_vss VSS]
    set y $oy
    foreach {q ca cb ba bb e} [list p1 [dict get $N PN] [dict get $N PP] INP [dict get $N REFP] [dict get $N E1] \
                                   p2 [dict get $N PP] [dict get $N PN] INN [dict get $N REFN] [dict get $N E2]] {
        set qp [dict merge $qbase [list pin_ca $ca pin_cb $cb pin_ba $ba pin_bb $bb pin_e $e name s$k$q]]
        if {$fault && $q eq "p1"} { lappend qp fault_le {0 1 0.3} }
        set r [matchgrid::quad_draw $qp]
        unport [list $ca $cb $ba $bb]
        foreach net [list $e VSS] { port $net index [portidx $net] }
        set b0 [dict get $r bbox]
        set dx [expr {$ox - [lindex $b0 0]}]; set dy [expr {$y - [lindex $b0 1]}]
        move_block $b0 $dx $dy
        dict for {net b} [dict get $r jumpers] {
            lassign [shift $b $dx $dy] a c d e2
            dict lappend feet $net [list m4v [cx [list $a $c $d $e2]] $c $e2]
        }
        foreach b [dict get $r vss_pads] {
            set b [shift $b $dx $dy]
            dict lappend feet VSS [list m4 [cx $b] [cy $b] [cy $b]]
        }
        dict set blocks $q [shift $b0 $dx $dy]
        set y [expr {$y + 2 * 6.21}]
    }
    set xB [expr {$ox + 23.2 + 0.6}]
    # ---- tail mirror (IN = IBIAS, OUT1 = E1, OUT2 = E2), bottom of column B
    set mp [dict merge [dict get $P mirror] [list name mt$k spines left x $::SX y $::SY]]
    set r [matchgrid::mirror_draw $mp]
    set sp [dict get $r spines]
    unport {IN OUT1 OUT2 VSS}
    foreach {nn new} [list IN IBIAS OUT1 [dict get $N E1] OUT2 [dict get $N E2]] {
        lassign [dict get $sp $nn] a b c d
        relabel [list $a [expr {$d - 0.5}] $c $d] $new
    }
    set x1 [expr {$::SX - 3.65}]; set y1 [expr {$::SY - 1.75}]
    set mx2 [expr {[lindex [dict get $r group ring outer] 2] + 0.2}]; set my2 [lindex [dict get $r group ring outer] 3]
    set mbb [list $x1 $y1 $mx2 $my2]
    set dx [expr {$xB - $x1}]; set dy [expr {$oy + 0.35 - $y1}]
    move_block $mbb $dx $dy 0.3
    foreach {nn new} [list IN IBIAS OUT1 [dict get $N E1] OUT2 [dict get $N E2] VSS VSS] {
        lassign [shift [dict get $sp $nn] $dx $dy] a b c d
        dict lappend feet $new [list m4v [cx [list $a $b $c $d]] $b $d]
    }
    dict set blocks mirror [shift $mbb $dx $dy]
    # ---- NOR set/reset row (VDDL), right of the mirror
    set mb [dict get $blocks mirror]
    set ins [lmap i [comparator::logic_insts $P] {lreplace $i 2 2 [dict map {pin net} [lindex $i 2] {comparator::slice_net $net $k $n}]}]
    set e [logic_block $ins [list [dict get $N S] [dict get $N R] [dict get $N OUT] [dict get $N OUTB] VDD VSS] VDDL \
               [expr {[lindex $mb 2] + 1.0}] [expr {$oy + 0.35}] [list [dict get $N S] gate [dict get $N R] gate [dict get $N OUT] b [dict get $N OUTB] b]]
    addfeet feet [dict get $e feet]
    dict set blocks nor [dict get $e bbox]
    # ---- top region: loads, latch, S/R inverters
    set ytop0 [expr {$oy + [lindex $mb 3] - $oy + 1.0}]
    set r [loads $P $::SX $::SY $N]
    set lb [dict get $r bbox]
    set dx [expr {$xB - [lindex $lb 0]}]; set dy [expr {$ytop0 - [lindex $lb 1]}]
    move_block $lb $dx $dy 0.3
    addfeet feet [shiftfeet [dict get $r feet] $dx $dy]
    dict set blocks loads [shift $lb $dx $dy]
    # latch
    set r [matchgrid::strongarm_draw [dict merge [dict get $P latch] [list x $::SX y $::SY]]]
    set sb [dict get $r bbox]
    unport [matchgrid::strongarm_ports]
    dict for {nn b} [dict get $r pins] {
        if {$nn ni {VSS VDDH CKH}} { relabel $b [dict get $N $nn] }
    }
    dict for {nn b} [dict get $r labels] { relabel $b [dict get $N $nn] }
    set dx [expr {[lindex [dict get $blocks loads] 2] + 1.0 - [lindex $sb 0]}]; set dy [expr {$ytop0 - [lindex $sb 1]}]
    move_block $sb $dx $dy 0.3
    dict for {nn b} [dict get $r pins] {
        set b [shift $b $dx $dy]
        set net [expr {$nn in {VSS VDDH CKH} ? $nn : [dict get $N $nn]}]
        set lay [dict get $r pinlayers $nn]
        if {$nn in {VSS VDDH}} {
            dict lappend feet $net [list m3h [lindex $b 0] [cy $b] [lindex $b 2]]
        } else {
            dict lappend feet $net [list m4 [cx $b] [cy $b] [cy $b]]
        }
    }
    dict set blocks latch [shift $sb $dx $dy]
    # S/R inverters (VDDH): right of the latch, its first track (ON, OP) at 19.5 um
    set ins [lmap i [comparator::buf_insts $P] {lreplace $i 2 2 [dict map {pin net} [lindex $i 2] {comparator::slice_net $net $k $n}]}]
    set e [logic_block $ins [list [dict get $N ON] [dict get $N OP] [dict get $N S] [dict get $N R] VDD VSS] VDDH \
               [expr {[lindex [dict get $blocks latch] 2] + 1.6}] ytr0=[expr {$oy + 19.5}] \
               [list [dict get $N ON] gate [dict get $N OP] gate [dict get $N S] a [dict get $N R] a]]
    addfeet feet [dict get $e feet]
    dict set blocks buf [dict get $e bbox]
    dict for {b bb} $blocks { puts "MG_BLOCK $k $b [lmap v $bb {format %.2f $v}]" }
    dict set blocks buf_y [dict get $e y]; dict set blocks buf_dy [dict get $e dy]
    dict for {net l} $feet { puts "MG_FEET $k $net [lmap f $l {lmap v $f {expr {[string is double $v] ? [format %.2f $v] : $v}}}]" }
    return [dict create feet $feet blocks $blocks N $N]
}

# ---------------------------------------------------------------- wiring
# Wires record their net; cl::wcheck fails on two nets' Metal4 or Metal5 pieces closer than the
# layer's spacing (a short or a DRC error that the tools would only report later).
proc cl::w {net layer x1 y1 x2 y2 {w 0.3}} {
    variable wires
    set h [expr {$w / 2.0}]
    set b [list [matchgrid::snap [expr {min($x1, $x2) - $h}]] [matchgrid::snap [expr {min($y1, $y2) - $h}]] \
               [matchgrid::snap [expr {max($x1, $x2) + $h}]] [matchgrid::snap [expr {max($y1, $y2) + $h}]]]
    matchgrid::rect $layer {*}$b
    lappend wires [list $net $layer $b]
}
# a path of wire segments through points {x y x y ...}
proc cl::path {net layer pts} {
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        w $net $layer $x1 $y1 $x2 $y2
    }
}
# via4 at (x, y) with a Metal4 landing pad (0.3 x 0.4) and a Metal5 pad (0.4 x 0.4)
proc cl::v4 {net x y} {
    variable wires
    via 4 $x $y
    set b4 [list [matchgrid::snap [expr {$x - 0.15}]] [matchgrid::snap [expr {$y - 0.2}]] [matchgrid::snap [expr {$x + 0.15}]] [matchgrid::snap [expr {$y + 0.2}]]]
    set b5 [list [matchgrid::snap [expr {$x - 0.2}]] [matchgrid::snap [expr {$y - 0.2}]] [matchgrid::snap [expr {$x + 0.2}]] [matchgrid::snap [expr {$y + 0.2}]]]
    matchgrid::rect metal4 {*}$b4; matchgrid::rect metal5 {*}$b5
    lappend wires [list $net metal4 $b4] [list $net metal5 $b5]
}
proc cl::stack {net x y from to} {
    variable wires
    set pads [matchgrid::via_stack $x $y $from $to]
    dict for {m b} $pads { if {$m in {m4 m5}} { lappend wires [list $net metal[string index $m 1] $b] } }
}
proc cl::wcheck {} {
    variable wires
    set bad {}
    set n [llength $wires]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wires $i] na la ba
        lassign $ba a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $wires $j] nb lb bb
            if {$na eq $nb || $la ne $lb} continue
            lassign $bb c1 d1 c2 d2
            set dx [expr {max($c1 - $a2, $a1 - $c2)}]; set dy [expr {max($d1 - $b2, $b1 - $d2)}]
            if {$dx < 0.21 - 1e-6 && $dy < 0.21 - 1e-6} { lappend bad "$la $na [lmap v $ba {format %.2f $v}] / $nb [lmap v $bb {format %.2f $v}]" }
        }
    }
    if {[llength $bad]} { error "wiring conflicts: [join $bad {; }]" }
}

# pick a foot of a net: the index-th foot (in the order the blocks recorded them)
proc cl::foot {feet net i} { return [lindex [dict get $feet $net] $i] }
proc cl::fx {f} { return [lindex $f 1] }
proc cl::inrange {f y} {
    lassign $f k x a b
    if {$y < $a - 1e-6 || $y > $b + 1e-6} { error "wire level $y is outside the $k pin range $a..$b at x $x" }
    return $y
}

# The wiring of one slice (levels in um above the slice's bottom oy; see mag/comparator.tcl).
# Returns dict straps {net x} pins {net {layer x1 y1 x2 y2}} (edge pins).
proc cl::route {s ox oy} {
    set F [dict get $s feet]; set N [dict get $s N]; set B [dict get $s blocks]
    set PP [dict get $N PP]; set PN [dict get $N PN]
    set y [list apply {{oy v} { expr {$oy + $v} }} $oy]
    # --- preamp outputs.  PP: P1's CB jumper (9.6) -> RL2 (left load) -> up (Metal5, x of RL2) to
    # P2's CA jumper (21.5); from RL2 at 12.3 to below the latch's PP pin.  PN: P1's CA jumper (7.6)
    # -> RL1 (right load); from RL1 at 10.9 to below the latch's PN pin (parallel runs of PP and PN
    # 1.4 um apart); P2's CB jumper (23.3) joins
    # on Metal4 over the npn column's right dummies (x 22.1).  The latch's two inputs are reached
    # the same way (from below, Metal5), away from its clock risers; no crossing on Metal5.
    set fC [foot $F $PP 0]; set fD [foot $F $PP 1]; set fR2 [foot $F $PP 2]; set fLP [foot $F $PP 3]
    set fA [foot $F $PN 0]; set fB [foot $F $PN 1]; set fR1 [foot $F $PN 2]; set fLN [foot $F $PN 3]
    set xr2 [fx $fR2]; set yr [lindex $fR2 2]
    set y9 [{*}$y 9.6]; set y21 [{*}$y 21.5]; set y11 [{*}$y 12.3]; set yl [lindex $fLP 2]
    v4 $PP [fx $fC] [inrange $fC $y9]
    path $PP metal5 [list [fx $fC] $y9 $xr2 $y9 $xr2 $y21 [fx $fD] $y21]
    v4 $PP $xr2 $yr
    v4 $PP [fx $fD] [inrange $fD $y21]
    path $PP metal5 [list $xr2 $y11 [fx $fLP] $y11 [fx $fLP] $yl]
    v4 $PP [fx $fLP] $yl
    set y8 [{*}$y 7.6]; set y10 [{*}$y 10.9]; set y23 [{*}$y 23.3]; set xj [expr {$ox + 22.1}]
    v4 $PN [fx $fA] [inrange $fA $y8]
    path $PN metal5 [list [fx $fA] $y8 [fx $fR1] $y8 [fx $fR1] $y10 [fx $fLN] $y10 [fx $fLN] [lindex $fLN 2]]
    v4 $PN [fx $fR1] [lindex $fR1 2]
    v4 $PN [fx $fLN] [lindex $fLN 2]
    v4 $PN $xj $y8
    w $PN metal4 $xj $y8 $xj $y23
    v4 $PN $xj $y23
    path $PN metal5 [list [fx $fB] $y23 $xj $y23]
    v4 $PN [fx $fB] [inrange $fB $y23]
    # --- tails: E1 straight to the mirror's OUT1 spine; E2 from P2's emitter jumper over P1 on
    # Metal4 (x 21.5, between the base jumpers and the unit ring pads) to the OUT2 spine
    set E1 [dict get $N E1]; set E2 [dict get $N E2]
    set f1 [foot $F $E1 0]; set f2 [foot $F $E1 1]
    set ye [{*}$y 3.3]
    v4 $E1 [fx $f1] [inrange $f1 $ye]; path $E1 metal5 [list [fx $f1] $ye [fx $f2] $ye]; v4 $E1 [fx $f2] [inrange $f2 $ye]
    set f1 [foot $F $E2 0]; set f2 [foot $F $E2 1]
    set ya [{*}$y 15.5]; set yb [{*}$y 3.9]; set xj [expr {$ox + 21.4}]
    v4 $E2 [fx $f1] [inrange $f1 $ya]; path $E2 metal5 [list [fx $f1] $ya $xj $ya]; v4 $E2 $xj $ya
    w $E2 metal4 $xj $ya $xj $yb
    v4 $E2 $xj $yb; path $E2 metal5 [list $xj $yb [fx $f2] $yb]; v4 $E2 [fx $f2] [inrange $f2 $yb]
    # --- inputs: INP / INN from the base jumpers to their straps; REFP / REFN to the left edge
    set straps {}; set pins {}
    set xinp [expr {$ox + 1.2}]; set xinn [expr {$ox + 4.5}]
    set f [foot $F INP 0]; set yv [{*}$y 2.0]
    v4 INP [fx $f] [inrange $f $yv]; path INP metal5 [list $xinp $yv [fx $f] $yv]; stack INP $xinp $yv 5 6
    dict set straps INP $xinp
    set f [foot $F INN 0]; set yv [{*}$y 14.2]
    v4 INN [fx $f] [inrange $f $yv]; path INN metal5 [list $xinn $yv [fx $f] $yv]; stack INN $xinn $yv 5 6
    dict set straps INN $xinn
    foreach net [list [dict get $N REFP] [dict get $N REFN]] lv {0.9 13.4} {
        set f [foot $F $net 0]; set yv [{*}$y $lv]
        v4 $net [fx $f] [inrange $f $yv]; path $net metal5 [list $ox $yv [fx $f] $yv]
        dict set pins $net [list metal5 left $yv]
    }
    # --- bias: the IBIAS strap over the mirror's IN spine
    set f [foot $F IBIAS 0]; set yv [{*}$y 5.2]
    stack IBIAS [fx $f] [inrange $f $yv] 4 6; dict set straps IBIAS [fx $f]
    # --- VSS: the npn unit rings (quad pad) and the mirror spine at 6.21; the mirror spine, the
    # NOR row's rail and the VSS strap at 0.85; a Metal3 bar at the latch's VSS strip (10.04)
    # through the loads' ring tie, the strap and the S/R row's rail riser (Metal5 down to it)
    set fq [foot $F VSS 1]; set fm [foot $F VSS 4]; set fn [foot $F VSS 5]; set fl [foot $F VSS 6]
    set fs [foot $F VSS 7]; set fb [foot $F VSS 8]
    set xvss [expr {[fx $fm] + 2.75}]
    v4 VSS [fx $fq] [lindex $fq 2]; path VSS metal5 [list [fx $fq] [lindex $fq 2] [fx $fm] [lindex $fq 2]]; v4 VSS [fx $fm] [inrange $fm [lindex $fq 2]]
    set yv [lindex $fn 2]
    v4 VSS [fx $fm] [inrange $fm $yv]; path VSS metal5 [list [fx $fm] $yv [fx $fn] $yv]; v4 VSS [fx $fn] $yv
    stack VSS $xvss $yv 5 6
    set yb [lindex $fs 2]
    matchgrid::rect metal3 [expr {[fx $fl] - 0.2}] [expr {$yb - 0.15}] [expr {[fx $fb] + 0.2}] [expr {$yb + 0.15}]
    stack VSS $xvss $yb 3 6
    stack VSS [fx $fb] $yb 3 5
    path VSS metal5 [list [fx $fb] $yb [fx $fb] [lindex $fb 2]]
    v4 VSS [fx $fb] [lindex $fb 2]
    dict set straps VSS $xvss
    # --- VDDH: RC's top pad up on Metal4 to a Metal3 bar on the latch's VDDH strip, on to the S/R
    # row's rail riser, the VDDH strap there
    # (the strap 3.28 um left of VDDL's, over the S/R row's left end: the bar runs on to it)
    set fr [foot $F VDDH 0]; set fv [foot $F VDDH 1]; set fb [foot $F VDDH 2]
    set yb [lindex $fv 2]
    set xvdd [expr {[fx [foot $F VDDL 0]] - 3.28}]
    w VDDH metal4 [fx $fr] [lindex $fr 2] [fx $fr] $yb
    via 3 [fx $fr] $yb
    matchgrid::rect metal3 [expr {[fx $fr] - 0.2}] [expr {$yb - 0.15}] [expr {max([fx $fb], $xvdd) + 0.2}] [expr {$yb + 0.15}]
    stack VDDH $xvdd $yb 3 6
    dict set straps VDDH $xvdd
    # --- CKH: from the latch's clock pin (on its axis) up the axis on Metal5 and right to the
    # strap in the gap between the latch and the S/R row.  A strap over the latch's axis had ON's
    # wire to the S/R row under it and OP's not (ON-CKH 0.55 fF, OP-CKH 0.36 fF, measured): both
    # now pass under it alike.
    set f [foot $F CKH 0]
    set xck [expr {$xvdd - 3.4}]; set yck [{*}$y 24.2]
    if {$xck - 0.82 < [lindex [dict get $B latch] 2] + 0.3} { error "CKH strap over the latch" }
    v4 CKH [fx $f] [lindex $f 2]
    path CKH metal5 [list [fx $f] [lindex $f 2] [fx $f] $yck $xck $yck]
    stack CKH $xck $yck 5 6
    dict set straps CKH $xck
    # --- VDDL: the strap over the NOR row's rail riser
    set f [foot $F VDDL 0]; stack VDDL [fx $f] [lindex $f 2] 4 6; dict set straps VDDL [fx $f]
    # --- latch outputs to the S/R row (levels: ON 19.6, OP 20.2 = the row's first track + 0.1 / 0.7)
    set ON [dict get $N ON]; set OP [dict get $N OP]
    foreach net [list $ON $OP] lv {19.6 20.2} {
        set fa [foot $F $net 0]; set fb [foot $F $net 1]; set yv [{*}$y $lv]
        v4 $net [fx $fa] [lindex $fa 2]
        path $net metal5 [list [fx $fa] [lindex $fa 2] [fx $fa] $yv [fx $fb] $yv]
        v4 $net [fx $fb] [inrange $fb $yv]
    }
    # --- S/R from the S/R row down to the NOR row: each leaves its column upwards (the same path
    # beside its own inverter's input stub), S turns at 23.8, R at 23.0, then down at x 49.7 / 49.0
    # to the NOR row's levels (its first track + 0.7 / - 0.1)
    set S [dict get $N S]; set R [dict get $N R]
    set xr [expr {[fx [foot $F $R 1]] + 0.76}]; set xs [expr {$xr + 0.7}]
    foreach net [list $S $R] lv {21.4 20.81} lt {23.8 23.0} xv [list $xs $xr] lb {3.98 3.18} {
        set fn [foot $F $net 0]; set fb [foot $F $net 1]
        set yv [{*}$y $lv]; set yt [{*}$y $lt]; set yb [{*}$y $lb]
        v4 $net [fx $fb] [inrange $fb $yv]
        path $net metal5 [list [fx $fb] $yv [fx $fb] $yt $xv $yt $xv $yb [fx $fn] $yb]
        v4 $net [fx $fn] [inrange $fn $yb]
    }
    # --- outputs to the right edge (OUTB 4.58, OUT 5.58)
    set xe [lindex [dict get $B nor] 2]
    foreach net [list [dict get $N OUTB] [dict get $N OUT]] lv {4.58 5.58} {
        set f [foot $F $net 0]; set yv [{*}$y $lv]
        v4 $net [fx $f] [inrange $f $yv]; path $net metal5 [list [fx $f] $yv $xe $yv]
        dict set pins $net [list metal5 right $yv]
    }
    return [dict create straps $straps pins $pins]
}

# The array's end rows, one guard ring, the straps, the ports.  slices: k -> slice dict.
proc cl::finish {P n ends gx gy slices cell} {
    variable wires
    set H $::H
    set py 6.21; set px 5.8
    set nc [comparator::end_row_units $P]
    set ytop [expr {$gy + $n * $H}]
    set straps {}; set epins {}
    for {set k 0} {$k < $n} {incr k} {
        set r [route [dict get $slices $k] $gx [expr {$gy + $k * $H}]]
        dict for {net x} [dict get $r straps] {
            if {[dict exists $straps $net] && abs([dict get $straps $net] - $x) > 1e-6} { error "strap $net at two x: [dict get $straps $net] $x" }
            dict set straps $net $x
        }
        set epins [dict merge $epins [dict get $r pins]]
    }
    wcheck
    # straps: TopMetal1 1.64 um wide, at least 1.64 um apart
    set xs [lsort -real -index 1 [lmap {sn sx} $straps {list $sn $sx}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {[lindex $b 1] - [lindex $a 1] < 3.28 - 1e-6} { error "straps [lindex $a 0] and [lindex $b 0] closer than 3.28 um" }
    }
    set yb [expr {$gy - ($ends ? $py : 0)}]; set yt [expr {$ytop + ($ends ? $py : 0)}]
    # ---- end rows: dummy npn units, C = B = E on the emitter net of the row they abut (E1 of the
    # first slice below, E2 of the last above), a Metal3 emitter track and a Metal4 riser into
    # that quad's emitter jumper at the array's centre column
    set xbox [list $gx $yb]
    if {$ends} {
        set qp [matchgrid::quad_check [list emitters [dict get $P emitters] dummy_sides lr ring 0]]
        set xmid [expr {$gx + $nc * $px / 2.0}]
        foreach side {bot top} y0 [list $yb $ytop] e [list [comparator::slice_net E1 0 $n] [comparator::slice_net E2 [expr {$n - 1}] $n]] {
            set p [dict merge $qp [list pin_e $e pin_vss VSS]]
            dict set p _idx [dict create $e [portidx $e]]
            set g [matchgrid::place_group end$side [list [string repeat D $nc]] $px $py $gx $y0 [list matchgrid::_quad_unit $p] npn ""]
            set uy ""
            foreach u [dict get $g units] {
                set ux [dict get [lindex $u 5] ux]; set uy [dict get [lindex $u 5] uy]
                via 2 $ux $uy
                matchgrid::rect metal3 [expr {$ux - 0.2}] [expr {$uy - 0.2}] [expr {$ux + 0.2}] [expr {$uy + 0.2}]
            }
            matchgrid::rect metal3 [expr {$gx + $px / 2.0 - 0.3}] [expr {$uy - 0.15}] [expr {$gx + ($nc - 0.5) * $px + 0.3}] [expr {$uy + 0.15}]
            via 3 $xmid $uy
            # into the emitter jumper of the abutting quad (its Metal4 strip, x = xmid)
            set s [dict get $slices [expr {$side eq "bot" ? 0 : $n - 1}]]
            set ej [lindex [dict get [dict get $s feet] $e] 0]
            if {$side eq "bot"} { w $e metal4 $xmid $uy $xmid [expr {[lindex $ej 2] + 0.2}] } else { w $e metal4 $xmid [expr {[lindex $ej 3] - 0.2}] $xmid $uy }
        }
    }
    # ---- one p+ guard ring around everything, its Metal1 joined to the npn unit rings on the
    # left, bottom and top
    set x2 -1e9
    dict for {k s} $slices { dict for {b bb} [dict get $s blocks] { if {[llength $bb] == 4} { set x2 [expr {max($x2, [lindex $bb 2])}] } } }
    # (0.8 um above and below the npn rows: the units' pSD ends 0.45 past their sites at the npn
    # column's right edge, and a ring closer than that leaves a pSD notch there: pSD.b, measured)
    set ring [matchgrid::guard_ring array [list [expr {$gx - 0.8}] [expr {$yb - 0.8}] $x2 [expr {$yt + 0.8}]] [list pin VSS pinindex [portidx VSS] width 0.5]]
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set sx2 [expr {$gx + $nc * $px}]
    matchgrid::rect metal1 $ix1 $iy1 [expr {$gx - 0.25 + 0.1}] $iy2
    if {$ends} {
        matchgrid::rect metal1 $ix1 $iy1 [expr {$sx2 + 0.25}] [expr {$yb - 0.25 + 0.1}]
        matchgrid::rect metal1 $ix1 [expr {$yt + 0.25 - 0.1}] [expr {$sx2 + 0.25}] $iy2
    }
    # ---- straps (TopMetal1) over the whole array, edge wires to the ring's outer edge
    set ys1 [expr {$oy1 + 0.2}]; set ys2 [expr {$oy2 - 0.2}]
    dict for {net x} $straps { matchgrid::rect metal6 [expr {$x - 0.82}] $ys1 [expr {$x + 0.82}] $ys2 }
    dict for {net pd} $epins {
        lassign $pd lay side yv
        if {$side eq "left"} { matchgrid::rect metal5 $ox1 [expr {$yv - 0.15}] [expr {$gx + 0.15}] [expr {$yv + 0.15}] } \
        else { matchgrid::rect metal5 [expr {$x2 - 0.2}] [expr {$yv - 0.15}] $ox2 [expr {$yv + 0.15}] }
    }
    # ---- ports, in comparator::stack_ports order (E1/E2: the npn emitter pins)
    set order [comparator::stack_ports $n]
    set i 0
    foreach net $order {
        incr i
        set idx [expr {1000 + $i}]
        if {[dict exists $straps $net]} {
            set x [dict get $straps $net]
            matchgrid::pin $net metal6 [list [expr {$x - 0.82}] [expr {$ys2 - 1.0}] [expr {$x + 0.82}] $ys2] $idx
        } elseif {[dict exists $epins $net]} {
            lassign [dict get $epins $net] lay side yv
            if {$side eq "left"} { set b [list $ox1 [expr {$yv - 0.15}] [expr {$ox1 + 0.5}] [expr {$yv + 0.15}]] } \
            else { set b [list [expr {$ox2 - 0.5}] [expr {$yv - 0.15}] $ox2 [expr {$yv + 0.15}]] }
            matchgrid::pin $net metal5 $b $idx
        } elseif {$net eq "VSS"} {
            port VSS index $idx
        } else {
            if {[catch {port $net index $idx} m]} { error "port $net: $m" }
        }
    }
    set i 0
    foreach net $order { incr i; port $net index $i }
    puts "MG_STACK slices $n pitch $H straps $straps ring [dict get $ring outer]"
    # the slice's width: its blocks' extent from the npn column's left site edge (ring excluded)
    puts "MG_SLICE width [format %.3f [expr {$x2 - $gx}]] pitch [format %.3f $H] endrow [format %.3f [expr {$ends ? $py : 0}]]"
}

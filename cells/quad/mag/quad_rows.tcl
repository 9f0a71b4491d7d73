# Magic Tcl layout script of a STACK of row-form npn13G2 quads (lib/matchgrid/quad.tcl with
# dummy_sides lr, ring 0): the test article for arrays that abut quads vertically (the comparator
# slice stacks its input pairs this way).
#   env: MG_OUT (output dir), MG_ROOT (repo), MG_CELL (cell name, default quad_rows),
#        MG_STACK (slices, default 3), MG_EMITTERS (units per side, default 2),
#        MG_DY (um added to the quad-to-quad pitch 2 x pitch_y, default 0; -0.5 is the negative
#        control: overlapping quads must fail DRC), MG_PARAMS (more quad_draw parameters, a dict)
# Writes $MG_OUT/<cell>.mag and .gds and prints "MG_BUILD_DONE" (one "MG_STACK ..." line with
# the geometry); on a bad parameter prints "MG_BUILD_ERROR <message>" and writes no cell.
#
# Stack, bottom to top, all on one column of sites (lower-left site of the stack at 100, 100):
#   a full dummy row (all units' C, B, E and substrate on VSS), then per slice k = 0..N-1 the
#   row quads P1 (CA=PN_k CB=PP_k BA=INP BB=REFP_k E=E1_k) and P2 above it (CA=PP_k CB=PN_k
#   BA=INN BB=REFN_k E=E2_k), each at 2 x pitch_y above the previous, then a full dummy row;
#   one p+ guard ring (matchgrid::guard_ring, pin VSS) around everything, its Metal1 joined to
#   the unit rings on all four sides.
# Wiring over the quads (Metal4 jumpers of the quads, Metal5 above, crossings never connect):
#   INP: Metal4 stub left from each P1 BA jumper, via4, one Metal5 line at x = left + 0.75;
#   INN: via4 on each P2 BA jumper, Metal5 stub left to one Metal5 line at left + 1.35;
#   PN_k: via4 on P1's CA jumper, Metal5 right to x = right - 1.95, Metal4 up into P2 and left
#        into P2's CB jumper;  PP_k: the mirror image (P1 CB -> Metal5 left to left + 1.95 ->
#        Metal4 up and right into P2's CA jumper).
# Port order: INP INN, per slice REFP_k REFN_k PN_k PP_k E1_k E2_k, then VSS.
set mg_top [expr {[info exists ::env(MG_ROOT)] ? $::env(MG_ROOT) : [file normalize [file join [file dirname [info script]] .. .. ..]]}]
foreach f {tap npn place guard_ring quad layout_script} { source $mg_top/lib/matchgrid/$f.tcl }

proc matchgrid::quad_rows_check {params} {
    set p [dict create n 3 emitters 2 dy 0 quad {}]
    dict for {k v} $params {
        if {![dict exists $p $k]} { error "quad_rows: unknown parameter '$k'" }
        dict set p $k $v
    }
    set n [num quad_rows n [dict get $p n] int 1 20 "slices in the stack"]
    set dy [num quad_rows dy [dict get $p dy] len -5 5 "added to the quad-to-quad pitch"]
    foreach k {dummy_sides ring pin_ca pin_cb pin_ba pin_bb pin_e pin_vss name} {
        if {[dict exists [dict get $p quad] $k]} { error "quad_rows: quad parameter $k is set by the stack" }
    }
    if {[dict exists [dict get $p quad] route] && [dict get $p quad route] ne "metal3"} { error "quad_rows: the stack wiring is drawn for route metal3 (jumpers on Metal4, stack wiring on Metal4/Metal5)" }
    dict set p qp [quad_check [dict merge [dict get $p quad] [list emitters [dict get $p emitters] dummy_sides lr ring 0]]]
    return $p
}

# move everything inside bbox (+ margin m) by (dx, dy)
proc matchgrid::_qs_move {bbox dx dy {m 1.0}} {
    lassign $bbox x1 y1 x2 y2
    rect_box [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    select clear
    select area
    move to [format %.3fum [expr {$x1 - $m + $dx}]] [format %.3fum [expr {$y1 - $m + $dy}]]
    select clear
}
proc matchgrid::rect_box {x1 y1 x2 y2} { box_um $x1 $y1 $x2 $y2 quad_rows }
proc matchgrid::_qs_shift {b dx dy} { lassign $b a c d e; return [list [expr {$a + $dx}] [expr {$c + $dy}] [expr {$d + $dx}] [expr {$e + $dy}]] }
# metal piece of width 0.3 along a segment (x1,y1)-(x2,y2) (horizontal or vertical)
proc matchgrid::_qs_wire {layer x1 y1 x2 y2} {
    rect $layer [snap [expr {min($x1, $x2) - 0.15}]] [snap [expr {min($y1, $y2) - 0.15}]] [snap [expr {max($x1, $x2) + 0.15}]] [snap [expr {max($y1, $y2) + 0.15}]]
}
proc matchgrid::_qs_via4 {x y} { rect via4 [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]] }

# a full dummy row: every unit's C, B, E and substrate on VSS; the Metal2 strip that joins C, B and
# E runs on to the unit ring band (via1 on its Metal1) away from the quads: down (bottom row) or up
proc matchgrid::_qs_dummy_row {name qp x0 y0 nc dir idx} {
    set p [dict merge $qp [list pin_e VSS pin_vss VSS]]
    dict set p _idx [dict create VSS $idx]
    set g [place_group $name [list [string repeat D $nc]] [dict get $p pitch_x] [dict get $p pitch_y] $x0 $y0 [list matchgrid::_quad_unit $p] npn ""]
    foreach u [dict get $g units] {
        set ux [dict get [lindex $u 5] ux]; set uy [dict get [lindex $u 5] uy]
        if {$dir eq "down"} {
            rect metal2 [snap [expr {$ux - 0.145}]] [snap [expr {$uy - 3.03}]] [snap [expr {$ux + 0.145}]] [snap [expr {$uy - 1.2}]]
            rect via1 [snap [expr {$ux - 0.1}]] [snap [expr {$uy - 2.98}]] [snap [expr {$ux + 0.1}]] [snap [expr {$uy - 2.78}]]
        } else {
            rect metal2 [snap [expr {$ux - 0.145}]] [snap [expr {$uy + 1.2}]] [snap [expr {$ux + 0.145}]] [snap [expr {$uy + 3.48}]]
            rect via1 [snap [expr {$ux - 0.1}]] [snap [expr {$uy + 3.23}]] [snap [expr {$ux + 0.1}]] [snap [expr {$uy + 3.43}]]
        }
    }
    return $g
}

proc matchgrid::quad_rows_draw {params} {
    set p [quad_rows_check $params]
    set qp [dict get $p qp]
    set n [dict get $p n]
    set px [dict get $qp pitch_x]; set py [dict get $qp pitch_y]
    set nc [expr {[dict get $p emitters] + 2}]
    set W [expr {$nc * $px}]
    set step [expr {2 * $py + [dict get $p dy]}]
    set cu [units]
    units internal
    box values 0 0 0 0
    # ---- the stack: sites from (GX, GY0)
    set GX 100.0; set GY0 100.0
    # port indices from 101 up: quad_draw numbers its own ports 1..6, and Magic refuses an index
    # that another name holds, so each quad's ports are renumbered into this range at once
    set port 100
    set pidx {}
    foreach net [list INP INN] { dict set pidx $net [incr port] }
    for {set k 0} {$k < $n} {incr k} {
        foreach net [list REFP_$k REFN_$k PN_$k PP_$k E1_$k E2_$k] { dict set pidx $net [incr port] }
    }
    dict set pidx VSS [incr port]
    set y [expr {$GY0 + $py}]
    set quads {}
    for {set k 0} {$k < $n} {incr k} {
        foreach {q ca cb ba bb e} [list p1 PN_$k PP_$k INP REFP_$k E1_$k p2 PP_$k PN_$k INN REFN_$k E2_$k] {
            set r [quad_draw [dict merge $qp [list pin_ca $ca pin_cb $cb pin_ba $ba pin_bb $bb pin_e $e pin_vss VSS name s${k}$q]]]
            # one port index per net over the whole stack (every label of a name carries it)
            foreach net [list $ca $cb $ba $bb $e VSS] { port $net index [dict get $pidx $net] }
            set bb0 [dict get $r bbox]
            set dx [expr {$GX - [lindex $bb0 0]}]; set ddy [expr {$y - [lindex $bb0 1]}]
            _qs_move $bb0 $dx $ddy
            set pins {}; set jum {}
            dict for {nn b} [dict get $r pins] { dict set pins $nn [_qs_shift $b $dx $ddy] }
            dict for {nn b} [dict get $r jumpers] { dict set jum $nn [_qs_shift $b $dx $ddy] }
            dict set quads $k,$q [dict create bbox [_qs_shift $bb0 $dx $ddy] pins $pins jumpers $jum \
                                      ca $ca cb $cb ba $ba bb $bb e $e]
            set y [expr {$y + $step}]
        }
    }
    set ytop [expr {$y - $step + 2 * $py}]
    # ---- full dummy rows below and above
    _qs_dummy_row dbot $qp $GX $GY0 $nc down [dict get $pidx VSS]
    _qs_dummy_row dtop $qp $GX $ytop $nc up [dict get $pidx VSS]
    set sites [list $GX $GY0 [expr {$GX + $W}] [expr {$ytop + $py}]]
    # ---- wiring over the quads
    set xL [expr {$GX + 1.95}]; set xR [expr {$GX + $W - 1.95}]
    set xinp [expr {$GX + 0.75}]; set xinn [expr {$GX + 1.35}]
    set inp_y {}; set inn_y {}
    for {set k 0} {$k < $n} {incr k} {
        set q1 [dict get $quads $k,p1]; set q2 [dict get $quads $k,p2]
        set jx {}
        foreach q {q1 q2} {
            dict for {nn b} [dict get [set $q] jumpers] {
                lassign $b a c d e
                dict set jx $q,$nn [list [expr {($a + $d) / 2.0}] $c $e]
            }
        }
        # INP: Metal4 stub from P1's BA jumper (middle) to the INP line
        lassign [dict get $jx q1,INP] x ya yb
        set ym [snap [expr {($ya + $yb) / 2.0}]]
        _qs_wire metal4 $xinp $ym $x $ym
        _qs_via4 $xinp $ym
        lappend inp_y $ym
        # INN: via4 on P2's BA jumper (1 um below its pin label), Metal5 stub to the INN line
        lassign [dict get $jx q2,INN] x ya yb
        set ym [snap [expr {($ya + $yb) / 2.0 - 1.0}]]
        _qs_via4 $x $ym
        _qs_wire metal5 $xinn $ym $x $ym
        lappend inn_y $ym
        # PN_k: P1 CA (left) -> Metal5 right -> Metal4 up at xR -> left into P2 CB (right)
        # PP_k: P1 CB (right) -> Metal5 left -> Metal4 up at xL -> right into P2 CA (left)
        lassign [dict get $jx q1,PN_$k] xa ya1 ya2
        lassign [dict get $jx q1,PP_$k] xb yb1 yb2
        lassign [dict get $jx q2,PN_$k] xc yc1 yc2
        lassign [dict get $jx q2,PP_$k] xd yd1 yd2
        set y5a [snap [expr {$ya2 - 0.8}]]     ;# PN on Metal5, 0.8 below the top of P1's collector jumpers
        set y5b [snap [expr {$ya2 - 1.5}]]     ;# PP on Metal5, 0.7 below it
        set y4 [snap [expr {$yc2 - 2.0}]]      ;# Metal4 into P2's collector jumpers, above its base jumpers
        _qs_via4 $xa $y5a; _qs_wire metal5 $xa $y5a $xR $y5a; _qs_via4 $xR $y5a
        _qs_wire metal4 $xR $y5a $xR $y4; _qs_wire metal4 $xc $y4 $xR $y4
        _qs_via4 $xb $y5b; _qs_wire metal5 $xL $y5b $xb $y5b; _qs_via4 $xL $y5b
        _qs_wire metal4 $xL $y5b $xL $y4; _qs_wire metal4 $xL $y4 $xd $y4
    }
    _qs_wire metal5 $xinp [lindex $inp_y 0] $xinp [lindex $inp_y end]
    _qs_wire metal5 $xinn [lindex $inn_y 0] $xinn [lindex $inn_y end]
    # INP / INN pins on their Metal5 lines (bottom end)
    pin INP metal5 [list [expr {$xinp - 0.1}] [expr {[lindex $inp_y 0] - 0.1}] [expr {$xinp + 0.1}] [expr {[lindex $inp_y 0] + 0.1}]] [dict get $pidx INP]
    pin INN metal5 [list [expr {$xinn - 0.1}] [expr {[lindex $inn_y 0] - 0.1}] [expr {$xinn + 0.1}] [expr {[lindex $inn_y 0] + 0.1}]] [dict get $pidx INN]
    # ---- one guard ring around the stack, its Metal1 joined to the unit rings on all sides
    set ring [guard_ring stack $sites [list pin VSS pinindex [dict get $pidx VSS] width [dict get $qp ring_width]]]
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    lassign $sites sx1 sy1 sx2 sy2
    set ax1 [expr {$sx1 - 0.25}]; set ay1 [expr {$sy1 - 0.25}]; set ax2 [expr {$sx2 + 0.25}]; set ay2 [expr {$sy2 + 0.25}]
    rect metal1 $ix1 $iy1 [snap [expr {$ax1 + 0.1}]] $iy2
    rect metal1 [snap [expr {$ax2 - 0.1}]] $iy1 $ix2 $iy2
    rect metal1 $ix1 $iy1 $ix2 [snap [expr {$ay1 + 0.1}]]
    rect metal1 $ix1 [snap [expr {$ay2 - 0.1}]] $ix2 $iy2
    units {*}$cu
    puts "MG_STACK slices $n step [format %.3f $step] sites [join [lmap v $sites {format %.3f $v}]] ring [dict get $ring outer]"
    return [dict create sites $sites ring $ring quads $quads ports [dict keys $pidx]]
}

set params [list n [matchgrid::env_or MG_STACK 3] emitters [matchgrid::env_or MG_EMITTERS 2] dy [matchgrid::env_or MG_DY 0] \
                quad [matchgrid::env_or MG_PARAMS {}]]
matchgrid::layout_main $mg_top quad_rows [matchgrid::env_or MG_CELL quad_rows] $params

# matchgrid: sg13_lv_nmos / sg13_lv_pmos drawn directly in Magic (own geometry).
# Fingers along x, gates vertical. Origin (x,y) = lower-left corner of the active area.
#   w: width per finger (um, 0.3..10: a contact fits; the model), l: gate length (0.13..10),
#   ng: fingers (1..64).
#   Columns of S/D contacts: even columns = source, odd = drain.
#   ng = 1: S and D are the two Metal1 columns.  ng > 1: sources joined by a Metal1 bus below
#   the device, drains by a Metal2 strip (via1 on each drain column), gates by a poly bar on top.
#   body: none  -> no tie drawn (the caller must tie the body, or it floats)
#         strip -> a tap strip below (p+ in substrate for nmos, n+ in the nwell for pmos); pin b
#   tie_source 1 -> the source bus / column is joined to the body strip in Metal1 (needs body strip)
# Returns dict: d s g [b] (Metal1 boxes; d is Metal2 when ng > 1), bbox.
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
if {[info commands ::matchgrid::place_group] eq ""} { source [file join [file dirname [file normalize [info script]]] place.tcl] }
if {[info commands ::matchgrid::guard_ring_spec] eq ""} { source [file join [file dirname [file normalize [info script]]] guard_ring.tcl] }

proc matchgrid::mos_defaults {} {
    return [dict create type n x 0 y 0 w 1.0 l 0.13 ng 1 body none tie_source 0]
}
proc matchgrid::nmos_defaults {} { return [dict replace [mos_defaults] type n] }
proc matchgrid::pmos_defaults {} { return [dict replace [mos_defaults] type p] }

# The sizes every MOS drawing proc allows (um): a finger up to 10 um wide (the model misbehaves for
# wider single fingers), gates in mos_l_range (tap.tcl).
proc matchgrid::mos_spec {} {
    variable mos_l_range
    return [list type enum:n|p x coord y coord w {len 0.3 10 "a contact fits at 0.3; 10 um per finger: the model's limit"} \
        l $mos_l_range ng {int 1 64 "fingers of one device"} body enum:none|strip tie_source enum:0|1]
}
proc matchgrid::mos_check {params} {
    set p [_params mos [mos_defaults] [mos_spec] $params]
    if {[dict get $p tie_source] && [dict get $p body] ne "strip"} {
        error "matchgrid::mos: tie_source 1 needs body strip"
    }
    if {[dict get $p ng] > 1 && [dict get $p w] < 0.45} {
        error "matchgrid::mos: w=[dict get $p w] is below the minimum 0.45 for ng > 1 (Metal1 area next to the source bus)"
    }
    return $p
}
proc matchgrid::nmos_spec {} { return [mos_spec] }
proc matchgrid::pmos_spec {} { return [mos_spec] }
proc matchgrid::nmos_check {params} { return [mos_check [dict replace $params type n]] }
proc matchgrid::pmos_check {params} { return [mos_check [dict replace $params type p]] }

proc matchgrid::mos_draw {params} {
    set p [mos_check $params]
    dict with p {}
    if {$type eq "n"} {
        set diff ndiff; set fet nfet; set dc ndc
    } else {
        set diff pdiff; set fet pfet; set dc pdc
    }
    set pitch [expr {$l + 0.38}]
    set dx2 [expr {$x + $ng * $pitch + 0.30}]
    set y2 [expr {$y + $w}]
    # well (pmos) first, then active, gates, poly
    if {$type eq "p"} {
        # nwell encloses the p+ active by 0.31 and the n+ body strip by >= 0.24
        set wb [expr {$body eq "strip" ? 1.4 : 0.31}]
        set wx [expr {$body eq "strip" ? 0.45 : 0.31}]
        rect nwell [expr {$x - $wx}] [expr {$y - $wb}] [expr {$dx2 + $wx}] [expr {$y2 + 0.31}]
    }
    rect $diff $x $y $dx2 $y2
    # gate poly bar on top: at least 0.30 wide so a poly contact fits
    set g0 [expr {$x + 0.34}]
    set gN [expr {$x + 0.34 + ($ng - 1) * $pitch + $l}]
    set ext [expr {$l < 0.30 ? [snap [expr {(0.30 - $l) / 2.0 + 0.0025}]] : 0}]
    set bx1 [expr {$g0 - $ext}]; set bx2 [expr {$gN + $ext}]
    for {set j 0} {$j < $ng} {incr j} {
        set gx [expr {$g0 + $j * $pitch}]
        rect $fet $gx $y [expr {$gx + $l}] $y2
        rect poly $gx [expr {$y - 0.18}] [expr {$gx + $l}] $y
        rect poly $gx $y2 [expr {$gx + $l}] [expr {$y2 + 0.18}]
    }
    rect poly $bx1 [expr {$y2 + 0.18}] $bx2 [expr {$y2 + 0.48}]
    rect pc [expr {$bx1 + 0.07}] [expr {$y2 + 0.25}] [expr {$bx2 - 0.07}] [expr {$y2 + 0.41}]
    # gate Metal1 pad (min area 0.09 um^2)
    set gmx1 [expr {$bx1 + 0.02}]; set gmx2 [expr {$bx2 - 0.02}]
    if {$gmx2 - $gmx1 < 0.36} {
        set c [expr {($gmx1 + $gmx2) / 2.0}]
        set gmx1 [snap [expr {$c - 0.18}]]; set gmx2 [snap [expr {$c + 0.18}]]
    }
    set gpad [list $gmx1 [expr {$y2 + 0.20}] $gmx2 [expr {$y2 + 0.46}]]
    rect metal1 {*}$gpad
    # S/D contact columns and Metal1 (0.22 wide so via1 fits)
    set mlen [expr {$w - 0.04}]
    set mbot [expr {$y + 0.02}]
    if {0.22 * $mlen < 0.09} { set mbot [snap [expr {$y2 - 0.02 - 0.09 / 0.22 - 0.005}]] }
    set cols {}
    for {set i 0} {$i <= $ng} {incr i} {
        set cx [expr {$x + 0.07 + $i * $pitch}]
        rect $dc $cx [expr {$y + 0.07}] [expr {$cx + 0.16}] [expr {$y2 - 0.07}]
        set mb [list [expr {$cx - 0.03}] $mbot [expr {$cx + 0.19}] [expr {$y2 - 0.02}]]
        rect metal1 {*}$mb
        lappend cols $mb
    }
    set res [dict create g $gpad]
    # body strip below
    set tapy [expr {$y - 1.1}]
    if {$body eq "strip"} {
        set tw [expr {$dx2 - $x + 0.4}]
        set t [tap_draw [list type [expr {$type eq "n" ? "p" : "n"}] x [expr {$x - 0.2}] y $tapy w [snap $tw] h 0.3]]
        dict set res b [dict get $t b]
    }
    # sources
    if {$ng == 1} {
        set sb [lindex $cols 0]
        if {$tie_source} {
            lassign $sb a b c d
            rect metal1 $a [expr {$tapy + 0.1}] $c $d
            set sb [list $a [expr {$tapy + 0.1}] $c $d]
        }
        dict set res s $sb
        dict set res d [lindex $cols 1]
    } else {
        set busy1 [expr {$y - 0.46}]; set busy2 [expr {$y - 0.20}]
        for {set i 0} {$i <= $ng} {incr i 2} {
            lassign [lindex $cols $i] a b c d
            rect metal1 $a $busy1 $c $d
        }
        set last [expr {$ng % 2 ? $ng - 1 : $ng}]
        set sbus [list [lindex $cols 0 0] $busy1 [lindex $cols $last 2] $busy2]
        rect metal1 {*}$sbus
        if {$tie_source} {
            for {set i 0} {$i <= $ng} {incr i 2} {
                lassign [lindex $cols $i] a b c d
                rect metal1 $a [expr {$tapy + 0.1}] $c $busy2
            }
        }
        dict set res s $sbus
        # drains: via1 at mid height, Metal2 strip
        set vy [snap [expr {$y + $w / 2.0 - 0.1}]]
        for {set i 1} {$i <= $ng} {incr i 2} {
            lassign [lindex $cols $i] a b c d
            rect via1 [expr {$a + 0.01}] $vy [expr {$a + 0.21}] [expr {$vy + 0.2}]
        }
        set lastd [expr {$ng % 2 ? $ng : $ng - 1}]
        set sx1 [expr {[lindex $cols 1 0] - 0.04}]; set sx2 [expr {[lindex $cols $lastd 2] + 0.04}]
        if {$sx2 - $sx1 < 0.5} {
            set c [expr {($sx1 + $sx2) / 2.0}]; set sx1 [snap [expr {$c - 0.25}]]; set sx2 [snap [expr {$c + 0.25}]]
        }
        set dstrip [list $sx1 [expr {$vy - 0.05}] $sx2 [expr {$vy + 0.25}]]
        rect metal2 {*}$dstrip
        dict set res d $dstrip
    }
    set bm [expr {$body eq "strip" ? 0.45 : 0.31}]
    dict set res bbox [list [expr {$x - $bm}] [expr {$body eq "strip" ? $y - 1.4 : $y - 0.46}] [expr {$dx2 + $bm}] [expr {$y2 + 0.48}]]
    return $res
}
proc matchgrid::nmos_draw {params} { return [mos_draw [dict replace $params type n]] }
proc matchgrid::pmos_draw {params} { return [mos_draw [dict replace $params type p]] }

# ---------------------------------------------------------------- unit cell for matched rows
# One MOS "unit" (issue 5): nf fingers of width w, own active island, drawn so that every unit of a
# row is identical and leaves the device only through vertical Metal2 stubs:
#   - each S/D contact column: via1 near its bottom, Metal2 stub down to y = ybot;
#   - the gate bar (top): Metal1 pad, via1 at the bar centre, Metal2 stub up to y = ytop;
#   - casc 1: every finger is a stacked pair (main gate next to the source column, cascode gate
#     next to the drain column, shared diffusion between them, no contact); the cascode gate bar
#     is at the bottom, its pad runs right past the last column, via1 + Metal2 stub down to ybot.
# Columns: even = source, odd = drain.  Origin (x,y) = lower-left corner of the active.
# The caller routes Metal3 tracks across the stubs (via2 where a stub's net is) and, for pmos,
# draws the nwell over the whole row (well 0), or well 1 draws one for this unit.
#   - up {i ...}: those S/D columns take their via1 near the top and their stub up (gright 1
#     then moves the gate stub right of the last column, so the stubs keep their spacing);
#   - vcuts n: up to n via1 cuts per column (0.42 um pitch), from the stub's end.
# Returns dict: bot {{role x1 x2} ...} (role s|d|gc), top {{g|s|d x1 x2}}, bbox (paint extent incl.
# stubs), foot (x extent of the FEOL/M1 footprint), yb (lowest FEOL/M1 y), yt (highest).
proc matchgrid::mos_unit_defaults {} {
    return [dict create type n x 0 y 0 w 1.0 l 0.13 nf 1 casc 0 lc 0.13 ybot -2.0 ytop 3.0 well 0 \
                up {} gright 0 vcuts 1]
}
proc matchgrid::mos_unit_spec {} {
    variable mos_l_range
    return [list type enum:n|p x coord y coord w {len 0.45 10 "Metal1 area next to the bus at 0.45; 10 um per finger: the model's limit"} \
        l $mos_l_range nf {int 1 32 "fingers per unit"} casc enum:0|1 lc $mos_l_range ybot coord ytop coord well enum:0|1 \
        gright enum:0|1 vcuts {int 1 32 "via1 cuts per column (as many as fit are drawn)"}]
}
proc matchgrid::mos_unit_check {params} {
    set p [_params mos_unit [mos_unit_defaults] [mos_unit_spec] $params]
    foreach i [dict get $p up] {
        if {![string is integer -strict $i] || $i < 0 || $i > [dict get $p nf]} {
            error "matchgrid::mos_unit: up: column index '$i' is not in 0..[dict get $p nf]"
        }
    }
    if {[llength [dict get $p up]] && ![dict get $p gright]} {
        error "matchgrid::mos_unit: columns going up (up [dict get $p up]) need the gate stub at the right (gright 1)"
    }
    if {[llength [dict get $p up]] && [dict get $p casc]} {
        error "matchgrid::mos_unit: columns going up are not supported with casc 1"
    }
    set g [mos_unit_geom $p]
    if {[dict get $p ybot] > [dict get $g ystub_bot_max]} {
        error "matchgrid::mos_unit: ybot=[dict get $p ybot] must be <= [dict get $g ystub_bot_max]"
    }
    if {[dict get $p ytop] < [dict get $g ystub_top_min]} {
        error "matchgrid::mos_unit: ytop=[dict get $p ytop] must be >= [dict get $g ystub_top_min]"
    }
    return $p
}
# Geometry of a unit relative to its parameters (no painting).
proc matchgrid::mos_unit_geom {p} {
    dict with p {}
    set fp [expr {$casc ? $l + $lc + 0.56 : $l + 0.38}]
    set y2 [expr {$y + $w}]
    set ax2 [expr {$x + $nf * $fp + 0.30}]
    set cxn [expr {$x + 0.07 + $nf * $fp}]
    set tbar [expr {$y2 + ($casc ? 0.36 : 0.18)}]
    set bbar [expr {$y - 0.66}]
    set yb [expr {$casc ? $bbar : $y - 0.18}]
    set fx2 [expr {$casc || $gright ? $cxn + 0.67 : $ax2}]
    return [dict create fp $fp y2 $y2 ax2 $ax2 cxn $cxn tbar $tbar bbar $bbar \
                ystub_bot_max [expr {$yb - 0.3}] ystub_top_min [expr {$tbar + 0.6}] \
                foot [list [expr {$x - 0.05}] $fx2] yb $yb yt [expr {$tbar + 0.30}]]
}
proc matchgrid::mos_unit_draw {params} {
    set p [mos_unit_check $params]
    set g [mos_unit_geom $p]
    dict with p {}
    dict with g {}
    if {$type eq "n"} { set diff ndiff; set fet nfet; set dc ndc } else { set diff pdiff; set fet pfet; set dc pdc }
    if {$well && $type eq "p"} {
        rect nwell [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$ax2 + 0.31}] [expr {$y2 + 0.31}]
    }
    rect $diff $x $y $ax2 $y2
    # gate fingers: main (m) and cascode (c) x positions
    set mains {}; set cascs {}
    for {set j 0} {$j < $nf} {incr j} {
        set c0 [expr {$x + 0.07 + $j * $fp + 0.16 + 0.11}]
        if {!$casc} { lappend mains $c0; continue }
        if {$j % 2 == 0} {
            lappend mains $c0; lappend cascs [expr {$c0 + $l + 0.18}]
        } else {
            lappend cascs $c0; lappend mains [expr {$c0 + $lc + 0.18}]
        }
    }
    foreach gx $mains {
        rect $fet $gx $y [expr {$gx + $l}] $y2
        rect poly $gx [expr {$y - 0.18}] [expr {$gx + $l}] $y
        rect poly $gx $y2 [expr {$gx + $l}] $tbar
    }
    foreach gx $cascs {
        rect $fet $gx $y [expr {$gx + $lc}] $y2
        rect poly $gx $y2 [expr {$gx + $lc}] [expr {$y2 + 0.18}]
        rect poly $gx [expr {$bbar + 0.30}] [expr {$gx + $lc}] $y
    }
    # top (main) gate bar, pad, via1, stub up
    set m0 [lindex [lsort -real $mains] 0]; set m1 [expr {[lindex [lsort -real $mains] end] + $l}]
    set ext [expr {$m1 - $m0 < 0.30 ? [snap [expr {(0.30 - ($m1 - $m0)) / 2.0 + 0.0025}]] : 0}]
    set bx1 [expr {$m0 - $ext}]; set bx2 [expr {$m1 + $ext}]
    rect poly $bx1 $tbar $bx2 [expr {$tbar + 0.30}]
    rect pc [expr {$bx1 + 0.07}] [expr {$tbar + 0.07}] [expr {$bx2 - 0.07}] [expr {$tbar + 0.23}]
    set px1 [expr {$bx1 + 0.02}]; set px2 [expr {$bx2 - 0.02}]
    set xg [snap [expr {($bx1 + $bx2) / 2.0}]]
    if {$px2 - $px1 < 0.36} { set px1 [snap [expr {$xg - 0.18}]]; set px2 [snap [expr {$xg + 0.18}]] }
    if {$gright} {
        # gate stub right of the last column (columns may go up): pad runs right to it
        set xg [snap [expr {$cxn + 0.52}]]
        set px2 [expr {$cxn + 0.67}]
    }
    rect metal1 $px1 [expr {$tbar + 0.02}] $px2 [expr {$tbar + 0.28}]
    rect via1 [expr {$xg - 0.10}] [expr {$tbar + 0.05}] [expr {$xg + 0.10}] [expr {$tbar + 0.25}]
    rect metal2 [expr {$xg - 0.11}] $tbar [expr {$xg + 0.11}] $ytop
    set res [dict create top [list [list g [expr {$xg - 0.11}] [expr {$xg + 0.11}]]]]
    # S/D columns, via1 low in each column, Metal2 stub down (or high, stub up: `up`)
    set bot {}; set topst {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + 0.07 + $i * $fp}]
        rect $dc $cx [expr {$y + 0.07}] [expr {$cx + 0.16}] [expr {$y2 - 0.07}]
        rect metal1 [expr {$cx - 0.03}] [expr {$y + 0.02}] [expr {$cx + 0.19}] [expr {$y2 - 0.02}]
        # vcuts via1 cuts (0.2 um, pitch 0.42) from the stub's end of the column, as many as fit
        set nc [expr {max(1, min($vcuts, int(($w - 0.14 + 0.22) / 0.42 + 1e-6)))}]
        set role [expr {$i % 2 ? "d" : "s"}]
        if {$i in $up} {
            for {set k 0} {$k < $nc} {incr k} {
                set vy [expr {$y2 - 0.27 - $k * 0.42}]
                rect via1 [expr {$cx - 0.02}] $vy [expr {$cx + 0.18}] [expr {$vy + 0.20}]
            }
            rect metal2 [expr {$cx - 0.03}] [expr {$y2 - 0.32 - ($nc - 1) * 0.42}] [expr {$cx + 0.19}] $ytop
            lappend topst [list $role [expr {$cx - 0.03}] [expr {$cx + 0.19}]]
        } else {
            for {set k 0} {$k < $nc} {incr k} {
                set vy [expr {$y + 0.07 + $k * 0.42}]
                rect via1 [expr {$cx - 0.02}] $vy [expr {$cx + 0.18}] [expr {$vy + 0.20}]
            }
            rect metal2 [expr {$cx - 0.03}] $ybot [expr {$cx + 0.19}] [expr {$y + 0.32 + ($nc - 1) * 0.42}]
            lappend bot [list $role [expr {$cx - 0.03}] [expr {$cx + 0.19}]]
        }
    }
    # cascode gate bar at the bottom, pad to the right, via1, stub down
    if {$casc} {
        set c0 [lindex [lsort -real $cascs] 0]; set c1 [expr {[lindex [lsort -real $cascs] end] + $lc}]
        set e2 [expr {$c1 - $c0 < 0.30 ? [snap [expr {(0.30 - ($c1 - $c0)) / 2.0 + 0.0025}]] : 0}]
        set cb1 [expr {$c0 - $e2}]; set cb2 [expr {$c1 + $e2}]
        rect poly $cb1 $bbar $cb2 [expr {$bbar + 0.30}]
        rect pc [expr {$cb1 + 0.07}] [expr {$bbar + 0.07}] [expr {$cb2 - 0.07}] [expr {$bbar + 0.23}]
        rect metal1 [expr {$cb1 + 0.02}] [expr {$bbar + 0.02}] [expr {$cxn + 0.67}] [expr {$bbar + 0.28}]
        rect via1 [expr {$cxn + 0.42}] [expr {$bbar + 0.05}] [expr {$cxn + 0.62}] [expr {$bbar + 0.25}]
        rect metal2 [expr {$cxn + 0.41}] $ybot [expr {$cxn + 0.63}] [expr {$bbar + 0.30}]
        lappend bot [list gc [expr {$cxn + 0.41}] [expr {$cxn + 0.63}]]
    }
    dict set res bot $bot
    dict set res top [concat [dict get $res top] $topst]
    dict set res foot $foot
    dict set res yb $yb
    dict set res yt [dict get $g yt]
    dict set res bbox [list [lindex $foot 0] $ybot [lindex $foot 1] $ytop]
    return $res
}

# ---------------------------------------------------------------- matched MOS group
# A matched group of identical mos_unit cells placed by a pattern (place.tcl), routed the same way
# for every unit, enclosed by a guard ring (guard_ring.tcl):
#   - per row, Metal3 tracks below the units (one per S/D/cascode-gate net of the row, `bot`) and
#     above them (one per gate net, `top`); every unit's Metal2 stubs cross all tracks of its side
#     and get a via2 only on the track of their own net (the same stubs and the same crossings
#     for every unit, dummies included);
#   - `nets` maps each letter (D included) to {g <net> s <net> d <net> ?gc <net>?};
#   - mos_group_spines then joins the tracks on Metal4 spines left and right of the ring and
#     connects the ring to its net's spine.
# params: name type w l nf casc lc pattern (rows bottom first, D at both ends: sides lr)
#         nets top bot x0 y0 ring (guard_ring options: kind, space, ...) ringnet
# Returns dict: bbox (group), ring (guard_ring result), tracks {{net y x1 x2} ...} (Metal3,
#         0.3 um wide, centre y), units, pitch {px py}, unit (params of one unit), ringnet.
namespace eval matchgrid { variable _mg_ctx {} }
proc matchgrid::mos_group_defaults {} {
    return [dict create name g type n w 1.0 l 0.13 nf 1 casc 0 lc 0.13 pattern {DAD} nets {} \
                top {} bot {} x0 0 y0 0 ring {} ringnet "" tw 0.3 vcuts 1]
}
# a group's units are mos_units: the same sizes
proc matchgrid::mos_group_spec {} {
    set u [mos_unit_spec]
    return [list type enum:n|p {*}[dict filter $u key w l nf casc lc vcuts] x0 coord y0 coord \
        tw {len 0.3 5 "Metal3 track width: min 0.3 (two cuts at 0.72); 5 um"}]
}
proc matchgrid::mos_group_check {params} {
    set p [_params mos_group [mos_group_defaults] [mos_group_spec] $params]
    set rows [pattern_check [dict get $p pattern] 0]
    set why [pattern_sides_ok $rows lr]
    if {$why ne ""} { error "matchgrid::mos_group: $why" }
    dict set p pattern $rows
    set roles [expr {[dict get $p casc] ? {g s d gc} : {g s d}}]
    foreach l [lsort -unique [split [join $rows ""] ""]] {
        if {![dict exists [dict get $p nets] $l]} { error "matchgrid::mos_group: no nets given for letter $l" }
        foreach r $roles {
            if {![dict exists [dict get $p nets] $l $r]} { error "matchgrid::mos_group: letter $l has no '$r' net" }
            set n [dict get $p nets $l $r]
            if {$r in {g}} {
                if {$n ni [dict get $p top]} { error "matchgrid::mos_group: gate net $n ($l) is not in the top track list" }
            } elseif {$r eq "gc"} {
                if {$n ni [dict get $p bot]} { error "matchgrid::mos_group: cascode gate net $n ($l) is not in the bottom track list" }
            } elseif {$n ni [dict get $p bot] && $n ni [dict get $p top]} {
                error "matchgrid::mos_group: net $n ($l $r) is in no track list"
            }
        }
    }
    if {[dict get $p ringnet] eq ""} { error "matchgrid::mos_group: ringnet (the ring's net) is required" }
    # the ring's options are checked here too, before the units are painted
    if {[catch {guard_ring_check [dict merge [dict create kind [expr {[dict get $p type] eq "n" ? "psub" : "nwell"}]] [dict get $p ring]]} e]} {
        error "matchgrid::mos_group: ring: $e"
    }
    return $p
}
# S/D columns of a letter whose net has only a top track: their stubs go up.
proc matchgrid::_mos_group_up {p letter} {
    set up {}
    for {set i 0} {$i <= [dict get $p nf]} {incr i} {
        set n [dict get $p nets $letter [expr {$i % 2 ? "d" : "s"}]]
        if {$n ni [dict get $p bot]} { lappend up $i }
    }
    return $up
}
proc matchgrid::mos_group_draw {params} {
    variable _mg_ctx
    set p [mos_group_check $params]
    dict with p {}
    set nb [llength $bot]; set nt [llength $top]
    set tp [snap [expr {$tw + 0.25}]]
    set th [expr {$tw / 2.0}]
    set gright 0
    foreach lt [dict keys $nets] { if {[llength [_mos_group_up $p $lt]]} { set gright 1 } }
    if {$gright && $casc} { error "matchgrid::mos_group: S/D nets on top tracks are not supported with casc 1" }
    # vertical layout of one site (relative to the site's lower edge)
    set b0 [snap [expr {0.20 + $th}]]
    set tb [expr {$b0 + ($nb - 1) * $tp + $th}]
    set u0 [dict create type $type x 0 y 0 w $w l $l nf $nf casc $casc lc $lc ybot -9 ytop 99 gright $gright vcuts $vcuts]
    set g0 [mos_unit_geom $u0]
    set uy [snap [expr {$tb + 0.35 - [dict get $g0 yb]}]]
    set g [mos_unit_geom [dict replace $u0 y $uy]]
    set yt [dict get $g yt]
    set ttop0 [snap [expr {$yt + 0.35 + $th}]]
    set ytop_rel [snap [expr {$ttop0 + ($nt - 1) * $tp + $th}]]
    set py [snap [expr {$ytop_rel + 0.35}]]
    lassign [dict get $g foot] fx1 fx2
    set px [snap [expr {$fx2 - $fx1 + 0.30}]]
    set ux [snap [expr {0.15 - $fx1}]]
    set _mg_ctx [dict create unit $u0 ux $ux uy $uy ybot 0.20 ytop $ytop_rel p $p]
    set kind [expr {$type eq "n" ? "nmos" : "pmos"}]
    set pl [place_group $name $pattern $px $py $x0 $y0 matchgrid::_mos_group_unit $kind lr]
    # tracks and vias
    set nr [llength $pattern]
    lassign [dict get $pl bbox] bx1 by1 bx2 by2
    set tracks {}
    for {set r 0} {$r < $nr} {incr r} {
        set sy [expr {$y0 + $r * $py}]
        set i 0
        foreach n $bot { lappend tracks [list $n [snap [expr {$sy + $b0 + $i * $tp}]] $bx1 $bx2 $r bot $tw]; incr i }
        set i 0
        foreach n $top { lappend tracks [list $n [snap [expr {$sy + $ttop0 + $i * $tp}]] $bx1 $bx2 $r top $tw]; incr i }
    }
    set ncut [expr {max(1, int(($tw - 0.10 + 0.22) / 0.42 + 1e-6))}]
    foreach u [dict get $pl units] {
        lassign $u letter r c x y pins
        foreach s $pins {
            lassign $s side role sx1 sx2
            set net [dict get $nets $letter $role]
            set i [lsearch -exact [set $side] $net]
            if {$i < 0} { error "matchgrid::mos_group: internal: $letter $role net $net has no $side track" }
            set sy [expr {$y0 + $r * $py}]
            set ty [snap [expr {$sy + ($side eq "bot" ? $b0 : $ttop0) + $i * $tp}]]
            set cx [snap [expr {($sx1 + $sx2) / 2.0}]]
            for {set k 0} {$k < $ncut} {incr k} {
                set vy [snap [expr {$ty + ($k - ($ncut - 1) / 2.0) * 0.42}]]
                rect via2 [expr {$cx - 0.10}] [expr {$vy - 0.10}] [expr {$cx + 0.10}] [expr {$vy + 0.10}]
            }
        }
    }
    # guard ring around the group
    set rp [dict merge [dict create kind [expr {$type eq "n" ? "psub" : "nwell"}]] $ring]
    set rg [guard_ring $name [dict get $pl bbox] $rp]
    return [dict create bbox [dict get $pl bbox] ring $rg tracks $tracks units [dict get $pl units] \
                pitch [list $px $py] unit [dict replace $u0 y $uy] ringnet $ringnet name $name]
}
# unit command for place_group: draws one unit in its site, returns its stubs
# {side role x1 x2} (absolute x)
proc matchgrid::_mos_group_unit {letter row col x y} {
    variable _mg_ctx
    set u [dict get $_mg_ctx unit]
    set ux [snap [expr {$x + [dict get $_mg_ctx ux]}]]
    set uy [snap [expr {$y + [dict get $_mg_ctx uy]}]]
    dict set u x $ux; dict set u y $uy
    dict set u ybot [snap [expr {$y + [dict get $_mg_ctx ybot]}]]
    dict set u ytop [snap [expr {$y + [dict get $_mg_ctx ytop]}]]
    dict set u up [_mos_group_up [dict get $_mg_ctx p] $letter]
    set r [mos_unit_draw $u]
    set pins {}
    foreach side {bot top} {
        foreach s [dict get $r $side] {
            lassign $s role a b
            lappend pins [list $side $role [snap $a] [snap $b]]
        }
    }
    return $pins
}

# The y of every tap a spine must reach, per net: each group's tracks, and its ring's tab just
# below the ring (ring net). Returns dict net -> {y ...}.
proc matchgrid::group_spine_ys {groups} {
    set ys {}
    foreach gr $groups {
        lassign [dict get $gr ring outer] ox1 oy1 ox2 oy2
        dict lappend ys [dict get $gr ringnet] [expr {$oy1 - 0.55}]
    }
    foreach gr $groups {
        foreach t [dict get $gr tracks] { dict lappend ys [lindex $t 0] [lindex $t 1] }
    }
    return $ys
}

# Metal4 spines for the tracks of one or more groups: one spine per net on each side, the
# nets of `order` (net or net:width) going outwards from xl (left) and xr (right), 0.4 um
# apart; every track is extended
# to the outermost spines with a via3 on its own net's spines; each group's ring is tied to its
# net's left and right spines (Metal1 tab below the ring, via stack 1-4). Pins (index = position
# in `ports`) on the left spines' top ends. Nets in `leftonly` get the left spine only (less
# wiring capacitance). Returns dict net -> {x1 y1 x2 y2} of the left spine.
proc matchgrid::mos_group_spines {groups order ports xl xr {leftonly {}}} {
    foreach k {xl xr} { num mos_group_spines $k [set $k] {*}[_range real] }
    # order entries: net or net:width (spine width, default 0.3); 0.4 um between spines
    set sw {}; set off {}; set names {}
    set o 0.0; set prev ""
    foreach e $order {
        lassign [split $e :] n w
        if {$w eq ""} { set w 0.3 }
        num mos_group_spines "spine width of $n" $w len 0.3 5 "Metal4 spine: 0.3 um minimum"
        if {$prev ne ""} { set o [expr {$o + $prev / 2.0 + 0.4 + $w / 2.0}] }
        dict set sw $n $w; dict set off $n [snap $o]; lappend names $n
        set prev $w
    }
    set order $names
    set ys [group_spine_ys $groups]
    set tracks [concat {*}[lmap gr $groups {dict get $gr tracks}]]
    foreach n [dict keys $ys] { if {$n ni $order} { error "matchgrid::mos_group_spines: net $n not in the spine order '$order'" } }
    set last [lindex $order end]
    set xmin [snap [expr {$xl - [dict get $off $last] - [dict get $sw $last] / 2.0}]]
    set xmax [snap [expr {$xr + [dict get $off $last] + [dict get $sw $last] / 2.0}]]
    # every net on the left spines only: the tracks end at the right spine position's inner edge
    if {[llength [lsearch -all -inline -not -exact [lmap n $order {expr {$n in $leftonly}}] 1]] == 0} {
        set xmax [snap [expr {$xr - 0.8}]]
    }
    set res {}
    set ytopall -1e9
    dict for {n l} $ys { foreach y $l { set ytopall [expr {max($ytopall, $y)}] } }
    foreach n $order {
        if {![dict exists $ys $n]} continue
        set l [lsort -real [dict get $ys $n]]
        set y1 [snap [expr {[lindex $l 0] - 0.60}]]
        set y2 [snap [expr {$ytopall + 1.0}]]
        set h [expr {[dict get $sw $n] / 2.0}]
        set xs [list [snap [expr {$xl - [dict get $off $n]}]]]
        if {$n ni $leftonly} { lappend xs [snap [expr {$xr + [dict get $off $n]}]] }
        foreach xc $xs {
            rect metal4 [snap [expr {$xc - $h}]] $y1 [snap [expr {$xc + $h}]] $y2
        }
        set xc [lindex $xs 0]
        dict set res $n [list [snap [expr {$xc - $h}]] $y1 [snap [expr {$xc + $h}]] $y2]
    }
    foreach t $tracks {
        lassign $t n y - - - - tw
        set th [expr {$tw / 2.0}]
        rect metal3 $xmin [expr {$y - $th}] $xmax [expr {$y + $th}]
        set ncut [expr {max(1, int(($tw - 0.10 + 0.22) / 0.42 + 1e-6))}]
        set mcut [expr {max(1, int(([dict get $sw $n] - 0.10 + 0.22) / 0.42 + 1e-6))}]
        set xs [list [snap [expr {$xl - [dict get $off $n]}]]]
        if {$n ni $leftonly} { lappend xs [snap [expr {$xr + [dict get $off $n]}]] }
        foreach xc $xs {
            for {set k 0} {$k < $ncut} {incr k} {
                for {set j 0} {$j < $mcut} {incr j} {
                    set vy [snap [expr {$y + ($k - ($ncut - 1) / 2.0) * 0.42}]]
                    set vx [snap [expr {$xc + ($j - ($mcut - 1) / 2.0) * 0.42}]]
                    rect via3 [expr {$vx - 0.10}] [expr {$vy - 0.10}] [expr {$vx + 0.10}] [expr {$vy + 0.10}]
                }
            }
        }
    }
    foreach gr $groups {
        set n [dict get $gr ringnet]
        lassign [dict get $gr ring outer] ox1 oy1 ox2 oy2
        set y [snap [expr {$oy1 - 0.55}]]
        set xa [snap [expr {$xl - [dict get $off $n]}]]; set xb [snap [expr {$xr + [dict get $off $n]}]]
        # a net on the left spine only is tied there; the tab still runs under the whole ring
        if {$n in $leftonly} { set xb [snap [expr {$xr - 0.8}]]; via_stack $xa $y 1 4 } else { foreach xc [list $xa $xb] { via_stack $xc $y 1 4 } }
        # Metal1 tab under the ring's bottom side, from the left to the right spine
        rect metal1 [snap [expr {$xa - 0.2}]] [expr {$y - 0.2}] [snap [expr {$xb + 0.2}]] [expr {$oy1 + 0.2}]
    }
    set pi 1
    foreach n $ports {
        if {![dict exists $res $n]} { error "matchgrid::mos_group_spines: port $n has no spine" }
        lassign [dict get $res $n] a b c d
        pin $n metal4 [list $a [snap [expr {$d - 0.5}]] $c $d] $pi
        incr pi
    }
    return $res
}

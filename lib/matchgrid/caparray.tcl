# matchgrid: cap_cmim unit-capacitor array with a dummy ring and common-centroid assignment
# of units to two or more capacitors with a ratio list (issue 6).
#
#   matchgrid::caparray_defaults / caparray_check params / caparray_draw params (draw: Magic)
#   matchgrid::caparray_pattern params -> placer pattern (rows bottom first, dummy ring included)
#   matchgrid::caparray_devices params -> {name plus minus} per unit (schematic)
#   matchgrid::caparray_ports params   -> P1 .. Pk BOT VSS
#
# Parameters (dict; lengths in um):
#   rows cols  shape of the active array, 1..16 each (the dummy ring adds a row/column on every side)
#   u          unit MIM side (square, 3.0..75: TopVia2 over the top plate needs 0.9 + 2 x 0.5 um
#              of TopMetal1, which is the MIM minus 2 x 0.48 um; the kit's largest MIM is 75 um)
#   ratio      list of positive integers, one per capacitor (>= 2 capacitors), e.g. {1 1},
#              {1 2 4 8}; sum(ratio) * k must equal rows*cols for an integer k (units per ratio
#              step). Capacitor j gets ratio_j * k units, letter A, B, C, E, ... (no D).
#   ring       psub (p+ substrate ring, pin VSS)
#   x y        lower-left corner of the dummy ring's first site;  name: group name
#
# Nets: capacitor j's top plates (TopMetal1) form net Pj; every bottom plate (Metal5) is the
# common net BOT; dummies: bottom BOT, top VSS. Ports P1 .. Pk BOT VSS.
#
# Assignment: the sites pair up point-symmetrically about the array centre; pairs, taken from
# the centre outwards, go to the capacitor that is furthest behind its share (largest-remainder),
# so every capacitor spreads from the centre to the edge and all centroids coincide exactly. A
# capacitor with an odd unit count takes the centre site (only one may, and only in an array
# with an odd number of sites).
#
# Routing (each unit has the same metal; only via positions differ):
#   - a channel right of every column; Metal5 bottom plates of a column abut (rows at the plate
#     pitch) and a Metal5 bar above the array joins the columns (BOT);
#   - top plate: TopVia2 over the plate, a TopMetal2 stub into the channel, TopVia2/TopMetal1
#     pad/TopVia1 down to Metal5, a Metal5 jog across all track positions of the channel,
#     and a via stack Metal5 -> Metal2 at the capacitor's own track (dummies: Metal5 -> Metal3
#     onto the shield);
#   - tracks: one vertical Metal2 line per capacitor in every active column's channel, running
#     the full array height down to one Metal4 collector bus per capacitor below the array (each
#     track crosses every bus, via only on its own);
#   - shield: a Metal3 sheet (VSS) over everything between Metal2 and Metal4, with holes only
#     where a via stack passes, so wherever two top-plate nets cross (stub/jog over another
#     capacitor's track, a track under another capacitor's bus) the Metal3 sheet lies between
#     them; the sheet is tied to the ring through via stacks. Side by side, tracks are separated
#     by Metal2 shield lines and buses by Metal4 shield lines (one also between the array and the
#     first bus), each tied to the sheet.
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
if {[info commands ::matchgrid::place_group] eq ""} { source [file join [file dirname [file normalize [info script]]] place.tcl] }

namespace eval matchgrid {
    variable cap_letters {A B C E F G H I J K L M N O P Q R S T U V W X Y Z}
    variable cap_track_pitch 1.3
    variable cap_bus_pitch 1.4
}

proc matchgrid::caparray_defaults {} {
    return [dict create rows 2 cols 2 u 4.0 ratio {1 1} ring psub x 0 y 0 name caparray]
}

proc matchgrid::caparray_spec {} {
    return {rows {int 1 16 "active rows"} cols {int 1 16 "active columns"}
        u {len 3.0 75 "TopVia2 0.9 um + 2 x 0.5 um TopMetal1 enclosure over the MIM top plate, MIM - 2 x 0.48 um; MIM.g max area 5625 um^2"}
        x coord y coord}
}

proc matchgrid::caparray_check {params} {
    set p [_params caparray [caparray_defaults] [caparray_spec] $params]
    dict with p {}
    if {[catch {llength $ratio} nr] || $nr < 2} { error "matchgrid::caparray: ratio must be a list of at least 2 positive integers, got '$ratio'" }
    if {$nr > 25} { error "matchgrid::caparray: at most 25 capacitors (one pattern letter each), got $nr" }
    set sum 0
    foreach r $ratio {
        if {![string is integer -strict $r] || $r < 1} { error "matchgrid::caparray: ratio entries must be positive integers, got '$r' in '$ratio'" }
        num caparray "ratio entry" $r int 1 256 "units of one capacitor: at most the 16 x 16 active sites"
        incr sum $r
    }
    set total [expr {$rows * $cols}]
    if {$total % $sum} { error "matchgrid::caparray: $rows x $cols = $total units is not a multiple of sum(ratio) = $sum" }
    if {$ring ne "psub"} { error "matchgrid::caparray: ring must be psub, got '$ring'" }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "matchgrid::caparray: bad name '$name'" }
    # a common centroid needs at most one odd unit count, and only with an odd site count
    set k [expr {$total / $sum}]
    set odd 0
    foreach r $ratio { if {($r * $k) % 2} { incr odd } }
    if {$odd > 1 || ($odd == 1 && $total % 2 == 0)} {
        error "matchgrid::caparray: no common-centroid assignment: unit counts [lmap r $ratio {expr {$r * $k}}] in $rows x $cols ($odd odd counts)"
    }
    return $p
}

# Units per capacitor.
proc matchgrid::caparray_counts {params} {
    set p [caparray_check $params]
    set sum 0; foreach r [dict get $p ratio] { incr sum $r }
    set k [expr {[dict get $p rows] * [dict get $p cols] / $sum}]
    return [lmap r [dict get $p ratio] {expr {$r * $k}}]
}

# Active assignment (rows bottom first, strings of letters), without the dummy ring.
proc matchgrid::caparray_active {params} {
    variable cap_letters
    set p [caparray_check $params]
    set R [dict get $p rows]; set C [dict get $p cols]
    set counts [caparray_counts $p]
    set nc [llength $counts]
    set grid [lrepeat $R [lrepeat $C ?]]
    # the odd capacitor takes the centre
    set left {}
    for {set j 0} {$j < $nc} {incr j} { lappend left [lindex $counts $j] }
    if {($R * $C) % 2} {
        for {set j 0} {$j < $nc} {incr j} {
            if {[lindex $left $j] % 2} {
                lset grid [expr {$R / 2}] [expr {$C / 2}] [lindex $cap_letters $j]
                lset left $j [expr {[lindex $left $j] - 1}]
            }
        }
    }
    # point-symmetric pairs, centre outwards (ties: row-major)
    set pairs {}
    set cr [expr {($R - 1) / 2.0}]; set cc [expr {($C - 1) / 2.0}]
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set r2 [expr {$R - 1 - $r}]; set c2 [expr {$C - 1 - $c}]
            if {$r * $C + $c >= $r2 * $C + $c2} continue
            lappend pairs [list [expr {hypot($r - $cr, $c - $cc)}] $r $c $r2 $c2]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]
    set npairs [llength $pairs]
    set want [lmap n $left {expr {$n / 2}}]
    set got [lrepeat $nc 0]
    set i 0
    foreach pr $pairs {
        lassign $pr - r c r2 c2
        # largest deficit against the share after i+1 pairs
        set best -1; set bd -1e9
        for {set j 0} {$j < $nc} {incr j} {
            if {[lindex $got $j] >= [lindex $want $j]} continue
            set d [expr {($i + 1) * double([lindex $want $j]) / $npairs - [lindex $got $j]}]
            if {$d > $bd + 1e-12} { set bd $d; set best $j }
        }
        lset got $best [expr {[lindex $got $best] + 1}]
        set l [lindex $cap_letters $best]
        lset grid $r $c $l
        lset grid $r2 $c2 $l
        incr i
    }
    return [lmap row $grid {join $row ""}]
}

proc matchgrid::caparray_pattern {params} {
    return [pattern_dummies [caparray_active $params] lrtb]
}

proc matchgrid::caparray_ports {params} {
    set p [caparray_check $params]
    set l {}
    for {set j 1} {$j <= [llength [dict get $p ratio]]} {incr j} { lappend l P$j }
    return [concat $l BOT VSS]
}

# {name plus minus} per site, row-major from the bottom row of the dummy-ringed pattern.
proc matchgrid::caparray_devices {params} {
    variable cap_letters
    set p [caparray_check $params]
    set devs {}
    set r 0
    foreach row [caparray_pattern $p] {
        set c 0
        foreach l [split $row ""] {
            if {$l eq "D"} {
                lappend devs [list CD_${r}_$c VSS BOT]
            } else {
                lappend devs [list C${l}_${r}_$c P[expr {[lsearch $cap_letters $l] + 1}] BOT]
            }
            incr c
        }
        incr r
    }
    return $devs
}

# Channel width right of each column: TopMetal1 pad (2.0) 1.64 from both neighbouring top
# plates, TopMetal2 stub end 2.0 from the next plate's TopMetal2, tracks at 0.8 pitch 0.45 from
# the Metal5 plates.
proc matchgrid::_cap_channel {k} {
    variable cap_track_pitch
    return [snap [expr {max(3.6, 2.0 + ($k - 1) * $cap_track_pitch)}]]
}

proc matchgrid::_cap_unit {u letter row col x y} {
    set c [cmim_draw [list x [snap [expr {$x + 0.6}]] y [snap [expr {$y + 0.6}]] w $u l $u topvia2 1]]
    return $c
}

proc matchgrid::caparray_draw {params} {
    variable cap_letters
    variable cap_track_pitch
    variable cap_bus_pitch
    set p [caparray_check $params]
    dict with p {}
    set k [llength $ratio]
    set pat [caparray_pattern $p]
    set cw [_cap_channel $k]
    set px [snap [expr {$u + 1.2 + $cw}]]
    set py [snap [expr {$u + 1.2}]]
    set g [place_group $name $pat $px $py $x $y [list matchgrid::_cap_unit $u] cmim lrtb]
    lassign [dict get $g bbox] gx1 gy1 gx2 gy2
    set nrow [llength $pat]; set ncol [string length [lindex $pat 0]]
    # ---- geometry of one site (offsets from the site's lower-left corner)
    set ch0 [expr {$u + 1.2}]                  ;# channel left edge (= plate right edge)
    set tx0 [expr {$ch0 + 1.0}]                ;# first track centre (1 um from the plates)
    # TopMetal1 pad / TopMetal2 stub end centre in the channel
    set xlo [expr {$u + 0.12 + 1.64 + 1.0}]
    set xhi [expr {$px + 1.08 - 2.0 - 1.0}]
    if {$xhi < $xlo - 1e-9} { error "matchgrid::caparray: internal: channel $cw too narrow ($xlo > $xhi)" }
    set xc [snap [expr {($xlo + $xhi) / 2.0}]]
    set ys [snap [expr {0.6 + $u / 2.0}]]      ;# stub centre line (unit centre)
    # Metal5 jog span: all tracks and the TopMetal1 pad's via
    set jx1 [snap [expr {min($tx0 - 0.2, $xc - 0.41)}]]
    set jx2 [snap [expr {max($tx0 + ($k - 1) * $cap_track_pitch + 0.2, $xc + 0.41)}]]
    # ---- vertical extent: buses below the array, Metal5 bar above
    set busy {}
    for {set j 0} {$j < $k} {incr j} {
        lappend busy [snap [expr {$gy1 - 1.2 - $j * $cap_bus_pitch}]]
    }
    set ybot [snap [expr {[lindex $busy end] - 0.2}]]
    set bar [list $gx1 [snap [expr {$gy2 + 0.4}]] $gx2 [snap [expr {$gy2 + 1.4}]]]
    # ---- shield sheet first (holes are cut where stacks pass), then everything else
    set holes {}
    foreach unit [dict get $g units] {
        lassign $unit l r c ux uy
        if {$l eq "D"} continue
        set j [lsearch $cap_letters $l]
        lappend holes [list [expr {$ux + $tx0 + $j * $cap_track_pitch}] [expr {$uy + $ys}]]
    }
    for {set c 0} {$c < $ncol} {incr c} {
        set l [string index [lindex $pat 1] $c]
        if {$c == 0 || $c == $ncol - 1} continue
        for {set j 0} {$j < $k} {incr j} {
            lappend holes [list [expr {$gx1 + $c * $px + $tx0 + $j * $cap_track_pitch}] [lindex $busy $j]]
        }
    }
    # content box (the ring's bbox) and the ring's outer box (guard_ring: inner = box - space,
    # outer = inner - width; nothing in here pushes it further out)
    set content [list [snap [expr {$gx1 - 0.6}]] [snap [expr {$ybot - 0.6}]] [snap [expr {$gx2 + 0.6}]] [lindex $bar 3]]
    lassign $content qx1 qy1 qx2 qy2
    set outer [list [snap [expr {$qx1 - 0.9}]] [snap [expr {$qy1 - 0.9}]] [snap [expr {$qx2 + 0.9}]] [snap [expr {$qy2 + 0.9}]]]
    rect metal3 {*}$outer
    foreach h $holes {
        lassign $h hx hy
        box_um [snap [expr {$hx - 0.45}]] [snap [expr {$hy - 0.45}]] [snap [expr {$hx + 0.45}]] [snap [expr {$hy + 0.45}]] caparray
        erase metal3
    }
    # ---- per unit: TopMetal2 stub, TopMetal1 pad stack, Metal5 jog, via stack down
    foreach unit [dict get $g units] {
        lassign $unit l r c ux uy pins
        lassign [dict get $pins plus] -  py1 - py2
        set sx1 [snap [expr {$ux + 1.08}]]
        rect metal7 $sx1 [snap [expr {$uy + $ys - 1.0}]] [snap [expr {$ux + $xc + 1.0}]] [snap [expr {$uy + $ys + 1.0}]]
        set cx [snap [expr {$ux + $xc}]]; set cy [snap [expr {$uy + $ys}]]
        rect metal6 [snap [expr {$cx - 1.0}]] [snap [expr {$cy - 1.0}]] [snap [expr {$cx + 1.0}]] [snap [expr {$cy + 1.0}]]
        rect via6 [snap [expr {$cx - 1.0}]] [snap [expr {$cy - 1.0}]] [snap [expr {$cx + 1.0}]] [snap [expr {$cy + 1.0}]]
        rect via5 [snap [expr {$cx - 0.31}]] [snap [expr {$cy - 0.31}]] [snap [expr {$cx + 0.31}]] [snap [expr {$cy + 0.31}]]
        rect metal5 [snap [expr {$cx - 0.41}]] [snap [expr {$cy - 0.41}]] [snap [expr {$cx + 0.41}]] [snap [expr {$cy + 0.41}]]
        rect metal5 [snap [expr {$ux + $jx1}]] [snap [expr {$cy - 0.2}]] [snap [expr {$ux + $jx2}]] [snap [expr {$cy + 0.2}]]
        if {$l eq "D"} {
            # dummy top plate to the shield (VSS)
            via_stack $cx $cy 3 5
        } else {
            set j [lsearch $cap_letters $l]
            via_stack [snap [expr {$ux + $tx0 + $j * $cap_track_pitch}]] $cy 2 5
        }
    }
    # ---- tracks: every active column's channel, full height down across all buses
    set ttop [snap [expr {$gy2 - 0.3}]]
    for {set c 1} {$c < $ncol - 1} {incr c} {
        for {set j 0} {$j < $k} {incr j} {
            set tx [snap [expr {$gx1 + $c * $px + $tx0 + $j * $cap_track_pitch}]]
            rect metal2 [snap [expr {$tx - 0.15}]] $ybot [snap [expr {$tx + 0.15}]] $ttop
            via_stack $tx [lindex $busy $j] 2 4
        }
    }
    # ---- coplanar shields (VSS): a Metal2 line between neighbouring tracks, tied up to the
    # Metal3 sheet once per row; a Metal4 line above the first bus and between buses, tied down
    for {set c 1} {$c < $ncol - 1} {incr c} {
        for {set j 0} {$j < $k - 1} {incr j} {
            set sx [snap [expr {$gx1 + $c * $px + $tx0 + ($j + 0.5) * $cap_track_pitch}]]
            rect metal2 [snap [expr {$sx - 0.2}]] $ybot [snap [expr {$sx + 0.2}]] $ttop
            for {set r 0} {$r < $nrow} {incr r} {
                via_stack $sx [snap [expr {$gy1 + $r * $py + 0.4}]] 2 3
            }
        }
    }
    for {set j 0} {$j < $k} {incr j} {
        set sy [snap [expr {[lindex $busy $j] + 0.7}]]
        rect metal4 $gx1 [snap [expr {$sy - 0.2}]] $gx2 [snap [expr {$sy + 0.2}]]
        for {set c 0} {$c < $ncol} {incr c} {
            via_stack [snap [expr {$gx1 + $c * $px + 0.6 + $u / 2.0}]] $sy 3 5
        }
    }
    # a Metal5 plate (VSS) over the bus region: the buses sit between two shields (the first
    # bus would otherwise see the bottom row's plates more than the others)
    rect metal5 $gx1 $ybot $gx2 [snap [expr {$gy1 - 0.4}]]
    # ---- buses (Metal4) and the BOT bar (Metal5)
    set pins {}
    set mx [snap [expr {($gx1 + $gx2) / 2.0}]]
    for {set j 0} {$j < $k} {incr j} {
        set by [lindex $busy $j]
        set b [list $gx1 [snap [expr {$by - 0.2}]] $gx2 [snap [expr {$by + 0.2}]]]
        rect metal4 {*}$b
        dict set pins P[expr {$j + 1}] $b
    }
    rect metal5 {*}$bar
    # columns' plates up to the bar
    for {set c 0} {$c < $ncol} {incr c} {
        set cx1 [snap [expr {$gx1 + $c * $px}]]
        rect metal5 $cx1 [snap [expr {$gy2 - 0.6}]] [snap [expr {$cx1 + $u + 1.2}]] [lindex $bar 1]
    }
    # ---- ring (the shield already covers its band), shield ties at the sides' midpoints, pins
    set ring [guard_ring $name $content [list kind psub pin VSS pinindex [expr {$k + 3}] space 0.6]]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    foreach a [dict get $ring outer] b $outer {
        if {abs($a - $b) > 1e-6} { error "matchgrid::caparray: internal: ring outer [dict get $ring outer] is not the shield's $outer" }
    }
    set hw [expr {($ox2 - $ix2) / 2.0}]
    foreach pt [list [list [expr {($ox1 + $ox2) / 2.0 + 3.0}] [expr {$oy1 + $hw}]] \
                    [list [expr {($ox1 + $ox2) / 2.0}] [expr {$oy2 - $hw}]] \
                    [list [expr {$ox1 + $hw}] [expr {($oy1 + $oy2) / 2.0}]] \
                    [list [expr {$ox2 - $hw}] [expr {($oy1 + $oy2) / 2.0}]]] {
        lassign $pt vx vy
        via_stack [snap $vx] [snap $vy] 1 3
    }
    for {set j 0} {$j < $k} {incr j} {
        lassign [dict get $pins P[expr {$j + 1}]] - b1 - b2
        set pb [list [snap [expr {$mx - 0.2}]] $b1 [snap [expr {$mx + 0.2}]] $b2]
        pin P[expr {$j + 1}] metal4 $pb [expr {$j + 1}]
        dict set pins P[expr {$j + 1}] $pb
    }
    set bb [list [snap [expr {$mx - 0.5}]] [lindex $bar 1] [snap [expr {$mx + 0.5}]] [lindex $bar 3]]
    pin BOT metal5 $bb [expr {$k + 2}]
    dict set pins BOT $bb
    dict set pins VSS [dict get $ring pin]
    return [dict create pins $pins bbox [dict get $ring outer] group $g ring $ring pattern $pat]
}

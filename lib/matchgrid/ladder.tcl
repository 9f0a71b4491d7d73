# matchgrid: rppd reference ladder with interleaved unit strips and dummy ends (issue 6).
#
#   matchgrid::ladder_defaults / ladder_check params / ladder_draw params   (draw needs Magic)
#   matchgrid::ladder_order params     -> segment index of every active strip, left to right
#   matchgrid::ladder_pattern params   -> placer pattern row, e.g. DABC..CBAD (letters skip D)
#   matchgrid::ladder_devices params   -> {name net1 net2} per strip, dummies included (schematic)
#
# Parameters (dict; lengths in um):
#   n        segments (integer 2..25); taps T0..Tn, T0 and Tn are the bias ends
#   w l      unit strip width and length (rppd body: w 0.5..100, l 0.5..1000; Rppd.a / Rppd.e)
#   s        strips per segment (parallel; integer 1..8)
#   pattern  mirror: s/2 blocks of (A..N N..A) -> every segment's strips are placed symmetric
#                    about the row centre, so a linear gradient gives every segment the same sum
#                    (needs s even);
#            linear: s blocks of A..N (no gradient cancellation; for comparison)
#   ring     psub (p+ substrate ring, pin VSS); the rppd body is the substrate
#   gap      space between strips (0.6..20)
#   x y      lower-left corner of the strip row (first dummy site)
#   name     group name for the placer/checker marks
#
# Geometry. One row of vertical strips: D <order> D (placer, sides lr). Segment k is drawn
# "upright" (its T_k end at the bottom) when k is even and flipped when k is odd, so even taps
# are collected by Metal2 tracks below the row and odd taps by tracks above it. In both
# patterns the strips of segments k and k+1 sit side by side, so the ladder current crosses
# exactly one site pitch of tap metal between any two segments: every segment sees the same
# metal. Every strip (dummies too) has the same Metal1 stub crossing all tracks of its side,
# with a via1 row only on its own tap's track; every track spans the full row. The top tracks
# are stacked in reverse tap order, so the stub metal between a segment's pads and its two vias
# is the same for all even segments and one track pitch more for the odd ones (with pad-wide
# stubs a few milliohm), instead of growing along the ladder. Tap pins sit on the
# tracks at the row centre (symmetric feed of the bias ends). Dummies: bottom end to VSS (the
# ring), top end open (a dummy with both ends on one net is dropped by the KLayout deck).
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
if {[info commands ::matchgrid::rppd_spec] eq ""} { source [file join [file dirname [file normalize [info script]]] rppd.tcl] }
if {[info commands ::matchgrid::place_group] eq ""} { source [file join [file dirname [file normalize [info script]]] place.tcl] }

namespace eval matchgrid {
    variable ladder_letters {A B C E F G H I J K L M N O P Q R S T U V W X Y Z}
    variable ladder_track_w 0.4
    variable ladder_track_pitch 0.7
    variable ladder_end_w 3.0
}

proc matchgrid::ladder_defaults {} {
    return [dict create n 16 w 2.0 l 1.4 s 2 pattern mirror ring psub gap 0.6 x 0 y 0 name ladder]
}

proc matchgrid::ladder_spec {} {
    set r [rppd_spec]
    return [list n {int 2 25 "segments: one pattern letter per segment"} s {int 1 8 "strips per segment"} \
        w [dict get $r w] l [dict get $r l] \
        gap {len 0.6 20 "strip space 0.6; 20 um: beyond it the strips no longer share one gradient"} x coord y coord]
}

proc matchgrid::ladder_check {params} {
    set p [_params ladder [ladder_defaults] [ladder_spec] $params]
    dict with p {}
    if {$pattern ni {mirror linear}} { error "matchgrid::ladder: pattern must be mirror or linear, got '$pattern'" }
    if {$pattern eq "mirror" && $s % 2} { error "matchgrid::ladder: pattern mirror needs an even s (strips per segment), got s=$s" }
    if {$ring ne "psub"} { error "matchgrid::ladder: ring must be psub (the rppd body is the substrate: an nwell ring would sit over the resistor body), got '$ring'" }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "matchgrid::ladder: bad name '$name'" }
    return $p
}

proc matchgrid::ladder_order {params} {
    set p [ladder_check $params]
    set n [dict get $p n]; set s [dict get $p s]
    set fwd {}
    for {set k 0} {$k < $n} {incr k} { lappend fwd $k }
    set o {}
    if {[dict get $p pattern] eq "mirror"} {
        for {set b 0} {$b < $s / 2} {incr b} { lappend o {*}$fwd {*}[lreverse $fwd] }
    } else {
        for {set b 0} {$b < $s} {incr b} { lappend o {*}$fwd }
    }
    return $o
}

proc matchgrid::ladder_pattern {params} {
    variable ladder_letters
    set row D
    foreach k [ladder_order $params] { append row [lindex $ladder_letters $k] }
    return ${row}D
}

# Tap net of each end of a segment: {bottom top} as drawn.
proc matchgrid::ladder_ends {k} {
    set a T$k; set b T[expr {$k + 1}]
    return [expr {$k % 2 ? [list $b $a] : [list $a $b]}]
}

# Devices of the schematic, in placement order: {name bottom_net top_net}.
proc matchgrid::ladder_devices {params} {
    set p [ladder_check $params]
    set devs [list {RDL VSS DUML}]
    set cnt {}
    foreach k [ladder_order $p] {
        set j [expr {[dict exists $cnt $k] ? [dict get $cnt $k] : 0}]
        dict set cnt $k [expr {$j + 1}]
        lappend devs [list RS${k}_$j {*}[ladder_ends $k]]
    }
    lappend devs {RDR VSS DUMR}
    return $devs
}

# Ports in order: T0 .. Tn VSS.
proc matchgrid::ladder_ports {params} {
    set p [ladder_check $params]
    set l {}
    for {set k 0} {$k <= [dict get $p n]} {incr k} { lappend l T$k }
    lappend l VSS
    return $l
}

# One unit strip at site (x,y): body at (x + gap/2, y + 0.61). Returns rppd_draw's pins.
proc matchgrid::_ladder_unit {w l gap letter row col x y} {
    return [rppd_draw [list x [snap [expr {$x + $gap / 2.0}]] y [snap [expr {$y + 0.61}]] w $w l $l]]
}

proc matchgrid::ladder_draw {params} {
    variable ladder_track_w
    variable ladder_track_pitch
    variable ladder_end_w
    set p [ladder_check $params]
    dict with p {}
    set tw $ladder_track_w; set tp $ladder_track_pitch
    set order [ladder_order $p]
    set pat [ladder_pattern $p]
    set px [snap [expr {$w + $gap}]]
    set py [snap [expr {$l + 1.22}]]
    set g [place_group $name [list $pat] $px $py $x $y [list matchgrid::_ladder_unit $w $l $gap] rppd lr]
    lassign [dict get $g bbox] gx1 gy1 gx2 gy2
    # tap tracks: even taps below the row, odd taps above, nearest first
    set bot {}; set top {}
    for {set k 0} {$k <= $n} {incr k} { if {$k % 2} { lappend top T$k } else { lappend bot T$k } }
    # top tracks in reverse order: the stub length from pad to via of a segment's two ends
    # then adds up to the same number of track pitches for every segment (+1 for odd ones)
    set top [lreverse $top]
    set yb [snap [expr {$y + 0.61}]]; set yt [snap [expr {$yb + $l}]]
    # the bias-end tracks (T0, Tn) carry the whole ladder current from the pin at the row
    # centre to strips across the row: drawn ladder_end_w wide, the others ladder_track_w
    set tracks {}
    set yy [snap [expr {$yb - 0.43 - 0.35}]]
    foreach t $bot {
        set tw_t [expr {$t in [list T0 T$n] ? $ladder_end_w : $tw}]
        dict set tracks $t [list $gx1 [snap [expr {$yy - $tw_t}]] $gx2 $yy]
        set yy [snap [expr {$yy - $tw_t - ($tp - $tw)}]]
    }
    set ybl [snap [expr {$yy + ($tp - $tw)}]]
    set yy [snap [expr {$yt + 0.43 + 0.35}]]
    foreach t $top {
        set tw_t [expr {$t in [list T0 T$n] ? $ladder_end_w : $tw}]
        dict set tracks $t [list $gx1 $yy $gx2 [snap [expr {$yy + $tw_t}]]]
        set yy [snap [expr {$yy + $tw_t + ($tp - $tw)}]]
    }
    set ytl [snap [expr {$yy - ($tp - $tw)}]]
    dict for {t b} $tracks { rect metal2 {*}$b }
    # stubs and vias
    set units [dict get $g units]
    set dummies {}
    set i 0
    foreach u $units {
        lassign $u letter r c ux uy pins
        set cx [expr {$ux + $gap / 2.0 + $w / 2.0}]
        # stub as wide as the head's pad: little metal resistance between pad and via
        set sx1 [snap [expr {$ux + $gap / 2.0 + 0.02}]]; set sx2 [snap [expr {$ux + $gap / 2.0 + $w - 0.02}]]
        lassign [dict get $pins m] - - - mtop
        lassign [dict get $pins p] - pbot - -
        rect metal1 $sx1 $ybl $sx2 $mtop
        rect metal1 $sx1 $pbot $sx2 $ytl
        if {$letter eq "D"} { lappend dummies [list $sx1 $sx2] } else {
            set k [lindex $order [expr {$c - 1}]]
            foreach net [ladder_ends $k] {
                lassign [dict get $tracks $net] - ty1 - ty2
                set vy [expr {($ty1 + $ty2) / 2.0}]
                rect via1 [snap [expr {$sx1 + 0.07}]] [snap [expr {$vy - 0.13}]] [snap [expr {$sx2 - 0.07}]] [snap [expr {$vy + 0.13}]]
            }
        }
        incr i
    }
    # guard ring around row + tracks; dummy bottoms run down into its Metal1
    set rb [list $gx1 $ybl $gx2 $ytl]
    set ring [guard_ring $name $rb [list kind psub pin VSS pinindex [expr {$n + 2}]]]
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    foreach d $dummies {
        lassign $d sx1 sx2
        rect metal1 $sx1 [snap [expr {$oy1 + 0.05}]] $sx2 $ybl
    }
    # pins: on each track at the row centre, ports T0..Tn in order
    set mx [snap [expr {($gx1 + $gx2) / 2.0}]]
    set pins {}
    for {set k 0} {$k <= $n} {incr k} {
        lassign [dict get $tracks T$k] - ty1 - ty2
        set b [list [snap [expr {$mx - 0.2}]] $ty1 [snap [expr {$mx + 0.2}]] $ty2]
        pin T$k metal2 $b [expr {$k + 1}]
        dict set pins T$k $b
    }
    dict set pins VSS [dict get $ring pin]
    return [dict create pins $pins tracks $tracks bbox [dict get $ring outer] group $g ring $ring pattern $pat]
}

# matchgrid: guard ring around a placed group or a whole cell (docs/matched_groups.md).
#
#   matchgrid::guard_ring name bbox ?options?      (Magic; paints into the current edit cell)
#   matchgrid::guard_ring_cell ?cellname? ?options? (ring around the whole edit cell's contents)
# Options (dict):
#   kind    psub | nwell   p+ substrate ring (psd) or n+ ring (nsd) in an n-well that covers the
#                          ring and everything inside it (inner pmos wells merge with it)
#   space   minimum distance (um) from bbox to the ring's inner tap edge (default 0.3).  The
#           ring is pushed further out where the paint found in the search window needs it
#           (rule table below: Activ, NWell, poly, rppd, npn13G2 TRANS)
#   width   tap width (default 0.3 = contact 0.16 + 2 x 0.07)
#   pitch   0 (default): one contact strip per side, Magic's GDS writer cuts contacts at the
#           kit's minimum pitch; > 0: separate 0.16 um contacts at this pitch (>= 0.34)
#   pin     label name on the ring's metal1 ("" = no label); pinindex: port index ("" = none)
#   pinlayer metal1 (only metal1 is supported)
#   search  how far outside bbox (um) paint is looked for when applying the rules (default 2.5)
# Returns dict outer {..} inner {..} pin {..} well {..} (um; well only for nwell).
# Marks: sticky comment label mg_ring:<name>:<kind>:<width> on the outer tap box.
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }

namespace eval matchgrid {
    # clearance (um) from a layer's extent to the ring's inner tap edge: {left bottom right top}
    # psub ring (p+ Activ + pSD):
    variable ring_rules_psub {
        active  {0.31 0.31 0.31 0.31}
        nwell   {0.31 0.31 0.31 0.31}
        poly    {0.20 0.20 0.20 0.20}
        rppd    {0.60 0.60 0.60 0.60}
        gate    {0.35 0.35 0.35 0.35}
        metal1  {0.20 0.20 0.20 0.20}
        npn     {1.635 0.16 1.635 2.10}
    }
    # nwell ring (n+ Activ in NWell): p+ Activ and poly; n-type devices / npn are refused
    variable ring_rules_nwell {
        active  {0.31 0.31 0.31 0.31}
        poly    {0.20 0.20 0.20 0.20}
        rppd    {0.60 0.60 0.60 0.60}
        gate    {0.35 0.35 0.35 0.35}
        metal1  {0.20 0.20 0.20 0.20}
    }
    variable ring_layers {
        active  {ndiff pdiff ndc pdc nfet pfet psd nsd psc nsc}
        nwell   {nwell}
        poly    {poly pc}
        rppd    {rppd}
        npn     {npn}
        gate    {nfet pfet}
        metal1  {metal1 ndc pdc pc psc nsc via1 gec pbc}
        ntype   {ndiff ndc nfet}
    }
}

proc matchgrid::_gr_um {args} { return [lmap v $args {format %.3f $v}] }

proc matchgrid::guard_ring_defaults {} {
    return [dict create kind psub space 0.3 width 0.3 pitch 0 pin "" pinindex "" pinlayer metal1 search 2.5]
}

proc matchgrid::guard_ring_spec {} {
    return {space {len 0 50 "ring to the enclosed devices (each rule pushes it further out)"}
        width {len 0.3 5 "contact 0.16 + 2 x 0.07; 5 um"}
        pitch {len 0 5 "contact pitch: 0 (automatic) or 0.34 .. 5 um"}
        search {len 0 50 "how far around the box the ring looks for devices"}}
}
proc matchgrid::guard_ring_check {params} {
    if {[llength $params] % 2} { error "matchgrid::guard_ring: options must be a dict, got '$params'" }
    set p [guard_ring_defaults]
    dict for {k v} $params {
        if {![dict exists $p $k]} { error "matchgrid::guard_ring: unknown option '$k' (known: [lsort [dict keys $p]])" }
        dict set p $k $v
    }
    if {[dict get $p kind] ni {psub nwell}} { error "matchgrid::guard_ring: kind must be psub or nwell, got '[dict get $p kind]'" }
    dict for {k r} [_ranges [guard_ring_spec]] { num guard_ring $k [dict get $p $k] {*}$r }
    set pitch [dict get $p pitch]
    if {$pitch != 0 && $pitch < 0.34 - 1e-9} { error "matchgrid::guard_ring: pitch must be 0 (automatic) or >= 0.34, got $pitch" }
    if {[dict get $p pinlayer] ne "metal1"} { error "matchgrid::guard_ring: pinlayer must be metal1, got '[dict get $p pinlayer]'" }
    set pin [dict get $p pin]
    if {$pin ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_!\[\]]*$} $pin]} { error "matchgrid::guard_ring: bad pin name '$pin'" }
    set pi [dict get $p pinindex]
    if {$pi ne ""} { num guard_ring pinindex $pi int 1 10000 "Magic port index" }
    return $p
}

proc matchgrid::_bbox_check {proc bbox} {
    if {[llength $bbox] != 4} { error "matchgrid::$proc: bbox must be {x1 y1 x2 y2}, got '$bbox'" }
    foreach v $bbox k {x1 y1 x2 y2} { num $proc "bbox $k" $v {*}[_range real] }
    lassign $bbox x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} { error "matchgrid::$proc: empty bbox '$bbox'" }
    return [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Extent {x1 y1 x2 y2} (um) of the given Magic types inside window (um), or "" when none.
proc matchgrid::_extent {types window} {
    lassign $window x1 y1 x2 y2
    box_um $x1 $y1 $x2 $y2 guard_ring
    select clear
    select area [join $types ,]
    set bb ""
    if {[llength [what -list]] && [lindex [what -list] 0] ne ""} {
        set cu [units]
        units microns
        catch {set bb [select bbox]}
        units {*}$cu
    }
    select clear
    if {[llength $bb] != 4} { return "" }
    lassign $bb a b c d
    if {$c <= $a || $d <= $b} { return "" }
    return $bb
}

proc matchgrid::guard_ring {name bbox {params {}}} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "matchgrid::guard_ring: bad name '$name' (letters, digits, _)" }
    set bbox [_bbox_check guard_ring $bbox]
    set p [guard_ring_check $params]
    dict with p {}
    variable ring_layers
    variable ring_rules_$kind
    set rules [set ring_rules_$kind]
    lassign $bbox bx1 by1 bx2 by2
    set win [list [expr {$bx1 - $search}] [expr {$by1 - $search}] [expr {$bx2 + $search}] [expr {$by2 + $search}]]
    if {$kind eq "nwell"} {
        foreach t {ntype npn} {
            if {[_extent [dict get $ring_layers $t] $win] ne ""} {
                error "matchgrid::guard_ring: $name: an nwell ring cannot enclose [expr {$t eq "npn" ? "an npn13G2" : "n-type devices"}]"
            }
        }
    }
    # inner tap edge: bbox + space, pushed out by each rule
    set ix1 [expr {$bx1 - $space}]; set iy1 [expr {$by1 - $space}]
    set ix2 [expr {$bx2 + $space}]; set iy2 [expr {$by2 + $space}]
    set found {}
    dict for {cls cl} $rules {
        set e [_extent [dict get $ring_layers $cls] $win]
        if {$e eq ""} continue
        lappend found $cls
        lassign $e a b c d
        lassign $cl cl_l cl_b cl_r cl_t
        set ix1 [expr {min($ix1, $a - $cl_l)}]; set iy1 [expr {min($iy1, $b - $cl_b)}]
        set ix2 [expr {max($ix2, $c + $cl_r)}]; set iy2 [expr {max($iy2, $d + $cl_t)}]
    }
    # the hole must stay legal (Act.b notch 0.21, pSD.l enclosed area 0.25 um2): >= 1.0 um each way
    foreach {lo hi} {ix1 ix2 iy1 iy2} {
        set d [expr {[set $hi] - [set $lo]}]
        if {$d < 1.0} { set $lo [expr {[set $lo] - (1.0 - $d) / 2.0}]; set $hi [expr {[set $hi] + (1.0 - $d) / 2.0}] }
    }
    # snap outward to the grid
    set ix1 [expr {floor($ix1 / 0.005 + 1e-6) * 0.005}]; set iy1 [expr {floor($iy1 / 0.005 + 1e-6) * 0.005}]
    set ix2 [expr {ceil($ix2 / 0.005 - 1e-6) * 0.005}];  set iy2 [expr {ceil($iy2 / 0.005 - 1e-6) * 0.005}]
    set ix1 [snap $ix1]; set iy1 [snap $iy1]; set ix2 [snap $ix2]; set iy2 [snap $iy2]
    set w $width
    set ox1 [snap [expr {$ix1 - $w}]]; set oy1 [snap [expr {$iy1 - $w}]]
    set ox2 [snap [expr {$ix2 + $w}]]; set oy2 [snap [expr {$iy2 + $w}]]
    set tt [expr {$kind eq "psub" ? "p" : "n"}]
    set res [dict create inner [_gr_um $ix1 $iy1 $ix2 $iy2] outer [_gr_um $ox1 $oy1 $ox2 $oy2] found $found]
    if {$kind eq "nwell"} {
        # NW.e: NWell enclosure of the n+ tie 0.24 (0.31 used); the well fills the ring
        set well [list [snap [expr {$ox1 - 0.31}]] [snap [expr {$oy1 - 0.31}]] [snap [expr {$ox2 + 0.31}]] [snap [expr {$oy2 + 0.31}]]]
        rect nwell {*}$well
        dict set res well [_gr_um {*}$well]
    }
    set ow [snap [expr {$ox2 - $ox1}]]; set oh [snap [expr {$oy2 - $oy1}]]
    if {$pitch == 0} {
        # four taps (tap.tcl): full-width bottom/top, full-height left/right (contact strips join)
        tap_draw [list type $tt x $ox1 y $oy1 w $ow h $w]
        tap_draw [list type $tt x $ox1 y $iy2 w $ow h $w]
        tap_draw [list type $tt x $ox1 y $oy1 w $w h $oh]
        tap_draw [list type $tt x $ix2 y $oy1 w $w h $oh]
    } else {
        set d [expr {$tt eq "p" ? "psd" : "nsd"}]; set c [expr {$tt eq "p" ? "psc" : "nsc"}]
        foreach b [list [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]] {
            rect $d {*}$b
            rect metal1 {*}$b
        }
        # contacts on the centre line of the band, corners included, evenly spread at <= pitch
        set cxl [expr {$ox1 + $w / 2.0}]; set cxr [expr {$ox2 - $w / 2.0}]
        set cyb [expr {$oy1 + $w / 2.0}]; set cyt [expr {$oy2 - $w / 2.0}]
        set pts {}
        foreach {a b horiz fixed} [list $cxl $cxr 1 $cyb $cxl $cxr 1 $cyt $cyb $cyt 0 $cxl $cyb $cyt 0 $cxr] {
            set n [expr {max(1, int(ceil(($b - $a) / $pitch - 1e-6)))}]
            set step [expr {($b - $a) / $n}]
            if {$step < 0.35 - 1e-9} { set n [expr {max(1, $n - 1)}]; set step [expr {($b - $a) / $n}] }
            for {set i 0} {$i <= $n} {incr i} {
                set v [snap [expr {$a + $i * $step}]]
                if {$horiz} { lappend pts [list $v $fixed] } else { lappend pts [list $fixed $v] }
            }
        }
        foreach pt [lsort -unique $pts] {
            lassign $pt x y
            rect $c [snap [expr {$x - 0.08}]] [snap [expr {$y - 0.08}]] [snap [expr {$x + 0.08}]] [snap [expr {$y + 0.08}]]
        }
    }
    # pin: metal1 box in the middle of the bottom side
    set mx [snap [expr {($ox1 + $ox2) / 2.0}]]
    set pb [list [snap [expr {$mx - 0.15}]] [snap [expr {$oy1 + 0.02}]] [snap [expr {$mx + 0.15}]] [snap [expr {$iy1 - 0.02}]]]
    dict set res pin [_gr_um {*}$pb]
    if {$pin ne ""} { pin $pin metal1 $pb $pinindex }
    _mark mg_ring:$name:$kind:[format %g $w] $ox1 $oy1 $ox2 $oy2
    return $res
}

# Ring around everything in the current edit cell (or `cellname`, loaded first).
proc matchgrid::guard_ring_cell {{cellname ""} {params {}}} {
    if {$cellname ne "" && $cellname ne [cellname list self]} { load $cellname }
    set name [cellname list self]
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {![regexp {^[A-Za-z]} $name]} { set name c$name }
    select top cell
    set cu [units]
    units microns
    set bb [select bbox]
    units {*}$cu
    select clear
    if {[llength $bb] != 4} { error "matchgrid::guard_ring_cell: cannot read the bbox of $name" }
    return [guard_ring $name $bb $params]
}

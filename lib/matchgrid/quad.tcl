# matchgrid: cross-coupled npn13G2 quad (issue 4 item 2): a differential pair of separate Nx=1
# npn13G2 units per side, placed A B / B A (common centroid, matchgrid::pattern_common_centroid
# with 2 rows) with a full ring of dummy units around it (pattern sides lrtb, the default),
# symmetric emitter/base/collector routing, and a p+ guard ring (matchgrid::guard_ring).
# Row form (dummy_sides lr, ring 0): the same quad without its dummy rows at the top and bottom
# and without its own guard ring, for arrays that stack quads vertically at 2 x pitch_y (the
# neighbours' npn rows are the dummies; the array draws one guard ring around all of them).
#
#   matchgrid::quad_defaults            -> dict of parameters and defaults
#   matchgrid::quad_check params        -> full parameter dict, or a Tcl error (nothing drawn)
#   matchgrid::quad_draw params         -> paints into the current (empty) edit cell; returns
#        dict pattern bbox group_bbox ring pins {name {x1 y1 x2 y2}} jumpers vss_pads route params
#        bbox: ring 1 the guard ring's outer edge, ring 0 the unit sites' extent (= group_bbox);
#        jumpers: net -> the full Metal J strip (the four jumpers and the emitter strip), where a
#        caller may drop a via from the layer above anywhere along it
#
# Parameters:
#   emitters  Nx=1 units per side (even, 2..16; 2 -> AB/BA, 4 -> ABBA/BAAB)
#   pitch_x pitch_y   unit pitch (um, 0.005 grid, inside quad_pitch_window: x 5.8..5.95, y 6.21..6.35)
#   route     metal3 | metal4: layer of the horizontal tracks (vertical jumpers one layer up)
#   pin_ca pin_cb pin_ba pin_bb pin_e pin_vss   pin names (port order is this order)
#   name      group name written in the mg_group / mg_ring marks
#   ring_width  guard ring tap width (um, 0.3..5)
#   unsafe_pitch 1: skip the pitch window check (negative control for DRC only)
#   track_pitch  pitch (um) of the near and far track of each row (collector pair, base pair),
#             0.55..1.25, default 0.55 (the layout of issue 4).  At 0.55 the two collector tracks of
#             a quad_e4 couple by 7.2 fF (Magic C extraction), which a crossed pair of quads (the
#             comparator preamp) turns into a differential Miller load; 0.92 gives 2.7 fF.  A VSS
#             shield track between them was drawn and measured worse (0.2 fF across but 13-16 fF
#             to VSS per collector, at the 0.21 um spacing it leaves), so there is no shield option.
#   fault_le  "" or {row col le}: draw the unit at pattern site (row, col) with a shorter emitter
#             (npn_draw allow_small_emitter; negative control for the offset bench only)
#   dummy_sides  lrtb (default: full dummy ring) | lr (row form: dummy columns left and right only;
#             rows DABD/DBAD for emitters 2).  The sites span exactly nc x pitch_x by nr x pitch_y
#             from the group origin; each unit's own p+ ring reaches 0.25 um past the sites on
#             every side (Activ/Metal1; pSD 0.45), so two row-form quads stacked at 2 x pitch_y
#             share their ring band exactly as two rows inside one quad do.  Their routing
#             (Metal2..J) spans y = pitch_y/2 - 1.975 - track_pitch .. 1.5 pitch_y + 1.525 +
#             track_pitch above the group origin (0.58 .. 11.39 of 12.42 at the defaults): inside
#             the sites up to track_pitch 1.13, and across the seam the tracks face each other
#             as row 0's collector tracks face row 1's base tracks inside one quad.
#   ring      1 (default): own p+ guard ring, pin_vss on it; 0: no guard ring (the caller draws one
#             around the array and joins the unit rings' Metal1 to it): pin_vss is then a via
#             stack Metal1..J on the left and right unit-ring band (vss_pads), inside the sites.
#
# Terminals: side A units C=pin_ca B=pin_ba E=pin_e, side B C=pin_cb B=pin_bb E=pin_e; the
# substrate of every unit is its p+ ring (pin_vss).  Dummies: C, B and E tied together by a
# Metal2 strip and to the emitter track (pin_e), substrate pin_vss: npn13G2 devices C=B=E=pin_e
# (see cells/quad/docs/quad.md for how they appear in the LVS netlists).
#
# Routing (route layer R = metal3 or metal4, jumpers J = R+1):
#   each core row k (k = 0 bottom, 1 top: pattern rows 1, 2 with lrtb, 0, 1 with lr) has two
#   collector tracks above its units and two base tracks below them, on R; the track nearer
#   the units belongs to letter A in row 0 and to B in row 1, so each side has the same number
#   of near and far stubs.  Each unit reaches its track with a Metal2 stub (Via1 on the unit's
#   C or B bar, Via2 [+ Metal3 pad + Via3] at the track).
#   Emitters: Via2 [+Via3] on each active unit's Metal2 emitter, one emitter track on R per row,
#   joined by a vertical J strip at the array centre.  The A tracks end in J jumpers over the
#   left dummy column, the B tracks in mirror-image jumpers over the right dummy column; track
#   and jumper lengths are equal for A and B by construction and verified by quad_route_report.
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
if {[info commands ::matchgrid::place_group] eq ""} { source [file join [file dirname [file normalize [info script]]] place.tcl] }
if {[info commands ::matchgrid::guard_ring_spec] eq ""} { source [file join [file dirname [file normalize [info script]]] guard_ring.tcl] }
package provide matchgrid::quad 0.1

namespace eval matchgrid {
    # legal pitch window (um), measured with the kit KLayout deck and Magic DRC (sweep in
    # cells/quad/docs/quad.md): every unit has its own substrate ring and neighbouring rings
    # share their p+ band at the minimum pitch; other overlaps misalign the ring contacts (Cnt.b)
    # and separate rings need more room than the pSD rules leave (pSD.b).
    variable quad_pitch_window {x {5.8 5.95} y {6.21 6.35}}
    variable quad_route_log {}
}

proc matchgrid::quad_defaults {} {
    return [dict create emitters 2 pitch_x 5.8 pitch_y 6.21 route metal3 \
                pin_ca CA pin_cb CB pin_ba BA pin_bb BB pin_e E pin_vss VSS \
                name quad ring_width 0.5 unsafe_pitch 0 track_pitch 0.55 fault_le "" \
                dummy_sides lrtb ring 1]
}

# The numeric ranges (matchgrid::num) of quad_check; unsafe_pitch 1 widens the pitches to 0.005..50.
proc matchgrid::quad_spec {} {
    variable quad_pitch_window
    set s [dict create emitters {int 2 16 "units per side"}]
    foreach {k axis} {pitch_x x pitch_y y} {
        lassign [dict get $quad_pitch_window $axis] lo hi
        dict set s $k [list len $lo $hi "the DRC-clean window: device spacing rules below, separate rings above"]
    }
    dict set s track_pitch {len 0.55 1.25 "Metal3 tracks under the jumpers"}
    dict set s ring_width [dict get [guard_ring_spec] width]
    dict set s unsafe_pitch enum:0|1
    dict set s ring enum:0|1
    return $s
}

proc matchgrid::quad_check {params} {
    if {[catch {llength $params} n] || $n % 2} { error "matchgrid::quad: parameters must be a dict (key value ...), got '$params'" }
    set p [quad_defaults]
    dict for {k v} $params {
        if {![dict exists $p $k]} { error "matchgrid::quad: unknown parameter '$k' (known: [lsort [dict keys $p]])" }
        dict set p $k $v
    }
    set spec [quad_spec]
    set e [num quad emitters [dict get $p emitters] {*}[dict get $spec emitters]]
    if {$e % 2} { error "matchgrid::quad: emitters must be even (a 2-row common centroid needs an even count per side), got $e" }
    foreach k {unsafe_pitch} {
        if {[dict get $p $k] ni {0 1}} { error "matchgrid::quad: $k must be 0 or 1, got '[dict get $p $k]'" }
    }
    if {[dict get $p dummy_sides] ni {lrtb lr}} {
        error "matchgrid::quad: dummy_sides must be lrtb (full dummy ring) or lr (row form: dummy columns only), got '[dict get $p dummy_sides]'"
    }
    if {[dict get $p ring] ni {0 1}} {
        error "matchgrid::quad: ring must be 1 (own guard ring) or 0 (no guard ring: the caller draws one around the array), got '[dict get $p ring]'"
    }
    foreach k {pitch_x pitch_y} {
        if {[dict get $p unsafe_pitch]} {
            # the deliberate-fault form (DRC must catch it): any pitch up to 50 um
            num quad $k [dict get $p $k] len 0.005 50 "unsafe_pitch 1: outside the DRC-clean window on purpose"
        } else {
            num quad $k [dict get $p $k] {*}[dict get $spec $k]
        }
    }
    if {[dict get $p route] ni {metal3 metal4}} { error "matchgrid::quad: route must be metal3 or metal4, got '[dict get $p route]'" }
    set names {}
    foreach k {pin_ca pin_cb pin_ba pin_bb pin_e pin_vss} {
        set v [dict get $p $k]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $v]} { error "matchgrid::quad: bad pin name $k='$v' (letters, digits, _)" }
        if {[string tolower $v] in $names} { error "matchgrid::quad: pin name '$v' used twice" }
        lappend names [string tolower $v]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $p name]]} { error "matchgrid::quad: bad group name '[dict get $p name]'" }
    foreach k {track_pitch ring_width} { num quad $k [dict get $p $k] {*}[dict get $spec $k] }
    set f [dict get $p fault_le]
    if {$f ne ""} {
        if {[llength $f] != 3} { error "matchgrid::quad: fault_le must be {row col le}, got '$f'" }
        lassign $f r c le
        set pat [quad_pattern $e [dict get $p dummy_sides]]
        if {![string is integer -strict $r] || ![string is integer -strict $c] || $r < 0 || $c < 0
            || $r >= [llength $pat] || $c >= [string length [lindex $pat 0]]} {
            error "matchgrid::quad: fault_le site ($r, $c) is outside the pattern"
        }
        if {[string index [lindex $pat $r] $c] eq "D"} { error "matchgrid::quad: fault_le site ($r, $c) is a dummy" }
        num quad "fault_le length" $le real 0.2 0.895 "a shorter emitter than the 0.9 um of npn13G2"
    }
    return $p
}

# The placement pattern (bottom row first), dummies included: sides lrtb (full dummy ring) or lr
# (row form: dummy columns only).
proc matchgrid::quad_pattern {emitters {sides lrtb}} {
    if {$sides ni {lrtb lr}} { error "matchgrid::quad: dummy_sides must be lrtb (full dummy ring) or lr (row form: dummy columns only), got '$sides'" }
    return [pattern_dummies [pattern_common_centroid 2 {A B} $emitters] $sides]
}

# ---------------------------------------------------------------- drawing helpers
# paint a rect for a net and remember it (route metrics)
proc matchgrid::_qr {net layer x1 y1 x2 y2} {
    variable quad_route_log
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    rect $layer $x1 $y1 $x2 $y2
    lappend quad_route_log [list $net $layer $x1 $y1 $x2 $y2]
}
# one via (Magic region 0.2 square = cut 0.19 + 0.005) between metal n and n+1 at (x, y); the metals around it are
# drawn by the caller with >= 0.05 enclosure on two opposite sides
proc matchgrid::_qvia {net n x y} {
    _qr $net via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# from a Metal2 stub end at (x, y) up to the track layer R (3 or 4)
proc matchgrid::_qup {net R x y} {
    _qvia $net 2 $x $y
    if {$R == 4} {
        _qr $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        _qvia $net 3 $x $y
    }
}

# one unit at site (x, y): emitter centre at the site centre shifted up by 0.595 um so the
# device (-2.47 .. 1.28 about the emitter) sits centred in its site.
proc matchgrid::_quad_unit {p letter row col x y} {
    set px [dict get $p pitch_x]; set py [dict get $p pitch_y]
    set ux [snap [expr {$x + $px / 2.0}]]
    set uy [snap [expr {$y + $py / 2.0 - 0.225}]]
    switch -- $letter {
        A { set c [dict get $p pin_ca]; set b [dict get $p pin_ba]; set e [dict get $p pin_e] }
        B { set c [dict get $p pin_cb]; set b [dict get $p pin_bb]; set e [dict get $p pin_e] }
        default { set c [dict get $p pin_e]; set b $c; set e $c }
    }
    # every unit has its own p+ substrate ring (npn_draw ring 1): Magic's TRANS layer grows from
    # the emitter up to the nearest p+ tap, and the kit LVS deck makes one device of each TRANS
    # region, so units sharing one ring hole would merge into a single device.  Neighbouring
    # rings overlap (pitch = ring size - ring width at the minimum).
    set np [list ring 1 ports 0 cpin $c bpin $b epin $e subpin [dict get $p pin_vss]]
    set f [dict get $p fault_le]
    if {$f ne "" && [lindex $f 0] == $row && [lindex $f 1] == $col} {
        lappend np le [lindex $f 2] allow_small_emitter 1
    }
    # The Metal2 emitter carries a port label (the kit DRC deck recognises an npn13G2 only with
    # a Metal2 pin touching its TEXT "E").  Magic makes a port only from the one label under the
    # box, so the port label is made first, then npn_draw paints at the origin (kept empty: the
    # quad is drawn away from it), then everything is moved to the site.
    set idx [dict get $p _idx]
    rect metal2 -0.15 -0.15 0.15 0.15
    pin $e metal2 {-0.15 -0.15 0.15 0.15} [dict get $idx $e]
    npn_draw $np
    box values -3.5um -3.5um 3.5um 4.0um
    select area
    _far quad [expr {$ux - 3.5}] [expr {$uy - 3.5}]
    move to [format %.3fum [expr {$ux - 3.5}]] [format %.3fum [expr {$uy - 3.5}]]
    select clear
    if {$letter eq "D"} {
        # dummy: C bar - Metal2 strip over the emitter - B bar, all one node
        _qvia $c 1 $ux [expr {$uy + 1.13}]
        _qvia $c 1 $ux [expr {$uy - 1.14}]
        _qr $c metal2 [expr {$ux - 0.145}] [expr {$uy - 1.26}] [expr {$ux + 0.145}] [expr {$uy + 1.25}]
    }
    return [dict create ux $ux uy $uy c $c b $b e $e]
}

# ---------------------------------------------------------------- the quad
proc matchgrid::quad_draw {params} {
    set p [quad_check $params]
    variable quad_route_log
    set quad_route_log {}
    set sides [dict get $p dummy_sides]
    set pat [quad_pattern [dict get $p emitters] $sides]
    # pattern row of core row 0 (the A B row): 1 below a dummy row (lrtb), 0 in the row form
    set r0 [expr {$sides eq "lrtb" ? 1 : 0}]
    set px [dict get $p pitch_x]; set py [dict get $p pitch_y]
    set R [string index [dict get $p route] end]
    set J [expr {$R + 1}]
    set LR metal$R; set LJ metal$J
    set i 1; set idx {}
    foreach k {pin_ca pin_cb pin_ba pin_bb pin_e pin_vss} { dict set idx [dict get $p $k] $i; incr i }
    dict set p _idx $idx
    set nr [llength $pat]; set nc [string length [lindex $pat 0]]
    # the group is drawn with its lower-left site at (X0, Y0), away from the origin
    set X0 20.0; set Y0 20.0
    set cu [units]
    units internal
    box values 0 0 0 0
    set g [place_group [dict get $p name] $pat $px $py $X0 $Y0 [list matchgrid::_quad_unit $p] npn $sides]
    # unit table
    set U {}
    foreach u [dict get $g units] {
        lassign $u l r c x y upins
        dict set U $r,$c [dict merge $upins [dict create letter $l]]
    }
    set pins {}
    set cc {pin_ca pin_cb}; set bb {pin_ba pin_bb}
    set net [dict create A,c [dict get $p pin_ca] B,c [dict get $p pin_cb] A,b [dict get $p pin_ba] B,b [dict get $p pin_bb]]
    set E [dict get $p pin_e]; set VSS [dict get $p pin_vss]
    # x positions
    set ux0 [dict get $U $r0,0 ux]; set uxl [dict get $U $r0,[expr {$nc - 1}] ux]
    set ux1 [dict get $U $r0,1 ux]; set uxr [dict get $U $r0,[expr {$nc - 2}] ux]
    set xmid [expr {($ux0 + $uxl) / 2.0}]
    set core_l [expr {$ux1 - 1.0}]; set core_r [expr {$uxr + 1.0}]
    # jumpers over the dummy columns: base outer, collector inner; B mirrors A about xmid
    set xj [dict create A,b [expr {$ux0 - 0.35}] A,c [expr {$ux0 + 0.35}]]
    dict set xj B,b [expr {2 * $xmid - [dict get $xj A,b]}]
    dict set xj B,c [expr {2 * $xmid - [dict get $xj A,c]}]
    set tw 0.15 ;# track half width
    set tp [dict get $p track_pitch] ;# near-far track pitch
    set tracks {}; set jumpers {}
    # ---- per core row: stubs and tracks
    foreach k {0 1} {
        set r [expr {$k + $r0}]
        set uy [dict get $U $r,1 uy]
        set near [expr {$k == 0 ? "A" : "B"}]
        set far  [expr {$k == 0 ? "B" : "A"}]
        set ty [dict create $near,c [expr {$uy + 1.60}] $far,c [expr {$uy + 1.60 + $tp}] \
                            $near,b [expr {$uy - 1.60}] $far,b [expr {$uy - 1.60 - $tp}]]
        for {set c 1} {$c < $nc - 1} {incr c} {
            set u [dict get $U $r,$c]
            set l [dict get $u letter]
            set x [dict get $u ux]
            # collector: Via1 on the C bar at ux-0.45, Metal2 stub up to the track
            set n [dict get $net $l,c]; set sx [expr {$x - 0.45}]; set y [dict get $ty $l,c]
            _qvia $n 1 $sx [expr {$uy + 1.13}]
            _qr $n metal2 [expr {$sx - 0.145}] [expr {$uy + 1.01}] [expr {$sx + 0.145}] [expr {$y + 0.15}]
            _qup $n $R $sx $y
            # base: Via1 on the B bar at ux+0.45, Metal2 stub down to the track
            set n [dict get $net $l,b]; set sx [expr {$x + 0.45}]; set y [dict get $ty $l,b]
            _qvia $n 1 $sx [expr {$uy - 1.14}]
            _qr $n metal2 [expr {$sx - 0.145}] [expr {$y - 0.15}] [expr {$sx + 0.145}] [expr {$uy - 1.02}]
            _qup $n $R $sx $y
        }
        # collector and base tracks: A from its left jumper to the right end of the core,
        # B from the left end of the core to its right jumper
        foreach l {A B} {
            foreach t {c b} {
                set y [dict get $ty $l,$t]
                if {$l eq "A"} { set xa [expr {[dict get $xj A,$t] - $tw}]; set xb $core_r } else { set xa $core_l; set xb [expr {[dict get $xj B,$t] + $tw}] }
                _qr [dict get $net $l,$t] $LR $xa [expr {$y - $tw}] $xb [expr {$y + $tw}]
                dict lappend tracks $l,$t $y
            }
        }
    }
    # ---- jumpers: the same span for A and B (the union of both sides' track spans)
    foreach t {c b} {
        set ys [concat [dict get $tracks A,$t] [dict get $tracks B,$t]]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $tw}]; set y2 [expr {[tcl::mathfunc::max {*}$ys] + $tw}]
        foreach l {A B} {
            set x [dict get $xj $l,$t]; set n [dict get $net $l,$t]
            _qr $n $LJ [expr {$x - $tw}] $y1 [expr {$x + $tw}] $y2
            foreach y [dict get $tracks $l,$t] { _qvia $n $R $x $y }
            dict set pins $n [list [expr {$x - 0.1}] [expr {($y1 + $y2) / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {($y1 + $y2) / 2.0 + 0.1}]]
            dict set jumpers $n [lmap v [list [expr {$x - $tw}] $y1 [expr {$x + $tw}] $y2] {format %.3f [snap $v]}]
        }
    }
    # ---- emitter: Via2 (+Via3) on every unit's Metal2 emitter (dummies included: their C, B
    # and E are tied to it), one emitter track per row over all units, joined by a vertical
    # strip at the array centre
    set ye {}
    for {set r 0} {$r < $nr} {incr r} {
        set uy [dict get $U $r,0 uy]
        lappend ye $uy
        for {set c 0} {$c < $nc} {incr c} { _qup $E $R [dict get $U $r,$c ux] $uy }
        _qr $E $LR [expr {$ux0 - 0.3}] [expr {$uy - $tw}] [expr {$uxl + 0.3}] [expr {$uy + $tw}]
        _qvia $E $R $xmid $uy
    }
    _qr $E $LJ [expr {$xmid - $tw}] [expr {[lindex $ye 0] - $tw}] [expr {$xmid + $tw}] [expr {[lindex $ye end] + $tw}]
    dict set jumpers $E [lmap v [list [expr {$xmid - $tw}] [expr {[lindex $ye 0] - $tw}] [expr {$xmid + $tw}] [expr {[lindex $ye end] + $tw}]] {format %.3f [snap $v]}]
    set e0 [lindex $ye $r0]; set e1 [lindex $ye [expr {$r0 + 1}]]
    dict set pins $E [list [expr {$xmid - 0.1}] [expr {($e0 + $e1) / 2.0 - 0.1}] [expr {$xmid + 0.1}] [expr {($e0 + $e1) / 2.0 + 0.1}]]
    set vss_pads {}
    if {[dict get $p ring]} {
        # ---- guard ring around the placed group
        set ring [guard_ring [dict get $p name] [dict get $g bbox] [list pin $VSS pinindex [dict get $idx $VSS] width [dict get $p ring_width]]]
        lassign [dict get $ring inner] ix1 iy1 ix2 iy2
        dict set pins $VSS [dict get $ring pin]
        # ---- the unit rings' Metal1 joined to the guard ring's Metal1 on all four sides
        set u00 [dict get $U 0,0]; set unn [dict get $U [expr {$nr - 1}],[expr {$nc - 1}]]
        set ax1 [expr {[dict get $u00 ux] - 3.15}]; set ay1 [expr {[dict get $u00 uy] - 3.13}]
        set ax2 [expr {[dict get $unn ux] + 3.15}]; set ay2 [expr {[dict get $unn uy] + 3.58}]
        _qr $VSS metal1 $ix1 $iy1 [expr {$ax1 + 0.1}] $iy2
        _qr $VSS metal1 [expr {$ax2 - 0.1}] $iy1 $ix2 $iy2
        _qr $VSS metal1 $ix1 $iy1 $ix2 [expr {$ay1 + 0.1}]
        _qr $VSS metal1 $ix1 [expr {$ay2 - 0.1}] $ix2 $iy2
        set bbox [dict get $ring outer]
    } else {
        # ---- no guard ring: pin_vss on the unit rings.  The outermost ring band of the dummy
        # columns runs along the group's left and right edge (its Metal1 0.25 um inside and 0.25
        # um outside the sites); a via stack Metal1..J on its inner half at mid-height, each pad
        # 0.25 x 0.8 um on Metal2..J, inside the sites and 2.15 um from the nearest jumper.
        set ring {}
        lassign [dict get $g bbox] gx1 gy1 gx2 gy2
        set ym [snap [expr {($gy1 + $gy2) / 2.0}]]
        foreach {xa xb} [list $gx1 [expr {$gx1 + 0.25}] [expr {$gx2 - 0.25}] $gx2] {
            set xc [expr {($xa + $xb) / 2.0}]
            for {set m 1} {$m < $J} {incr m} { _qvia $VSS $m $xc $ym }
            for {set m 2} {$m <= $J} {incr m} { _qr $VSS metal$m $xa [expr {$ym - 0.4}] $xb [expr {$ym + 0.4}] }
            lappend vss_pads [lmap v [list $xa [expr {$ym - 0.4}] $xb [expr {$ym + 0.4}]] {format %.3f [snap $v]}]
        }
        dict set pins $VSS [lindex $vss_pads 0]
        set bbox [dict get $g bbox]
    }
    # ---- pins (port order: ca cb ba bb e vss)
    foreach k {pin_ca pin_cb pin_ba pin_bb pin_e} {
        set n [dict get $p $k]
        pin $n $LJ [dict get $pins $n] [dict get $idx $n]
    }
    if {![dict get $p ring]} { pin $VSS $LJ [dict get $pins $VSS] [dict get $idx $VSS] }
    units {*}$cu
    set rep [quad_route_report $quad_route_log $p]
    return [dict create pattern $pat bbox $bbox group_bbox [dict get $g bbox] ring $ring \
                pins $pins jumpers $jumpers vss_pads $vss_pads route $rep params $p]
}

# Route metrics from the painted rects {net layer x1 y1 x2 y2}: per net, area per layer, via
# count per via layer, and crossings (overlaps with rects of other nets on other layers, as
# "layer/otherlayer/othernet" counts).  A and B nets must match under the A<->B swap;
# returns dict net -> metrics plus key "symmetric" 0/1 and "diff" (what differs).
proc matchgrid::_qinc {var n k d} {
    upvar $var m
    dict set m $n $k [expr {([dict exists $m $n] && [dict exists [dict get $m $n] $k] ? [dict get $m $n $k] : 0) + $d}]
}
proc matchgrid::quad_route_report {log p} {
    set m {}
    foreach r $log {
        lassign $r n l x1 y1 x2 y2
        if {[string match via* $l]} { _qinc m $n vias,$l 1 } else {
            _qinc m $n area,$l [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    set swap [dict create [dict get $p pin_ca] [dict get $p pin_cb] [dict get $p pin_cb] [dict get $p pin_ca] \
                  [dict get $p pin_ba] [dict get $p pin_bb] [dict get $p pin_bb] [dict get $p pin_ba]]
    set metals {}
    foreach r $log { if {![string match via* [lindex $r 1]]} { lappend metals $r } }
    foreach a $metals {
        lassign $a n l x1 y1 x2 y2
        foreach b $metals {
            lassign $b n2 l2 a1 b1 a2 b2
            if {$n2 eq $n || $l2 eq $l} continue
            if {min($x2, $a2) - max($x1, $a1) > 1e-6 && min($y2, $b2) - max($y1, $b1) > 1e-6} {
                _qinc m $n cross,$l/$l2/$n2 1
            }
        }
    }
    set diff {}
    foreach {a b} [list [dict get $p pin_ca] [dict get $p pin_cb] [dict get $p pin_ba] [dict get $p pin_bb]] {
        set ma [expr {[dict exists $m $a] ? [dict get $m $a] : {}}]
        set mb [expr {[dict exists $m $b] ? [dict get $m $b] : {}}]
        # the B net's crossings are named with the A<->B swap applied to the other net
        set mb2 {}
        dict for {k v} $mb {
            if {[regexp {^(cross,[^/]+/[^/]+/)(.*)$} $k -> pre o] && [dict exists $swap $o]} { set k $pre[dict get $swap $o] }
            dict set mb2 $k $v
        }
        foreach k [lsort -unique [concat [dict keys $ma] [dict keys $mb2]]] {
            set va [expr {[dict exists $ma $k] ? [dict get $ma $k] : 0}]
            set vb [expr {[dict exists $mb2 $k] ? [dict get $mb2 $k] : 0}]
            if {abs($va - $vb) > 1e-6} { lappend diff "$a/$b $k $va/$vb" }
        }
    }
    dict set m symmetric [expr {[llength $diff] == 0}]
    dict set m diff $diff
    return $m
}

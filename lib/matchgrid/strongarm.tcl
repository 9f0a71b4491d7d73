# matchgrid: compact StrongARM latch as ONE mirror-symmetric cell (the comparator slice redrawn at a
# 24.84 um pitch).  The circuit of the issue-7 six-group latch (latch.tcl, removed), drawn as stacked
# strips of shared diffusion instead of six guard-ringed groups.
#
#   matchgrid::strongarm_defaults          -> parameter dict
#   matchgrid::strongarm_check params      -> full parameter dict or a "matchgrid::strongarm: ..." error
#   matchgrid::strongarm_plan params       -> finger counts, finger widths, row heights, cell size (pure Tcl)
#   matchgrid::strongarm_devices params    -> {name model d g s b w l m} list (pure Tcl, dummies included)
#   matchgrid::strongarm_spice params ?cell? -> ngspice subcircuit of the devices (X lines, kit models)
#   matchgrid::strongarm_ports             -> CKH PP PN ON OP VDDH VSS (port order)
#   matchgrid::strongarm_draw params       -> paints the cell (Magic) with x y = lower-left corner; returns
#        dict bbox {x1 y1 x2 y2} (the p+ implant 0.03 um under the VSS tap included), pins {net {x1 y1
#        x2 y2}}, pinlayers {net layer}, labels {net box} (X Y T, Metal1), frame {dx dy} (where the
#        plan's frame origin lies: mirror axis, bottom of the VSS tap), route (per-net metal area per
#        layer and via counts, `symmetric`, `diff`, `mirror`, `crossover`: strongarm_route_report),
#        plan, params.
#
# Parameters (um): wt tail unit width, nt tail units (the tail strip needs an even finger count),
#   wi input unit (2 units per side), wn / wp cross NMOS / PMOS unit (2 units per side, shared gates),
#   wr reset / equaliser unit, wx / lx X/Y reset width and length, l gate length of the others,
#   wmax widest finger (default 10 um, the model's limit): a wider unit is split into equal fingers
#   (the device list gives the finger width and m = fingers), hmax tallest allowed cell, x y.
# Circuit: MT d T g CKH s VSS; MI1 d X g PP s T; MI2 d Y g PN s T; MN1 d ON g OP s X; MN2 d OP g ON s Y;
#   MP1 d ON g OP s VDDH; MP2 d OP g ON s VDDH; MR1 d ON / MR2 d OP (g CKH s VDDH); MQ1 ON-OP and
#   MQ2 X-Y (g CKH, 2 units of wr each); MRX d X / MRY d Y (g CKH s VDDH, wx/lx).  Bodies VSS / VDDH.
#
# Floorplan (bottom to top; x = 0 is the mirror axis, left = ON/X/PP side; P = l + 0.38 finger pitch):
#   VSS rail      p+ tap, Metal1/2/3 strips (VSS pin: the Metal3 strip); p+ side taps up to the MN row
#   Z0            tail gate bar + CKH pads under the tail's T columns, CKH Metal2 feed edge to edge
#   tail          VSS T VSS ... VSS columns (VSS down to the rail in Metal1), gates CKH
#   Z1            T comb (Metal1) joining tail and input T columns; PP/PN gate bars under the input
#                 with a pad on the X/Y column and a via stack to the Metal4 pin
#   input         VSS [dummy] T [PP] X [PP] T [PN] Y [PN] T [dummy] VSS
#   Z2            X comb (Metal1) from the input X columns to the MN's inner X column
#   MN            VSS [dummy] X [OP] ON [OP] X   gap   Y [ON] OP [ON] Y [dummy] VSS; X columns joined by
#                 a Metal2 strap over the active; ON columns rise in Metal1 (ON link)
#   gap           the MN gates continue as the MP gates (one poly line per cross-coupled inverter);
#                 the X spine (Metal1, x = -P/2, up to R2) starts with a jog from the inner X column
#   MP            VDDH [dummy] VDDH [OP] ON [OP] VDDH  X [CKH] Y  VDDH [ON] OP [ON] VDDH [dummy] VDDH
#                 (centre: MQ2 unit b, on the axis); gate bars on top with the OP pad at x = -1.5 P
#   Z4            cross-coupling: Metal2 tracks from the ON link (-2.5P) to the ON gate pad (+1.5P) and
#                 from the OP link (+2.5P) to the OP gate pad (-1.5P), twisted at the axis: each net
#                 runs low on its own side and high on the other (ON bridges over on Metal3, OP jogs
#                 on Metal2: the only pieces that are not mirror images); each gate pad rises in Metal1
#                 into the reset row's column of its net; the ON/OP pin stacks sit on the low halves
#   R1            VDDH [dummy] VDDH [CKH] ON [CKH] OP  X [CKH] Y  ON [CKH] OP [CKH] VDDH [dummy] VDDH
#                 (MR1, MQ1 unit a | MQ2 unit a | MQ1 unit b, MR2)
#   Z5            one CKH gate bar shared by R1 and R2, pads, CKH Metal2 feed edge to edge, CKH pin
#   R2            VDDH [dummy] VDDH [CKH] X   Y [CKH] VDDH [dummy] VDDH  (MRX, MRY, length lx)
#   VDDH rail     n+ tap, Metal1/2/3 strips (VDDH pin: the Metal3 strip); n+ side taps down to the MP row
#   CKH risers: Metal2 over the side taps, joining the Z0 and Z5 feeds.
# Dummies (kept by both LVS tools: never all four terminals on one net): input and MN dummies gate VSS,
#   source VSS, drain on the strip's end column (T, X / Y); PMOS dummies gate CKH, source/drain VDDH.
#   The tail and the single-finger equalisers carry no dummies.
# Layers: poly, Metal1-3; Metal4 only for the CKH PP PN ON OP pin pads; nothing on Metal5/TopMetal.
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
namespace eval matchgrid {
    variable sa_log {}
    variable sa_off {0 0}
    variable sa_swap {ON OP OP ON X Y Y X PP PN PN PP}
}

proc matchgrid::strongarm_defaults {} {
    return [dict create wt 5.5 nt 4 wi 4.0 wn 2.0 wp 2.0 wr 1.0 wx 1.0 lx 0.13 l 0.13 wmax 10.0 hmax 23.5 x 0 y 0]
}
proc matchgrid::strongarm_ports {} { return {CKH PP PN ON OP VDDH VSS} }

proc matchgrid::strongarm_spec {} {
    set u {len 0.45 50 "a unit's width, split into fingers up to wmax; 50 um: a latch unit, not a power device"}
    set g {len 0.13 5 "sg13_lv minimum 0.13; 5 um: a latch gate, not a bias device"}
    return [list wt $u nt {int 2 64 "tail units (an even finger count)"} wi $u wn $u wp $u wr $u wx $u lx $g l $g \
        wmax {len 1.0 10 "widest finger: 10 um, the model's limit"} hmax {len 5.0 50 "tallest cell"} x coord y coord]
}
proc matchgrid::strongarm_check {params} {
    if {[catch {llength $params} n] || $n % 2} {
        error "matchgrid::strongarm: parameters must be a dict (key value ...), got '$params'"
    }
    set p [_params strongarm [strongarm_defaults] [strongarm_spec] $params]
    dict with p {}
    foreach k {wr wx} {
        if {[set $k] > $wmax} { error "matchgrid::strongarm: $k=[set $k] um is above wmax=$wmax (reset fingers are not split)" }
    }
    set pl [_sa_plan $p]
    if {[dict get $pl height] > $hmax + 1e-9} {
        error "matchgrid::strongarm: the cell would be [format %.2f [dict get $pl height]] um tall, above hmax=$hmax um (lower wmax to fold the wide fingers, or shrink wt/wi)"
    }
    return $p
}

# finger count and width of a unit w split at wmax (an error names the key when the split is off grid)
proc matchgrid::_sa_split {key w wmax {n ""}} {
    if {$n eq ""} { set n [expr {int(ceil(double($w) / $wmax - 1e-9))}] }
    set f [expr {double($w) / $n}]
    if {abs(round($f / 0.005) * 0.005 - $f) > 1e-6} {
        error "matchgrid::strongarm: $key=$w um does not split into $n equal fingers on the 0.005 um grid (wmax $wmax)"
    }
    return [list $n [snap $f]]
}

proc matchgrid::strongarm_plan {params} { return [_sa_plan [strongarm_check $params]] }

# The plan of a checked parameter dict: pure arithmetic, no painting.
proc matchgrid::_sa_plan {p} {
    dict with p {}
    set P [snap [expr {$l + 0.38}]]
    set PX [snap [expr {$lx + 0.38}]]
    lassign [_sa_split wt $wt $wmax] st wtf
    set ft [expr {$nt * $st}]
    if {$ft % 2} {
        error "matchgrid::strongarm: nt=$nt gives $ft tail fingers: the tail strip needs an even finger count to be mirror-symmetric"
    }
    lassign [_sa_split wi $wi $wmax] si wif
    set nif [expr {2 * $si}]
    set s [expr {max(int(ceil(double($wn) / $wmax - 1e-9)), int(ceil(double($wp) / $wmax - 1e-9)))}]
    lassign [_sa_split wn $wn $wmax $s] - wnf
    lassign [_sa_split wp $wp $wmax $s] - wpf
    set nnf [expr {2 * $s}]
    # heights (see the floorplan in the header; each gap is the tightest the rules allow)
    set yt1 0.95
    set yt2 [snap [expr {$yt1 + $wtf}]]
    set yi1 [snap [expr {$yt2 + 1.04}]]
    set yi2 [snap [expr {$yi1 + $wif}]]
    # Z2: input top features against MN bottom features (|x| ranges)
    set z2 0.55
    set mdg [expr {($nnf + 2) * $P}]; set mv [expr {($nnf + 2.5) * $P}]
    set ig [expr {($nif + 0.5) * $P + $l / 2.0}]
    if {$ig + 0.18 > $mdg - $l / 2.0 - 1e-9} { set z2 [expr {max($z2, 0.84)}] }
    set icol [expr {($nif + 1) * $P + 0.11}]
    if {$icol + 0.18 > $mv - 0.18 - 1e-9} { set z2 [expr {max($z2, 0.62)}] }
    set comb [expr {max($nif - 1, 1.5) * $P + 0.11}]
    if {$comb + 0.18 > $mv - 0.18 - 1e-9} { set z2 [expr {max($z2, 1.03)}] }
    set yn1 [snap [expr {$yi2 + $z2}]]
    set yn2 [snap [expr {$yn1 + $wnf}]]
    set yp1 [snap [expr {$yn2 + 0.70}]]
    set yp2 [snap [expr {$yp1 + max($wpf, $wr)}]]
    set yr1 [snap [expr {$yp2 + 0.84}]]
    set yr2 [snap [expr {$yr1 + $wr}]]
    set yq1 [snap [expr {$yr2 + 0.66}]]
    set yq2 [snap [expr {$yq1 + $wx}]]
    set yv1 [snap [expr {$yq2 + 0.34}]]
    set yv2 [snap [expr {$yv1 + 0.30}]]
    set H [snap [expr {$yv2 + 0.31}]]
    # widths: outermost active edge, side taps, nwell
    set xa [expr {max($ft / 2.0 * $P, ($nif + 1) * $P, ($nnf + 2.5) * $P, 0.5 * $P + 2 * $PX) + 0.15}]
    set xa [snap $xa]
    set xs1 [snap [expr {$xa + 0.34}]]
    set xs2 [snap [expr {$xs1 + 0.30}]]
    set xnw [snap [expr {$xs2 + 0.31}]]
    set r [dict create P $P PX $PX st $st wtf $wtf ft $ft si $si wif $wif nif $nif s $s wnf $wnf wpf $wpf nnf $nnf \
                yt1 $yt1 yt2 $yt2 yi1 $yi1 yi2 $yi2 yn1 $yn1 yn2 $yn2 yp1 $yp1 yp2 $yp2 yr1 $yr1 yr2 $yr2 \
                yq1 $yq1 yq2 $yq2 yv1 $yv1 yv2 $yv2 ynw1 [snap [expr {$yp1 - 0.31}]] \
                xa $xa xs1 $xs1 xs2 $xs2 xnw $xnw xr [snap [expr {$xs1 + 0.15}]] \
                width [snap [expr {2 * $xnw}]] height [snap [expr {$H + 0.03}]] top $H ya [snap [expr {$yp2 + 0.33}]] yb [snap [expr {$yp2 + 0.76}]]]
    return [dict map {k v} $r {format %g $v}]
}

# schematic devices {name model d g s b w l m}, one entry per device kind, dummies included
proc matchgrid::strongarm_devices {params} {
    set p [strongarm_check $params]
    set pl [_sa_plan $p]
    dict with pl {}
    set l [dict get $p l]; set lx [dict get $p lx]; set wr [dict get $p wr]; set wx [dict get $p wx]
    set n sg13_lv_nmos; set pm sg13_lv_pmos
    foreach v {l lx wr wx} { set $v [format %g [set $v]] }
    return [list \
        [list MT   $n  T    CKH VSS  VSS  $wtf $l $ft] \
        [list MI1  $n  X    PP  T    VSS  $wif $l $nif] \
        [list MI2  $n  Y    PN  T    VSS  $wif $l $nif] \
        [list MN1  $n  ON   OP  X    VSS  $wnf $l $nnf] \
        [list MN2  $n  OP   ON  Y    VSS  $wnf $l $nnf] \
        [list MP1  $pm ON   OP  VDDH VDDH $wpf $l $nnf] \
        [list MP2  $pm OP   ON  VDDH VDDH $wpf $l $nnf] \
        [list MR1  $pm ON   CKH VDDH VDDH $wr $l 1] \
        [list MR2  $pm OP   CKH VDDH VDDH $wr $l 1] \
        [list MQ1  $pm ON   CKH OP   VDDH $wr $l 2] \
        [list MQ2  $pm X    CKH Y    VDDH $wr $l 2] \
        [list MRX  $pm X    CKH VDDH VDDH $wx $lx 1] \
        [list MRY  $pm Y    CKH VDDH VDDH $wx $lx 1] \
        [list MDI  $n  T    VSS VSS  VSS  $wif $l 2] \
        [list MDN1 $n  X    VSS VSS  VSS  $wnf $l 1] \
        [list MDN2 $n  Y    VSS VSS  VSS  $wnf $l 1] \
        [list MDP  $pm VDDH CKH VDDH VDDH $wpf $l 2] \
        [list MDR  $pm VDDH CKH VDDH VDDH $wr $l 2] \
        [list MDX  $pm VDDH CKH VDDH VDDH $wx $lx 2]]
}

# ngspice subcircuit (kit subcircuit models, X lines) of the device list
proc matchgrid::strongarm_spice {params {cell strongarm}} {
    set s "* $cell: matchgrid::strongarm_devices [list $params]\n.subckt $cell [join [strongarm_ports]]\n"
    foreach d [strongarm_devices $params] {
        lassign $d name model dn gn sn bn w l m
        append s "X$name $dn $gn $sn $bn $model w=[format %g $w]u l=[format %g $l]u ng=1 m=$m\n"
    }
    append s ".ends $cell\n"
    return $s
}

# ---------------------------------------------------------------- painting helpers (Magic)
# paint a rectangle given in the cell's own frame (axis x = 0, VSS rail bottom y = 0) and log it
# for the route report when it has a net
# (tag xo: a piece of the ON/OP crossover, reported apart from the symmetry comparison)
proc matchgrid::_sa {net layer x1 y1 x2 y2 {tag ""}} {
    variable sa_log
    variable sa_off
    foreach v {x1 y1 x2 y2} { set $v [format %.3f [snap [set $v]]] }
    lassign $sa_off dx dy
    rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    if {$net ne ""} { lappend sa_log [concat [list $net $layer $x1 $y1 $x2 $y2] $tag] }
}
proc matchgrid::_sa_m {net} {
    variable sa_swap
    return [expr {[dict exists $sa_swap $net] ? [dict get $sa_swap $net] : $net}]
}
# the rectangle and its mirror image (x -> -x, net swapped)
proc matchgrid::_sa2 {net layer x1 y1 x2 y2} {
    _sa $net $layer $x1 $y1 $x2 $y2
    _sa [_sa_m $net] $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
proc matchgrid::_sa_via {net n x y {mirror 1} {tag ""}} {
    if {$mirror} {
        _sa2 $net via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        _sa $net via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $tag
    }
}
# diffusion island: type n|p, bottom y, width W, gate length L, columns {{x net} ...} (contacted, net
# "" = diffusion only), gates {{x net} ...}; mirrored (with the right half) when mirror = 1
proc matchgrid::_sa_island {type y W L cols gates {mirror 1}} {
    set c [expr {$mirror ? "_sa2" : "_sa"}]
    if {$type eq "n"} { set diff ndiff; set fet nfet; set dc ndc } else { set diff pdiff; set fet pfet; set dc pdc }
    set xs [lmap cl $cols {lindex $cl 0}]
    set y2 [expr {$y + $W}]
    $c "" $diff [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y2
    foreach g $gates {
        lassign $g x net
        $c $net $fet [expr {$x - $L / 2.0}] $y [expr {$x + $L / 2.0}] $y2
    }
    foreach cl $cols {
        lassign $cl x net
        if {$net eq ""} continue
        $c "" $dc [expr {$x - 0.08}] [expr {$y + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
        $c $net metal1 [expr {$x - 0.11}] [expr {$y + 0.02}] [expr {$x + 0.11}] [expr {$y2 - 0.02}]
    }
}
# side strap (Metal1): an outer supply column at x (left half) to its side tap, at height ym
proc matchgrid::_sa_strap {net x ym xs2} {
    _sa2 $net metal1 [expr {-$xs2}] [expr {$ym - 0.15}] [expr {$x + 0.11}] [expr {$ym + 0.15}]
}
# the full column / gate list of a strip from its left half: mirror images added (nets swapped)
proc matchgrid::_sa_full {items} {
    set out $items
    foreach it $items {
        lassign $it x net
        if {abs($x) > 1e-9} { lappend out [list [expr {-$x}] [_sa_m $net]] }
    }
    return $out
}
# poly contact with its Metal1 pad (0.36 x 0.26) centred at (x, yc) on a bar 0.30 tall
proc matchgrid::_sa_pc {net x yc {mirror 1}} {
    set c [expr {$mirror ? "_sa2" : "_sa"}]
    $c "" pc [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]
    $c $net metal1 [expr {$x - 0.18}] [expr {$yc - 0.13}] [expr {$x + 0.18}] [expr {$yc + 0.13}]
}
# via stack from Metal(from) at (x, y) up to a Metal4 pad (pin); returns the Metal4 box (frame)
proc matchgrid::_sa_stack {net x y from {mirror 1}} {
    set c [expr {$mirror ? "_sa2" : "_sa"}]
    for {set m $from} {$m < 4} {incr m} {
        _sa_via $net $m $x $y $mirror
        set hy [expr {$m + 1 == 2 ? 0.15 : 0.24}]
        $c $net metal[expr {$m + 1}] [expr {$x - 0.24}] [expr {$y - $hy}] [expr {$x + 0.24}] [expr {$y + $hy}]
    }
    return [list [snap [expr {$x - 0.24}]] [snap [expr {$y - 0.24}]] [snap [expr {$x + 0.24}]] [snap [expr {$y + 0.24}]]]
}

# ---------------------------------------------------------------- the cell
proc matchgrid::strongarm_draw {params} {
    variable sa_log
    variable sa_off
    set p [strongarm_check $params]
    set pl [_sa_plan $p]
    set l [dict get $p l]; set lx [dict get $p lx]; set wr [dict get $p wr]; set wx [dict get $p wx]
    dict with pl {}
    set sa_log {}
    # the p+ implant bloats 0.03 um below the VSS tap: the cell frame starts 0.03 um lower
    set sa_off [list [snap [expr {[dict get $p x] + $xnw}]] [snap [expr {[dict get $p y] + 0.03}]]]
    set cu [units]
    units internal
    box values 0 0 0 0

    # ---- wells, rails, side taps
    _sa "" nwell [expr {-$xnw}] $ynw1 $xnw $top
    foreach {d c net y_1 y_2} [list psd psc VSS 0 0.30 nsd nsc VDDH $yv1 $yv2] {
        _sa "" $d [expr {-$xs2}] $y_1 $xs2 $y_2
        _sa "" $c [expr {-$xs2 + 0.07}] [expr {$y_1 + 0.07}] [expr {$xs2 - 0.07}] [expr {$y_2 - 0.07}]
        foreach m {metal1 metal2 metal3} { _sa $net $m [expr {-$xs2}] $y_1 $xs2 $y_2 }
        set nv [expr {int(floor(($xs2 - 0.25) / 0.84))}]
        for {set k [expr {-$nv}]} {$k <= $nv} {incr k} {
            foreach v {1 2} { _sa_via $net $v [expr {$k * 0.84}] [expr {($y_1 + $y_2) / 2.0}] 0 }
        }
    }
    foreach {d c net y_1 y_2} [list psd psc VSS 0 $yn2 nsd nsc VDDH $yp1 $yv2] {
        _sa2 "" $d [expr {-$xs2}] $y_1 [expr {-$xs1}] $y_2
        _sa2 "" $c [expr {-$xs2 + 0.07}] [expr {$y_1 + 0.07}] [expr {-$xs1 - 0.07}] [expr {$y_2 - 0.07}]
        _sa2 $net metal1 [expr {-$xs2}] $y_1 [expr {-$xs1}] $y_2
    }

    # ---- CKH: Z0 feed, risers, Z5 feed
    set yf0 [expr {$yt1 - 0.33}]; set yf5 [expr {$yr2 + 0.33}]
    _sa CKH metal2 [expr {-$xr - 0.11}] [expr {$yf0 - 0.11}] [expr {$xr + 0.11}] [expr {$yf0 + 0.11}]
    _sa CKH metal2 [expr {-$xr - 0.11}] [expr {$yf5 - 0.11}] [expr {$xr + 0.11}] [expr {$yf5 + 0.11}]
    _sa2 CKH metal2 [expr {-$xr - 0.11}] [expr {$yf0 - 0.11}] [expr {-$xr + 0.11}] [expr {$yf5 + 0.11}]

    # ---- tail: VSS T VSS ... VSS, gates CKH, bar below
    set cols {}; set gates {}
    for {set i 0} {$i <= $ft} {incr i} {
        lappend cols [list [expr {($i - $ft / 2.0) * $P}] [expr {$i % 2 ? "T" : "VSS"}]]
        if {$i < $ft} { lappend gates [list [expr {($i - $ft / 2.0 + 0.5) * $P}] CKH] }
    }
    _sa_island n $yt1 $wtf $l $cols $gates 0
    foreach g $gates {
        set x [lindex $g 0]
        _sa CKH poly [expr {$x - $l / 2.0}] $yt2 [expr {$x + $l / 2.0}] [expr {$yt2 + 0.18}]
        _sa CKH poly [expr {$x - $l / 2.0}] [expr {$yt1 - 0.18}] [expr {$x + $l / 2.0}] $yt1
    }
    set g0 [lindex $gates 0 0]
    _sa CKH poly [expr {$g0 - $l / 2.0}] [expr {$yt1 - 0.48}] [expr {-$g0 + $l / 2.0}] [expr {$yt1 - 0.18}]
    set tx {}
    foreach cl $cols {
        lassign $cl x net
        if {$net eq "VSS"} {
            _sa VSS metal1 [expr {$x - 0.11}] 0.15 [expr {$x + 0.11}] [expr {$yt1 + 0.10}]
        } else {
            lappend tx $x
            _sa_pc CKH $x $yf0 0
            _sa_via CKH 1 $x $yf0 0
            _sa T metal1 [expr {$x - 0.11}] [expr {$yt2 - 0.10}] [expr {$x + 0.11}] [expr {$yt2 + 0.39}]
        }
    }

    # ---- input pair: VSS [d] T [PP] X [PP] T [PN] Y [PN] T [d] VSS (left half drawn, mirrored)
    set cols {}; set gates {}
    for {set k 0} {$k <= $nif + 1} {incr k} {
        set net [expr {$k == $nif + 1 ? "VSS" : ($k % 2 ? "X" : "T")}]
        if {$k > 0} { lappend cols [list [expr {-$k * $P}] $net] }
        if {$k <= $nif} { lappend gates [list [expr {-($k + 0.5) * $P}] [expr {$k == $nif ? "VSS" : "PP"}]] }
    }
    _sa_island n $yi1 $wif $l [_sa_full [concat [list [list 0 T]] $cols]] [_sa_full $gates] 0
    set ypb [expr {$yi1 - 0.33}]
    foreach g $gates {
        set x [lindex $g 0]
        _sa2 [lindex $g 1] poly [expr {$x - $l / 2.0}] $yi2 [expr {$x + $l / 2.0}] [expr {$yi2 + 0.18}]
        _sa2 [lindex $g 1] poly [expr {$x - $l / 2.0}] [expr {$yi1 - 0.18}] [expr {$x + $l / 2.0}] $yi1
    }
    _sa2 PP poly [expr {-($nif - 0.5) * $P - $l / 2.0}] [expr {$ypb - 0.15}] [expr {-0.5 * $P + $l / 2.0}] [expr {$ypb + 0.15}]
    _sa_pc PP [expr {-$P}] $ypb
    set pin_pp [_sa_stack PP [expr {-$P}] $ypb 1]
    # input dummy: pad under its VSS column
    set xv [expr {-($nif + 1) * $P}]; set xd [expr {-($nif + 0.5) * $P}]
    _sa2 VSS poly [expr {$xv - 0.15}] [expr {$ypb - 0.15}] [expr {$xd + $l / 2.0}] [expr {$ypb + 0.15}]
    _sa_pc VSS $xv $ypb
    _sa2 VSS metal1 [expr {$xv - 0.11}] [expr {$ypb}] [expr {$xv + 0.11}] [expr {$yi1 + 0.10}]
    _sa_strap VSS $xv [expr {$yi1 + 0.15}] $xs2
    foreach cl [concat $cols [list [list 0 T]]] {
        lassign $cl x net
        set f [expr {$x == 0 ? "_sa" : "_sa2"}]
        if {$net eq "T"} {
            lappend tx $x [expr {-$x}]
            $f T metal1 [expr {$x - 0.11}] [expr {$yt2 + 0.17}] [expr {$x + 0.11}] [expr {$yi1 + 0.10}]
        } elseif {$net eq "X"} {
            $f X metal1 [expr {$x - 0.11}] [expr {$yi2 - 0.10}] [expr {$x + 0.11}] [expr {$yi2 + 0.39}]
        }
    }
    # T comb (Z1); X comb (Z2) from the input X columns to the MN's inner X column (x = -1.5P);
    # X spine (Metal1, x = -P/2) from a jog in the N/P gap up to the X/Y reset row
    set tmax [tcl::mathfunc::max {*}[lmap v $tx {expr {abs($v)}}]]
    _sa T metal1 [expr {-$tmax - 0.11}] [expr {$yt2 + 0.17}] [expr {$tmax + 0.11}] [expr {$yt2 + 0.39}]
    _sa2 X metal1 [expr {-max($nif - 1, 1.5) * $P - 0.11}] [expr {$yi2 + 0.17}] [expr {-$P + 0.11}] [expr {$yi2 + 0.39}]
    _sa2 X metal1 [expr {-1.5 * $P - 0.11}] [expr {$yi2 + 0.17}] [expr {-1.5 * $P + 0.11}] [expr {$yn1 + 0.10}]
    _sa2 X metal1 [expr {-1.5 * $P - 0.11}] [expr {$yn2 - 0.10}] [expr {-1.5 * $P + 0.11}] [expr {$yn2 + 0.32}]
    _sa2 X metal1 [expr {-1.5 * $P - 0.11}] [expr {$yn2 + 0.10}] [expr {-0.5 * $P + 0.11}] [expr {$yn2 + 0.32}]
    _sa2 X metal1 [expr {-0.5 * $P - 0.11}] [expr {$yn2 + 0.10}] [expr {-0.5 * $P + 0.11}] [expr {$yq2 - 0.02}]

    # ---- MN: VSS [d] X [OP] ON [OP] X (left), gap, mirror
    set ympb [snap [expr {$yp2 - $wpf}]]
    set cols {}; set gates {}
    for {set k 0} {$k <= $nnf} {incr k} { lappend cols [list [expr {-(1.5 + $k) * $P}] [expr {$k % 2 ? "ON" : "X"}]] }
    set xv [expr {-($nnf + 2.5) * $P}]; set xd [expr {-($nnf + 2) * $P}]
    lappend cols [list $xv VSS]
    for {set k 0} {$k < $nnf} {incr k} { lappend gates [list [expr {-(2 + $k) * $P}] OP] }
    _sa_island n $yn1 $wnf $l $cols [concat $gates [list [list $xd VSS]]]
    foreach g $gates {
        set x [lindex $g 0]
        _sa2 OP poly [expr {$x - $l / 2.0}] [expr {$yn1 - 0.18}] [expr {$x + $l / 2.0}] $yn1
        _sa2 OP poly [expr {$x - $l / 2.0}] $yn2 [expr {$x + $l / 2.0}] $ympb
    }
    set ymb [expr {$yn1 - 0.33}]
    _sa2 VSS poly [expr {$xd - $l / 2.0}] $yn2 [expr {$xd + $l / 2.0}] [expr {$yn2 + 0.18}]
    _sa2 VSS poly [expr {$xd - $l / 2.0}] [expr {$yn1 - 0.18}] [expr {$xd + $l / 2.0}] $yn1
    _sa2 VSS poly [expr {$xv - 0.15}] [expr {$ymb - 0.15}] [expr {$xd + $l / 2.0}] [expr {$ymb + 0.15}]
    _sa_pc VSS $xv $ymb
    _sa2 VSS metal1 [expr {$xv - 0.11}] $ymb [expr {$xv + 0.11}] [expr {$yn1 + 0.10}]
    _sa_strap VSS $xv [expr {$yn1 + $wnf / 2.0}] $xs2
    # X strap (Metal2 over the active) joining the X columns
    set yx [snap [expr {$yn1 + $wnf / 2.0}]]
    _sa2 X metal2 [expr {-(1.5 + $nnf) * $P - 0.11}] [expr {$yx - 0.15}] [expr {-1.5 * $P + 0.11}] [expr {$yx + 0.15}]
    set onx {}
    set k 0
    foreach cl $cols {
        lassign $cl x net
        if {$net eq "X"} { _sa_via X 1 $x $yx }
        if {$net eq "ON"} {
            lappend onx $x
            set ytop [expr {$k == 1 ? $yr1 + 0.10 : $ya + 0.15}]
            _sa2 ON metal1 [expr {$x - 0.11}] [expr {$yn2 - 0.10}] [expr {$x + 0.11}] $ytop
        }
        incr k
    }

    # ---- MP: VDDH [d] VDDH [OP] ON [OP] VDDH (left), MQ2 unit b on the axis, mirror
    set cols {}
    for {set k 0} {$k <= $nnf} {incr k} { lappend cols [list [expr {-(1.5 + $k) * $P}] [expr {$k % 2 ? "ON" : "VDDH"}]] }
    lappend cols [list $xv VDDH]
    _sa_island p $ympb $wpf $l $cols [concat $gates [list [list $xd CKH]]]
    foreach g $gates {
        set x [lindex $g 0]
        _sa2 OP poly [expr {$x - $l / 2.0}] $yp2 [expr {$x + $l / 2.0}] [expr {$yp2 + 0.18}]
    }
    _sa2 OP poly [expr {-($nnf + 1) * $P - $l / 2.0}] [expr {$yp2 + 0.18}] [expr {-1.5 * $P + 0.15}] [expr {$yp2 + 0.48}]
    _sa_pc OP [expr {-1.5 * $P}] [expr {$yp2 + 0.33}]
    _sa2 OP metal1 [expr {-1.5 * $P - 0.18}] [expr {$yp2 + 0.20}] [expr {-1.5 * $P + 0.18}] [expr {$yr1 + 0.10}]
    # dummy gate: one poly line from below the MP dummy up to the Z5 bar (through the R1 dummy)
    _sa2 CKH poly [expr {$xd - $l / 2.0}] [expr {$ympb - 0.18}] [expr {$xd + $l / 2.0}] $ympb
    _sa2 CKH poly [expr {$xd - $l / 2.0}] $yp2 [expr {$xd + $l / 2.0}] $yr1
    set yv [snap [expr {$ympb + 0.17}]]
    _sa2 VDDH metal2 [expr {$xv - 0.11}] [expr {$yv - 0.15}] [expr {-1.5 * $P + 0.11}] [expr {$yv + 0.15}]
    foreach cl $cols { if {[lindex $cl 1] eq "VDDH"} { _sa_via VDDH 1 [lindex $cl 0] $yv } }
    _sa_strap VDDH $xv [expr {$ympb + $wpf / 2.0}] $xs2
    # MQ2 unit b (top-aligned in the MP row); its gate runs up to R1's MQ2 unit a
    set yqb [snap [expr {$yp2 - $wr}]]
    _sa_island p $yqb $wr $l [list [list [expr {-0.5 * $P}] X] [list [expr {0.5 * $P}] Y]] [list [list 0 CKH]] 0
    _sa CKH poly [expr {-$l / 2.0}] [expr {$yqb - 0.18}] [expr {$l / 2.0}] $yqb
    _sa CKH poly [expr {-$l / 2.0}] $yp2 [expr {$l / 2.0}] $yr1

    # ---- Z4: the cross-coupling tracks (Metal2), twisted at the axis so that each net runs at the
    # lower height ya on its own side and at the upper height yb on the other side (both nets see the
    # same neighbours: the MP gate bars below ya, the reset row's CKH gates above yb).  ON crosses
    # over on a Metal3 bridge from (-xt, ya) to (+xt, yb); OP jogs in Metal2 at x = 0.
    set xon [tcl::mathfunc::min {*}$onx]
    set xt 0.50
    _sa2 ON metal2 [expr {$xon - 0.16}] [expr {$ya - 0.11}] [expr {-$xt + 0.15}] [expr {$ya + 0.11}]
    foreach x $onx { _sa_via ON 1 $x $ya }
    _sa2 OP metal2 [expr {-1.5 * $P - 0.30}] [expr {$yb - 0.11}] [expr {-$xt + 0.15}] [expr {$yb + 0.11}]
    _sa_via OP 1 [expr {-1.5 * $P}] $yb
    # the crossover itself (tag xo): ON's Metal3 bridge, OP's Metal2 jog
    _sa_via ON 2 [expr {-$xt}] $ya 0 xo
    _sa_via ON 2 $xt $yb 0 xo
    _sa ON metal3 [expr {-$xt - 0.15}] [expr {$ya - 0.15}] [expr {$xt + 0.15}] [expr {$ya + 0.15}] xo
    _sa ON metal3 [expr {$xt - 0.15}] [expr {$ya - 0.15}] [expr {$xt + 0.15}] [expr {$yb + 0.15}] xo
    _sa OP metal2 [expr {-$xt + 0.15}] [expr {$yb - 0.11}] 0.11 [expr {$yb + 0.11}] xo
    _sa OP metal2 -0.11 [expr {$ya - 0.11}] 0.11 [expr {$yb + 0.11}] xo
    _sa OP metal2 -0.11 [expr {$ya - 0.11}] [expr {$xt - 0.15}] [expr {$ya + 0.11}] xo
    # ON/OP pins: via stacks at the ends of the lower track halves (mirror images)
    set pin_on [_sa_stack ON [expr {-2.5 * $P}] $ya 2 0]
    set pin_op [_sa_stack OP [expr {2.5 * $P}] $ya 2 0]

    # ---- R1: VDDH [d] VDDH .. VDDH [CKH] ON [CKH] OP (left) | X [CKH] Y | mirror
    set cols [list [list [expr {-1.5 * $P}] OP] [list [expr {-2.5 * $P}] ON] [list [expr {-3.5 * $P}] VDDH]]
    if {$nnf > 2} { lappend cols [list [expr {-($nnf + 1.5) * $P}] VDDH] }
    lappend cols [list $xv VDDH]
    set rg [list [list [expr {-2 * $P}] CKH] [list [expr {-3 * $P}] CKH]]
    _sa_island p $yr1 $wr $l $cols [concat $rg [list [list $xd CKH]]]
    _sa_island p $yr1 $wr $l [list [list [expr {-0.5 * $P}] X] [list [expr {0.5 * $P}] Y]] [list [list 0 CKH]] 0
    foreach g $rg {
        set x [lindex $g 0]
        _sa2 CKH poly [expr {$x - $l / 2.0}] [expr {$yr1 - 0.18}] [expr {$x + $l / 2.0}] $yr1
    }
    foreach x [list -2 -3] { _sa2 CKH poly [expr {$x * $P - $l / 2.0}] $yr2 [expr {$x * $P + $l / 2.0}] [expr {$yr2 + 0.18}] }
    _sa2 CKH poly [expr {$xd - $l / 2.0}] $yr2 [expr {$xd + $l / 2.0}] [expr {$yr2 + 0.18}]
    _sa CKH poly [expr {-$l / 2.0}] $yr2 [expr {$l / 2.0}] [expr {$yr2 + 0.18}]
    set yrv [snap [expr {$yr2 - 0.17}]]
    _sa2 VDDH metal2 [expr {$xv - 0.11}] [expr {$yrv - 0.15}] [expr {-3.5 * $P + 0.11}] [expr {$yrv + 0.15}]
    foreach cl $cols { if {[lindex $cl 1] eq "VDDH"} { _sa_via VDDH 1 [lindex $cl 0] $yrv } }
    _sa_strap VDDH $xv [expr {$yr1 + $wr / 2.0}] $xs2

    # ---- R2: VDDH [d] VDDH [CKH] X (left, length lx), mirror
    set xq0 [expr {-0.5 * $P}]
    set cols [list [list $xq0 X] [list [expr {$xq0 - $PX}] VDDH] [list [expr {$xq0 - 2 * $PX}] VDDH]]
    set qg [list [list [expr {$xq0 - 0.5 * $PX}] CKH] [list [expr {$xq0 - 1.5 * $PX}] CKH]]
    _sa_island p $yq1 $wx $lx $cols $qg
    foreach g $qg {
        set x [lindex $g 0]
        _sa2 CKH poly [expr {$x - $lx / 2.0}] [expr {$yr2 + 0.30}] [expr {$x + $lx / 2.0}] $yq1
        _sa2 CKH poly [expr {$x - $lx / 2.0}] $yq2 [expr {$x + $lx / 2.0}] [expr {$yq2 + 0.18}]
    }
    foreach cl [lrange $cols 1 end] {
        set x [lindex $cl 0]
        _sa2 VDDH metal1 [expr {$x - 0.11}] [expr {$yq2 - 0.10}] [expr {$x + 0.11}] [expr {$yv1 + 0.15}]
    }

    # ---- Z5: the CKH bar shared by R1 and R2, pads, CKH pin
    set xb [expr {max(-$xd + $l / 2.0, -$xq0 + 1.5 * $PX + $lx / 2.0)}]
    _sa CKH poly [expr {-$xb}] [expr {$yr2 + 0.18}] $xb [expr {$yr2 + 0.48}]
    _sa_pc CKH [expr {-2.5 * $P}] $yf5
    _sa_via CKH 1 [expr {-2.5 * $P}] $yf5
    set pin_ckh [_sa_stack CKH 0 $yf5 2 0]

    # ---- pins (port order: CKH PP PN ON OP VDDH VSS) and probe labels
    set pins [dict create CKH $pin_ckh PP $pin_pp PN [_sa_mirror_box $pin_pp] ON $pin_on OP $pin_op \
                  VDDH [list [expr {-$xs2}] $yv1 $xs2 $yv2] VSS [list [expr {-$xs2}] 0 $xs2 0.30]]
    set layers [dict create CKH metal4 PP metal4 PN metal4 ON metal4 OP metal4 VDDH metal3 VSS metal3]
    lassign $sa_off dx dy
    set out {}
    set i 1
    foreach n [strongarm_ports] {
        set b [_sa_shift [dict get $pins $n] $dx $dy]
        dict set out $n $b
        pin $n [dict get $layers $n] $b $i
        incr i
    }
    set ylab [expr {$yi2 + 0.28}]; set xlab [expr {-1.25 * $P}]
    set labels [dict create \
        T [list [expr {-0.11}] [expr {$yt2 + 0.17}] 0.11 [expr {$yt2 + 0.39}]] \
        X [list [expr {$xlab - 0.11}] [expr {$ylab - 0.11}] [expr {$xlab + 0.11}] [expr {$ylab + 0.11}]] \
        Y [list [expr {-$xlab - 0.11}] [expr {$ylab - 0.11}] [expr {-$xlab + 0.11}] [expr {$ylab + 0.11}]]]
    set labs {}
    dict for {n b} $labels {
        set b [_sa_shift $b $dx $dy]
        dict set labs $n $b
        pin $n metal1 $b
    }
    units {*}$cu
    set bbox [_sa_shift [list [expr {-$xnw}] -0.03 $xnw $top] $dx $dy]
    return [dict create bbox $bbox pins $out pinlayers $layers labels $labs frame $sa_off \
                route [strongarm_route_report $sa_log] plan $pl params $p]
}
proc matchgrid::_sa_shift {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [lmap v [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {format %.3f [snap $v]}]
}
proc matchgrid::_sa_mirror_box {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# ---------------------------------------------------------------- route report
# Union area (um^2) of a list of rectangles {x1 y1 x2 y2}.
proc matchgrid::_sa_union_area {rects} {
    if {![llength $rects]} { return 0.0 }
    set xs [lsort -real -unique [concat {*}[lmap r $rects {list [lindex $r 0] [lindex $r 2]}]]]
    set a 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs $i+1]
        set iv {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {$x1 <= $xa + 1e-9 && $x2 >= $xb - 1e-9} { lappend iv [list $y1 $y2] }
        }
        set len 0.0; set cur ""
        foreach v [lsort -real -index 0 $iv] {
            lassign $v y1 y2
            if {$cur eq ""} { set cur [list $y1 $y2]; continue }
            if {$y1 <= [lindex $cur 1]} { lset cur 1 [expr {max([lindex $cur 1], $y2)}] } else {
                set len [expr {$len + [lindex $cur 1] - [lindex $cur 0]}]; set cur [list $y1 $y2]
            }
        }
        if {$cur ne ""} { set len [expr {$len + [lindex $cur 1] - [lindex $cur 0]}] }
        set a [expr {$a + $len * ($xb - $xa)}]
    }
    return $a
}
# From the painted rectangles {net layer x1 y1 x2 y2 ?xo?} (cell frame, axis x = 0): per net the
# union area of each conducting layer (area,<layer>, um^2) and the via count (vias,<via>), then the
# pairs ON/OP, X/Y, PP/PN compared: `diff` lists the figures that disagree (1e-6 um^2), `mirror` the
# rectangles of a pair net with no mirror image (x -> -x, net swapped) on its partner; `symmetric`
# is 1 when both lists are empty.  The pieces tagged xo (the ON/OP crossover at the axis, which
# cannot be a mirror image: ON bridges on Metal3 where OP jogs on Metal2) are left out of the
# comparison and reported on their own as `crossover` (same figures per net).
proc matchgrid::strongarm_route_report {log} {
    set main {}; set xo {}
    foreach r $log {
        if {[lindex $r 1] ni {poly metal1 metal2 metal3 metal4 via1 via2 via3}} continue
        if {[lindex $r 6] eq "xo"} { lappend xo [lrange $r 0 5] } else { lappend main [lrange $r 0 5] }
    }
    set m [_sa_metrics $main]
    set diff {}; set mir {}
    foreach {a b} {ON OP X Y PP PN} {
        set ma [expr {[dict exists $m $a] ? [dict get $m $a] : {}}]
        set mb [expr {[dict exists $m $b] ? [dict get $m $b] : {}}]
        foreach k [lsort -unique [concat [dict keys $ma] [dict keys $mb]]] {
            set va [expr {[dict exists $ma $k] ? [dict get $ma $k] : 0}]
            set vb [expr {[dict exists $mb $k] ? [dict get $mb $k] : 0}]
            if {abs($va - $vb) > 1e-6} { lappend diff "$a/$b $k [format %g $va]/[format %g $vb]" }
        }
        foreach {n o} [list $a $b $b $a] {
            foreach r $main {
                lassign $r rn ly x1 y1 x2 y2
                if {$rn ne $n} continue
                set img [list $o $ly [format %.3f [snap [expr {-$x2}]]] $y1 [format %.3f [snap [expr {-$x1}]]] $y2]
                if {$img ni $main} { lappend mir "$n $ly [list $x1 $y1 $x2 $y2]" }
            }
        }
    }
    dict set m symmetric [expr {[llength $diff] == 0 && [llength $mir] == 0}]
    dict set m diff $diff
    dict set m mirror $mir
    dict set m crossover [_sa_metrics $xo]
    return $m
}
# per net: union area of each layer (area,<layer>) and via count (vias,<via>) of rectangles
# {net layer x1 y1 x2 y2}
proc matchgrid::_sa_metrics {rects} {
    set by {}
    foreach r $rects {
        lassign $r n ly x1 y1 x2 y2
        dict lappend by $n,$ly [list $x1 $y1 $x2 $y2]
    }
    set m {}
    dict for {k rs} $by {
        lassign [split $k ,] n ly
        if {[string match via* $ly]} {
            dict set m $n vias,$ly [llength [lsort -unique $rs]]
        } else {
            dict set m $n area,$ly [format %.4f [_sa_union_area $rs]]
        }
    }
    return $m
}

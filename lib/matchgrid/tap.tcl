# matchgrid: common helpers, substrate / well taps and via stacks (Magic Tcl, IHP SG13G2).
# All lengths are plain numbers in microns, on the 0.005 um grid.
# Convention per family <name>: <name>_defaults (dict), <name>_check (dict -> dict or error),
# <name>_draw (paints into the current edit cell, returns a dict of pin boxes {x1 y1 x2 y2} in um).

namespace eval matchgrid {
    variable grid 0.005
}

# Merge user parameters over defaults; unknown keys, non-numbers and off-grid values are errors.
# spec: dict key -> {kind min} with kind in {len int enum:<a|b>}; min is the smallest legal value.
proc matchgrid::_params {family defaults spec params} {
    if {[llength $params] % 2} {
        error "matchgrid::${family}: parameters must be a dict (key value ...), got '$params'"
    }
    set p $defaults
    dict for {k v} $params {
        if {![dict exists $defaults $k]} {
            error "matchgrid::${family}: unknown parameter '$k' (known: [lsort [dict keys $defaults]])"
        }
        dict set p $k $v
    }
    dict for {k v} $p {
        if {![dict exists $spec $k]} continue
        lassign [dict get $spec $k] kind min
        if {[string match enum:* $kind]} {
            set allowed [split [string range $kind 5 end] |]
            if {$v ni $allowed} {
                error "matchgrid::${family}: $k must be one of $allowed, got '$v'"
            }
            continue
        }
        if {![string is double -strict $v]} {
            error "matchgrid::${family}: $k must be a number, got '$v'"
        }
        if {$kind eq "int" && ![string is integer -strict $v]} {
            error "matchgrid::${family}: $k must be an integer, got '$v'"
        }
        if {$kind eq "len" && abs(round($v / 0.005) * 0.005 - $v) > 1e-6} {
            error "matchgrid::${family}: $k=$v um is not on the 0.005 um grid"
        }
        if {$kind eq "coord"} {
            if {abs(round($v / 0.005) * 0.005 - $v) > 1e-6} {
                error "matchgrid::${family}: $k=$v um is not on the 0.005 um grid"
            }
            continue
        }
        if {$min ne "" && $v < $min - 1e-9} {
            error "matchgrid::${family}: $k=$v is below the minimum $min"
        }
    }
    return $p
}

# Paint one rectangle (um) with a Magic type.
proc matchgrid::rect {type x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { error "matchgrid::rect: empty box $x1 $y1 $x2 $y2 for $type" }
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $type
}

proc matchgrid::snap {v} { return [expr {round($v / 0.005) * 0.005}] }

# Put a port label on a box (um) on a metal layer; index gives the port order.
proc matchgrid::pin {name layer boxlist {index ""}} {
    lassign $boxlist x1 y1 x2 y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# ---------------------------------------------------------------- tap
# A rectangular p+ substrate tie (type p: psubdiff) or n+ well tie (type n: nsubdiff, the caller
# provides the nwell) with one row of contacts along its longer side and Metal1 over it.
# Drawn with psd/nsd (not ptap/ntap) so no ptap1/ntap1 device is extracted.
proc matchgrid::tap_defaults {} {
    return [dict create type p x 0 y 0 w 1.0 h 0.3 well 0]
}
proc matchgrid::tap_check {params} {
    set p [_params tap [tap_defaults] {type enum:p|n x {coord} y {coord} w {len 0.3} h {len 0.3} well {enum:0|1}} $params]
    return $p
}
proc matchgrid::tap_draw {params} {
    set p [tap_check $params]
    dict with p {}
    if {$type eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    set x2 [expr {$x + $w}]; set y2 [expr {$y + $h}]
    if {$well && $type eq "n"} {
        rect nwell [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    }
    rect $d $x $y $x2 $y2
    if {$w >= $h} {
        set cy [expr {$y + $h/2.0}]
        rect $c [expr {$x + 0.07}] [snap [expr {$cy - 0.08}]] [expr {$x2 - 0.07}] [snap [expr {$cy + 0.08}]]
        set m [list [expr {$x + 0.02}] [snap [expr {$cy - 0.08}]] [expr {$x2 - 0.02}] [snap [expr {$cy + 0.08}]]]
    } else {
        set cx [expr {$x + $w/2.0}]
        rect $c [snap [expr {$cx - 0.08}]] [expr {$y + 0.07}] [snap [expr {$cx + 0.08}]] [expr {$y2 - 0.07}]
        set m [list [snap [expr {$cx - 0.08}]] [expr {$y + 0.02}] [snap [expr {$cx + 0.08}]] [expr {$y2 - 0.02}]]
    }
    # Metal1 over the contacts, with end caps; widened to the diffusion for min area
    lassign $m mx1 my1 mx2 my2
    if {$w >= $h} { set my1 [expr {$y}]; set my2 $y2 } else { set mx1 $x; set mx2 $x2 }
    rect metal1 $mx1 $my1 $mx2 $my2
    return [dict create b [list $mx1 $my1 $mx2 $my2]]
}

# ---------------------------------------------------------------- via stack
# Stack of vias from metal <from> (1..5) to metal <to> (2..6), centred at (x,y), each
# via region `size` um square (>= 0.2 for via1..via4; via5/TopVia1 region is 0.62 minimum).
# Returns the pad box of each metal level as m1..m6.
proc matchgrid::via_stack {x y from to {size 0.26}} {
    if {![string is integer -strict $from] || ![string is integer -strict $to] || $from < 1 || $to > 6 || $from >= $to} {
        error "matchgrid::via_stack: need 1 <= from < to <= 6, got $from $to"
    }
    set pads {}
    for {set lv $from} {$lv <= $to} {incr lv} {
        # metal pad: large enough for min area (0.144 um^2 for M2..M5) and via enclosure
        if {$lv == 6} { set h 0.82 } elseif {$lv == 5 && $to == 6} { set h 0.41 } else { set h [expr {max($size/2.0 + 0.06, 0.2)}] }
        set box [list [snap [expr {$x - $h}]] [snap [expr {$y - $h}]] [snap [expr {$x + $h}]] [snap [expr {$y + $h}]]]
        rect metal$lv {*}$box
        dict set pads m$lv $box
    }
    for {set lv $from} {$lv < $to} {incr lv} {
        set h [expr {$lv == 5 ? 0.31 : $size / 2.0}]
        rect via$lv [snap [expr {$x - $h}]] [snap [expr {$y - $h}]] [snap [expr {$x + $h}]] [snap [expr {$y + $h}]]
    }
    return $pads
}

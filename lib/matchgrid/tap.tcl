# matchgrid: common helpers, substrate / well taps and via stacks (Magic Tcl, IHP SG13G2).
# All lengths are plain numbers in microns, on the 0.005 um grid.
# Convention per family <name>: <name>_defaults (dict), <name>_spec (the allowed range of every
# numeric parameter, lower and upper bound, with the reason), <name>_check (dict -> dict or error,
# every number through matchgrid::num before anything is painted), <name>_draw (paints into the
# current edit cell, returns a dict of pin boxes {x1 y1 x2 y2} in um).

namespace eval matchgrid {
    variable grid 0.005
    # reach (um): the largest |coordinate| any drawing proc takes or hands to Magic: 10 mm, beyond
    # any die of the process. Magic itself dies (segmentation fault, no message, nothing written)
    # on a box past about 5e6 um (issue 29), so nothing past the reach reaches it.
    variable reach 10000
    # the gate lengths every MOS drawing proc allows (um): sg13_lv minimum 0.13; 10 um is 10 x the
    # longest gate of a cell here (mirror_n14, 1 um); a longer bias device is better drawn as a
    # series stack
    variable mos_l_range {len 0.13 10 "sg13_lv minimum 0.13; 10 um: 10 x the longest gate of a cell here"}
}

# The one rule for a numeric parameter of a drawing proc (issue 29), checked before anything is
# painted:  matchgrid::num family name value kind lo hi ?why?
#   kind  len | coord  um on the 0.005 um grid;  int  a decimal integer;  real  a number.
#   The value is a plain decimal number (no hex, no leading zero before a digit: Tcl reads 010 as
#   octal 8; no nan or inf, no spaces), finite, within lo..hi (inclusive). Returns the value. An
#   error names the parameter, the value and the allowed range:
#     matchgrid::<family>: <name> must be a number|an integer in <lo>..<hi> <unit>, got '<v>'
#     matchgrid::<family>: <name>=<v> is below the minimum <lo> (allowed <lo>..<hi> <unit>: <why>)
#     matchgrid::<family>: <name>=<v> is above the maximum <hi> (allowed ...)
#     matchgrid::<family>: <name>=<v> um is not on the 0.005 um grid (allowed ...)
proc matchgrid::num {family name v kind lo hi {why ""}} {
    if {$kind ni {len coord int real}} { error "matchgrid::num: internal: kind '$kind' of $family $name is not len, coord, int or real" }
    foreach b [list $lo $hi] {
        if {![string is double -strict $b]} { error "matchgrid::num: internal: $family $name has no numeric range ($lo..$hi)" }
    }
    set unit [expr {$kind in {len coord} ? " um" : ""}]
    set range "$lo..$hi$unit"
    set allowed "allowed $range[expr {$why eq "" ? "" : ": $why"}]"
    if {$kind eq "int"} {
        if {![regexp {^[-+]?(0|[1-9][0-9]*)$} $v]} { error "matchgrid::${family}: $name must be an integer in $range, got '$v'" }
    } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] || [regexp {^[-+]?0[0-9]} $v]} {
        error "matchgrid::${family}: $name must be a number in $range, got '$v'"
    }
    # a huge integer is compared as a double (exact enough to be far outside any range)
    set d [expr {double($v)}]
    if {$d < $lo - 1e-9} { error "matchgrid::${family}: $name=$v is below the minimum $lo ($allowed)" }
    if {$d > $hi + 1e-9} { error "matchgrid::${family}: $name=$v is above the maximum $hi ($allowed)" }
    if {$kind in {len coord} && abs(round($d / 0.005) * 0.005 - $d) > 1e-6} {
        error "matchgrid::${family}: $name=$v um is not on the 0.005 um grid ($allowed)"
    }
    return $v
}

# Merge user parameters over defaults; unknown keys and bad values are errors (before any paint).
# spec: dict key -> {kind lo hi ?why?} with kind len | int | real (lo..hi the allowed range, both
# required: every number has an upper bound), coord (lo hi optional: -reach..reach by default), or
# enum:<a|b|...>. Numbers go through matchgrid::num.
proc matchgrid::_params {family defaults spec params} {
    if {[catch {llength $params} n] || $n % 2} {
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
        set kind [lindex [dict get $spec $k] 0]
        if {[string match enum:* $kind]} {
            set allowed [split [string range $kind 5 end] |]
            if {$v ni $allowed} {
                error "matchgrid::${family}: $k must be one of $allowed, got '$v'"
            }
            continue
        }
        num $family $k $v {*}[_range [dict get $spec $k]]
    }
    return $p
}

# One entry of a spec as num reads it: {kind lo hi why}; a coord (or a real: off the grid) without
# a range gets the reach.
proc matchgrid::_range {entry} {
    variable reach
    lassign $entry kind lo hi why
    if {$kind in {coord real} && $lo eq "" && $hi eq ""} { return [list $kind -$reach $reach "the reach of a drawing"] }
    return [list $kind $lo $hi $why]
}

# The ranges of a family's spec, as num reads them: dict key -> {kind lo hi why} (numbers only;
# enum:<a|b> entries are not magnitudes).
proc matchgrid::_ranges {spec} {
    set out {}
    dict for {k s} $spec {
        if {[lindex $s 0] in {len coord int real}} { dict set out $k [_range $s] }
    }
    return $out
}

# Set Magic's box (um), refusing any corner that is not a finite number within twice the reach
# (room for the placer's marks, 1000 um below a group, and the generators' scratch areas): the last
# guard before Magic, for coordinates computed from parameters (a proc's own range checks come
# first). what: the caller, for the message; fmt raw hands the numbers over as they are written.
proc matchgrid::box_um {x1 y1 x2 y2 {what box} {fmt %.3f}} {
    _far $what $x1 $y1 $x2 $y2
    if {$fmt eq "raw"} { box values ${x1}um ${y1}um ${x2}um ${y2}um; return }
    box values [format ${fmt}um $x1] [format ${fmt}um $y1] [format ${fmt}um $x2] [format ${fmt}um $y2]
}
proc matchgrid::_far {what args} {
    variable reach
    set far [expr {2 * $reach}]
    foreach v $args {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || abs($v) > $far} {
            error "matchgrid::${what}: coordinate '$v' um is beyond -$far..$far um ($args): nothing past it is handed to Magic"
        }
    }
}

# Paint one rectangle (um) with a Magic type.
proc matchgrid::rect {type x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { error "matchgrid::rect: empty box $x1 $y1 $x2 $y2 for $type" }
    box_um $x1 $y1 $x2 $y2 "rect $type"
    paint $type
}

proc matchgrid::snap {v} { return [expr {round($v / 0.005) * 0.005}] }

# Put a port label on a box (um) on a metal layer; index gives the port order.
proc matchgrid::pin {name layer boxlist {index ""}} {
    lassign $boxlist x1 y1 x2 y2
    box_um $x1 $y1 $x2 $y2 "pin $name"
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
proc matchgrid::tap_spec {} {
    variable reach
    return [list type enum:p|n x coord y coord \
        w [list len 0.3 $reach "contact 0.16 + 2 x 0.07; a strip spans at most the reach"] \
        h [list len 0.3 $reach "contact 0.16 + 2 x 0.07; a strip spans at most the reach"] well enum:0|1]
}
proc matchgrid::tap_check {params} {
    return [_params tap [tap_defaults] [tap_spec] $params]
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
    num via_stack x $x {*}[_range real]
    num via_stack y $y {*}[_range real]
    num via_stack from $from int 1 5 "Metal1..Metal5"
    num via_stack to $to int 2 6 "Metal2..TopMetal1"
    if {$from >= $to} { error "matchgrid::via_stack: need 1 <= from < to <= 6, got $from $to" }
    num via_stack size $size real 0.2 5.0 "via1..via4 region >= 0.2 um; a pad of 5 um is no longer a via stack"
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

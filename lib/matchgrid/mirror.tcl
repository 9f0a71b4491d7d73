# matchgrid: sg13_lv MOS current mirror with dummies and an integer ratio list (issue 5).
#
#   matchgrid::mirror_defaults / mirror_check params / mirror_draw params   (draw needs Magic)
#   matchgrid::mirror_plan params     -> dict: counts (units per device), pattern, letters, k
#   matchgrid::mirror_ports params    -> port list, in order
#   matchgrid::mirror_devices params  -> schematic devices {name d g s b model w l ng m}
# The check/plan/ports/devices procs run in plain tclsh (source tap.tcl, place.tcl, mos.tcl).
#
# Parameters (dict; lengths in um):
#   type   n | p          sg13_lv_nmos (sources and ring on VSS) or sg13_lv_pmos (VDD)
#   w      unit finger width (0.45 .. 10)      l   gate length (0.13 .. 10)
#   nf     fingers per unit (1 .. 8)
#   ratio  integer list {ref out1 ?out2 ...?}, >= 2 entries, each 1..16: device i gets
#          ratio_i * k units, k the smallest multiplier that gives a common-centroid pattern
#          in `rows` rows (k <= 8)
#   rows   rows of units (1..6)
#   casc   0 | 1          stacked cascode in every unit (gate VC, low-voltage cascode: the
#                         reference drain is tied to the mirror gate IN)
#   lc     cascode gate length (default: l)
#   ring   psub | nwell   guard ring kind (nmos needs psub, pmos needs nwell)
#   name   group name (marks, ring)        x y   lower-left corner of the group
#   spines both | left    Metal4 spines on both sides of the ring (default) or on the left only
#                         (a narrower block: the comparator slice's tail mirror)
#
# Circuit. Reference A: drain = gate = IN (diode); outputs B, C, E, ...: drain OUT1, OUT2, ...
# Sources and body on VS (VSS for n, VDD for p). Dummies D (both ends of every row) are drawn
# like the units and wired by the same stubs: gate IN, source and drain VS (cascode gate VC).
# They are NOT fully shorted (gate on IN), so the KLayout deck keeps them and netgen counts them;
# the schematic carries them as real devices (see cells/mirror/docs).
# Ports: IN OUT1 .. OUTn ?VC? VS   (VS is named VSS for n and VDD for p).
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
if {[info commands ::matchgrid::place_group] eq ""} { source [file join [file dirname [file normalize [info script]]] place.tcl] }
if {[info commands ::matchgrid::mos_group_spec] eq ""} { source [file join [file dirname [file normalize [info script]]] mos.tcl] }

namespace eval matchgrid {
    variable mirror_letters {A B C E F G H I J K L M N O P Q R S T U V W X Y Z}
}

proc matchgrid::mirror_defaults {} {
    return [dict create type n w 1.0 l 0.5 nf 1 ratio {1 1} rows 1 casc 0 lc "" ring "" name mirror x 0 y 0 spines both]
}

proc matchgrid::mirror_spec {} {
    set g [mos_group_spec]
    return [list type enum:n|p w [dict get $g w] l [dict get $g l] nf {int 1 8 "fingers per unit"} rows {int 1 6 "rows of units"} \
        casc enum:0|1 lc [dict get $g lc] x coord y coord]
}

proc matchgrid::mirror_check {params} {
    if {[llength $params] % 2} { error "matchgrid::mirror: parameters must be a dict (key value ...), got '$params'" }
    set d [mirror_defaults]
    dict for {k v} $params {
        if {![dict exists $d $k]} { error "matchgrid::mirror: unknown parameter '$k' (known: [lsort [dict keys $d]])" }
    }
    set p [dict merge $d $params]
    if {[dict get $p lc] eq ""} { dict set p lc [dict get $p l] }
    if {[dict get $p ring] eq ""} { dict set p ring [expr {[dict get $p type] eq "p" ? "nwell" : "psub"}] }
    set p [_params mirror $p [mirror_spec] {}]
    dict with p {}
    if {[catch {llength $ratio} n] || $n < 2} { error "matchgrid::mirror: ratio must be a list of at least 2 integers {ref out1 ...}, got '$ratio'" }
    if {$n > 8} { error "matchgrid::mirror: ratio has $n entries, at most 8" }
    foreach r $ratio {
        if {![string is integer -strict $r]} { error "matchgrid::mirror: ratio entries must be whole numbers of units, got '$r' in '$ratio'" }
        if {$r < 1} { error "matchgrid::mirror: ratio entries must be >= 1, got $r in '$ratio'" }
        num mirror "ratio entry" $r int 1 16 "units per ratio step"
    }
    if {$ring ni {psub nwell}} { error "matchgrid::mirror: ring must be psub or nwell, got '$ring'" }
    if {$spines ni {both left}} { error "matchgrid::mirror: spines must be both or left, got '$spines'" }
    if {$type eq "n" && $ring ne "psub"} { error "matchgrid::mirror: an nmos mirror needs ring psub (an nwell ring cannot enclose nmos), got '$ring'" }
    if {$type eq "p" && $ring ne "nwell"} { error "matchgrid::mirror: a pmos mirror needs ring nwell (its body is the well), got '$ring'" }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "matchgrid::mirror: bad name '$name'" }
    # the plan must exist
    mirror_plan_of $p
    return $p
}

# Common-centroid pattern for counts (units per letter) in `rows` rows: point symmetry about
# the array centre; the first half of the sites (row-major) is filled by a spread-out sequence
# (the letter furthest behind its share goes next), the rest mirrored through the centre.
# Returns "" when impossible (more than one odd count, or an odd count with an even total).
proc matchgrid::_mirror_cc {counts letters rows} {
    set total 0; foreach c $counts { incr total $c }
    if {$total % $rows} { return "" }
    set cols [expr {$total / $rows}]
    set odd {}
    foreach c $counts l $letters { if {$c % 2} { lappend odd $l } }
    if {[llength $odd] > 1 || ([llength $odd] == 1 && $total % 2 == 0)} { return "" }
    set half [expr {$total / 2}]
    set seq {}; set placed {}; set bc 0
    foreach l $letters { dict set placed $l 0 }
    for {set i 0} {$i < $half} {incr i} {
        set best ""; set bd -1e9; set bc 0
        foreach c $counts l $letters {
            set h [expr {$c / 2}]
            if {[dict get $placed $l] >= $h} continue
            set deficit [expr {($i + 1) * double($h) / $half - [dict get $placed $l]}]
            if {$deficit > $bd + 1e-9 || (abs($deficit - $bd) <= 1e-9 && $c > $bc)} { set bd $deficit; set best $l; set bc $c }
        }
        lappend seq $best; dict incr placed $best
    }
    set sites [lrepeat $total ?]
    for {set i 0} {$i < $half} {incr i} {
        lset sites $i [lindex $seq $i]
        lset sites [expr {$total - 1 - $i}] [lindex $seq $i]
    }
    if {$total % 2} { lset sites $half [lindex $odd 0] }
    set pat {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend pat [join [lrange $sites [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]] ""]
    }
    return $pat
}

proc matchgrid::mirror_plan_of {p} {
    variable mirror_letters
    set ratio [dict get $p ratio]; set rows [dict get $p rows]
    set letters [lrange $mirror_letters 0 [expr {[llength $ratio] - 1}]]
    for {set k 1} {$k <= 8} {incr k} {
        set counts [lmap r $ratio {expr {$r * $k}}]
        set total 0; foreach c $counts { incr total $c }
        # at least two units per row so that every row has devices between its dummies
        if {$total < 2 * $rows} continue
        set pat [_mirror_cc $counts $letters $rows]
        if {$pat eq ""} continue
        if {![pattern_is_cc $pat]} continue
        set pat [pattern_dummies $pat lr]
        return [dict create k $k counts $counts letters $letters pattern $pat]
    }
    error "matchgrid::mirror: no common-centroid arrangement of ratio {$ratio} in $rows rows with up to 8 units per ratio step"
}
proc matchgrid::mirror_plan {params} { return [mirror_plan_of [mirror_check $params]] }

proc matchgrid::mirror_vs {p} { return [expr {[dict get $p type] eq "n" ? "VSS" : "VDD"}] }

proc matchgrid::mirror_ports {params} {
    set p [mirror_check $params]
    set l IN
    for {set i 1} {$i < [llength [dict get $p ratio]]} {incr i} { lappend l OUT$i }
    if {[dict get $p casc]} { lappend l VC }
    lappend l [mirror_vs $p]
    return $l
}

# net of each terminal per letter: {g s d ?gc?}
proc matchgrid::mirror_nets {p plan} {
    set vs [mirror_vs $p]
    set nets {}
    set i 0
    foreach l [dict get $plan letters] {
        set dn [expr {$i == 0 ? "IN" : "OUT$i"}]
        dict set nets $l [dict create g IN s $vs d $dn gc VC]
        incr i
    }
    dict set nets D [dict create g IN s $vs d $vs gc VC]
    if {![dict get $p casc]} { dict for {l v} $nets { dict set nets $l [dict remove $v gc] } }
    return $nets
}

# Schematic devices: {name d g s b model w l ng m}. Plain mirror: one instance per letter with
# m = units * nf (single fingers of w: Magic extracts every finger as a device of its own). Cascode: per unit and finger a lower/upper pair with
# its own middle node (the layout has no contact between the stacked gates).
proc matchgrid::mirror_devices {params} {
    set p [mirror_check $params]
    set plan [mirror_plan_of $p]
    set nets [mirror_nets $p $plan]
    set vs [mirror_vs $p]
    set model [expr {[dict get $p type] eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set w [dict get $p w]; set l [dict get $p l]; set nf [dict get $p nf]; set lc [dict get $p lc]
    set units {}
    foreach row [dict get $plan pattern] { foreach ch [split $row ""] { dict incr units $ch } }
    set devs {}
    foreach letter [concat [dict get $plan letters] D] {
        set n [dict get $units $letter]
        set nt [dict get $nets $letter]
        set tag [expr {$letter eq "D" ? "DUM" : $letter}]
        if {![dict get $p casc]} {
            lappend devs [list M$tag [dict get $nt d] [dict get $nt g] [dict get $nt s] $vs $model \
                              [_um $w] [_um $l] 1 [expr {$n * $nf}]]
        } else {
            for {set j 0} {$j < $n * $nf} {incr j} {
                set mid m${tag}_$j
                lappend devs [list ML${tag}_$j $mid [dict get $nt g] [dict get $nt s] $vs $model [_um $w] [_um $l] 1 1]
                lappend devs [list MC${tag}_$j [dict get $nt d] [dict get $nt gc] $mid $vs $model [_um $w] [_um $lc] 1 1]
            }
        }
    }
    return $devs
}
proc matchgrid::_um {v} { return "[format %g [expr {round($v * 1000) / 1000.0}]]u" }

# Draw the mirror into the current edit cell: group, ring, tracks, spines, pins.
# Returns dict: group (mos_group_draw result), ports, spines.
proc matchgrid::mirror_draw {params} {
    set p [mirror_check $params]
    set plan [mirror_plan_of $p]
    set nets [mirror_nets $p $plan]
    set vs [mirror_vs $p]
    set outs [lrange [mirror_ports $p] 1 end]
    set outs [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $outs VC] $vs]
    set bot [concat [list $vs IN] $outs]
    if {[dict get $p casc]} { lappend bot VC }
    set top [list IN]
    set gp [dict create name [dict get $p name] type [dict get $p type] w [dict get $p w] l [dict get $p l] \
                nf [dict get $p nf] casc [dict get $p casc] lc [dict get $p lc] pattern [dict get $plan pattern] \
                nets $nets top $top bot $bot x0 [dict get $p x] y0 [dict get $p y] \
                ring [dict create kind [dict get $p ring]] ringnet $vs]
    set g [mos_group_draw $gp]
    lassign [dict get $g ring outer] ox1 oy1 ox2 oy2
    set ports [mirror_ports $p]
    set order [concat $vs IN $outs [expr {[dict get $p casc] ? "VC" : ""}]]
    set lo [expr {[dict get $p spines] eq "left" ? $order : {}}]
    set sp [mos_group_spines [list $g] $order $ports [snap [expr {$ox1 - 0.8}]] [snap [expr {$ox2 + 0.8}]] $lo]
    return [dict create group $g ports $ports spines $sp plan $plan]
}

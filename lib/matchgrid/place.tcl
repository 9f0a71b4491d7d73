# matchgrid: patterns and the matched-group placer (docs/matched_groups.md).
#
# A pattern is a list of rows, bottom row first; a row is a string of letters ("DABBAD") or a
# list of one-letter words ({D A B B A D}).  D = dummy, A..C,E..Z = devices, "." = empty site.
#
#   matchgrid::pattern_check pattern ?allow_empty?        -> normalised pattern (list of strings)
#   matchgrid::pattern_centroid pattern letter            -> {col row} centroid in site units
#   matchgrid::pattern_common_centroid rows letters ?count? -> pattern (every letter's centroid equal)
#   matchgrid::pattern_interleave n letters ?dummies?     -> one row (string)
#   matchgrid::pattern_dummies pattern sides              -> pattern with a D column/row added on sides
#   matchgrid::pattern_sides_ok pattern sides             -> "" or the reason the promise is broken
#   matchgrid::place_group name pattern pitch_x pitch_y x0 y0 unitcmd kind sides
#       -> dict units {{letter row col x y pins} ...} bbox {x1 y1 x2 y2} (site grid, um)
# The pure pattern procs run in plain tclsh; place_group needs Magic.
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }

namespace eval matchgrid {
    variable group_kinds {npn nmos pmos rppd cmim}
}

proc matchgrid::pattern_check {pattern {allow_empty 1}} {
    if {[catch {llength $pattern} n]} { error "matchgrid::pattern: not a Tcl list: '$pattern'" }
    if {$n == 0} { error "matchgrid::pattern: empty pattern" }
    set rows {}
    set w -1
    set r 0
    foreach row $pattern {
        set s [string map {" " "" "\t" ""} $row]
        if {$s eq ""} { error "matchgrid::pattern: row $r is empty" }
        if {![regexp {^[A-Z.]+$} $s]} {
            error "matchgrid::pattern: row $r '$row' has characters other than A-Z and '.'"
        }
        if {!$allow_empty && [string first . $s] >= 0} {
            error "matchgrid::pattern: row $r '$row' has an empty site '.', not allowed here"
        }
        if {$w >= 0 && [string length $s] != $w} {
            error "matchgrid::pattern: ragged rows: row $r has [string length $s] sites, row 0 has $w"
        }
        set w [string length $s]
        lappend rows $s
        incr r
    }
    if {![regexp {[A-Z]} [join $rows ""]]} { error "matchgrid::pattern: no unit in pattern" }
    return $rows
}

# Centroid {col row} of a letter's sites (site index units, bottom-left site = 0 0).
proc matchgrid::pattern_centroid {pattern letter} {
    set rows [pattern_check $pattern]
    set n 0; set sx 0.0; set sy 0.0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        for {set c 0} {$c < [string length $row]} {incr c} {
            if {[string index $row $c] eq $letter} { incr n; set sx [expr {$sx + $c}]; set sy [expr {$sy + $r}] }
        }
    }
    if {$n == 0} { error "matchgrid::pattern_centroid: letter '$letter' not in pattern" }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

proc matchgrid::_letters_of {rows} {
    set l {}
    foreach ch [split [join $rows ""] ""] {
        if {$ch ne "D" && $ch ne "." && $ch ni $l} { lappend l $ch }
    }
    return [lsort $l]
}

# 1 when all active letters (not D, not .) share one centroid within tol (site units).
proc matchgrid::pattern_is_cc {pattern {tol 1e-9}} {
    set rows [pattern_check $pattern]
    set ls [_letters_of $rows]
    if {[llength $ls] < 2} { return 1 }
    lassign [pattern_centroid $rows [lindex $ls 0]] x0 y0
    foreach l [lrange $ls 1 end] {
        lassign [pattern_centroid $rows $l] x y
        if {abs($x - $x0) > $tol || abs($y - $y0) > $tol} { return 0 }
    }
    return 1
}

proc matchgrid::_letters_check {proc letters} {
    if {[llength $letters] == 1 && [string length $letters] > 1 && [regexp {^[A-Z]+$} $letters]} {
        set letters [split $letters ""]
    }
    if {![llength $letters]} { error "matchgrid::$proc: no letters given" }
    foreach l $letters {
        if {![regexp {^[A-CE-Z]$} $l]} { error "matchgrid::$proc: bad letter '$l' (one of A-Z except D)" }
    }
    if {[llength [lsort -unique $letters]] != [llength $letters]} { error "matchgrid::$proc: repeated letter in '$letters'" }
    return $letters
}
# a count of a pattern proc: 1 .. the most sites a group may hold (a longer pattern places nothing)
proc matchgrid::_posint {proc name v} {
    variable place_group_sites
    num $proc $name $v int 1 $place_group_sites "no group holds more sites"
}

# Common-centroid array: `rows` rows, each letter `count` units (default 2 per row).
# Each row mirror-symmetric with the letter order rotated row by row (ABBA/BAAB) when possible,
# else a point-symmetric fill; the result is verified (every letter's centroid equal).
proc matchgrid::pattern_common_centroid {rows letters {count ""}} {
    _posint pattern_common_centroid rows $rows
    set letters [_letters_check pattern_common_centroid $letters]
    set k [llength $letters]
    if {$count eq ""} { set count [expr {2 * $rows}] }
    _posint pattern_common_centroid count $count
    set total [expr {$k * $count}]
    if {$total % $rows} { error "matchgrid::pattern_common_centroid: $total units do not fill $rows equal rows" }
    set cols [expr {$total / $rows}]
    set pat {}
    if {$cols % 2 == 0 && ($cols / 2) % $k == 0} {
        # mirrored rows, letter order rotated per row
        for {set r 0} {$r < $rows} {incr r} {
            set rot [concat [lrange $letters [expr {$r % $k}] end] [lrange $letters 0 [expr {$r % $k - 1}]]]
            set h ""
            for {set i 0} {$i < $cols / 2} {incr i} { append h [lindex $rot [expr {$i % $k}]] }
            lappend pat "$h[string reverse $h]"
        }
    } else {
        # point symmetry: first half of the sites (row-major) filled cyclically, the rest mirrored
        set odd {}
        foreach l $letters { if {$count % 2} { lappend odd $l } }
        if {[llength $odd] > 1 || ([llength $odd] == 1 && $total % 2 == 0)} {
            error "matchgrid::pattern_common_centroid: no common-centroid arrangement of $count units each of $letters in $rows rows"
        }
        set seq {}
        set left {}
        foreach l $letters { dict set left $l [expr {$count / 2}] }
        while {[llength $seq] < $total / 2} {
            foreach l $letters {
                if {[dict get $left $l] > 0} { lappend seq $l; dict incr left $l -1 }
            }
        }
        set sites [lrepeat $total ?]
        for {set i 0} {$i < $total / 2} {incr i} {
            lset sites $i [lindex $seq $i]
            lset sites [expr {$total - 1 - $i}] [lindex $seq $i]
        }
        if {$total % 2} { lset sites [expr {$total / 2}] [lindex $odd 0] }
        for {set r 0} {$r < $rows} {incr r} {
            lappend pat [join [lrange $sites [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]] ""]
        }
    }
    if {![pattern_is_cc $pat]} {
        error "matchgrid::pattern_common_centroid: internal: $pat is not common-centroid"
    }
    return $pat
}

# One interleaved row: n units of each letter. n even: mirrored (ABBA, ABCCBA...) so every
# letter has the same centroid; n odd: cyclic (ABAB...). `dummies` D sites added at each end.
proc matchgrid::pattern_interleave {n letters {dummies 0}} {
    _posint pattern_interleave n $n
    set letters [_letters_check pattern_interleave $letters]
    variable place_group_sites
    num pattern_interleave dummies $dummies int 0 $place_group_sites "no group holds more sites"
    set k [llength $letters]
    set s ""
    if {$n % 2 == 0} {
        for {set i 0} {$i < $n / 2} {incr i} {
            set o [expr {$i % 2 ? [lreverse $letters] : $letters}]
            append s [join $o ""]
        }
        set s "$s[string reverse $s]"
    } else {
        for {set i 0} {$i < $n} {incr i} { append s [join $letters ""] }
    }
    set d [string repeat D $dummies]
    return "$d$s$d"
}

proc matchgrid::_sides_check {proc sides} {
    if {$sides in {"" - none}} { return "" }
    if {![regexp {^[lrtb]+$} $sides] || [llength [lsort -unique [split $sides ""]]] != [string length $sides]} {
        error "matchgrid::$proc: sides must be a set of l r t b (e.g. lr, lrtb) or none, got '$sides'"
    }
    return $sides
}

# Add a full column / row of D on the given sides.
proc matchgrid::pattern_dummies {pattern sides} {
    set rows [pattern_check $pattern]
    set sides [_sides_check pattern_dummies $sides]
    set out {}
    foreach row $rows {
        if {[string first l $sides] >= 0} { set row D$row }
        if {[string first r $sides] >= 0} { set row ${row}D }
        lappend out $row
    }
    set w [string length [lindex $out 0]]
    if {[string first b $sides] >= 0} { set out [linsert $out 0 [string repeat D $w]] }
    if {[string first t $sides] >= 0} { lappend out [string repeat D $w] }
    return $out
}

# "" when every site on the promised sides is D, else the reason.
proc matchgrid::pattern_sides_ok {pattern sides} {
    set rows [pattern_check $pattern]
    set sides [_sides_check pattern_sides_ok $sides]
    set nr [llength $rows]; set nc [string length [lindex $rows 0]]
    set bad {}
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set ch [string index [lindex $rows $r] $c]
            if {$ch eq "D"} continue
            foreach {s on} [list l [expr {$c == 0}] r [expr {$c == $nc - 1}] b [expr {$r == 0}] t [expr {$r == $nr - 1}]] {
                if {$on && [string first $s $sides] >= 0} { lappend bad "$s:row $r col $c is '$ch'" }
            }
        }
    }
    if {[llength $bad]} { return "promised dummy sides '$sides' broken: [join $bad {, }]" }
    return ""
}

# ---------------------------------------------------------------- placer (Magic)
# The numeric arguments of place_group (matchgrid::num ranges, um) and the most sites of a group.
namespace eval matchgrid {
    variable place_group_spec {
        pitch_x {len 0.005 1000 "one grid step up to 1 mm per unit"}
        pitch_y {len 0.005 1000 "one grid step up to 1 mm per unit"}
        x0 coord y0 coord
    }
    variable place_group_sites 4096
}

# A sticky label on the comment layer over box (um): goes to TEXT 63/0 in GDS (patched tech),
# which the kit decks only read for fixed device names (npn13G2*, sub!, well, ...).
# Made in an empty spot 1000 um below, set sticky there (so no other label is touched), then moved.
proc matchgrid::_mark {text x1 y1 x2 y2} {
    # Magic refuses (with a message only) spaces and "/" in label names
    if {![regexp {^[A-Za-z0-9_:.-]+$} $text]} { error "matchgrid::_mark: bad label text '$text'" }
    set off 1000.0
    box_um $x1 [expr {$y1 - $off}] $x2 [expr {$y2 - $off}] _mark
    select clear
    label $text c comment
    select area label
    if {[lsearch -exact [setlabel text] $text] < 0} { error "matchgrid::_mark: Magic did not make the label '$text'" }
    setlabel sticky 1
    move n [format %.3fum $off]
    select clear
}

proc matchgrid::place_group {name pattern pitch_x pitch_y x0 y0 unitcmd kind sides} {
    variable group_kinds
    # ---- validate everything before painting anything
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "matchgrid::place_group: bad group name '$name' (letters, digits, _)" }
    set rows [pattern_check $pattern]
    variable place_group_spec; variable place_group_sites; variable reach
    dict for {k r} [_ranges $place_group_spec] { num place_group $k [set $k] {*}$r }
    set nr [llength $rows]; set nc [string length [lindex $rows 0]]
    if {$nr * $nc > $place_group_sites} {
        error "matchgrid::place_group: group $name: $nr x $nc = [expr {$nr * $nc}] sites is above the maximum $place_group_sites (allowed 1..$place_group_sites sites)"
    }
    foreach {k o n p} [list x x0 $nc pitch_x y y0 $nr pitch_y] {
        set far [expr {[set $o] + $n * [set $p]}]
        if {abs($far) > $reach} {
            error "matchgrid::place_group: group $name: $o + $n x $p = [format %.3f $far] um is beyond the reach -$reach..$reach um (lower $p or $o)"
        }
    }
    if {$kind ni $group_kinds} { error "matchgrid::place_group: kind must be one of $group_kinds, got '$kind'" }
    set sides [_sides_check place_group $sides]
    set why [pattern_sides_ok $rows $sides]
    if {$why ne ""} { error "matchgrid::place_group: group $name: $why" }
    if {![llength $unitcmd]} { error "matchgrid::place_group: empty unit command" }
    set bbox [lmap v [list $x0 $y0 [expr {$x0 + $nc * $pitch_x}] [expr {$y0 + $nr * $pitch_y}]] {format %.3f $v}]
    # ---- marks first (on an empty area), made sticky, then the units
    set sidetxt [expr {$sides eq "" ? "none" : $sides}]
    _mark mg_group:$name:$kind:$sidetxt:[join $rows -] {*}$bbox
    set sites {}
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set l [string index [lindex $rows $r] $c]
            if {$l eq "."} continue
            set x [expr {$x0 + $c * $pitch_x}]; set y [expr {$y0 + $r * $pitch_y}]
            _mark mg_unit:$name:$l:$r:$c $x $y [expr {$x + $pitch_x}] [expr {$y + $pitch_y}]
            lappend sites [list $l $r $c $x $y]
        }
    }
    set units {}
    foreach s $sites {
        lassign $s l r c x y
        if {[catch {uplevel #0 [list {*}$unitcmd $l $r $c [format %.3f $x] [format %.3f $y]]} pins]} {
            error "matchgrid::place_group: group $name: unit command failed at row $r col $c ($l): $pins"
        }
        lappend units [list $l $r $c [format %.3f $x] [format %.3f $y] $pins]
    }
    return [dict create units $units bbox $bbox name $name kind $kind sides $sides pattern $rows]
}

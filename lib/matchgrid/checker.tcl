# matchgrid: matched-group checker (docs/matched_groups.md). Plain Tcl: runs in tclsh and in Magic.
#
#   tclsh lib/matchgrid/checker.tcl cell.mag ?tolerance_um?
#   matchgrid::check_groups path ?tol?   -> list of {name PASS|FAIL reason}; prints nothing
#
# Reads the .mag file's own paint and labels (not its subcells: groups must be flat in the cell).
# Coordinates: .mag units are Magic internal units = lambda * n / d for a "magscale n d" header
# (none: 1 1); lambda is the tech's cifoutput scalefactor (ihp-sg13g2: 10 nm), read from the tech
# file when it can be found (build/tech/magic or $PDK_ROOT/<tech>/libs.tech/magic), else 10 nm.
# Prints "GROUP <name> PASS|FAIL <reason>" per mg_group; exit 1 when any fails or none exists.

namespace eval matchgrid {
    variable checker_dir [file dirname [file normalize [info script]]]
    # device layers (Magic .mag type names and aliases) per group kind
    variable check_device_types {
        npn  {pbase npn gemitterc gec}
        nmos {nmos nfet ntransistor}
        pmos {pmos pfet ptransistor}
        rppd {ppolyres pres rppd}
        cmim {mimcap mim capm mimcapcontact mimcapc mimcc capmc}
    }
    variable check_tap_types {
        psub  {psubdiff psubdiffcont psd psc ppd psubstratepdiff psubstratepcontact ppdiff}
        nwell {nsubdiff nsubdiffcont nsd nsc nnd nsubstratendiff nsubstratencontact nndiff}
    }
}

# lambda in um for a tech name, from its cifoutput scalefactor
proc matchgrid::_check_lambda {tech magfile} {
    set cands {}
    variable checker_dir
    set here $checker_dir
    lappend cands [file join $here .. .. build tech magic $tech.tech]
    if {[info exists ::env(PDK_ROOT)]} { lappend cands [file join $::env(PDK_ROOT) $tech libs.tech magic $tech.tech] }
    foreach f $cands {
        if {![file readable $f]} continue
        set fh [open $f]; set t [read $fh]; close $fh
        # the main tech file includes the cifout part ("include ihp-sg13g2-cifout")
        set dir [file dirname $f]
        foreach {- inc} [regexp -all -inline -line {^\s*include\s+(\S*cifout\S*)} $t] {
            foreach g [list [file join $dir $inc] [file join $dir $inc.tech]] {
                if {[file isfile $g] && [file readable $g]} { set fh [open $g]; append t \n[read $fh]; close $fh; break }
            }
        }
        set i [string first "\ncifoutput" $t]
        if {$i < 0} continue
        if {[regexp {\n\s*scalefactor\s+(\d+)\s*(nanometers)?} [string range $t $i end] -> sf nm]} {
            # "nanometers": 1 lambda = sf nm; else centimicrons
            return [expr {$nm ne "" ? $sf * 1e-3 : $sf * 1e-2}]
        }
    }
    return 0.01
}

# Parse a .mag: dict scale (um per unit), paint {type {rects}}, labels {{type x1 y1 x2 y2 text}}, uses n
proc matchgrid::read_mag {path} {
    if {![file readable $path]} { error "matchgrid::read_mag: cannot read '$path'" }
    set fh [open $path]; set txt [read $fh]; close $fh
    set lines [split $txt \n]
    if {[string trim [lindex $lines 0]] ne "magic"} { error "matchgrid::read_mag: '$path' is not a Magic .mag file" }
    set tech ""; set mn 1; set md 1; set sec ""; set paint {}; set labels {}; set uses 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^tech\s+(\S+)} $line -> tech]} continue
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> mn md]} continue
        if {[regexp {^<<\s*(\S+)\s*>>} $line -> sec]} continue
        if {[regexp {^use\s} $line]} { incr uses; continue }
        if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> a b c d]} {
            if {$sec ni {"" checkpaint labels properties end}} { dict lappend paint $sec [list $a $b $c $d] }
            continue
        }
        if {[regexp {^[rf]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(.*)$} $line -> t a b c d rest]} {
            set text [lindex [split $rest] end]
            lappend labels [list $t $a $b $c $d $text]
        }
    }
    set lam [_check_lambda $tech $path]
    set sc [expr {$lam * double($mn) / double($md)}]
    # convert to um
    set pu {}
    dict for {t rs} $paint {
        set l {}
        foreach r $rs { lappend l [lmap v $r {expr {$v * $sc}}] }
        dict set pu $t $l
    }
    set lu {}
    foreach lb $labels {
        lassign $lb t a b c d text
        lappend lu [list $t [expr {$a * $sc}] [expr {$b * $sc}] [expr {$c * $sc}] [expr {$d * $sc}] $text]
    }
    return [dict create scale $sc paint $pu labels $lu uses $uses tech $tech]
}

# Rects of the given types (um)
proc matchgrid::_rects_of {mag types} {
    set out {}
    dict for {t rs} [dict get $mag paint] {
        if {$t in $types} { lappend out {*}$rs }
    }
    return $out
}

proc matchgrid::_overlaps {r rects} {
    lassign $r x1 y1 x2 y2
    foreach q $rects {
        lassign $q a b c d
        if {min($x2, $c) - max($x1, $a) > 1e-6 && min($y2, $d) - max($y1, $b) > 1e-6} { return 1 }
    }
    return 0
}

# Is rect r fully covered by the union of rects? Returns "" or a point {x y} that is not covered.
proc matchgrid::_uncovered {r rects} {
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]; set ys [list $y1 $y2]; set rel {}
    foreach q $rects {
        lassign $q a b c d
        if {$c <= $x1 || $a >= $x2 || $d <= $y1 || $b >= $y2} continue
        lappend rel $q
        foreach v [list $a $c] { if {$v > $x1 && $v < $x2} { lappend xs $v } }
        foreach v [list $b $d] { if {$v > $y1 && $v < $y2} { lappend ys $v } }
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        if {[lindex $xs $i+1] - [lindex $xs $i] < 1e-7} continue
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {[lindex $ys $j+1] - [lindex $ys $j] < 1e-7} continue
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set ok 0
            foreach q $rel {
                lassign $q a b c d
                if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} { set ok 1; break }
            }
            if {!$ok} { return [list $cx $cy] }
        }
    }
    return ""
}

proc matchgrid::_fmt {v} { return [format %.3f $v] }

# Check one group; returns {pass reason}
proc matchgrid::_check_group {mag g rings units tol} {
    variable check_device_types
    variable check_tap_types
    lassign $g name kind sides pat gx1 gy1 gx2 gy2
    set fails {}
    # ---- pattern
    if {[catch {pattern_check [split $pat /-]} rows]} { return [list 0 "bad pattern label '$pat': $rows"] }
    if {![dict exists $check_device_types $kind]} { return [list 0 "unknown kind '$kind'"] }
    if {$sides eq "none"} { set sides "" }
    if {[catch {pattern_sides_ok $rows $sides} why]} { return [list 0 "bad sides '$sides'"] }
    if {$why ne ""} { lappend fails "sides: $why" }
    set nr [llength $rows]; set nc [string length [lindex $rows 0]]
    set px [expr {($gx2 - $gx1) / $nc}]; set py [expr {($gy2 - $gy1) / $nr}]
    # ---- ring: a ring named like the group, else any ring whose inner box encloses the group
    set ring ""
    foreach r $rings { if {[lindex $r 0] eq $name} { set ring $r } }
    if {$ring eq ""} {
        foreach r $rings {
            lassign $r rn rk rw a b c d
            if {$a + $rw <= $gx1 + 1e-6 && $b + $rw <= $gy1 + 1e-6 && $c - $rw >= $gx2 - 1e-6 && $d - $rw >= $gy2 - 1e-6} { set ring $r; break }
        }
    }
    if {$ring eq ""} {
        lappend fails "ring: no mg_ring mark for the group"
    } else {
        lassign $ring rn rk rw a b c d
        if {![dict exists $check_tap_types $rk]} {
            lappend fails "ring: unknown ring kind '$rk'"
        } elseif {!($a + $rw <= $gx1 + 1e-6 && $b + $rw <= $gy1 + 1e-6 && $c - $rw >= $gx2 - 1e-6 && $d - $rw >= $gy2 - 1e-6)} {
            lappend fails "ring: ring $rn does not enclose the group"
        } else {
            set taps [_rects_of $mag [dict get $check_tap_types $rk]]
            set band [list [list $a $b $c [expr {$b + $rw}]] [list $a [expr {$d - $rw}] $c $d] \
                          [list $a $b [expr {$a + $rw}] $d] [list [expr {$c - $rw}] $b $c $d]]
            set gaps {}
            foreach s {bottom top left right} bx $band {
                set u [_uncovered $bx $taps]
                if {$u ne ""} { lappend gaps "$s at ([_fmt [lindex $u 0]], [_fmt [lindex $u 1]])" }
            }
            if {[llength $gaps]} { lappend fails "ring: $rn $rk tap paint open: [join $gaps {, }]" }
        }
    }
    # ---- units
    set dev [_rects_of $mag [dict get $check_device_types $kind]]
    set byrc {}
    foreach u $units {
        lassign $u un l r c x1 y1 x2 y2
        if {$un ne $name} continue
        if {[dict exists $byrc $r,$c]} { lappend fails "unit $l row $r col $c: duplicate mark"; continue }
        dict set byrc $r,$c $u
    }
    set cent {}
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set want [string index [lindex $rows $r] $c]
            if {$want eq "."} {
                if {[dict exists $byrc $r,$c]} { lappend fails "unit row $r col $c: marked but the pattern has '.'" }
                continue
            }
            if {![dict exists $byrc $r,$c]} { lappend fails "unit $want row $r col $c: no mg_unit mark"; continue }
            lassign [dict get $byrc $r,$c] un l rr cc x1 y1 x2 y2
            if {$l ne $want} { lappend fails "unit row $r col $c: letter $l, pattern says $want" }
            set sx [expr {$gx1 + $c * $px}]; set sy [expr {$gy1 + $r * $py}]
            if {abs($x1 - $sx) > $tol || abs($y1 - $sy) > $tol || abs($x2 - $sx - $px) > $tol || abs($y2 - $sy - $py) > $tol} {
                lappend fails "unit $l row $r col $c: mark off its site by ([_fmt [expr {$x1 - $sx}]], [_fmt [expr {$y1 - $sy}]]) um"
            }
            if {![_overlaps [list $x1 $y1 $x2 $y2] $dev]} {
                lappend fails "unit $l row $r col $c: no $kind device paint ([join [dict get $check_device_types $kind] /]) in its site"
            }
            if {$l ne "D"} {
                dict lappend cent $l [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            }
        }
    }
    foreach k [dict keys $byrc] {
        lassign [split $k ,] r c
        if {$r >= $nr || $c >= $nc} { lappend fails "unit mark row $r col $c outside the ${nr}x$nc pattern" }
    }
    # ---- centroid (for patterns that are common-centroid by construction; only when every
    #      site has its mark, else the missing mark is the reason)
    set missing [llength [lsearch -all $fails "*no mg_unit mark*"]]
    if {!$missing && [dict size $cent] >= 2 && [pattern_is_cc $rows]} {
        set ref ""; set bad 0; set txt {}
        dict for {l pts} $cent {
            set sx 0.0; set sy 0.0
            foreach p $pts { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
            set cx [expr {$sx / [llength $pts]}]; set cy [expr {$sy / [llength $pts]}]
            lappend txt "$l ([_fmt $cx], [_fmt $cy])"
            if {$ref eq ""} { set ref [list $cx $cy] } elseif {abs($cx - [lindex $ref 0]) > $tol || abs($cy - [lindex $ref 1]) > $tol} { set bad 1 }
        }
        if {$bad} { lappend fails "centroid: [join $txt {, }] differ by more than $tol um" }
    }
    if {[llength $fails]} { return [list 0 [join $fails "; "]] }
    set n [dict size $byrc]
    return [list 1 "$n units, ring [lindex $ring 0] closed, [expr {[pattern_is_cc $rows] ? "common centroid" : "no centroid claim"}]"]
}

proc matchgrid::check_groups {path {tol 0.01}} {
    if {![string is double -strict $tol] || $tol < 0} { error "matchgrid::check_groups: tolerance must be a number >= 0, got '$tol'" }
    set mag [read_mag $path]
    set groups {}; set rings {}; set units {}
    foreach lb [dict get $mag labels] {
        lassign $lb t x1 y1 x2 y2 text
        set f [split $text :]
        switch -- [lindex $f 0] {
            mg_group { lappend groups [list {*}[lrange $f 1 4] $x1 $y1 $x2 $y2] }
            mg_ring  {
                set w [lindex $f 3]
                if {![string is double -strict $w]} { set w 0.3 }
                lappend rings [list [lindex $f 1] [lindex $f 2] $w $x1 $y1 $x2 $y2]
            }
            mg_unit  { lappend units [list [lindex $f 1] [lindex $f 2] [lindex $f 3] [lindex $f 4] $x1 $y1 $x2 $y2] }
        }
    }
    set res {}
    foreach g $groups {
        if {[llength $g] != 8} { lappend res [list [lindex $g 0] FAIL "malformed mg_group mark"]; continue }
        lassign [_check_group $mag $g $rings $units $tol] ok why
        lappend res [list [lindex $g 0] [expr {$ok ? "PASS" : "FAIL"}] $why]
    }
    return $res
}

# command line: only when this file is the main script of a plain tclsh
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && ![llength [info commands magic::*]]} {
    set ::matchgrid::libdir [file dirname [file normalize [info script]]]
    source [file join $::matchgrid::libdir place.tcl]
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh checker.tcl cell.mag ?tolerance_um?"
        exit 2
    }
    if {[catch {matchgrid::check_groups {*}$::argv} res]} {
        puts "CHECK ERROR $res"
        exit 2
    }
    if {![llength $res]} {
        puts "NO GROUPS: no mg_group mark in [lindex $::argv 0]"
        exit 1
    }
    set rc 0
    foreach r $res {
        lassign $r n v why
        puts "GROUP $n $v $why"
        if {$v ne "PASS"} { set rc 1 }
    }
    exit $rc
}

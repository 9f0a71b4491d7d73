# matchgrid: sg13_lv_nmos / sg13_lv_pmos drawn directly in Magic (own geometry).
# Fingers along x, gates vertical. Origin (x,y) = lower-left corner of the active area.
#   w: width per finger (um, >= 0.3 so a contact fits), l: gate length (>= 0.13), ng: fingers.
#   Columns of S/D contacts: even columns = source, odd = drain.
#   ng = 1: S and D are the two Metal1 columns.  ng > 1: sources joined by a Metal1 bus below
#   the device, drains by a Metal2 strip (via1 on each drain column), gates by a poly bar on top.
#   body: none  -> no tie drawn (the caller must tie the body, or it floats)
#         strip -> a tap strip below (p+ in substrate for nmos, n+ in the nwell for pmos); pin b
#   tie_source 1 -> the source bus / column is joined to the body strip in Metal1 (needs body strip)
# Returns dict: d s g [b] (Metal1 boxes; d is Metal2 when ng > 1), bbox.

proc matchgrid::mos_defaults {} {
    return [dict create type n x 0 y 0 w 1.0 l 0.13 ng 1 body none tie_source 0]
}
proc matchgrid::nmos_defaults {} { return [dict replace [mos_defaults] type n] }
proc matchgrid::pmos_defaults {} { return [dict replace [mos_defaults] type p] }

proc matchgrid::mos_check {params} {
    set p [_params mos [mos_defaults] {type enum:n|p x coord y coord w {len 0.3} l {len 0.13}
        ng {int 1} body enum:none|strip tie_source enum:0|1} $params]
    if {[dict get $p tie_source] && [dict get $p body] ne "strip"} {
        error "matchgrid::mos: tie_source 1 needs body strip"
    }
    if {[dict get $p ng] > 1 && [dict get $p w] < 0.45} {
        error "matchgrid::mos: w=[dict get $p w] is below the minimum 0.45 for ng > 1 (Metal1 area next to the source bus)"
    }
    if {[dict get $p ng] > 64} { error "matchgrid::mos: ng=[dict get $p ng] is above 64" }
    return $p
}
proc matchgrid::nmos_check {params} { return [mos_check [dict replace $params type n]] }
proc matchgrid::pmos_check {params} { return [mos_check [dict replace $params type p]] }

proc matchgrid::mos_draw {params} {
    set p [mos_check $params]
    dict with p {}
    if {$type eq "n"} {
        set diff ndiff; set fet nfet; set dc ndc
    } else {
        set diff pdiff; set fet pfet; set dc pdc
    }
    set pitch [expr {$l + 0.38}]
    set dx2 [expr {$x + $ng * $pitch + 0.30}]
    set y2 [expr {$y + $w}]
    # well (pmos) first, then active, gates, poly
    if {$type eq "p"} {
        # nwell encloses the p+ active by 0.31 and the n+ body strip by >= 0.24
        set wb [expr {$body eq "strip" ? 1.4 : 0.31}]
        set wx [expr {$body eq "strip" ? 0.45 : 0.31}]
        rect nwell [expr {$x - $wx}] [expr {$y - $wb}] [expr {$dx2 + $wx}] [expr {$y2 + 0.31}]
    }
    rect $diff $x $y $dx2 $y2
    # gate poly bar on top: at least 0.30 wide so a poly contact fits
    set g0 [expr {$x + 0.34}]
    set gN [expr {$x + 0.34 + ($ng - 1) * $pitch + $l}]
    set ext [expr {$l < 0.30 ? [snap [expr {(0.30 - $l) / 2.0 + 0.0025}]] : 0}]
    set bx1 [expr {$g0 - $ext}]; set bx2 [expr {$gN + $ext}]
    for {set j 0} {$j < $ng} {incr j} {
        set gx [expr {$g0 + $j * $pitch}]
        rect $fet $gx $y [expr {$gx + $l}] $y2
        rect poly $gx [expr {$y - 0.18}] [expr {$gx + $l}] $y
        rect poly $gx $y2 [expr {$gx + $l}] [expr {$y2 + 0.18}]
    }
    rect poly $bx1 [expr {$y2 + 0.18}] $bx2 [expr {$y2 + 0.48}]
    rect pc [expr {$bx1 + 0.07}] [expr {$y2 + 0.25}] [expr {$bx2 - 0.07}] [expr {$y2 + 0.41}]
    # gate Metal1 pad (min area 0.09 um^2)
    set gmx1 [expr {$bx1 + 0.02}]; set gmx2 [expr {$bx2 - 0.02}]
    if {$gmx2 - $gmx1 < 0.36} {
        set c [expr {($gmx1 + $gmx2) / 2.0}]
        set gmx1 [snap [expr {$c - 0.18}]]; set gmx2 [snap [expr {$c + 0.18}]]
    }
    set gpad [list $gmx1 [expr {$y2 + 0.20}] $gmx2 [expr {$y2 + 0.46}]]
    rect metal1 {*}$gpad
    # S/D contact columns and Metal1 (0.22 wide so via1 fits)
    set mlen [expr {$w - 0.04}]
    set mbot [expr {$y + 0.02}]
    if {0.22 * $mlen < 0.09} { set mbot [snap [expr {$y2 - 0.02 - 0.09 / 0.22 - 0.005}]] }
    set cols {}
    for {set i 0} {$i <= $ng} {incr i} {
        set cx [expr {$x + 0.07 + $i * $pitch}]
        rect $dc $cx [expr {$y + 0.07}] [expr {$cx + 0.16}] [expr {$y2 - 0.07}]
        set mb [list [expr {$cx - 0.03}] $mbot [expr {$cx + 0.19}] [expr {$y2 - 0.02}]]
        rect metal1 {*}$mb
        lappend cols $mb
    }
    set res [dict create g $gpad]
    # body strip below
    set tapy [expr {$y - 1.1}]
    if {$body eq "strip"} {
        set tw [expr {$dx2 - $x + 0.4}]
        set t [tap_draw [list type [expr {$type eq "n" ? "p" : "n"}] x [expr {$x - 0.2}] y $tapy w [snap $tw] h 0.3]]
        dict set res b [dict get $t b]
    }
    # sources
    if {$ng == 1} {
        set sb [lindex $cols 0]
        if {$tie_source} {
            lassign $sb a b c d
            rect metal1 $a [expr {$tapy + 0.1}] $c $d
            set sb [list $a [expr {$tapy + 0.1}] $c $d]
        }
        dict set res s $sb
        dict set res d [lindex $cols 1]
    } else {
        set busy1 [expr {$y - 0.46}]; set busy2 [expr {$y - 0.20}]
        for {set i 0} {$i <= $ng} {incr i 2} {
            lassign [lindex $cols $i] a b c d
            rect metal1 $a $busy1 $c $d
        }
        set last [expr {$ng % 2 ? $ng - 1 : $ng}]
        set sbus [list [lindex $cols 0 0] $busy1 [lindex $cols $last 2] $busy2]
        rect metal1 {*}$sbus
        if {$tie_source} {
            for {set i 0} {$i <= $ng} {incr i 2} {
                lassign [lindex $cols $i] a b c d
                rect metal1 $a [expr {$tapy + 0.1}] $c $busy2
            }
        }
        dict set res s $sbus
        # drains: via1 at mid height, Metal2 strip
        set vy [snap [expr {$y + $w / 2.0 - 0.1}]]
        for {set i 1} {$i <= $ng} {incr i 2} {
            lassign [lindex $cols $i] a b c d
            rect via1 [expr {$a + 0.01}] $vy [expr {$a + 0.21}] [expr {$vy + 0.2}]
        }
        set lastd [expr {$ng % 2 ? $ng : $ng - 1}]
        set sx1 [expr {[lindex $cols 1 0] - 0.04}]; set sx2 [expr {[lindex $cols $lastd 2] + 0.04}]
        if {$sx2 - $sx1 < 0.5} {
            set c [expr {($sx1 + $sx2) / 2.0}]; set sx1 [snap [expr {$c - 0.25}]]; set sx2 [snap [expr {$c + 0.25}]]
        }
        set dstrip [list $sx1 [expr {$vy - 0.05}] $sx2 [expr {$vy + 0.25}]]
        rect metal2 {*}$dstrip
        dict set res d $dstrip
    }
    set bm [expr {$body eq "strip" ? 0.45 : 0.31}]
    dict set res bbox [list [expr {$x - $bm}] [expr {$body eq "strip" ? $y - 1.4 : $y - 0.46}] [expr {$dx2 + $bm}] [expr {$y2 + 0.48}]]
    return $res
}
proc matchgrid::nmos_draw {params} { return [mos_draw [dict replace $params type n]] }
proc matchgrid::pmos_draw {params} { return [mos_draw [dict replace $params type p]] }

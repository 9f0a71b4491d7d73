# matchgrid: npn13G2 drawn in Magic with the PATCHED kit tech (flow/magic_tech.tcl ->
# build/tech/magic/ihp-sg13g2.magicrc).  The emitter core (emitter window, Activ.mask, nSD:block
# outlines, collector Activ, base contact bar) follows the process-fixed npn13G2 structure; the
# layers were taken from the kit's SG13_dev npn13G2 PCell as a reference.  The substrate ring is
# our own: a contacted p+ ring (psd/psc) with a metal1 ring carrying the substrate pin.
#
#   matchgrid::npn_draw {Nx 1 ...}   draws into the current edit cell, origin = first emitter centre.
# Parameters (dict): Nx (emitters, 1..10), we (0.07, fixed), le (0.9, fixed by the model, may be set
# smaller only with allow_small_emitter 1, for offset studies), cpin bpin epin subpin (pin names),
# ring (1: draw the substrate ring), ports (1: make ports).
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
package provide matchgrid::npn 0.1
namespace eval matchgrid {
    variable npn_pitch 1.85   ;# emitter pitch of the npn13G2 structure (um)
}

proc matchgrid::npn_defaults {} {
    return {Nx 1 we 0.07 le 0.9 cpin C bpin B epin E subpin sub! ring 1 ports 1 allow_small_emitter 0}
}

# The drawn unit's emitter as SPICE instance parameters ("we=70n le=0.9u", from npn_defaults):
# the schematics carry it on every npn13G2 so that netgen compares it with the extraction.
proc matchgrid::npn_emitter_spice {} {
    set d [npn_defaults]
    return [format "we=%gn le=%gu" [expr {[dict get $d we] * 1000}] [dict get $d le]]
}
# xschem attributes of one npn13G2 unit instance (kit symbol sg13g2_pr/npn13G2.sym): the kit's
# model name, and a format of its own because the symbol's writes only Nx, not the emitter.
proc matchgrid::npn_xschem_attrs {name nx} {
    lassign [split [npn_emitter_spice]] we le
    return "name=$name\nmodel=npn13G2\nspiceprefix=X\nNx=$nx\n$we\n$le\nformat=\"@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le\"\n"
}

# The numeric ranges (matchgrid::num) of npn_check; allow_small_emitter 1 widens le to 0.2..0.9.
proc matchgrid::npn_spec {} {
    return {Nx {int 1 10 "emitters of one npn13G2 (the kit's nxmax)"} we {real 0.07 0.07 "fixed for npn13G2"}
        le {real 0.9 0.9 "fixed for npn13G2 (allow_small_emitter 1 for a deliberate fault)"}
        ring enum:0|1 ports enum:0|1 allow_small_emitter enum:0|1}
}
proc matchgrid::npn_check {params} {
    if {[catch {llength $params} n] || $n % 2} { error "matchgrid::npn: parameters must be a dict (key value ...), got '$params'" }
    set p [npn_defaults]
    foreach k [dict keys $params] {
        if {![dict exists $p $k]} { error "matchgrid::npn: unknown parameter '$k' (known: [dict keys $p])" }
        dict set p $k [dict get $params $k]
    }
    set spec [npn_spec]
    foreach k {Nx we} { num npn $k [dict get $p $k] {*}[dict get $spec $k] }
    if {[dict get $p allow_small_emitter] ni {0 1}} { error "matchgrid::npn: allow_small_emitter must be 0/1" }
    if {[dict get $p allow_small_emitter]} {
        num npn le [dict get $p le] real 0.2 0.9 "allow_small_emitter 1: a deliberately short emitter"
    } else {
        num npn le [dict get $p le] {*}[dict get $spec le]
    }
    foreach k {cpin bpin epin subpin} {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_!\[\]]*$} [dict get $p $k]]} { error "matchgrid::npn: bad pin name $k='[dict get $p $k]'" }
    }
    foreach k {ring ports} {
        if {[dict get $p $k] ni {0 1}} { error "matchgrid::npn: $k must be 0/1" }
    }
    return $p
}

# box in microns
proc matchgrid::_box {x1 y1 x2 y2} { box_um $x1 $y1 $x2 $y2 npn raw }
proc matchgrid::_paint {layer x1 y1 x2 y2} { _box $x1 $y1 $x2 $y2; paint $layer }
proc matchgrid::_poly {layer pts} {
    _far npn {*}$pts
    set args {}
    foreach {x y} $pts { lappend args ${x}um ${y}um }
    polygon $layer {*}$args
}
proc matchgrid::_port {name layer x1 y1 x2 y2 ports} {
    _box $x1 $y1 $x2 $y2
    label $name c $layer
    if {$ports} { port make }
}

# a text on the comment layer (no paint)
proc matchgrid::_text {txt x y} {
    _box $x $y $x $y
    label $txt c space
    select area label
    setlabel sticky 1
    setlabel layer comment
    select clear
}

# Returns a dict with the bounding box (um) and the pin names.
proc matchgrid::npn_draw {params} {
    set p [npn_check $params]
    dict with p {}
    variable npn_pitch
    set s $npn_pitch
    set hl [expr {$le / 2.0}]
    set curunits [units]
    units internal
    box values 0 0 0 0
    set xl [expr {-0.925}]
    set xr [expr {0.925 + ($Nx - 1) * $s}]
    for {set i 0} {$i < $Nx} {incr i} {
        set x [expr {$i * $s}]
        # device area (pbase -> nSD:block, drawn 0.04 larger: cifout shrinks it by 0.04)
        _poly npn [list [expr {$x-1.015}] -2.47 [expr {$x-1.015}] -0.86 [expr {$x-0.595}] -0.44 \
                       [expr {$x-0.595}] 0.73 [expr {$x-0.345}] 0.98 [expr {$x+0.345}] 0.98 \
                       [expr {$x+0.595}] 0.73 [expr {$x+0.595}] -0.44 [expr {$x+1.015}] -0.86 \
                       [expr {$x+1.015}] -2.47]
        # emitter region (-> Activ.mask 1/20)
        _poly nemitter [list [expr {$x-0.235}] -0.83 [expr {$x-0.445}] -0.62 [expr {$x-0.925}] -0.62 \
                            [expr {$x-0.925}] 0.98 [expr {$x+0.925}] 0.98 [expr {$x+0.925}] -0.62 \
                            [expr {$x+0.445}] -0.62 [expr {$x+0.235}] -0.83]
        # emitter window (-> EmWind 33/0, HeatTrans 51/0), a contact to metal1 in the patched tech
        _paint gec [expr {$x-0.035}] -$hl [expr {$x+0.035}] $hl
        # emitter metal1 strip and via1 to the metal2 emitter bus
        _paint m1 [expr {$x-0.35}] -0.785 [expr {$x+0.35}] 0.77
        _paint via1 [expr {$x-0.305}] -0.725 [expr {$x+0.305}] 0.705
        # base contact bar
        _paint pbc [expr {$x-0.76}] -1.22 [expr {$x+0.76}] -1.06
    }
    # collector: n+ active along the top, contacted
    _paint ndiff $xl 0.98 $xr 1.28
    _paint ndc [expr {$xl+0.1}] 1.05 [expr {$xr-0.1}] 1.21
    _paint m1 $xl 1.01 $xr 1.25
    _paint m1 [expr {$xl-0.05}] -1.26 [expr {$xr+0.05}] -1.02
    _paint m2 $xl -0.785 $xr 0.77
    set cx [expr {($xl + $xr) / 2.0}]
    _port $cpin m1 [expr {$cx-0.1}] 1.03 [expr {$cx+0.1}] 1.23 $ports
    _port $bpin m1 [expr {$cx-0.1}] -1.24 [expr {$cx+0.1}] -1.04 $ports
    _port $epin m2 [expr {$cx-0.1}] -0.1 [expr {$cx+0.1}] 0.1 $ports
    # Device texts inside TRANS (-> TEXT 63/0 with the patched tech).  The kit DRC deck applies
    # its npn13G2 exceptions only to a TRANS carrying TEXT "npn13G2" and covering a Metal2 pin
    # that touches a TEXT "E".
    _text npn13G2 $cx 2.3
    _text E $cx 0.0
    _text C $cx 1.13
    _text B $cx -1.14
    set bb [list $xl -1.26 $xr 1.28]
    if {$ring} {
        # substrate ring: inner edge 1.725 left/right of the outer device edges, 1.80 above the
        # collector, 0.16 below the nSD:block (TRANS grows to 0.2 inside it)
        set ri [list [expr {$xl-1.725}] -2.63 [expr {$xr+1.725}] 3.08]
        lassign $ri a b c d
        set w 0.5
        _paint psd [expr {$a-$w}] [expr {$b-$w}] [expr {$c+$w}] $b
        _paint psd [expr {$a-$w}] $d [expr {$c+$w}] [expr {$d+$w}]
        _paint psd [expr {$a-$w}] $b $a $d
        _paint psd $c $b [expr {$c+$w}] $d
        set e 0.17
        _paint psc [expr {$a-$w+$e}] [expr {$b-$w+$e}] [expr {$c+$w-$e}] [expr {$b-$e}]
        _paint psc [expr {$a-$w+$e}] [expr {$d+$e}] [expr {$c+$w-$e}] [expr {$d+$w-$e}]
        _paint psc [expr {$a-$w+$e}] [expr {$b-$e}] [expr {$a-$e}] [expr {$d+$e}]
        _paint psc [expr {$c+$e}] [expr {$b-$e}] [expr {$c+$w-$e}] [expr {$d+$e}]
        _paint m1 [expr {$a-$w}] [expr {$b-$w}] [expr {$c+$w}] $b
        _paint m1 [expr {$a-$w}] $d [expr {$c+$w}] [expr {$d+$w}]
        _paint m1 [expr {$a-$w}] $b $a $d
        _paint m1 $c $b [expr {$c+$w}] $d
        _port $subpin m1 [expr {$cx-0.2}] [expr {$b-$w+0.05}] [expr {$cx+0.2}] [expr {$b-0.05}] $ports
        set bb [list [expr {$a-$w}] [expr {$b-$w}] [expr {$c+$w}] [expr {$d+$w}]]
    }
    units {*}$curunits
    return [dict create bbox $bb pins [list $cpin $bpin $epin $subpin] Nx $Nx we $we le $le]
}

# Emitter-area route for simulation (pure Tcl, no Magic needed).
# The kit's VBIC npn13G2 scales with Nx only; we/le on the instance are ignored by the model.
# Rewrites every npn13G2 instance line of a SPICE netlist (as written by Magic ext2spice) so that
# Nx = Nx_drawn * (we*le) / (0.07u*0.9u): a drawn emitter smaller than the model's 0.063 um^2 then
# simulates with proportionally smaller saturation current (and the other area-scaled parameters).
# Returns the number of instances rewritten.  Errors on an npn13G2 line without we= and le=.
proc matchgrid::_spice_num {v} {
    array set sc {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkgt])?$} $v -> num suf]} { error "matchgrid::npn: cannot parse number '$v'" }
    if {$suf eq ""} { return [expr {double($num)}] }
    return [expr {$num * $sc([string tolower $suf])}]
}
proc matchgrid::npn_area_scale {infile outfile {we0 0.07e-6} {le0 0.9e-6}} {
    set fh [open $infile r]; set lines [split [read $fh] \n]; close $fh
    set n 0; set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*X\S*(\s+\S+){4}\s+npn13g2(\s|$)} $line]} {
            set nx 1.0
            if {![regexp -nocase {\swe=(\S+)} $line -> we] || ![regexp -nocase {\sle=(\S+)} $line -> le]} {
                error "npn_area_scale: npn13G2 instance without we=/le=: $line"
            }
            if {[regexp -nocase {\snx=(\S+)} $line -> nxs]} { set nx [_spice_num $nxs] }
            set f [expr {[_spice_num $we] * [_spice_num $le] / ($we0 * $le0)}]
            set line [regsub -all -nocase {\s+nx=\S+} $line ""]
            append line [format " Nx=%.6g" [expr {$nx * $f}]]
            incr n
        }
        lappend out $line
    }
    set fh [open $outfile w]; puts -nonewline $fh [join $out \n]; close $fh
    return $n
}

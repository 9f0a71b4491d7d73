# matchgrid: our own static CMOS logic on sg13_lv (issue 8), drawn in Magic from one description.
#
# A logic block is a list of gate instances  {type name pinmap ?params?}  (pinmap: pin -> net).
# The same list gives
#   - the transistors (matchgrid::logic_devices)       -> SPICE subcircuit (logic_spice) and
#     the xschem schematic (logic_xschem, flat, kit symbols sg13_lv_nmos/pmos);
#   - the layout (matchgrid::logic_row_draw, needs Magic): one row, VSS rail (p+ tap) at the
#     bottom, NMOS strips, a routing channel, PMOS strips in an nwell, VDD rail (n+ tap) on top.
#
# Transistor strips. Every gate is made of strips: one active island with a list of columns
# alternating  contact-column  gate  contact-column ... contact-column;  a column entry is a net
# or "-" (no contact: shared diffusion of a series stack). Slots of 0.48 um: column i of a strip
# sits in slot s0+2i, gate i in slot s0+2i+1, so every slot carries at most one NMOS-side pin and
# one PMOS-side pin. Routing (correct by construction, no search):
#   - NMOS source columns on VSS and PMOS columns on VDD go straight to their rail in Metal1;
#   - every other NMOS-side pin (column or gate pad) rises as a vertical Metal2 stub into the
#     channel; every PMOS-side pin goes down through a via stack as a vertical Metal4 stub;
#   - each net owns one horizontal Metal3 track segment from its leftmost to its rightmost pin
#     (left-edge packing: segments of different nets share a track when 2 slots apart);
#     via2 (Metal2 stubs) or via3 (Metal4 stubs) only where a stub meets its own net's track;
#   - gates tied to VSS/VDD (and any other pin on a supply) use a VSS/VDD track that a feed
#     stub at slot 0 joins to its rail.
#
# Gate types (pins; params with defaults, widths per finger in um, l = 0.13):
#   inv   a y            wn 0.6 wp 1.2 nf 1 (fingers)
#   nand2 a b y          wn 0.9 wp 1.2        nand3 a b c y   wn 1.2 wp 1.2
#   nor2  a b y          wn 0.6 wp 2.0        nor3  a b c y   wn 0.6 wp 2.4
#   aoi22 a b c d y      y = !(a.b + c.d)       wn 1.0 wp 2.0
#   maj3b a b c y        y = !maj(a,b,c)        wn 0.9 wp 1.8
#   tgate a y en enb     pass a<->y when en=1   wn 0.9 wp 1.8
#   c2inv a y en enb     y = !a when en=1       wn 0.6 wp 1.2
#   pload y              PMOS load, gate on VSS wp 0.5 lp 0.5
#   pbias g y            PMOS load (or, with g = y, its bias diode), gate on g  wp 0.5 lp 0.5
#   pswitch a y en       one PMOS between a and y, on when en = 0 (body VDD)      wp 2.0
#                        (the comparator's preamp-output equaliser: a, y above VDD - Vtp)
#   npar  i0..ik y       parallel NMOS pull-downs to VSS, one per input (n = k+1) wn 0.6
#   abbar a b y          y = a.!b  (inv + nor2)           composite
#   tff   clk clkb q qn   rising-edge toggle flip-flop (a JK flip-flop with J = K = 1): C2MOS
#         master and slave (clocked inverter + inverter + clocked-inverter keeper), loop
#         qn -> master -> slave -> qn of three gates and no transmission gate; q, qn inverter outputs
#   jkff  j kb clk clkb q qn  rising-edge JK-bar flip-flop: D = j.!q + kb.q from an AOI22
#         (!D), TG master (open while clk=0), TG slave, C2MOS keepers; q and qn are inverter
#         outputs (the slave's storage node stays inside). (A TG 2:1 mux for the J/K choice was
#         tried: two TGs in series into the master were too slow at ss in the extracted layout.)
# Every type has <type>_defaults, <type>_check and <type>_draw (draws that one gate as a row).
# All params except pins: any type also takes m (parallel copies of the whole gate).
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }

namespace eval matchgrid {
    variable logic_root [file normalize [file join [file dirname [info script]] .. ..]]
    variable logic_slot 0.48
    # track pitch (y) of the routing channel: 0.48 is the Metal3 minimum; wider cuts coupling
    variable logic_tpitch 0.72
    variable logic_types {
        inv   {pins {a y}         p {wn 0.6 wp 1.2 nf 1}}
        nand2 {pins {a b y}       p {wn 0.9 wp 1.2}}
        nand3 {pins {a b c y}     p {wn 1.2 wp 1.2}}
        nor2  {pins {a b y}       p {wn 0.6 wp 2.0}}
        nor3  {pins {a b c y}     p {wn 0.6 wp 2.4}}
        aoi22 {pins {a b c d y}   p {wn 1.0 wp 2.0}}
        maj3b {pins {a b c y}     p {wn 0.9 wp 1.8}}
        tgate {pins {a y en enb}  p {wn 0.9 wp 1.8}}
        c2inv {pins {a y en enb}  p {wn 0.6 wp 1.2}}
        pload {pins {y}           p {wp 0.5 lp 0.5}}
        pbias {pins {g y}         p {wp 0.5 lp 0.5}}
        pswitch {pins {a y en}    p {wp 2.0}}
        npar  {pins {}            p {wn 0.6 n 2}}
        abbar {pins {a b y}       p {wn 0.6 wp 1.2}}
        jkff  {pins {j kb clk clkb q qn} p {}}
        tff   {pins {clk clkb q qn} p {}}
    }
}

# ---------------------------------------------------------------- gate definitions
proc matchgrid::logic_type_pins {type params} {
    variable logic_types
    if {$type eq "npar"} {
        set n [expr {[dict exists $params n] ? [dict get $params n] : 2}]
        set l {}
        for {set i 0} {$i < $n} {incr i} { lappend l i$i }
        return [concat $l y]
    }
    return [dict get $logic_types $type pins]
}

# Parameters of one gate instance, checked. Returns the full dict (defaults filled, m added).
proc matchgrid::logic_params {type params} {
    variable logic_types
    if {![dict exists $logic_types $type]} {
        error "matchgrid::logic: unknown gate type '$type' (known: [dict keys $logic_types])"
    }
    set d [dict merge [dict get $logic_types $type p] {m 1}]
    return [_params $type $d [_logic_spec] $params]
}
proc matchgrid::_logic_spec {} {
    variable mos_l_range
    set w {len 0.5 10 "a strip's finger: 0.5 um; 10 um per finger: the model's limit"}
    return [list wn $w wp $w lp $mos_l_range nf {int 1 16 "fingers of a strip"} \
        n {int 1 16 "parallel inputs of npar"} m {int 1 16 "copies of the gate"}]
}

# Strips of one primitive, nets given by pin names. Returns {{side w l cols} ...}.
proc matchgrid::_logic_prim {type p} {
    dict with p {}
    switch -- $type {
        inv {
            set cn {VSS}; set cp {VDD}
            for {set i 1} {$i <= $nf} {incr i} {
                lappend cn a [expr {$i % 2 ? "y" : "VSS"}]
                lappend cp a [expr {$i % 2 ? "y" : "VDD"}]
            }
            return [list [list n $wn 0.13 $cn] [list p $wp 0.13 $cp]]
        }
        nand2 { return [list [list n $wn 0.13 {VSS b - a y}] [list p $wp 0.13 {VDD a y b VDD}]] }
        nand3 { return [list [list n $wn 0.13 {VSS c - b - a y}] [list p $wp 0.13 {VDD a y b VDD c y}]] }
        nor2  { return [list [list n $wn 0.13 {VSS a y b VSS}] [list p $wp 0.13 {VDD a - b y}]] }
        nor3  { return [list [list n $wn 0.13 {VSS a y b VSS c y}] [list p $wp 0.13 {VDD a - b - c y}]] }
        aoi22 { return [list [list n $wn 0.13 {VSS b - a y c - d VSS}] [list p $wp 0.13 {y c x a VDD b x d y}]] }
        maj3b { return [list [list n $wn 0.13 {VSS a - b y c x a VSS b x}] [list p $wp 0.13 {VDD a - b y c z a VDD b z}]] }
        tgate { return [list [list n $wn 0.13 {a en y}] [list p $wp 0.13 {a enb y}]] }
        c2inv { return [list [list n $wn 0.13 {VSS a - en y}] [list p $wp 0.13 {VDD a - enb y}]] }
        pload { return [list [list p $wp $lp {VDD VSS y}]] }
        pbias { return [list [list p $wp $lp {VDD g y}]] }
        pswitch { return [list [list p $wp 0.13 {a en y}]] }
        npar {
            set c {VSS}
            for {set i 0} {$i < $n} {incr i} { lappend c i$i [expr {$i % 2 ? "VSS" : "y"}] }
            return [list [list n $wn 0.13 $c]]
        }
    }
    error "matchgrid::logic: $type is not a primitive"
}

# Composite gates: list of sub-instances {type name pinmap params} in the composite's pin names
# (other nets are internal).
proc matchgrid::_logic_comp {type p} {
    switch -- $type {
        abbar {
            set wn [dict get $p wn]; set wp [dict get $p wp]
            return [list [list inv i {a a y an} [list wn $wn wp $wp]] \
                         [list nor2 n {a an b b y y} [list wn $wn wp [expr {2 * $wp}]]]]
        }
        tff {
            return {
                {c2inv m1 {a qn y m en clkb enb clk} {wn 3.6 wp 7.2}}
                {inv   mi {a m y mb}                 {wn 0.6 wp 1.2}}
                {c2inv mk {a mb y m en clk enb clkb} {wn 0.5 wp 0.5}}
                {c2inv s1 {a m y s en clk enb clkb}  {wn 3.6 wp 7.2}}
                {inv   si {a s y qn}                 {wn 3.6 wp 7.2}}
                {c2inv sk {a qn y s en clkb enb clk} {wn 0.5 wp 0.5}}
                {inv   qi {a qn y q}                 {wn 2.4 wp 4.8}}
            }
        }
        jkff {
            return {
                {aoi22 g  {a j b qn c kb d q y x}    {wn 1.6 wp 3.2}}
                {tgate tm {a x y ma en clkb enb clk} {wn 1.5 wp 3.0}}
                {inv   im {a ma y mb}                {wn 1.6 wp 3.2}}
                {c2inv fm {a mb y ma en clk enb clkb} {wn 0.5 wp 0.5}}
                {tgate ts {a mb y sq en clk enb clkb} {wn 1.5 wp 3.0}}
                {inv   is {a sq y qn}                {wn 1.6 wp 3.2}}
                {c2inv fs {a qn y sq en clkb enb clk} {wn 0.5 wp 0.5}}
                {inv   iq {a qn y q}                 {wn 1.6 wp 3.2}}
            }
        }
    }
    return {}
}

# Flattens instances to strips: {{side w l cols inst} ...} with block nets; internal nets of
# gate <name> are called <name>__<net>. Checks pins: every pin of a gate must be connected.
proc matchgrid::logic_expand {insts {prefix ""}} {
    set out {}
    set names {}
    foreach in $insts {
        if {[llength $in] < 3 || [llength $in] > 4} {
            error "matchgrid::logic: instance must be {type name pinmap ?params?}, got '$in'"
        }
        lassign $in type name pinmap params
        set full "$prefix$name"
        if {[dict exists $names $full]} { error "matchgrid::logic: duplicate instance name '$full'" }
        dict set names $full 1
        set p [logic_params $type $params]
        set pins [logic_type_pins $type $p]
        if {[llength $pinmap] % 2} { error "matchgrid::logic: pin map of $full is not a dict" }
        foreach pn $pins {
            if {![dict exists $pinmap $pn]} { error "matchgrid::logic: pin $pn of $full ($type) is not connected" }
        }
        dict for {pn net} $pinmap {
            if {$pn ni $pins} { error "matchgrid::logic: $full ($type) has no pin '$pn' (pins: $pins)" }
        }
        for {set k 0} {$k < [dict get $p m]} {incr k} {
            set cname [expr {[dict get $p m] > 1 ? "${full}m$k" : $full}]
            set sub [_logic_comp $type $p]
            if {[llength $sub]} {
                # map composite pins; internal nets get the composite's prefix
                set mapped {}
                foreach s $sub {
                    lassign $s st sn sm sp
                    set nm {}
                    dict for {k2 v} $sm {
                        dict set nm $k2 [expr {[dict exists $pinmap $v] ? [dict get $pinmap $v] : "${cname}__$v"}]
                    }
                    lappend mapped [list $st $sn $nm $sp]
                }
                lappend out {*}[logic_expand $mapped "${cname}_"]
                continue
            }
            foreach s [_logic_prim $type $p] {
                lassign $s side w l cols
                set c2 {}
                foreach c $cols {
                    if {$c eq "-" || $c in {VDD VSS}} { lappend c2 $c; continue }
                    lappend c2 [expr {[dict exists $pinmap $c] ? [dict get $pinmap $c] : "${cname}__$c"}]
                }
                lappend out [list $side $w $l $c2 $cname]
            }
        }
    }
    return $out
}

# Transistors of a strip list: {{name n|p d g s w l} ...}; "-" columns become internal nodes.
proc matchgrid::logic_devices {strips} {
    set devs {}
    set k 0
    foreach s $strips {
        lassign $s side w l cols inst
        set n [expr {([llength $cols] - 1) / 2}]
        for {set i 0} {$i < $n} {incr i} {
            set a [lindex $cols [expr {2 * $i}]]
            set g [lindex $cols [expr {2 * $i + 1}]]
            set b [lindex $cols [expr {2 * $i + 2}]]
            if {$a eq "-"} { set a "${inst}__s${k}c$i" }
            if {$b eq "-"} { set b "${inst}__s${k}c[expr {$i + 1}]" }
            lappend devs [list "M[string map {/ _ . _} $inst]_$side$k$i" $side $a $g $b $w $l]
        }
        incr k
    }
    return $devs
}

proc matchgrid::_logic_um {v} { return [format %gu $v] }

# SPICE subcircuit (ngspice, kit subcircuit models) of a block.
proc matchgrid::logic_spice {name ports insts} {
    logic_case_check $insts $ports
    set s ".subckt $name [join $ports]\n"
    foreach d [logic_devices [logic_expand $insts]] {
        lassign $d dn side a g b w l
        set model [expr {$side eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set bulk [expr {$side eq "n" ? "VSS" : "VDD"}]
        append s "X[string range $dn 1 end] $a $g $b $bulk $model w=[_logic_um $w] l=[_logic_um $l] ng=1 m=1\n"
    }
    append s ".ends $name\n"
    return $s
}

# SPICE, netgen and Magic disagree on case: nets that differ only in case are an error.
proc matchgrid::logic_case_check {insts {ports {}}} {
    set seen {}
    foreach n [concat $ports [dict keys [logic_nets $insts]]] {
        set k [string tolower $n]
        if {[dict exists $seen $k] && [dict get $seen $k] ne $n} {
            error "matchgrid::logic: nets '[dict get $seen $k]' and '$n' differ only in case"
        }
        dict set seen $k $n
    }
}

# Nets of a block and where they are used: dict net -> count of device terminals.
proc matchgrid::logic_nets {insts} {
    set nets {}
    foreach d [logic_devices [logic_expand $insts]] {
        lassign $d dn side a g b
        foreach n [list $a $g $b] { dict incr nets $n }
    }
    return $nets
}

# ---------------------------------------------------------------- xschem schematic (flat)
# Writes <file>.sch (kit MOS symbols, lab_pins) and <file>.sym (box with the ports in order).
proc matchgrid::logic_xschem {file name ports insts {title ""}} {
    logic_case_check $insts $ports
    set devs [logic_devices [logic_expand $insts]]
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set gl {}
    foreach in $insts { lappend gl "[lindex $in 1]=[lindex $in 0]([join [dict values [lindex $in 2]] ,])" }
    set txt "$name: static CMOS on sg13_lv, [llength $devs] transistors. $title\nGates: "
    set line ""; set lines {}
    foreach g $gl { if {[string length $line] > 110} { lappend lines $line; set line "" }; append line "$g " }
    lappend lines $line
    append txt [join $lines "\n"]
    append txt "\nGenerated from the gate list by matchgrid::logic_xschem: do not edit by hand."
    append s "T {[string map {\{ ( \} )} $txt]} -400 -[expr {200 + 20 * [llength $lines]}] 0 0 0.2 0.2 {}\n"
    set i 0
    foreach pn $ports {
        set y [expr {-100 + $i * 30}]
        append s "C {devices/iopin.sym} -400 $y 0 1 {name=p[expr {$i + 1}] lab=$pn}\n"
        incr i
    }
    set i 0; set li 0
    foreach d $devs {
        lassign $d dn side a g b w l
        set x [expr {($i % 20) * 120}]; set y [expr {($i / 20) * 120}]
        set model [expr {$side eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set bulk [expr {$side eq "n" ? "VSS" : "VDD"}]
        append s "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$dn\nl=[_logic_um $l]\nw=[_logic_um $w]\nng=1\nm=1\nmodel=$model\nspiceprefix=X\n}\n"
        foreach {dx dy fl net} [list 20 -30 1 $a -20 0 0 $g 20 30 1 $b 20 0 1 $bulk] {
            append s "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $fl {name=l$li sig_type=std_logic lab=$net}\n"
            incr li
        }
        incr i
    }
    set fh [open $file.sch w]; puts -nonewline $fh $s; close $fh
    # symbol
    set n [llength $ports]
    set h [expr {($n - 1) * 20 + 40}]
    set y0 -20
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append s "L 4 -60 $y0 60 $y0 {}\nL 4 60 $y0 60 $h {}\nL 4 60 $h -60 $h {}\nL 4 -60 $h -60 $y0 {}\n"
    set i 0
    foreach pn $ports {
        set y [expr {$i * 20}]
        append s "L 4 -80 $y -60 $y {}\nB 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$pn dir=inout}\n"
        append s "T {$pn} -55 [expr {$y - 5}] 0 0 0.15 0.15 {}\n"
        incr i
    }
    append s "T {@symname} -20 [expr {$h - 30}] 0 0 0.2 0.2 {}\nT {@name} -55 -40 0 0 0.2 0.2 {}\n"
    set fh [open $file.sym w]; puts -nonewline $fh $s; close $fh
    return [llength $devs]
}

# ---------------------------------------------------------------- placement and routing plan
# Pure Tcl: slot positions of every strip and pin, track of every net. Returns a dict:
#   strips {{side w l cols inst s0} ...}  pins {{net side kind slot w} ...} (kind col|gate)
#   tracks {net -> {{track a b} ...}}  ntracks  nslots  wn wp (max widths)  feeds {VSS VDD}
proc matchgrid::logic_plan {insts} {
    set strips [logic_expand $insts]
    # group strips by instance, in order of appearance
    set order {}; set byinst {}
    foreach s $strips {
        set in [lindex $s 4]
        if {![dict exists $byinst $in]} { lappend order $in }
        dict lappend byinst $in $s
    }
    set slot 2
    set placed {}
    set wn 0.5; set wp 0.5
    foreach in $order {
        set xs(n) $slot; set xs(p) $slot
        foreach s [dict get $byinst $in] {
            lassign $s side w l cols
            if {$w > 10.0} { error "matchgrid::logic: finger width $w above 10 um ($in)" }
            lappend placed [list {*}$s $xs($side)]
            incr xs($side) [expr {[llength $cols] + 1}]
            if {$side eq "n"} { set wn [expr {max($wn, $w)}] } else { set wp [expr {max($wp, $w)}] }
        }
        set slot [expr {max($xs(n), $xs(p))}]
    }
    set nslots [expr {$slot + 1}]
    # pins
    set pins {}
    foreach s $placed {
        lassign $s side w l cols inst s0
        set i 0
        foreach c $cols {
            set sl [expr {$s0 + $i}]
            set kind [expr {$i % 2 ? "gate" : "col"}]
            incr i
            if {$c eq "-"} continue
            if {$kind eq "col" && (($side eq "n" && $c eq "VSS") || ($side eq "p" && $c eq "VDD"))} continue
            lappend pins [list $c $side $kind $sl $w]
        }
    }
    # intervals per net (feeds at slot 0 for supply nets)
    set iv {}
    foreach p $pins {
        lassign $p net side kind sl
        if {![dict exists $iv $net]} { dict set iv $net [list $sl $sl] }
        lassign [dict get $iv $net] a b
        dict set iv $net [list [expr {min($a, $sl)}] [expr {max($b, $sl)}]]
    }
    set feeds {}
    foreach net {VSS VDD} {
        if {[dict exists $iv $net]} {
            lassign [dict get $iv $net] a b
            dict set iv $net [list 0 $b]
            lappend feeds $net
        }
    }
    # left-edge packing, minimum length 1 slot, gap of 2 slots between segments on a track
    set ivl {}
    dict for {net ab} $iv {
        lassign $ab a b
        if {$b == $a} { incr b }
        lappend ivl [list $net $a $b]
    }
    set ivl [lsort -integer -index 1 [lsort -dictionary -index 0 $ivl]]
    set ends {}
    set tracks {}
    foreach x $ivl {
        lassign $x net a b
        set t -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 2 <= $a} { set t $k; break }
        }
        if {$t < 0} { lappend ends $b; set t [expr {[llength $ends] - 1}] } else { lset ends $t $b }
        dict set tracks $net [list $t $a $b]
    }
    return [dict create strips $placed pins $pins tracks $tracks ntracks [llength $ends] \
                nslots $nslots wn $wn wp $wp feeds $feeds]
}

# ---------------------------------------------------------------- layout (Magic)
# Draws a block as one row at the origin (slot 0 at x = 0, VSS rail bottom at y = 0).
# ports: port order (VDD and VSS are rail labels, other ports label their Metal3 track).
# Returns dict: bbox, plan, y (key heights).
proc matchgrid::logic_row_draw {insts ports} {
    logic_case_check $insts $ports
    variable logic_slot
    variable logic_tpitch
    set S $logic_slot
    set TP $logic_tpitch
    set plan [logic_plan $insts]
    dict with plan {}
    set nets [logic_nets $insts]
    foreach pn $ports {
        if {$pn ni {VDD VSS} && ![dict exists $tracks $pn]} { error "matchgrid::logic_row_draw: port $pn is not a net of the block" }
    }
    foreach pn {VDD VSS} { if {$pn ni $ports} { error "matchgrid::logic_row_draw: ports must include VDD and VSS" } }
    set xl -0.6
    set xr [snap [expr {($nslots) * $S + 0.6}]]
    # heights
    set yn 1.0
    set ychb [snap [expr {$yn + $wn + 0.48 + 0.30}]]
    set ytr0 [snap [expr {$ychb + 0.25}]]
    set ycht [snap [expr {$ytr0 + ($ntracks - 1) * $TP + 0.25}]]
    set yp [snap [expr {$ycht + 0.80}]]
    set yv [snap [expr {$yp + $wp + 0.60}]]
    # rails
    tap_draw [list type p x $xl y 0 w [snap [expr {$xr - $xl}]] h 0.4]
    tap_draw [list type n x $xl y $yv w [snap [expr {$xr - $xl}]] h 0.4]
    rect nwell [expr {$xl - 0.31}] [expr {$yp - 0.40}] [expr {$xr + 0.31}] [expr {$yv + 0.40 + 0.31}]
    # strips
    foreach s $strips {
        lassign $s side w l cols inst s0
        set ncol [llength $cols]
        set xa [expr {$s0 * $S}]
        set xb [expr {($s0 + $ncol - 1) * $S}]
        if {$side eq "n"} {
            set y1 $yn; set diff ndiff; set fet nfet; set dc ndc
        } else {
            set y1 $yp; set diff pdiff; set fet pfet; set dc pdc
        }
        set y2 [snap [expr {$y1 + $w}]]
        rect $diff [expr {$xa - 0.15}] $y1 [expr {$xb + 0.15}] $y2
        set i 0
        foreach c $cols {
            set xc [snap [expr {($s0 + $i) * $S}]]
            if {$i % 2 == 0} {
                if {$c ne "-"} {
                    rect $dc [expr {$xc - 0.08}] [expr {$y1 + 0.07}] [expr {$xc + 0.08}] [expr {$y2 - 0.07}]
                    rect metal1 [expr {$xc - 0.11}] [expr {$y1 + 0.02}] [expr {$xc + 0.11}] [expr {$y2 - 0.02}]
                    if {$side eq "n" && $c eq "VSS"} {
                        rect metal1 [expr {$xc - 0.11}] 0.2 [expr {$xc + 0.11}] [expr {$y1 + 0.1}]
                    } elseif {$side eq "p" && $c eq "VDD"} {
                        rect metal1 [expr {$xc - 0.11}] [expr {$y2 - 0.1}] [expr {$xc + 0.11}] [expr {$yv + 0.2}]
                    } elseif {$side eq "n"} {
                        rect via1 [expr {$xc - 0.10}] [expr {$y2 - 0.27}] [expr {$xc + 0.10}] [expr {$y2 - 0.07}]
                        _logic_stub metal2 $xc [expr {$y2 - 0.32}] $c $tracks $ytr0 via2
                    } else {
                        set yv0 [expr {$y1 + 0.07}]
                        rect via1 [expr {$xc - 0.10}] $yv0 [expr {$xc + 0.10}] [expr {$yv0 + 0.2}]
                        rect via2 [expr {$xc - 0.10}] $yv0 [expr {$xc + 0.10}] [expr {$yv0 + 0.2}]
                        rect via3 [expr {$xc - 0.10}] $yv0 [expr {$xc + 0.10}] [expr {$yv0 + 0.2}]
                        rect metal2 [expr {$xc - 0.11}] [expr {$y1 + 0.02}] [expr {$xc + 0.11}] [expr {$y1 + 0.68}]
                        rect metal3 [expr {$xc - 0.11}] [expr {$y1 + 0.02}] [expr {$xc + 0.11}] [expr {$y1 + 0.68}]
                        _logic_stub metal4 $xc [expr {$yv0 + 0.25}] $c $tracks $ytr0 via3
                    }
                }
            } else {
                # gate finger, poly pad toward the channel, pin stub
                set g1 [expr {$xc - $l / 2.0}]; set g2 [expr {$xc + $l / 2.0}]
                rect $fet $g1 $y1 $g2 $y2
                set ext [expr {$l < 0.30 ? ((0.30 - $l) / 2.0) : 0}]
                set b1 [snap [expr {$g1 - $ext}]]; set b2 [snap [expr {$g2 + $ext}]]
                if {$side eq "n"} {
                    rect poly $g1 [expr {$y1 - 0.18}] $g2 $y1
                    rect poly $g1 $y2 $g2 [expr {$y2 + 0.18}]
                    rect poly $b1 [expr {$y2 + 0.18}] $b2 [expr {$y2 + 0.48}]
                    rect pc [expr {$b1 + 0.07}] [expr {$y2 + 0.25}] [expr {$b2 - 0.07}] [expr {$y2 + 0.41}]
                    rect metal1 [expr {$xc - 0.18}] [expr {$y2 + 0.20}] [expr {$xc + 0.18}] [expr {$y2 + 0.46}]
                    rect via1 [expr {$xc - 0.10}] [expr {$y2 + 0.23}] [expr {$xc + 0.10}] [expr {$y2 + 0.43}]
                    _logic_stub metal2 $xc [expr {$y2 + 0.18}] $c $tracks $ytr0 via2
                } else {
                    rect poly $g1 $y2 $g2 [expr {$y2 + 0.18}]
                    rect poly $g1 [expr {$y1 - 0.18}] $g2 $y1
                    rect poly $b1 [expr {$y1 - 0.48}] $b2 [expr {$y1 - 0.18}]
                    rect pc [expr {$b1 + 0.07}] [expr {$y1 - 0.41}] [expr {$b2 - 0.07}] [expr {$y1 - 0.25}]
                    rect metal1 [expr {$xc - 0.18}] [expr {$y1 - 0.46}] [expr {$xc + 0.18}] [expr {$y1 - 0.20}]
                    set yv0 [expr {$y1 - 0.43}]
                    rect via1 [expr {$xc - 0.10}] $yv0 [expr {$xc + 0.10}] [expr {$yv0 + 0.2}]
                    rect via2 [expr {$xc - 0.10}] $yv0 [expr {$xc + 0.10}] [expr {$yv0 + 0.2}]
                    rect via3 [expr {$xc - 0.10}] $yv0 [expr {$xc + 0.10}] [expr {$yv0 + 0.2}]
                    rect metal2 [expr {$xc - 0.11}] [expr {$y1 - 0.66}] [expr {$xc + 0.11}] $y1
                    rect metal3 [expr {$xc - 0.11}] [expr {$y1 - 0.66}] [expr {$xc + 0.11}] $y1
                    _logic_stub metal4 $xc [expr {$yv0 + 0.25}] $c $tracks $ytr0 via3
                }
            }
            incr i
        }
    }
    # tracks
    dict for {net t} $tracks {
        lassign $t k a b
        set yt [expr {$ytr0 + $k * $TP}]
        rect metal3 [snap [expr {$a * $S - 0.16}]] [snap [expr {$yt - 0.11}]] [snap [expr {$b * $S + 0.16}]] [snap [expr {$yt + 0.11}]]
    }
    # supply feeds at slot 0
    if {"VSS" in $feeds} {
        rect via1 -0.10 0.10 0.10 0.30
        _logic_stub metal2 0 0.05 VSS $tracks $ytr0 via2
    }
    if {"VDD" in $feeds} {
        set yc [expr {$yv + 0.2}]
        rect via1 -0.10 [expr {$yc - 0.1}] 0.10 [expr {$yc + 0.1}]
        rect via2 -0.10 [expr {$yc - 0.1}] 0.10 [expr {$yc + 0.1}]
        rect via3 -0.10 [expr {$yc - 0.1}] 0.10 [expr {$yc + 0.1}]
        rect metal2 -0.11 [expr {$yc - 0.33}] 0.11 [expr {$yc + 0.33}]
        rect metal3 -0.11 [expr {$yc - 0.33}] 0.11 [expr {$yc + 0.33}]
        _logic_stub metal4 0 [expr {$yc + 0.15}] VDD $tracks $ytr0 via3
    }
    # every other net gets a plain label on its track: the extracted netlists keep the gate list's
    # net names (benches can probe them; LVS still matches by topology)
    dict for {net t} $tracks {
        if {$net in $ports || $net in {VDD VSS}} continue
        lassign $t k a b
        set yt [expr {$ytr0 + $k * $TP}]
        box_um [expr {$a * $S - 0.16}] [expr {$yt - 0.11}] [expr {$a * $S + 0.16}] [expr {$yt + 0.11}] logic
        label $net c metal3
    }
    # ports
    set pi 1
    foreach pn $ports {
        if {$pn eq "VSS"} {
            pin VSS metal1 [list $xl 0.05 [expr {$xl + 0.5}] 0.35] $pi
        } elseif {$pn eq "VDD"} {
            pin VDD metal1 [list $xl [expr {$yv + 0.05}] [expr {$xl + 0.5}] [expr {$yv + 0.35}]] $pi
        } else {
            lassign [dict get $tracks $pn] k a b
            set yt [expr {$ytr0 + $k * $TP}]
            pin $pn metal3 [list [snap [expr {$a * $S - 0.16}]] [snap [expr {$yt - 0.11}]] [snap [expr {$a * $S + 0.16}]] [snap [expr {$yt + 0.11}]]] $pi
        }
        incr pi
    }
    set bbox [list [expr {$xl - 0.31}] 0 [expr {$xr + 0.31}] [expr {$yv + 0.71}]]
    return [dict create bbox $bbox plan $plan y [dict create yn $yn ychb $ychb ycht $ycht yp $yp yv $yv ytr0 $ytr0]]
}

# Vertical stub from y0 to the net's track (Metal2 up with via2 / Metal4 down with via3).
proc matchgrid::_logic_stub {layer xc y0 net tracks ytr0 via} {
    variable logic_tpitch
    if {![dict exists $tracks $net]} { error "matchgrid::logic: net $net has no track" }
    set yt [expr {$ytr0 + [lindex [dict get $tracks $net] 0] * $logic_tpitch}]
    if {$y0 < $yt} {
        rect $layer [expr {$xc - 0.11}] $y0 [expr {$xc + 0.11}] [expr {$yt + 0.15}]
    } else {
        rect $layer [expr {$xc - 0.11}] [expr {$yt - 0.15}] [expr {$xc + 0.11}] $y0
    }
    rect $via [expr {$xc - 0.10}] [expr {$yt - 0.10}] [expr {$xc + 0.10}] [expr {$yt + 0.10}]
}

# ---------------------------------------------------------------- per-gate API
# <type>_defaults / _check / _draw for every gate type: params are the gate's params plus
# `pins` (pin -> net map; default: each pin on a net of its own name). _draw paints that gate as
# a one-gate row (rails, channel, pins) at the origin and returns logic_row_draw's dict.
foreach _lg_t [dict keys $matchgrid::logic_types] {
    # tgate: the name of the sampling-switch family (tgate.tcl), which this API would shadow
    if {$_lg_t eq "tgate"} continue
    proc matchgrid::${_lg_t}_defaults {} [string map [list @T@ $_lg_t] {
        variable logic_types
        return [dict merge [dict get $logic_types @T@ p] {m 1 pins {}}]
    }]
    proc matchgrid::${_lg_t}_spec {} [string map [list @T@ $_lg_t] {
        return [dict filter [_logic_spec] script {k r} { dict exists [@T@_defaults] $k }]
    }]
    proc matchgrid::${_lg_t}_check {params} [string map [list @T@ $_lg_t] {
        set pins [expr {[dict exists $params pins] ? [dict get $params pins] : {}}]
        set p [logic_params @T@ [dict remove $params pins]]
        set full {}
        foreach pn [logic_type_pins @T@ $p] {
            dict set full $pn [expr {[dict exists $pins $pn] ? [dict get $pins $pn] : $pn}]
        }
        dict for {k v} $pins { if {![dict exists $full $k]} { error "matchgrid::@T@: no pin '$k'" } }
        dict set p pins $full
        return $p
    }]
    proc matchgrid::${_lg_t}_draw {params} [string map [list @T@ $_lg_t] {
        set p [@T@_check $params]
        set pins [dict get $p pins]
        set nets [lsort -unique [dict values $pins]]
        set ports [concat VDD [lmap n $nets {expr {$n in {VDD VSS} ? [continue] : $n}}] VSS]
        return [logic_row_draw [list [list @T@ g $pins [dict remove $p pins]]] $ports]
    }]
}
unset _lg_t

# ---------------------------------------------------------------- bench helpers (plain tclsh)
# Corners for the digital benches: a set name of spec/corners.tcl (nominal, ci, speed_worst,
# vce_worst) or "digital" (mos tt ss ff sf fs x temp -40 27 85 x VDDL low nom high, 45 corners).
# Returns a list of dicts: tag mos temp vdd. tags (optional, for diagnosis): only the corners
# with these tags; an error if none of the set has one.
proc matchgrid::logic_corners {name {tags {}}} {
    set out [_logic_corners $name]
    if {![llength $tags]} { return $out }
    set out [lmap c $out {expr {[dict get $c tag] in $tags ? $c : [continue]}}]
    if {![llength $out]} { error "no corner of $name is in the tags '$tags'" }
    return $out
}
proc matchgrid::_logic_corners {name} {
    variable logic_root
    if {[llength [info commands ::matchgrid::corners::set_of]] == 0} {
        uplevel #0 [list source [file join $logic_root spec corners.tcl]]
    }
    set out {}
    if {$name eq "digital"} {
        set sup [matchgrid::corners::field supply vddl]
        foreach m {tt ss ff sf fs} { foreach t {-40 27 85} { foreach v {low nom high} {
            lappend out [dict create tag ${m}_T${t}_L$v mos $m temp $t vdd [dict get $sup $v]]
        }}}
        return $out
    }
    foreach c [matchgrid::corners::set_of $name] {
        lappend out [dict create tag "[dict get $c mos]_T[dict get $c temp]_L[dict get $c vddl_name]" \
                         mos [dict get $c mos] temp [dict get $c temp] vdd [dict get $c vddl]]
    }
    return $out
}

# A figure against its second method (issue 28; tb_encoder, tb_mux): tols is a dict quantity ->
# {abs rel} (one of the two "-"): a and b agree when |a - b| <= abs, or <= rel x |b|. nan on both
# sides agrees; a number on one side only does not. Returns "" or the reason.
proc matchgrid::logic_agree {tols q a b} {
    if {![dict exists $tols $q]} { return "no tolerance for $q" }
    set num {x {expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x] && abs($x) < 1e300}}}
    set an [apply $num $a]; set bn [apply $num $b]
    if {!$an && !$bn && $a eq "nan" && $b eq "nan"} { return "" }
    if {!$an || !$bn} { return "$a vs $b: not both numbers" }
    lassign [dict get $tols $q] abs rel
    set tol [expr {$abs ne "-" ? $abs : $rel * abs($b)}]
    if {abs($a - $b) > $tol + 1e-9} { return "$a vs $b: differ by [format %.4g [expr {abs($a - $b)}]], more than [format %.4g $tol]" }
    return ""
}
# The lines of a bench's -agree option: one per {quantity a b}, "ok q" or "REJECT q: reason".
proc matchgrid::logic_agree_lines {tols triples} {
    lmap x $triples {
        lassign $x q a b
        set why [logic_agree $tols $q $a $b]
        expr {$why eq "" ? "ok $q" : "REJECT $q: $why"}
    }
}

# Reads an ngspice `wrdata` file written with `set wr_singlescale` (time, then one column per
# vector). Returns dict: t {times} and name -> {values} for the given names, in column order.
# Every line that is not blank must be one row: a time and one finite number per name, times
# not decreasing. Any other line stops the read with an error that names the file, the line
# number and the line (issue 28: a line that did not parse used to be skipped silently).
proc matchgrid::logic_wave_read {file names} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set t {}; foreach n $names { set col($n) {} }
    set nf [expr {[llength $names] + 1}]
    set ln 0; set tl ""
    foreach line [split $txt \n] {
        incr ln
        if {[string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        set why ""
        if {[llength $w] != $nf} {
            set why "[llength $w] fields, expected $nf (time [join $names])"
        } else {
            foreach x $w {
                if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} { set why "'$x' is not a finite number"; break }
            }
            if {$why eq "" && $tl ne "" && [lindex $w 0] < $tl} { set why "time [lindex $w 0] before the line above ($tl)" }
        }
        if {$why ne ""} {
            error "matchgrid::logic_wave_read: $file line $ln: $why: '[string range [string trim $line] 0 79]'"
        }
        set tl [lindex $w 0]
        lappend t $tl
        set i 1
        foreach n $names { lappend col($n) [lindex $w $i]; incr i }
    }
    if {![llength $t]} { error "matchgrid::logic_wave_read: no data in $file" }
    set d [dict create t $t]
    foreach n $names { dict set d $n $col($n) }
    return $d
}

# Threshold crossings of a sampled waveform: list of {time r|f}, linearly interpolated.
proc matchgrid::logic_cross {t v th} {
    set out {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $v [expr {$i - 1}]]; set b [lindex $v $i]
        if {($a < $th && $b >= $th) || ($a >= $th && $b < $th)} {
            set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
            set tc [expr {$ta + ($th - $a) * ($tb - $ta) / ($b - $a)}]
            lappend out [list $tc [expr {$b > $a ? "r" : "f"}]]
        }
    }
    return $out
}

# Value of a sampled waveform at time tx (linear interpolation).
proc matchgrid::logic_at {t v tx} {
    set n [llength $t]
    set lo 0; set hi [expr {$n - 1}]
    if {$tx <= [lindex $t 0]} { return [lindex $v 0] }
    if {$tx >= [lindex $t end]} { return [lindex $v end] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $tx} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    set a [lindex $v $lo]; set b [lindex $v $hi]
    return [expr {$tb > $ta ? $a + ($b - $a) * ($tx - $ta) / ($tb - $ta) : $a}]
}

# Where the via1 of the k-th gate pad of the first NMOS strip of instance `inst` is drawn (box in
# um, for planting an open gate connection in a test): the pad joins the gate to its Metal2 stub.
proc matchgrid::logic_gate_via {insts inst {k 0}} {
    variable logic_slot
    set plan [logic_plan $insts]
    foreach s [dict get $plan strips] {
        lassign $s side w l cols in s0
        if {$in ne $inst || $side ne "n"} continue
        set xc [snap [expr {($s0 + 2 * $k + 1) * $logic_slot}]]
        set y2 [expr {1.0 + $w}]
        return [list [expr {$xc - 0.10}] [expr {$y2 + 0.23}] [expr {$xc + 0.10}] [expr {$y2 + 0.43}]]
    }
    error "matchgrid::logic_gate_via: no NMOS strip of instance $inst"
}

# matchgrid: sg13_lv transmission gate flanked by half-size dummy switches (issue 5).
#
#   matchgrid::tgate_defaults / tgate_check params / tgate_draw params   (draw needs Magic)
#   matchgrid::tgate_plan params     -> dict: counts, pattern (the same for the n and p rows)
#   matchgrid::tgate_ports params    -> IN OUT CLK CLKB VDD VSS
#   matchgrid::tgate_devices params  -> schematic devices {name d g s b model w l ng m}
#
# Circuit (docs/spec.md, section 3: the sampling switch): main switch A = nmos (gate CLK) in
# parallel with pmos (gate CLKB) between IN and OUT; on each side a dummy switch of half the
# main width with source and drain shorted, driven by the complementary clock: B on IN (nmos
# gate CLKB, pmos gate CLK), C on OUT (same). CLK high = track. The pattern puts A, B and C on
# one common centroid in each row (n row and p row alike), dummy units D at both row ends.
# D units: gate on the rail (off: VSS for n, VDD for p), source/drain on IN, so they are not
# fully shorted (the KLayout deck would drop them) and both LVS tools count them.
#
# Parameters (dict; lengths in um):
#   units  units of the main switch (multiple of 4; each dummy switch gets units/2)
#   nf     fingers per unit (1..4; 2: source-drain-source, the OUT column shared by two fingers)
#   wn wp  finger width of the n and p units (0.45 .. 10)     l  gate length (0.13 .. 10)
#   rows   rows per device type (1..4)
#   gap    vertical space between the n ring and the p group (2.5 .. 50)
#   tw     Metal3 track width (default 0.72: two via cuts per crossing)
# Routing: source columns (IN) go down to the IN track, drain columns (OUT) up to the OUT track,
# the outermost of the top tracks (above CLK, CLKB and the rail), so IN and OUT wiring never
# run side by side and every OUT stub crosses both clock tracks once.
#   name   base name of the groups (<name>_n, <name>_p)         x y  lower-left corner
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
if {[info commands ::matchgrid::place_group] eq ""} { source [file join [file dirname [file normalize [info script]]] place.tcl] }
if {[info commands ::matchgrid::mos_group_spec] eq ""} { source [file join [file dirname [file normalize [info script]]] mos.tcl] }
if {[info commands ::matchgrid::_mirror_cc] eq ""} { source [file join [file dirname [file normalize [info script]]] mirror.tcl] }

proc matchgrid::tgate_defaults {} {
    return [dict create units 4 nf 2 wn 4.0 wp 4.0 l 0.13 rows 1 gap 2.5 tw 0.72 name tg x 0 y 0]
}
proc matchgrid::tgate_spec {} {
    set g [mos_group_spec]
    return [list units {int 4 32 "units of the main switch, a multiple of 4"} nf {int 1 4 "fingers per unit"} \
        wn [dict get $g w] wp [dict get $g w] l [dict get $g l] rows {int 1 4 "rows per device type"} \
        gap {len 2.5 50 "n ring to p group: 2.5 um; 50 um: beyond it the two rows no longer share one gradient"} \
        tw [dict get $g tw] x coord y coord]
}
proc matchgrid::tgate_check {params} {
    if {[llength $params] % 2} { error "matchgrid::tgate: parameters must be a dict (key value ...), got '$params'" }
    set p [_params tgate [tgate_defaults] [tgate_spec] $params]
    dict with p {}
    if {$units % 4} { error "matchgrid::tgate: units=$units must be a multiple of 4 (two half-size dummies of an even unit count)" }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "matchgrid::tgate: bad name '$name'" }
    tgate_plan_of $p
    return $p
}
proc matchgrid::tgate_plan_of {p} {
    set u [dict get $p units]
    set counts [list $u [expr {$u / 2}] [expr {$u / 2}]]
    set pat [_mirror_cc $counts {A B C} [dict get $p rows]]
    if {$pat eq "" || ![pattern_is_cc $pat]} {
        error "matchgrid::tgate: no common-centroid arrangement of $u + [expr {$u/2}] + [expr {$u/2}] units in [dict get $p rows] rows"
    }
    return [dict create counts $counts pattern [pattern_dummies $pat lr]]
}
proc matchgrid::tgate_plan {params} { return [tgate_plan_of [tgate_check $params]] }
proc matchgrid::tgate_ports {params} { tgate_check $params; return {IN OUT CLK CLKB VDD VSS} }

proc matchgrid::tgate_nets {type} {
    if {$type eq "n"} { set on CLK; set off CLKB; set rail VSS } else { set on CLKB; set off CLK; set rail VDD }
    return [dict create \
        A [dict create g $on s IN d OUT] \
        B [dict create g $off s IN d IN] \
        C [dict create g $off s OUT d OUT] \
        D [dict create g $rail s IN d IN]]
}

# Schematic: one instance per letter and type, single fingers, m = units x nf (Magic extracts
# every finger as a device; the schematic therefore does not model the shared drain column:
# its junction capacitance on OUT is pessimistic, the extracted netlist has the drawn areas).
proc matchgrid::tgate_devices {params} {
    set p [tgate_check $params]
    set plan [tgate_plan_of $p]
    set cnt {}
    foreach row [dict get $plan pattern] { foreach ch [split $row ""] { dict incr cnt $ch } }
    set devs {}
    foreach type {n p} {
        set nets [tgate_nets $type]
        set model sg13_lv_${type}mos
        set b [expr {$type eq "n" ? "VSS" : "VDD"}]
        set w [dict get $p w$type]
        foreach {letter tag} {A SW B DI C DO D DUM} {
            set nt [dict get $nets $letter]
            lappend devs [list M[string toupper $type]$tag [dict get $nt d] [dict get $nt g] [dict get $nt s] $b \
                              $model [_um $w] [_um [dict get $p l]] 1 [expr {[dict get $cnt $letter] * [dict get $p nf]}]]
        }
    }
    return $devs
}

proc matchgrid::tgate_draw {params} {
    set p [tgate_check $params]
    set plan [tgate_plan_of $p]
    dict with p {}
    set groups {}
    set y0 $y
    foreach type {n p} {
        set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
        # OUT on the outermost top track: every OUT stub crosses the CLK and the CLKB track once
        # (equal clock coupling); IN alone below. IN and OUT never share a side.
        set top [expr {$type eq "n" ? {CLK CLKB VSS OUT} : {CLKB CLK VDD OUT}}]
        set gp [dict create name ${name}_$type type $type w [set w$type] l $l nf $nf casc 0 lc $l \
                    pattern [dict get $plan pattern] nets [tgate_nets $type] top $top bot {IN} tw $tw vcuts 4 \
                    x0 $x y0 $y0 ring [dict create kind [expr {$type eq "n" ? "psub" : "nwell"}]] ringnet $rail]
        set g [mos_group_draw $gp]
        lappend groups $g
        set y0 [snap [expr {[lindex [dict get $g ring outer] 3] + $gap}]]
    }
    set ox1 1e9; set ox2 -1e9
    foreach g $groups {
        lassign [dict get $g ring outer] a b c d
        set ox1 [expr {min($ox1, $a)}]; set ox2 [expr {max($ox2, $c)}]
    }
    # spine order from the ring outwards: OUT outermost with the quiet VDD spine as its only
    # neighbour, and on the left side only (hold-node capacitance)
    set sp [mos_group_spines $groups {IN:1.2 CLK CLKB VSS VDD OUT:1.2} {IN OUT CLK CLKB VDD VSS} \
                [snap [expr {$ox1 - 0.8}]] [snap [expr {$ox2 + 0.8}]] {OUT}]
    return [dict create groups $groups spines $sp plan $plan ports {IN OUT CLK CLKB VDD VSS}]
}

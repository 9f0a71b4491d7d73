# gen_xschem.tcl -- writes the xschem views of the npn13G2 quad variants (run once, outputs are
# committed):  tclsh cells/quad/bench/gen_xschem.tcl ?emitters ...?   (default: 2 4)
#
#   xschem/quad_e<N>.sch   the cell: N Nx=1 npn13G2 per side (A: CA BA E, B: CB BB E) and the
#                          dummies exactly as in the layout (C = B = E = E, substrate VSS)
#   xschem/quad_e<N>.sym   its symbol, pins in port order CA CB BA BB E VSS
#   xschem/tb_quad_e<N>.sch  CACE template bench (corners, systematic offset, Monte Carlo)
#
# Model name: "npn13G2", the kit's spelling, which the patched Magic extraction writes too
# (flow/magic_tech_patch.tcl): the kit's netgen rules for npn13G2 (parallel units merged on both
# sides, le within 1 %, Nx not compared) are keyed by that exact name.  Each instance carries the
# unit's emitter (matchgrid::npn_xschem_attrs; netgen compares le and we, the model reads Nx only).
set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
source [file join $proj .. .. lib matchgrid place.tcl]
source [file join $proj .. .. lib matchgrid npn.tcl]
source [file join $proj .. .. lib matchgrid quad.tcl]

proc wr {f s} { set fh [open $f w]; puts -nonewline $fh $s; close $fh; puts "wrote $f" }

proc npn_inst {name x y c b e s} {
    # npn13G2.sym pins: C (20,-30) B (-20,0) E (20,30) S (20,0)
    set o "C {sg13g2_pr/npn13G2.sym} $x $y 0 0 {[matchgrid::npn_xschem_attrs $name 1]}\n"
    foreach {dx dy lab flip} [list 20 -30 $c 1 -20 0 $b 0 20 30 $e 1 20 0 $s 1] {
        append o "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l_${name}_$lab$dx$dy sig_type=std_logic lab=$lab}\n"
    }
    return $o
}

proc cell_sch {n} {
    set pat [matchgrid::quad_pattern $n]
    set nd 0
    foreach row $pat { incr nd [regexp -all D $row] }
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append s "T {quad_e$n: cross-coupled npn13G2 differential pair, $n Nx=1 units per side, common centroid
pattern (bottom row first) [join $pat /], $nd dummies.
Side A: C=CA B=BA E=E; side B: C=CB B=BB E=E; substrate of every unit = VSS (guard ring).
Dummies: C, B and E tied to the emitter rail E, substrate VSS, as drawn (lib/matchgrid/quad.tcl).
Model npn13G2, each unit we=70n le=0.9u as drawn (netgen compares them, see cells/quad/docs/quad.md).} -300 -420 0 0 0.25 0.25 {}\n"
    set y -220
    foreach {p sym flip} {CA iopin 1 CB iopin 1 BA ipin 0 BB ipin 0 E iopin 1 VSS iopin 1} {
        append s "C {devices/$sym.sym} -260 $y 0 $flip {name=p_$p lab=$p}\n"
        incr y 40
    }
    set x 0
    for {set i 1} {$i <= $n} {incr i} {
        append s [npn_inst QA$i $x -200 CA BA E VSS]
        append s [npn_inst QB$i $x -60 CB BB E VSS]
        incr x 140
    }
    set x 0; set y 120
    for {set i 1} {$i <= $nd} {incr i} {
        append s [npn_inst QD$i $x $y E E E VSS]
        incr x 140
        if {$i % 8 == 0} { set x 0; incr y 140 }
    }
    return $s
}

proc cell_sym {n} {
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append s "L 4 -80 -60 80 -60 {}\nL 4 80 -60 80 60 {}\nL 4 80 60 -80 60 {}\nL 4 -80 60 -80 -60 {}\n"
    # pins: CA CB on top, BA left, BB right, E and VSS at the bottom
    foreach {p x y x2 y2 dir tx ty} {
        CA -40 -80 -40 -60 inout -55 -55
        CB 40 -80 40 -60 inout 25 -55
        BA -100 0 -80 0 in -75 -5
        BB 100 0 80 0 in 55 -5
        E -40 80 -40 60 inout -50 40
        VSS 40 80 40 60 inout 25 40
    } {
        append s "L 4 $x $y $x2 $y2 {}\n"
        append s "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$p dir=$dir}\n"
        append s "T {$p} $tx $ty 0 0 0.15 0.15 {}\n"
    }
    append s "T {@symname} -40 -20 0 0 0.2 0.2 {}\nT {@name} -75 -85 0 0 0.2 0.2 {}\n"
    append s "T {$n+$n npn13G2 common centroid} -60 5 0 0 0.12 0.12 {}\n"
    return $s
}

# CACE template bench: pair with ideal 2 kohm loads and an ideal 200 uA tail (docs/spec.md
# section 4 bench), input CM 1.0 V, differential input swept; offset = vid where vout = 0.
proc tb_sch {n} {
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append s "T {tb_quad_e$n: CACE template bench of quad_e$n. Ideal 2 kohm loads to VCC, ideal 200 uA tail, input
common mode 1.0 V (docs/spec.md section 4). The differential input vid is swept -40..40 mV;
offset = vid at which v(op)-v(on) = 0 (meas, no closed loop). One line per run:
offset(V) gain(V/V) vout_cm(V) vtail(V) icc(A). Monte Carlo: setseed <iteration>; reset.} -420 -460 0 0 0.25 0.25 {}\n"
    append s "C {quad_e$n.sym} 0 0 0 0 {name=x1}\n"
    foreach {x y lab flip} {-40 -80 on 1 40 -80 op 1 -100 0 inp 0 100 0 inn 1 -40 80 tail 1 40 80 GND 1} {
        append s "C {devices/lab_pin.sym} $x $y 0 $flip {name=l_$lab$x lab=$lab}\n"
    }
    append s "C {devices/code_shown.sym} 200 -440 0 0 {name=BENCH only_toplevel=true
value=\"
.lib cornerHBT.lib CACE\\{hcorner\\}
.include CACE\\{DUT_path\\}
.temp CACE\\{temperature\\}
.param vid=0
VCC vcc 0 CACE\\{vcc\\}
VCM cm 0 1.0
VD d 0 dc 0
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
RLA vcc on 2k
RLB vcc op 2k
IT tail 0 200u
.control
setseed CACE\\{iterations\\}
reset
echo QUAD seed CACE\\{iterations\\} corner CACE\\{hcorner\\} temp CACE\\{temperature\\}
op
let vcm = (v(op)+v(on))/2
let vt = v(tail)
let icc = -i(VCC)
set vcms = \$&vcm
set vts = \$&vt
set iccs = \$&icc
dc VD -0.04 0.04 0.0005
let vo = v(op)-v(on)
meas dc vos when vo=0 cross=1
let g = deriv(vo)
meas dc gain find g when vo=0 cross=1
echo \$&vos \$&gain \$vcms \$vts \$iccs > CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data
quit
.endc
\"}\n"
    return $s
}

set ns [expr {[llength $argv] ? $argv : {2 4}}]
foreach n $ns {
    wr [file join $proj xschem quad_e$n.sch] [cell_sch $n]
    wr [file join $proj xschem quad_e$n.sym] [cell_sym $n]
    wr [file join $proj xschem tb_quad_e$n.sch] [tb_sch $n]
}
wr [file join $proj xschem xschemrc] "# Project xschemrc for the quad: the kit's rc file, nothing added (CACE runs xschem here).\nsource \$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc\n"

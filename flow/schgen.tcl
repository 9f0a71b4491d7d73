# flow/schgen.tcl -- write xschem schematics and symbols of generated primitives (cells' gen_sch.tcl).
# Plain tclsh. Every device is an sg13g2_pr/sg13_lv_{n,p}mos instance (spiceprefix X, so the
# ngspice netlist calls the kit subcircuit and flow::spice_to_cdl turns it into an M line), its
# four pins tied to nets by lab_pin symbols; the ports are iopin symbols, in port order.
#   schgen::write_sch file cell ports devices ?comment?
#       devices: {name d g s b model w l ng m} ...
#   schgen::write_sym file cell ports ?left? ?right?
#   schgen::write_box_sym file ports     plain box symbol, every port an inout pin on the left
#   schgen::um v                           micrometres -> "<v>e-6" (4 significant digits)
namespace eval schgen { namespace export um }

proc schgen::spit {f s} { set fh [open $f w]; puts -nonewline $fh $s; close $fh }

proc schgen::write_sch {file cell ports devices {comment ""}} {
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    if {$comment ne ""} {
        append s "T {[string map {\{ ( \} )} $comment]} -400 -400 0 0 0.25 0.25 {}\n"
    }
    set k 0
    set y -200
    foreach p $ports {
        incr k
        append s "C {devices/iopin.sym} -400 $y 0 1 {name=p$k lab=$p}\n"
        append s "C {devices/lab_pin.sym} -340 $y 0 1 {name=lp$k sig_type=std_logic lab=$p}\n"
        append s "N -400 $y -340 $y {lab=$p}\n"
        incr y 40
    }
    set i 0
    set lk 0
    foreach d $devices {
        lassign $d name dn gn sn bn model w l ng m
        set x [expr {($i % 8) * 200}]
        set y [expr {($i / 8) * 160}]
        set sym [expr {$model eq "sg13_lv_pmos" ? "sg13g2_pr/sg13_lv_pmos.sym" : "sg13g2_pr/sg13_lv_nmos.sym"}]
        append s "C {$sym} $x $y 0 0 {name=$name\nl=$l\nw=$w\nng=$ng\nm=$m\nmodel=$model\nspiceprefix=X\n}\n"
        set dy [expr {$model eq "sg13_lv_pmos" ? 30 : -30}]
        foreach {px py net} [list [expr {$x + 20}] [expr {$y + $dy}] $dn [expr {$x - 20}] $y $gn \
                                 [expr {$x + 20}] [expr {$y - $dy}] $sn [expr {$x + 20}] $y $bn] {
            incr lk
            append s "C {devices/lab_pin.sym} $px $py 0 [expr {$px > $x ? 1 : 0}] {name=l$lk sig_type=std_logic lab=$net}\n"
        }
        incr i
    }
    spit $file $s
    return $file
}

# Box symbol: `left` pins on the left edge, `right` on the right (default: first port left,
# the others right). The pins are written in the order of `ports`, whatever their side: xschem
# netlists a subcircuit's ports in the symbol's pin order, and that must be the layout's.
proc schgen::write_sym {file cell ports {left ""} {right ""}} {
    if {$left eq "" && $right eq ""} { set left [lrange $ports 0 0]; set right [lrange $ports 1 end] }
    if {[lsort [concat $left $right]] ne [lsort $ports]} {
        error "schgen::write_sym: the sides ($left | $right) are not the ports ($ports)"
    }
    set n [expr {max([llength $left], [llength $right])}]
    set h [expr {($n + 1) * 20}]
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append s "L 4 -60 -$h 60 -$h {}\nL 4 60 -$h 60 $h {}\nL 4 60 $h -60 $h {}\nL 4 -60 $h -60 -$h {}\n"
    foreach p $ports {
        set i [lsearch -exact $left $p]
        if {$i >= 0} {
            set y [expr {-$h + 40 + $i * 40}]
            append s "L 4 -80 $y -60 $y {}\nB 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$p dir=inout}\n"
            append s "T {$p} -55 [expr {$y - 5}] 0 0 0.15 0.15 {}\n"
        } else {
            set y [expr {-$h + 40 + [lsearch -exact $right $p] * 40}]
            append s "L 4 60 $y 80 $y {}\nB 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$p dir=inout}\n"
            append s "T {$p} 55 [expr {$y - 5}] 0 1 0.15 0.15 {}\n"
        }
    }
    append s "T {@symname} -40 [expr {-$h - 25}] 0 0 0.2 0.2 {}\nT {@name} -55 [expr {$h + 5}] 0 0 0.2 0.2 {}\n"
    spit $file $s
    return $file
}

proc schgen::um {v} { return [format %.4ge-6 $v] }

# Box symbol with every port, in order, as an inout pin on the left (ladder, caparray).
proc schgen::write_box_sym {file ports} {
    set n [llength $ports]
    set h [expr {($n - 1) * 20 + 40}]
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append s "L 4 -60 -20 60 -20 {}\nL 4 60 -20 60 $h {}\nL 4 60 $h -60 $h {}\nL 4 -60 $h -60 -20 {}\n"
    set i 0
    foreach p $ports {
        set y [expr {$i * 20}]
        append s "L 4 -80 $y -60 $y {}\n"
        append s "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$p dir=inout}\n"
        append s "T {$p} -55 [expr {$y - 5}] 0 0 0.15 0.15 {}\n"
        incr i
    }
    append s "T {@symname} -20 [expr {$h - 30}] 0 0 0.2 0.2 {}\nT {@name} -55 -40 0 0 0.2 0.2 {}\n"
    set fh [open $file w]; puts -nonewline $fh $s; close $fh
}

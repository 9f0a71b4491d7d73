# run_bench.tcl -- plain ngspice bench of tc_small, judged by flow/checker.tcl.
#
#   tclsh run_bench.tcl -out DIR ?-netlist FILE? ?-sch FILE? ?-limits FILE?
#                       ?-corners {mos_tt mos_ss mos_ff}? ?-temps {-40 27 125}?
#                       ?-seed 1? ?-runs 20?
#
# 1. netlists the schematic with xschem (unless -netlist is given) and checks
#    the netlist holds the subcircuit and its 3 devices (xschem exits 10 even on
#    success, so the file is what is judged);
# 2. runs one ngspice process per MOS corner (temperatures looped inside) and
#    ONE ngspice process for the seeded Monte Carlo (setseed SEED; reset; loop
#    with reset), all appending to DIR/results.txt;
# 3. runs flow/checker.tcl on DIR/results.txt and the limits.
# Exit status: 0 pass, 1 a check failed, 2 a tool or input error.
# Needs PDK_ROOT; forces PDK=ihp-sg13g2 (the kit .spiceinit reads it).

set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]

namespace eval ::tcbench {}

proc ::tcbench::die {code msg} {
    puts stderr "run_bench: $msg"
    exit $code
}

# Netlist an xschem schematic with flow::xschem_netlist (which also fails on a netlist that
# reports a missing symbol/subcircuit); returns the netlist path or raises an error naming it.
proc ::tcbench::netlist {sch outdir name} {
    if {![file exists $sch]} { error "schematic '$sch' does not exist" }
    return [flow::xschem_netlist $sch [file join $outdir $name]]
}

# Check that the DUT netlist holds .subckt tc_small with its devices.
proc ::tcbench::check_dut {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    if {![regexp -line {^\.subckt\s+tc_small\s+VDD\s+IN\s+OUT\s+VSS\s*$} $text]} {
        error "netlist '$file' has no '.subckt tc_small VDD IN OUT VSS'"
    }
    set counts {}
    foreach {dev re} {nmos {^X\S+\s.*\ssg13_lv_nmos\s} rppd {^X\S+\s.*\srppd\s} cmim {^X\S+\s.*\scap_cmim\s}} {
        set n [llength [regexp -all -line -inline $re $text]]
        if {$n != 1} { error "netlist '$file': $n $dev devices, expected 1" }
        lappend counts $dev $n
    }
    return $counts
}

proc ::tcbench::fill {template map out} {
    set fh [open $template]; set t [read $fh]; close $fh
    set t [string map $map $t]
    if {[regexp {@[A-Z]+@} $t m]} { error "unfilled placeholder $m in $template" }
    set fh [open $out w]; puts -nonewline $fh $t; close $fh
}

# Run one ngspice deck in dir (flow::ngspice: kit .spiceinit, log dir/<deck>.log); returns
# {elapsed-seconds output}. Errors on a non-zero exit or an ngspice error line; here also on any
# line with "failed" (this bench's decks converge without gmin stepping).
proc ::tcbench::ngspice {dir deck} {
    set t0 [clock milliseconds]
    set out [flow::ngspice [file join $dir $deck] $dir {failed}]
    return [list [expr {([clock milliseconds] - $t0) / 1000.0}] $out]
}

proc ::tcbench::main {argv} {
    array set o [list -out "" -netlist "" -sch [file join $::here .. xschem tc_small.sch] \
        -limits [file join $::here tc_small.limits] -corners {mos_tt mos_ss mos_ff} \
        -temps {-40 27 125} -seed 1 -runs 20]
    foreach {k v} $argv {
        if {![info exists o($k)]} { die 2 "unknown option '$k'" }
        set o($k) $v
    }
    if {$o(-out) eq ""} { die 2 "-out DIR is required" }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        die 2 "PDK_ROOT does not point at a kit with ihp-sg13g2"
    }
    set ::env(PDK) ihp-sg13g2
    set out [file normalize $o(-out)]
    file mkdir $out
    set t0 [clock milliseconds]
    if {$o(-netlist) eq ""} {
        if {[catch {netlist [file normalize $o(-sch)] $out tc_small.spice} dut]} { die 2 $dut }
    } else {
        set dut [file normalize $o(-netlist)]
        if {![file exists $dut]} { die 2 "netlist '$dut' does not exist" }
    }
    if {[catch {check_dut $dut} counts]} { die 2 $counts }
    puts "run_bench: DUT $dut devices: $counts"
    set res [file join $out results.txt]
    file delete -force $res
    set times {}
    if {[catch {
        foreach c $o(-corners) {
            fill [file join $::here tb_tc_small_corners.spice] \
                [list @CORNER@ $c @DUT@ $dut @RESULTS@ $res @TEMPS@ $o(-temps)] \
                [file join $out tb_$c.spice]
            lappend times $c [lindex [ngspice $out tb_$c.spice] 0]
        }
        if {$o(-runs) > 0} {
            fill [file join $::here tb_tc_small_mc.spice] \
                [list @SEED@ $o(-seed) @RUNS@ $o(-runs) @DUT@ $dut @RESULTS@ $res] \
                [file join $out tb_mc.spice]
            lassign [ngspice $out tb_mc.spice] dt l
            lappend times mc $dt
            if {[regexp {TC_SMALL MC seed (\S+) runs (\S+)} $l -> s n]} {
                puts "run_bench: Monte Carlo seed $s runs $n (one ngspice process)"
            }
        }
    } msg]} { die 2 $msg }
    puts "run_bench: ngspice seconds: $times; total [expr {([clock milliseconds]-$t0)/1000.0}] s"
    return [::checker::run $res $o(-limits)]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::tcbench::main $::argv]
}

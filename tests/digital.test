package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# Digital blocks (issue 8): the logic-cell library (lib/matchgrid/logic.tcl), sign-off of the four
# blocks, and their benches on the extracted netlists at the nominal corner, each with a negative
# control: an opened gate connection in the decoder is caught by LVS, a swapped pair of timing
# outputs and a swapped mux select break the order checks, a missing ROM transistor breaks the
# truth table. The corner sweeps run behind `make digital`. Scratch: build/tests/digital/.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow signoff.tcl]
namespace eval matchgrid {}
source [file join $root lib matchgrid tap.tcl]
source [file join $root lib matchgrid logic.tcl]
set env(PDK) ihp-sg13g2
set work [file join $root build tests digital]
file delete -force $work
file mkdir $work
set tclsh [info nameofexecutable]
proc bench {script args} {
    global tclsh
    set rc [catch {exec $tclsh $script {*}$args 2>@1} out]
    return [list [expr {$rc ? [lindex $::errorCode 2] : 0}] $out]
}
proc value {dir q} {
    foreach l [split [flow::slurp [file join $dir results.txt]] \n] {
        if {[regexp "^$q \\S+ (\\S+)" $l -> v]} { return $v }
    }
    return ""
}

# ---------------------------------------------------------------- library
test logic-1.1 {a nand2 is two NMOS in series to VSS and two PMOS in parallel to VDD} {
    set d [matchgrid::logic_devices [matchgrid::logic_expand {{nand2 g {a A b B y Y}}}]]
    lmap x $d {lrange $x 1 4}
} {{n VSS B g__s0c1} {n g__s0c1 A Y} {p VDD A Y} {p Y B VDD}}
test logic-1.2 {an unconnected pin is an error} -body {
    matchgrid::logic_expand {{nor2 g {a A y Y}}}
} -returnCodes error -match glob -result {*pin b of g (nor2) is not connected*}
test logic-1.3 {nets differing only in case are an error (SPICE and KLayout merge them)} -body {
    matchgrid::logic_spice t {VDD A VSS} {{inv i {a A y a}}}
} -returnCodes error -match glob -result {*differ only in case*}
test logic-1.4 {unknown gate type and unknown parameter are errors} {
    list [catch {matchgrid::logic_expand {{xor2 g {a A b B y Y}}}}] \
         [catch {matchgrid::logic_expand {{inv g {a A y Y} {wx 1}}}}]
} {1 1}
test logic-1.5 {routing plan: at most one pin per slot and side, every net on a track} {
    source [file join $root cells timing gates.tcl]
    set p [matchgrid::logic_plan $timing_insts]
    set seen {}; set dup 0
    foreach pin [dict get $p pins] {
        lassign $pin net side kind sl
        if {[dict exists $seen $side,$sl]} { incr dup }
        dict set seen $side,$sl 1
        if {![dict exists [dict get $p tracks] $net]} { incr dup }
    }
    set dup
} 0
test logic-1.6 {the toggle flip-flop and the JK flip-flop expand to their documented devices} {
    list [llength [matchgrid::logic_devices [matchgrid::logic_expand {{tff f {clk C clkb CB q Q qn QN}}}]]] \
         [llength [matchgrid::logic_devices [matchgrid::logic_expand {{jkff f {j J kb K clk C clkb CB q Q qn QN}}}]]]
} {22 26}

test logic-1.7 {the JK-bar flip-flop sets, holds, resets and toggles (schematic level, tt, 1 GHz)} {
    set d [file join $work jkff]; file mkdir $d
    set net [matchgrid::logic_spice jk {VDD J KB CLK CLKB Q QN VSS} {{jkff f {j J kb KB clk CLK clkb CLKB q Q qn QN}}}]
    # per cycle (1 ns, rising edge at 0.5 ns): J, KB; expected Q after the edge
    set seq {{1 1} {0 1} {0 0} {0 1} {1 0} {1 0} {1 0}}
    set s "* jkff check\n.lib cornerMOSlv.lib mos_tt\n$net\nVDD vdd 0 1.2\n"
    append s "VC clk 0 PULSE(0 1.2 0.5n 20p 20p 480p 1n)\nVCB clkb 0 PULSE(1.2 0 0.5n 20p 20p 480p 1n)\n"
    foreach {n col} {J 0 KB 1} {
        set pwl "0 [expr {[lindex $seq 0 $col] * 1.2}]"
        for {set i 1} {$i < [llength $seq]} {incr i} {
            append pwl " ${i}n [expr {[lindex $seq [expr {$i-1}] $col] * 1.2}] [expr {$i}].03n [expr {[lindex $seq $i $col] * 1.2}]"
        }
        append s "V$n [string tolower $n] 0 PWL($pwl)\n"
    }
    append s "X1 vdd j kb clk clkb q qn 0 jk\n.control\ntran 5p [llength $seq].2n\n"
    for {set i 0} {$i < [llength $seq]} {incr i} { append s "meas tran q$i find v(q) at=[expr {$i}].95n\necho \"RESULT q$i \$&q$i\"\n" }
    append s "quit\n.endc\n.end\n"
    flow::spit [file join $d jk.cir] $s
    set log [flow::ngspice [file join $d jk.cir] $d]
    set q {}
    for {set i 0} {$i < [llength $seq]} {incr i} { regexp "RESULT q$i (\\S+)" $log -> v; lappend q [expr {$v > 0.6}] }
    set q
} {1 1 0 0 1 0 1}

# ---------------------------------------------------------------- sign-off
set res {}
foreach cell {abbar encoder mux timing} {
    dict set res $cell [signoff::run [file join $root cells $cell] [file join $work $cell]]
}
foreach cell {abbar encoder mux timing} {
    test digital-2.$cell "$cell signs off: DRC (Magic, KLayout), LVS (KLayout, netgen), extraction" {
        signoff::summary $cell [dict get $res $cell]
    } "SIGNOFF $cell: PASS (build ok, extract ok, netlist ok, klayout_drc ok, klayout_lvs ok, netgen_lvs ok, parasitics ok, magic_drc ok)"
}
test digital-2.5 {the committed schematics are the ones the gate lists write now} {
    set stale {}
    foreach cell {abbar encoder mux timing} {
        set d [file join $work sch_$cell]; file mkdir $d
        exec $tclsh [file join $root cells $cell xschem gen_sch.tcl] $d
        if {[flow::slurp [file join $d $cell.sch]] ne [flow::slurp [file join $root cells $cell xschem $cell.sch]]} { lappend stale $cell }
    }
    set stale
} {}

# negative control: the decoder's slot-1 NOR loses its clock-input gate connection (via1 erased)
test digital-3.1 {an opened gate connection in the decoder is caught by KLayout and netgen LVS} {
    source [file join $root cells timing gates.tcl]
    set d [file join $work timing_open]
    file delete -force $d; file copy [file join $work timing] $d
    lassign [matchgrid::logic_gate_via $timing_insts s1 0] x1 y1 x2 y2
    flow::magic_edit $d timing "box values ${x1}um ${y1}um ${x2}um ${y2}um\nerase via1"
    set r [signoff::run [file join $root cells timing] $d {extract netlist klayout_lvs netgen_lvs}]
    list [dict get $r klayout_lvs pass] [dict get $r netgen_lvs pass]
} {0 0}

# ---------------------------------------------------------------- benches (extracted, nominal)
set tbt [file join $root cells timing bench tb_timing.tcl]
test digital-4.1 {four non-overlapping sampling pulses in order at tt (extracted timing block)} {
    lassign [bench $tbt -out [file join $work tb_timing] -corners nominal \
                 -netlist [file join $work timing timing_c.spice]] rc out
    set d [file join $work tb_timing]
    list $rc [value $d order_ok] [expr {[value $d gap_sw] > 5}] [expr {[value $d skew] < 5}] [value $d sel_ok]
} {0 1 1 1 1}
test digital-4.2 {negative control: two swapped outputs fail the order check} {
    lassign [bench $tbt -out [file join $work tb_timing_swap] -corners nominal -swap {1 2} \
                 -netlist [file join $work timing timing_c.spice]] rc out
    list $rc [value [file join $work tb_timing_swap] order_ok] [regexp {FAIL order_ok} $out]
} {1 0 1}

set tbe [file join $root cells encoder bench tb_encoder.tcl]
test digital-5.1 {truth table at speed at tt: 16 codes and the 28 near-transition bubbles (extracted)} {
    lassign [bench $tbe -out [file join $work tb_encoder] -corners nominal -codes near \
                 -abbar [file join $work abbar abbar_c.spice] -encoder [file join $work encoder encoder_c.spice]] rc out
    set d [file join $work tb_encoder]
    list $rc [value $d codes_bad] [value $d valid_bad] [value $d bubble_err]
} {0 0 0 1}
test digital-5.2 {negative control: a ROM without the C5 pull-down on bit line 0 fails the truth table} {
    source [file join $root cells encoder gates.tcl]
    set bad {}
    foreach in $encoder_insts {
        if {[lindex $in 1] eq "rom0"} {
            set pins [lsearch -all -inline -not [dict values [lindex $in 2]] C5]
            set pm {}; set i 0
            foreach p [lrange $pins 0 end-1] { lappend pm i$i $p; incr i }
            lappend pm y L0
            set in [list npar rom0 $pm [dict replace [lindex $in 3] n $i]]
        }
        lappend bad $in
    }
    set f [file join $work encoder_broken.spice]
    flow::spit $f [matchgrid::logic_spice encoder $encoder_ports $bad]
    lassign [bench $tbe -out [file join $work tb_encoder_broken] -corners nominal -codes near -encoder $f] rc out
    list $rc [expr {[value [file join $work tb_encoder_broken] codes_bad] > 0}]
} {1 1}

set tbm [file join $root cells mux bench tb_mux.tcl]
test digital-6.1 {mux: channel order and data at 5 GS/s at tt (extracted)} {
    lassign [bench $tbm -out [file join $work tb_mux] -corners nominal -netlist [file join $work mux mux_c.spice]] rc out
    set d [file join $work tb_mux]
    list $rc [value $d order_bad] [expr {[value $d setup_margin] > 10 && [value $d hold_margin] > 10}]
} {0 0 1}
test digital-6.2 {negative control: a swapped select makes the mux order check fail} {
    lassign [bench $tbm -out [file join $work tb_mux_swap] -corners nominal -swap {0 1} \
                 -netlist [file join $work mux mux_c.spice]] rc out
    list $rc [expr {[value [file join $work tb_mux_swap] order_bad] > 0}]
} {1 1}

cleanupTests

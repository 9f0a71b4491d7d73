# The sign-off flow on the small cell tc_small, and the negative controls: each
# planted fault must make its check FAIL, for the reason asserted.
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow signoff.tcl]

set case [file join $root tests cases tc_small]
set work [file join $root build tests flow]
file delete -force $work
file mkdir $work
set good [file join $work good]
set res [signoff::run $case $good]

# A copy of the signed-off build to plant a fault in.
proc fresh {name} {
    global good work
    set d [file join $work $name]
    file delete -force $d
    file copy $good $d
    return $d
}
proc step_ok {step} { global res; expr {[dict exists $res $step] && [dict get $res $step pass]} }

test flow-1.1 {tc_small builds and extracts with its three devices} {
    list [step_ok build] [step_ok extract] \
        [flow::count_devices [file join $good tc_small_lvs.spice] tc_small]
} {1 1 {rppd 1 cap_cmim 1 sg13_lv_nmos 1}}
test flow-1.2 {tc_small is clean in the kit's KLayout DRC deck} { step_ok klayout_drc } 1
test flow-1.3 {tc_small matches in KLayout LVS with device counts on both sides} {
    set r [dict get $res klayout_lvs]
    list [dict get $r pass] [dict get $r verdict] [dict get $r layout]
} {1 MATCH {cap_cmim 1 rppd 1 sg13_lv_nmos 1}}
test flow-1.4 {tc_small matches in netgen} { step_ok netgen_lvs } 1
test flow-1.5 {tc_small is clean in Magic DRC (full style)} { step_ok magic_drc } 1
test flow-1.6 {parasitic extractions (C and R+C) are written} {
    list [step_ok parasitics] [file exists [file join $good tc_small_c.spice]] [file exists [file join $good tc_small_rc.spice]]
} {1 1 1}
test flow-1.7 {the summary line says PASS} {
    signoff::summary tc_small $res
} {SIGNOFF tc_small: PASS (build ok, extract ok, netlist ok, klayout_drc ok, klayout_lvs ok, netgen_lvs ok, parasitics ok, magic_drc ok)}

test flow-1.8 {the extracted R+C netlist has no floating rppd body node and re-simulates within the limits} {
    set rc [file join $good tc_small_rc.spice]
    set bench [file join $root tests cases tc_small bench run_bench.tcl]
    set code [catch {exec tclsh $bench -out [file join $work pex_rc] -netlist $rc 2>@1} out]
    list $code [regexp {checker: (\d+) checked, \1 passed, 0 failed} $out] [regexp {a_\d+_\d+#} [flow::slurp $rc]]
} {0 1 0}
test flow-1.9 {post-layout shifts are small and the pole moves down (more C), not up} {
    set r [dict create]
    foreach {dir} [list [file join $work pex_rc]] {
        foreach l [split [flow::slurp [file join $dir results.txt]] \n] {
            if {[regexp {^(vout|f3db) mos_tt/27 (\S+)} $l -> q v]} { dict set r $q $v }
        }
    }
    # schematic values at tt/27: vout 0.6767 V, f3db 1.143 GHz (tests/tc_small_bench.test)
    list [expr {abs([dict get $r vout] - 0.6767) < 0.02}] [expr {[dict get $r f3db] < 1.143e9 && [dict get $r f3db] > 0.9e9}]
} {1 1}

# ---- negative controls
test flow-neg-drc {metal1 spacing cut below the rule fails both DRCs, on rule M1.b} {
    set d [fresh drc]
    # two metal1 shapes 0.10 um apart (M1.b: 0.18 um), clear of the cell
    flow::magic_edit $d tc_small "box 30um 30um 31um 31um\npaint metal1\nbox 31.1um 30um 32um 31um\npaint metal1"
    set k [flow::klayout_drc [file join $d tc_small.gds] tc_small [file join $d kdrc]]
    set m [flow::magic_drc $d tc_small]
    list [dict get $k pass] [dict exists [dict get $k rules] M1.b] [dict get $m pass] \
        [expr {[string first M1.b [dict get $m rules]] >= 0}]
} {0 1 0 1}

test flow-neg-open {an opened OUT wire fails KLayout LVS and netgen} {
    set d [fresh open]
    # cut the metal1 strip that joins the nmos drain to the resistor and the MIM cap
    flow::magic_edit $d tc_small "box 2.7um 0.7um 2.9um 1.2um\nerase metal1"
    flow::magic_extract $d tc_small lvs
    set k [flow::klayout_lvs [file join $d tc_small.gds] [file join $d tc_small_sch.cdl] tc_small [file join $d klvs] [flow::layout_ports [file join $d tc_small.gds] tc_small]]
    set n [flow::netgen_lvs [file join $d tc_small_lvs.spice] [file join $d tc_small_sch.spice] tc_small [file join $d ng.out]]
    list [dict get $k pass] [dict get $k verdict] [dict get $n pass] [string match *netgen:* [dict get $n reason]]
} {0 MISMATCH 0 1}

test flow-neg-schematic {a device missing from the schematic fails LVS on the device count} {
    set d [fresh sch]
    set cdl [file join $d tc_small_sch.cdl]
    set txt [join [lsearch -all -inline -not [split [flow::slurp $cdl] \n] CC1*] \n]
    flow::spit $cdl $txt
    set k [flow::klayout_lvs [file join $d tc_small.gds] $cdl tc_small [file join $d klvs] [flow::layout_ports [file join $d tc_small.gds] tc_small]]
    list [dict get $k pass] [string match "*cap_cmim layout 1 schematic 0*" [dict get $k reason]]
} {0 1}

test flow-neg-unrecognised {an rppd without its EXTBlock marker vanishes in KLayout and is caught by count} {
    set d [fresh marker]
    # the same layout written by the kit's own, unpatched Magic tech: no EXTBlock over rppd
    set ::env(MG_MAGICRC) [file join [flow::kit] libs.tech magic ihp-sg13g2.magicrc]
    catch {flow::magic_edit $d tc_small ""} e
    unset ::env(MG_MAGICRC)
    set k [flow::klayout_lvs [file join $d tc_small.gds] [file join $d tc_small_sch.cdl] tc_small [file join $d klvs] [flow::layout_ports [file join $d tc_small.gds] tc_small]]
    list [dict get $k pass] [dict exists [dict get $k layout] rppd] [string match "*rppd layout 0 schematic 1*" [dict get $k reason]]
} {0 0 1}

test flow-neg-empty {an empty extracted netlist fails netgen LVS instead of passing} {
    set d [fresh empty]
    flow::spit [file join $d tc_small_lvs.spice] ".subckt tc_small VDD IN OUT VSS\n.ends\n"
    list [catch {flow::netgen_lvs [file join $d tc_small_lvs.spice] [file join $d tc_small_sch.spice] tc_small [file join $d ng.out]} e] \
        [string match "*has no devices*" $e]
} {1 1}

test flow-neg-empty-cdl {an empty schematic CDL fails KLayout LVS instead of passing} {
    set d [fresh emptycdl]
    flow::spit [file join $d e.cdl] ".SUBCKT tc_small VDD IN OUT VSS\n.ENDS\n"
    list [catch {flow::klayout_lvs [file join $d tc_small.gds] [file join $d e.cdl] tc_small [file join $d klvs] [flow::layout_ports [file join $d tc_small.gds] tc_small]} e] \
        [string match "*has no devices*" $e]
} {1 1}

test flow-neg-missing {missing result files and GDS are errors, not passes} {
    set d [fresh missing]
    list [catch {flow::klayout_drc [file join $d nope.gds] tc_small [file join $d k]} e1] [string match *missing* $e1] \
         [catch {flow::magic_extract [file join $d nowhere] tc_small lvs} e2] [string match *missing* $e2]
} {1 1 1 1}

# ---- case c-lvs-damage (issue 24): sizes just past the kit's tolerance and a port-order swap
# The damaged schematics of the case (tests/fixtures/c-lvs-damage, copied from shared/cases; the
# shared copy is run too when it is there) against the unchanged, signed-off tc_small layout:
# each LVS step of the sign-off must FAIL, netgen on the property (size) error or the port order.
proc lvs_pair {sch tag} {
    global good work
    set d [file join $work damage]
    file mkdir $d
    flow::spice_to_cdl $sch [file join $d $tag.cdl]
    set gds [file join $good tc_small.gds]
    set k [flow::klayout_lvs $gds [file join $d $tag.cdl] tc_small [file join $d klvs_$tag] [flow::layout_ports $gds tc_small]]
    set n [flow::netgen_lvs [file join $good tc_small_lvs.spice] $sch tc_small [file join $d $tag.netgen]]
    puts "  $tag: KLayout [dict get $k reason]\n  $tag: netgen [dict get $n reason]"
    return [list $k $n]
}
set damage_files [lsort [glob [file join $root tests fixtures c-lvs-damage *.spice]]]
set shared_case [file join $root .. shared cases c-lvs-damage]
if {[file isdirectory $shared_case]} { lappend damage_files {*}[lsort [glob -nocomplain [file join $shared_case *.spice]]] }
test flow-lvs-damage {case c-lvs-damage: W, L of M1 and w of R1 +2 %, IN/OUT swapped in the .subckt line: KLayout LVS and netgen both FAIL, each for its reason} -body {
    set r {}
    foreach f $damage_files {
        set tag [file rootname [file tail $f]]
        lassign [lvs_pair $f $tag] k n
        set why [expr {[string match *ports_swapped* $tag] ? "*port order differs*" : "*property (size) errors*"}]
        lappend r [list $tag [dict get $k pass] [dict get $n pass] [string match $why [dict get $n reason]]]
    }
    list [llength $r] [lsort -unique [lmap x $r {lrange $x 1 end}]]
} -result [list [llength $damage_files] {{0 0 1}}]
test flow-lvs-damage-edges {the other side and the edge: W of M1 -2 %, the width of C1 +2 % and the ports VDD/VSS swapped FAIL both steps; W +0.5 % (inside the kit setup's 1 %) passes netgen} -body {
    set sch [flow::slurp [file join $good tc_small_sch.spice]]
    set d [file join $work damage]; file mkdir $d
    set r {}
    foreach {tag from to} {w_minus2pct { w=2u } { w=1.96u } cw_plus2pct {w=6.0e-6 l=6.0e-6} {w=6.12e-6 l=6.0e-6} ports_vdd_vss {tc_small VDD IN OUT VSS} {tc_small VSS IN OUT VDD} w_plus0p5pct { w=2u } { w=2.01u }} {
        if {[string first $from $sch] < 0} { error "no '$from' in the schematic" }
        flow::spit [file join $d $tag.spice] [string map [list $from $to] $sch]
        lassign [lvs_pair [file join $d $tag.spice] $tag] k n
        lappend r [expr {$tag eq "w_plus0p5pct" ? [dict get $n pass] : [list [dict get $k pass] [dict get $n pass]]}]
    }
    set r
} -result {{0 0} {0 0} {0 0} 1}
test flow-lvs-ports-given {KLayout LVS needs the layout's port order: none given is an error; a port the layout lacks fails} -body {
    set gds [file join $good tc_small.gds]
    set e [catch {flow::klayout_lvs $gds [file join $good tc_small_sch.cdl] tc_small [file join $work klvs_noports] {}} m]
    set k [flow::klayout_lvs $gds [file join $good tc_small_sch.cdl] tc_small [file join $work klvs_extra] {VDD IN OUT VSS EN}]
    list $e [string match "*port order of tc_small was not given*" $m] [dict get $k pass] [string match "*ports not found as layout pins: EN*" [dict get $k reason]]
} -result {1 1 0 1}
test flow-port-order {port lists: equal passes; the same ports in another order and a port missing or renamed fail, each named} -body {
    list [flow::port_order_problem {VDD IN OUT VSS} {VDD IN OUT VSS}] \
         [flow::port_order_problem {VDD IN OUT VSS} {VDD OUT IN VSS}] \
         [flow::port_order_problem {VDD IN OUT VSS} {VDD IN OUT}] \
         [flow::port_order_problem {VDD IN OUT VSS} {VDD IN OUT vss}]
} -result {{} {port order differs: layout (VDD IN OUT VSS), schematic (VDD OUT IN VSS)} {ports differ: layout (VDD IN OUT VSS), schematic (VDD IN OUT)} {ports differ: layout (VDD IN OUT VSS), schematic (VDD IN OUT vss)}}
test flow-property-errors {netgen's property-error report read into the reason: device pair and the offending property} -body {
    flow::property_errors "Netlists match uniquely with property errors.\nsg13_lv_nmos:2 vs. sg13_lv_nmos:M1:\n w circuit1: 2e-06   circuit2: 2.04e-06   (delta=1.98%, cutoff=1%)\n\nSubcircuit pins:\n"
} -result {sg13_lv_nmos:2/sg13_lv_nmos:M1 w circuit1: 2e-06   circuit2: 2.04e-06   (delta=1.98%, cutoff=1%)}

# ---- bad input
test flow-port-nets {an instance connected by port name: nets in the subcircuit's port order; a port the map does not name is an error} {
    list [flow::port_nets {IN OUT CLK} {CLK c OUT o IN i}] [catch {flow::port_nets {IN GND} {IN i}} e] $e
} {{i o c} 1 {unknown port GND}}
test flow-bad-magicrc {a Magic rc file that does not exist is an error (Magic itself would load its default tech)} {
    set d [fresh badrc]
    set ::env(MG_MAGICRC) [file join $work nokit.magicrc]
    set e [catch {flow::magic_extract $d tc_small lvs} m]
    unset ::env(MG_MAGICRC)
    list $e [string match "*MG_MAGICRC*is not a file*" $m]
} {1 1}
test flow-bad-cellname {a cell description without a cell name is a clear error} {
    set d [file join $work badcell]; file mkdir $d
    flow::spit [file join $d cell.tcl] "set layout x.tcl\nset schematic x.sch\n"
    list [catch {signoff::load_cell $d} e] $e
} [list 1 "FLOW: signoff: [file join $work badcell cell.tcl] does not set 'cell'"]

test flow-bad-schematic {a schematic that does not netlist is a clear error} {
    set d [file join $work badsch]; file mkdir $d
    flow::spit [file join $d broken.sch] "this is not a schematic\n"
    list [catch {flow::xschem_netlist [file join $d broken.sch] [file join $d broken.spice]} e] [string match "*did not netlist*" $e]
} {1 1}

test flow-bad-kit {a missing kit is named by the tool check} {
    set rc [catch {exec env PDK_ROOT=/nonexistent/pdk tclsh [file join $root flow check_tools.tcl] 2>@1} out]
    list $rc [string match "*kit file /nonexistent/pdk/ihp-sg13g2*" $out]
} {1 1}

cleanupTests

# signoff.tcl — the whole sign-off of one cell, the same for every cell.
#
#   tclsh flow/signoff.tcl <celldir> ?outdir? ?step ...?
#
# <celldir>/cell.tcl says what the cell is (paths relative to <celldir>):
#   set cell      tc_small                  ;# top cell name, same in layout and schematic
#   set layout    mag/tc_small.tcl          ;# Magic Tcl layout script (reads MG_OUT, MG_ROOT)
#   set schematic xschem/tc_small.sch       ;# xschem schematic of the cell
#   set layout_env {}                       ;# optional env pairs for the layout script
#   set variants {}                         ;# optional: sizes of the same cell, each
#       ;# name -> {schematic xschem/x.sch env {MG_SIZE 4}}; the cell name is the variant
#       ;# name, the layout script gets MG_CELL=<name> plus env; each signs off on its own
#       ;# into <outdir>/<name>, one SIGNOFF line each, then "SIGNOFF <celldir>: PASS|FAIL".
# Steps, in this order (extraction and GDS before Magic DRC, see toolchain notes):
#   build extract netlist klayout_drc klayout_lvs netgen_lvs parasitics magic_drc
# Each step's verdict and time go to <outdir>/signoff.txt; the last line printed is
#   SIGNOFF <cell>: PASS|FAIL (<step verdicts>)
# Exit 0 on PASS, 1 on FAIL, 2 on bad input.
source [file join [file dirname [file normalize [info script]]] flow.tcl]

namespace eval signoff {}

proc signoff::load_cell {celldir {variant ""}} {
    set celldir [file normalize $celldir]
    set cf [file join $celldir cell.tcl]
    if {![file exists $cf]} { flow::fail "signoff: $cf not found (no cell description)" }
    set layout_env {}; set variants {}
    set cell ""; set layout ""; set schematic ""
    source $cf
    if {$variant ne ""} {
        if {![dict exists $variants $variant]} { flow::fail "signoff: $cf has no variant '$variant' (has: [dict keys $variants])" }
        set v [dict get $variants $variant]
        set cell $variant
        if {[dict exists $v schematic]} { set schematic [dict get $v schematic] }
        set layout_env [concat $layout_env [list MG_CELL $variant] [expr {[dict exists $v env] ? [dict get $v env] : {}}]]
    }
    foreach v {cell layout schematic} {
        if {[set $v] eq ""} { flow::fail "signoff: $cf does not set '$v'" }
    }
    return [dict create dir $celldir cell $cell layout [file join $celldir $layout] \
                schematic [file join $celldir $schematic] layout_env $layout_env variants [dict keys $variants]]
}

# Runs the steps; returns a dict step -> {pass reason seconds}.
proc signoff::run {celldir outdir {steps {}} {variant ""}} {
    set c [load_cell $celldir $variant]
    set cell [dict get $c cell]
    set all {build extract netlist klayout_drc klayout_lvs netgen_lvs parasitics magic_drc}
    if {![llength $steps]} { set steps $all }
    foreach s $steps { if {$s ni $all} { flow::fail "signoff: unknown step '$s' (steps: $all)" } }
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set gds [file join $outdir $cell.gds]
    set res {}
    foreach step $all {
        if {$step ni $steps} continue
        puts "signoff $cell: $step ..."; flush stdout
        set t0 [clock milliseconds]
        if {[catch {step_$step $c $outdir $gds} r]} {
            set r [dict create pass 0 reason $r]
        }
        dict set r seconds [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
        dict set res $step $r
        puts "signoff $cell: $step [expr {[dict get $r pass] ? "PASS" : "FAIL"}] ([dict get $r seconds] s) [dict get $r reason]"
        flush stdout
        # A cell that does not build or netlist cannot be checked further.
        if {$step in {build netlist} && ![dict get $r pass]} break
    }
    set fh [open [file join $outdir signoff.txt] w]
    dict for {k v} $res { puts $fh "$k [expr {[dict get $v pass] ? "PASS" : "FAIL"}] [dict get $v seconds] s: [dict get $v reason]" }
    close $fh
    return $res
}

proc signoff::step_build {c outdir gds} {
    flow::magic_build [dict get $c layout] $outdir [dict get $c cell] [dict get $c layout_env]
    return [dict create pass 1 reason "wrote [file tail $gds]"]
}
proc signoff::step_extract {c outdir gds} {
    set sp [flow::magic_extract $outdir [dict get $c cell] lvs]
    return [dict create pass 1 reason "[flow::devsum [flow::count_devices $sp [dict get $c cell]]]"]
}
proc signoff::step_netlist {c outdir gds} {
    set cell [dict get $c cell]
    set sp [flow::xschem_netlist [dict get $c schematic] [file join $outdir ${cell}_sch.spice]]
    set n [flow::count_devices $sp $cell]
    if {![dict size $n]} { flow::fail "schematic netlist of $cell has no devices" }
    flow::spice_to_cdl $sp [file join $outdir ${cell}_sch.cdl]
    return [dict create pass 1 reason [flow::devsum $n]]
}
proc signoff::step_klayout_drc {c outdir gds} {
    return [flow::klayout_drc $gds [dict get $c cell] [file join $outdir klayout_drc]]
}
proc signoff::step_klayout_lvs {c outdir gds} {
    set cell [dict get $c cell]
    return [flow::klayout_lvs $gds [file join $outdir ${cell}_sch.cdl] $cell [file join $outdir klayout_lvs] \
                [flow::layout_ports $gds $cell]]
}
proc signoff::step_netgen_lvs {c outdir gds} {
    set cell [dict get $c cell]
    return [flow::netgen_lvs [file join $outdir ${cell}_lvs.spice] [file join $outdir ${cell}_sch.spice] \
                $cell [file join $outdir netgen_lvs.out]]
}
proc signoff::step_parasitics {c outdir gds} {
    set cell [dict get $c cell]
    set a [flow::magic_extract $outdir $cell c]
    set b [flow::magic_extract $outdir $cell rc]
    # The parasitic netlists must carry the same devices as the LVS extraction.
    set ref [flow::count_devices [file join $outdir ${cell}_lvs.spice] $cell]
    foreach f [list $a $b] {
        set d [flow::compare_counts [flow::count_devices $f $cell] $ref]
        if {$d ne ""} { return [dict create pass 0 reason "[file tail $f] lost devices: $d"] }
    }
    return [dict create pass 1 reason "[file tail $a], [file tail $b] with [flow::devsum $ref]"]
}
proc signoff::step_magic_drc {c outdir gds} {
    return [flow::magic_drc $outdir [dict get $c cell]]
}

proc signoff::summary {cell res} {
    set ok 1; set parts {}
    dict for {k v} $res {
        if {![dict get $v pass]} { set ok 0 }
        lappend parts "$k [expr {[dict get $v pass] ? "ok" : "FAIL"}]"
    }
    if {![dict size $res]} { set ok 0 }
    return "SIGNOFF $cell: [expr {$ok ? "PASS" : "FAIL"}] ([join $parts {, }])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} { puts stderr "usage: tclsh flow/signoff.tcl <celldir> ?outdir? ?step ...?"; exit 2 }
    set celldir [lindex $argv 0]
    if {[catch {signoff::load_cell $celldir} c]} { puts stderr $c; exit 2 }
    set outdir [expr {[llength $argv] > 1 ? [lindex $argv 1] : [flow::build [dict get $c cell]]}]
    set steps [lrange $argv 2 end]
    if {![llength [dict get $c variants]]} {
        set res [signoff::run $celldir $outdir $steps]
        set line [signoff::summary [dict get $c cell] $res]
        puts $line
        exit [expr {[string match "*: PASS *" $line] ? 0 : 1}]
    }
    set lines {}; set ok 1
    foreach v [dict get $c variants] {
        set res [signoff::run $celldir [file join $outdir $v] $steps $v]
        set line [signoff::summary $v $res]
        puts $line; lappend lines $line
        if {![string match "*: PASS *" $line]} { set ok 0 }
    }
    puts "SIGNOFF [file tail [dict get $c dir]]: [expr {$ok ? "PASS" : "FAIL"}] ([llength $lines] variants: [join [dict get $c variants] {, }])"
    exit [expr {!$ok}]
}

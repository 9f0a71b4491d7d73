# Writes timing.sch and timing.sym (flat, kit MOS symbols) from the gate list in ../gates.tcl:
#   tclsh gen_sch.tcl ?outdir?
set here [file dirname [file normalize [info script]]]
namespace eval matchgrid {}
source [file join $here .. .. .. lib matchgrid tap.tcl]
source [file join $here .. .. .. lib matchgrid logic.tcl]
source [file join $here .. gates.tcl]
set out [expr {[llength $argv] ? [lindex $argv 0] : $here}]
set n [matchgrid::logic_xschem [file join $out timing] timing $timing_ports $timing_insts \
           "Counter (toggle JK flip-flop + re-timing latches), 2-to-4 pulse decoder (NOR/NAND pairs), switch drivers; see gates.tcl."]
puts "gen_sch: wrote timing.sch timing.sym ($n transistors)"

# Writes <cell>.sch and <cell>.sym (flat, kit MOS symbols) from the gate list in ../gates.tcl
# (variables <cell>_ports, <cell>_insts); the same script serves abbar, encoder, mux, timing
# (their xschem/gen_sch.tcl set gen_cell and source this file):
#   tclsh gen_sch.tcl ?outdir?      (default: the cell's xschem folder)
set here [file dirname [file normalize [info script]]]
namespace eval matchgrid {}
source [file join $here .. .. .. lib matchgrid tap.tcl]
source [file join $here .. .. .. lib matchgrid logic.tcl]
set cell [expr {[info exists gen_cell] ? $gen_cell : "timing"}]
set cdir [file join $here .. .. $cell]
source [file join $cdir gates.tcl]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $cdir xschem]}]
set titles {
    timing  "Counter (toggle flip-flop + re-timing latches), 2-to-4 pulse decoder (NOR/NAND pairs), switch drivers; see gates.tcl."
    abbar   "Majority bubble correction and AB-bar row: 15 thermometer inputs to one-of-15; see gates.tcl."
    encoder "PLA-ROM: NMOS pull-down bit lines with PMOS loads and output inverters; see gates.tcl."
    mux     "4:1 mux of four 4-bit channel words, one-hot selects; see gates.tcl."
}
set n [matchgrid::logic_xschem [file join $out $cell] $cell [set ${cell}_ports] [set ${cell}_insts] [dict get $titles $cell]]
puts "gen_sch: wrote $cell.sch $cell.sym ($n transistors)"

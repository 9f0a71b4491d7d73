# Magic Tcl layout of the mux block: one row of our static CMOS gates (lib/matchgrid/logic.tcl)
# from the gate list in ../gates.tcl. Run by flow::magic_build (MG_OUT, MG_ROOT).
set mg_out [file normalize $::env(MG_OUT)]
source [file join $::env(MG_ROOT) lib matchgrid matchgrid.tcl]
source [file join [file dirname [info script]] .. gates.tcl]
file mkdir $mg_out
cd $mg_out
file delete -force mux.mag mux.gds
box values 0 0 0 0
load mux -silent
set r [matchgrid::logic_row_draw $mux_insts $mux_ports]
puts "MG_BBOX [dict get $r bbox] tracks [dict get $r plan ntracks]"
select top cell
writeall force mux
gds write mux.gds
puts "MG_BUILD_DONE $mg_out"
quit -noprompt

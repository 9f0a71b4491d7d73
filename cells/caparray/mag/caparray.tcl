# Magic Tcl layout script of the cap_cmim unit array (issue 6).
#   MG_CELL   cell name (variant, default cap11)
#   MG_PARAMS matchgrid::caparray_draw parameter dict (default: the variant's entry in ../cell.tcl)
#   MG_OUT    output directory (default <repo>/build/caparray/<cell>)
# Writes <MG_OUT>/<cell>.mag and .gds. A bad parameter stops with the Tcl error and writes no cell.
set mg_top [file normalize [file join [file dirname [info script]] .. .. ..]]
source $mg_top/lib/matchgrid/matchgrid.tcl
set mg_cell [expr {[info exists ::env(MG_CELL)] && $::env(MG_CELL) ne "" ? $::env(MG_CELL) : "cap11"}]
if {[info exists ::env(MG_PARAMS)] && $::env(MG_PARAMS) ne ""} {
    set mg_params $::env(MG_PARAMS)
} else {
    source [file join $mg_top cells caparray cell.tcl]
    set mg_params [dict get $caparray_params $mg_cell]
}
set mg_out [file normalize [expr {[info exists ::env(MG_OUT)] && $::env(MG_OUT) ne "" ? $::env(MG_OUT) : "$mg_top/build/caparray/$mg_cell"}]]
file mkdir $mg_out
cd $mg_out
file delete -force $mg_out/$mg_cell.mag $mg_out/$mg_cell.gds
if {[catch {matchgrid::caparray_check $mg_params} err]} {
    puts "MG_BUILD_ERROR $err"
    quit -noprompt
}
box values 0 0 0 0
load $mg_cell -silent
if {[catch {matchgrid::caparray_draw $mg_params} err]} {
    puts "MG_BUILD_ERROR $err"
    quit -noprompt
}
select top cell
writeall force $mg_cell
gds write $mg_cell.gds
puts "MG_BUILD_DONE $mg_out"
quit -noprompt

# Magic Tcl layout script of one transmission gate size variant (cells/tgate/cell.tcl).
#   MG_CELL    cell name (the variant)          MG_OUT  output directory
#   MG_PARAMS  matchgrid::tgate parameters (a Tcl dict), checked before anything is drawn:
#              invalid parameters stop the script with the check's error and write no cell.
# Writes $MG_OUT/$MG_CELL.mag and .gds. Extraction and DRC are separate steps (flow/signoff.tcl).
set mg_top [file normalize [file join [file dirname [info script]] .. .. ..]]
source $mg_top/lib/matchgrid/matchgrid.tcl
set cell [expr {[info exists ::env(MG_CELL)] ? $::env(MG_CELL) : "tgate_m"}]
set out [file normalize [expr {[info exists ::env(MG_OUT)] && $::env(MG_OUT) ne "" ? $::env(MG_OUT) : "$mg_top/build/tgate/$cell"}]]
set params [expr {[info exists ::env(MG_PARAMS)] ? $::env(MG_PARAMS) : {}}]
if {[catch {matchgrid::tgate_check $params} err]} {
    puts "MG_BUILD_ERROR $err"; puts $::errorInfo
    quit -noprompt
}
file mkdir $out
cd $out
file delete -force $out/$cell.mag $out/$cell.gds
box values 0 0 0 0
load $cell -silent
set r [matchgrid::tgate_draw $params]
puts "MG_TGATE pattern [join [dict get $r plan pattern] /] ports [dict get $r ports]"
select top cell
writeall force $cell
gds write $cell.gds
puts "MG_BUILD_DONE $out"
quit -noprompt

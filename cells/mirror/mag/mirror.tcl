# Magic Tcl layout script of one mirror size variant (cells/mirror/cell.tcl).
#   MG_CELL    cell name (the variant)          MG_OUT  output directory
#   MG_PARAMS  matchgrid::mirror parameters (a Tcl dict), checked before anything is drawn:
#              invalid parameters stop the script with the check's error and write no cell.
# Writes $MG_OUT/$MG_CELL.mag and .gds. Extraction and DRC are separate steps (flow/signoff.tcl).
set mg_top [file normalize [file join [file dirname [info script]] .. .. ..]]
source $mg_top/lib/matchgrid/matchgrid.tcl
set params [expr {[info exists ::env(MG_PARAMS)] ? $::env(MG_PARAMS) : {}}]
matchgrid::layout_main $mg_top mirror [matchgrid::env_or MG_CELL mirror_n1] $params \
    {apply {{r out cell} { puts "MG_MIRROR pattern [join [dict get $r plan pattern] /] ports [dict get $r ports]" }}}

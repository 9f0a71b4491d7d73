# Magic Tcl layout script of the cap_cmim unit array (issue 6).
#   MG_CELL   cell name (variant, default cap11)
#   MG_PARAMS matchgrid::caparray_draw parameter dict (default: the variant's entry in ../cell.tcl)
#   MG_OUT    output directory (default <repo>/build/caparray/<cell>)
# Writes <MG_OUT>/<cell>.mag and .gds. A bad parameter stops with the Tcl error and writes no cell.
set mg_top [file normalize [file join [file dirname [info script]] .. .. ..]]
source $mg_top/lib/matchgrid/matchgrid.tcl
set mg_cell [matchgrid::env_or MG_CELL cap11]
if {[info exists ::env(MG_PARAMS)] && $::env(MG_PARAMS) ne ""} {
    set mg_params $::env(MG_PARAMS)
} else {
    source [file join $mg_top cells caparray cell.tcl]
    set mg_params [dict get $caparray_params $mg_cell]
}
matchgrid::layout_main $mg_top caparray $mg_cell $mg_params

# Magic Tcl layout script of the cross-coupled npn13G2 quad (lib/matchgrid/quad.tcl).
#   env: MG_OUT (output dir), MG_ROOT (repo), MG_CELL (cell name, default quad_e<emitters>),
#        MG_EMITTERS (units per side, default 2), MG_PARAMS (more quad_draw parameters, a dict)
# Writes $MG_OUT/<cell>.mag and .gds and prints "MG_BUILD_DONE"; on a bad parameter prints
# "MG_BUILD_ERROR <message>" and writes no cell.
set mg_top [expr {[info exists ::env(MG_ROOT)] ? $::env(MG_ROOT) : [file normalize [file join [file dirname [info script]] .. .. ..]]}]
foreach f {tap npn place guard_ring quad layout_script} { source $mg_top/lib/matchgrid/$f.tcl }
set e [expr {[info exists ::env(MG_EMITTERS)] ? $::env(MG_EMITTERS) : 2}]
set params [list emitters $e]
if {[info exists ::env(MG_PARAMS)]} { lappend params {*}$::env(MG_PARAMS) }
# the routing report: <cell>.route.txt (A/B lengths, vias, crossings) and one MG_ROUTE line
proc ::mg_quad_route_file {r out cell} {
    set fh [open $out/$cell.route.txt w]
    dict for {k v} [dict get $r route] { puts $fh "$k $v" }
    puts $fh "pattern [join [dict get $r pattern] /]"
    close $fh
    puts "MG_ROUTE symmetric [dict get $r route symmetric] [dict get $r route diff]"
}
matchgrid::layout_main $mg_top quad [matchgrid::env_or MG_CELL quad_e$e] $params ::mg_quad_route_file

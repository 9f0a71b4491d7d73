# Magic batch script: build one npn13G2 cell with matchgrid::npn_draw, write GDS, extract, DRC.
# env: MG_TOP (repo), MG_OUT (out dir), MG_CELL (cell name), MG_PARAMS (Tcl dict for npn_draw)
set top $env(MG_TOP); set out $env(MG_OUT); set cell $env(MG_CELL)
set params [expr {[info exists env(MG_PARAMS)] ? $env(MG_PARAMS) : {}}]
if {![info exists ::matchgrid_tech_patched]} { puts "RESULT error not-patched-tech"; quit -noprompt }
source $top/lib/matchgrid/npn.tcl
file mkdir $out
cd $out
foreach f [glob -nocomplain $cell.*] { file delete $f }
load $cell -silent
if {[catch {matchgrid::npn_draw $params} info]} { puts "RESULT error draw: $info"; quit -noprompt }
select top cell
save $cell
gds write $cell.gds
extract do local
extract all
ext2spice lvs
ext2spice -o $cell.lvs.spice
ext2spice cthresh 0
ext2spice -o $cell.sim.spice
drc style drc(full)
drc check
select top cell
set n 0
foreach {why boxes} [drc listall why] { incr n [llength $boxes]; puts "DRC: $why ([llength $boxes])" }
puts "RESULT drc $n"
puts "RESULT ok"
quit -noprompt

# Magic Tcl layout script for the small test cell tc_small (issue 2 item 5).
#   ports VDD IN OUT VSS
#   M1 sg13_lv_nmos d=OUT g=IN s=VSS b=VSS w=2u l=0.5u ng=1
#   R1 rppd p=VDD m=OUT (body: substrate = VSS) w=0.5u l=5u
#   C1 cap_cmim plus=OUT minus=VSS w=6u l=6u
#   p+ substrate tie on VSS
# Run:  MG_OUT=<dir> magic -dnull -noconsole -rcfile <magicrc> tests/cases/tc_small/mag/tc_small.tcl
# Writes <dir>/tc_small.mag and <dir>/tc_small.gds (default dir: <repo>/build/tc_small).
# Only builds and writes: extraction and DRC are separate steps (rppd extracts only from a cell
# loaded from disk, and DRC must run after extraction).
set mg_top [file normalize [file join [file dirname [info script]] .. .. .. ..]]
set mg_out [file normalize [expr {[info exists ::env(MG_OUT)] && $::env(MG_OUT) ne "" ? $::env(MG_OUT) : "$mg_top/build/tc_small"}]]
file mkdir $mg_out
source $mg_top/lib/matchgrid/matchgrid.tcl

proc tc_small_build {} {
    box values 0 0 0 0
    load tc_small -silent
    # devices
    set m [matchgrid::nmos_draw {x 0 y 0 w 2.0 l 0.5 ng 1 body none}]
    set r [matchgrid::rppd_draw {x 3.0 y 3.0 w 0.5 l 5.0}]
    set c [matchgrid::cmim_draw {x 6.0 y 0 w 6.0 l 6.0 topvia2 1}]
    # substrate tie (p+ tap) along the bottom, VSS
    set t [matchgrid::tap_draw {type p x -0.2 y -1.1 w 7.4 h 0.3}]
    # VSS: nmos source column down to the tap
    lassign [dict get $m s] a b cc d
    matchgrid::rect metal1 $a -1.0 $cc $d
    # OUT: drain -> rppd bottom -> via stack up to TopMetal2 -> MIM top plate
    lassign [dict get $m d] a b cc d
    matchgrid::rect metal1 $a 0.8 4.0 1.1
    lassign [dict get $r m] a b cc d
    matchgrid::rect metal1 $a 0.8 $cc $d
    # Magic's MIM.e check treats any plain metal6 near the MIM as unrelated, so the top plate
    # leaves upwards: TopVia2 on the plate, TopMetal2 strip, TopVia2 + stack down outside the MIM.
    matchgrid::via_stack 3.8 1.6 1 6
    matchgrid::rect metal1 3.02 0.8 4.0 1.8
    matchgrid::rect via6 2.8 0.6 4.8 2.6
    matchgrid::rect metal7 2.8 0.6 8.6 2.6
    # VSS: MIM bottom plate (Metal5) tab down to the tap through a via stack
    matchgrid::rect metal5 6.0 -1.6 7.0 -0.6
    matchgrid::via_stack 6.5 -0.95 1 5
    # ports, in order VDD IN OUT VSS
    matchgrid::pin VDD metal1 [dict get $r p] 1
    matchgrid::pin IN metal1 [dict get $m g] 2
    matchgrid::pin OUT metal1 {1.5 0.8 2.5 1.1} 3
    matchgrid::pin VSS metal1 {0.5 -1.1 2.0 -0.8} 4
    select top cell
    return [list $m $r $c $t]
}

cd $mg_out
# start from nothing: an old tc_small.mag in the output dir would be loaded and drawn over
file delete -force $mg_out/tc_small.mag $mg_out/tc_small.gds
tc_small_build
writeall force tc_small
gds write tc_small.gds
puts "MG_BUILD_DONE $mg_out"
quit -noprompt

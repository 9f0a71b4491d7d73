# matchgrid: cap_cmim (MIM capacitor) drawn directly in Magic (own geometry).
# MIM w x l (um) over a Metal5 bottom plate (0.6 um larger on each side), TopMetal1 top plate
# over the Vmim contact region (inset 0.48 um). Origin (x,y) = lower-left corner of the MIM.
# Pins: plus = TopMetal1 (metal6) box, minus = Metal5 box.
# topvia2 1: TopVia2 array over the whole top plate and TopMetal2 (metal7) over it; plus is then
#   the TopMetal2 box. Use it to leave the plate: Magic's MIM.e check counts any plain metal6
#   within 0.6 um of the MIM as unrelated, even a strip touching the plate (the KLayout deck does not).
# what this file uses from the others, sourced when a caller loaded this file alone
if {[info commands ::matchgrid::num] eq ""} { source [file join [file dirname [file normalize [info script]]] tap.tcl] }
proc matchgrid::cmim_defaults {} {
    return [dict create x 0 y 0 w 6.0 l 6.0 topvia2 0]
}
proc matchgrid::cmim_spec {} {
    # 2.6 um: the TopMetal1 over the 0.48 um-inset contact must stay >= 1.64 um wide;
    # 75 um: the kit's largest MIM side (cap_rfcmim wmax / lmax 75, MIM.g area 5625 um^2)
    return {x coord y coord w {len 2.6 75 "TopMetal1 over the inset contact >= 1.64 um; kit MIM side <= 75 um"}
        l {len 2.6 75 "TopMetal1 over the inset contact >= 1.64 um; kit MIM side <= 75 um"} topvia2 enum:0|1}
}
proc matchgrid::cmim_check {params} {
    return [_params cmim [cmim_defaults] [cmim_spec] $params]
}
proc matchgrid::cmim_draw {params} {
    set p [cmim_check $params]
    dict with p {}
    set x2 [expr {$x + $w}]; set y2 [expr {$y + $l}]
    set m5 [list [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]]
    rect metal5 {*}$m5
    rect mimcap $x $y $x2 $y2
    set top [list [expr {$x + 0.48}] [expr {$y + 0.48}] [expr {$x2 - 0.48}] [expr {$y2 - 0.48}]]
    rect mimcc {*}$top
    if {$topvia2} {
        rect via6 {*}$top
        rect metal7 {*}$top
    }
    return [dict create plus $top minus $m5 bbox $m5]
}

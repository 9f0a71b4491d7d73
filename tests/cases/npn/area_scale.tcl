# usage: tclsh area_scale.tcl IN OUT  -> prints "RESULT n"
source [file join [file dirname [info script]] .. .. .. lib matchgrid npn.tcl]
puts "RESULT [matchgrid::npn_area_scale {*}$argv]"

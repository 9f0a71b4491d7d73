package ifneeded matchgrid 0.1 [list source [file join $dir matchgrid.tcl]]

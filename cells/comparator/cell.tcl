# Sign-off description of the comparator slice (see flow/signoff.tcl).
set cell      comparator
set layout    mag/comparator.tcl
set schematic xschem/comparator.sch

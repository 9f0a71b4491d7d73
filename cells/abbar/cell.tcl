# Sign-off description of the AB-bar row (issue 8; see flow/signoff.tcl and gates.tcl).
set cell      abbar
set layout    mag/abbar.tcl
set schematic xschem/abbar.sch

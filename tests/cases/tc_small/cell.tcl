# Sign-off description of the small test cell (see flow/signoff.tcl).
set cell      tc_small
set layout    mag/tc_small.tcl
set schematic xschem/tc_small.sch

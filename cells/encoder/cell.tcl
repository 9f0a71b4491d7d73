# Sign-off description of the PLA-ROM encoder (issue 8; see flow/signoff.tcl and gates.tcl).
set cell      encoder
set layout    mag/encoder.tcl
set schematic xschem/encoder.sch

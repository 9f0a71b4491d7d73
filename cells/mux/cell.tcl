# Sign-off description of the 4:1 output mux (issue 8; see flow/signoff.tcl and gates.tcl).
set cell      mux
set layout    mag/mux.tcl
set schematic xschem/mux.sch

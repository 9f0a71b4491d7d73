# Sign-off description of the timing block (issue 8; see flow/signoff.tcl and gates.tcl).
# Layout: mag/timing.tcl draws the gate list of gates.tcl with matchgrid::logic_row_draw;
# schematic: xschem/timing.sch, written from the same gate list by xschem/gen_sch.tcl.
set cell      timing
set layout    mag/timing.tcl
set schematic xschem/timing.sch

# Sign-off description of the cap_cmim unit arrays (see flow/signoff.tcl), issue 6.
# Each size variant is a cell of its own: layout cells/caparray/mag/caparray.tcl with MG_PARAMS
# (a matchgrid::caparray_draw parameter dict), schematic xschem/<variant>.sch (written from the
# same dict by xschem/gen_sch.tcl).
#   cap11:    two equal capacitors, 2 x 2 active units of 4 x 4 um (2 units each)
#   cap1248:  binary 1:2:4:8, 3 x 5 active units of 4 x 4 um (the 1 takes the centre)
#   cap1124:  terminated binary 1:1:2:4 (2 units per step), 4 x 4 active units of 5 x 5 um
set cell      cap11
set layout    mag/caparray.tcl
set schematic xschem/cap11.sch
set caparray_params {
    cap11    {rows 2 cols 2 u 4.0 ratio {1 1}}
    cap1248  {rows 3 cols 5 u 4.0 ratio {1 2 4 8}}
    cap1124  {rows 4 cols 4 u 5.0 ratio {1 1 2 4}}
}
set variants {}
foreach {v prm} $caparray_params {
    dict set variants $v [list schematic xschem/$v.sch env [list MG_PARAMS $prm]]
}

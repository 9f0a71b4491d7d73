# Sign-off description of the rppd reference ladder (see flow/signoff.tcl), issue 6.
# Each size variant is a cell of its own: layout cells/ladder/mag/ladder.tcl with MG_PARAMS
# (a matchgrid::ladder_draw parameter dict), schematic xschem/<variant>.sch (written from the
# same dict by xschem/gen_sch.tcl).
#   ladder16: the converter's 16-segment ladder, Rseg ~ 108 ohm (two 2 x 1.4 um strips in
#             parallel; docs/spec.md section 6 asks Rseg <= 124 ohm)
#   ladder8:  8 segments, four 1 x 2 um strips each (two mirror blocks)
#   ladder4:  4 segments, two 0.5 x 2 um strips each (minimum width)
set cell      ladder16
set layout    mag/ladder.tcl
set schematic xschem/ladder16.sch
set ladder_params {
    ladder16 {n 16 w 2.0 l 1.4 s 2 pattern mirror}
    ladder8  {n 8  w 1.0 l 2.0 s 4 pattern mirror}
    ladder4  {n 4  w 0.5 l 2.0 s 2 pattern mirror}
}
set variants {}
foreach {v prm} $ladder_params {
    dict set variants $v [list schematic xschem/$v.sch env [list MG_PARAMS $prm]]
}

# Sign-off description of the sg13_lv transmission gate with half-size dummy switches
# (see flow/signoff.tcl), issue 5. tgate_m is the converter's sampling switch of docs/spec.md
# (n and p 32 um = 4 units x 2 fingers x 4 um, L 0.13 um); tgate_s and tgate_l are half and double that size.
set cell      tgate
set layout    mag/tgate.tcl
set schematic xschem/tgate_m.sch
set tgate_params {
    tgate_s   {units 4 nf 1 wn 4.0 wp 4.0 l 0.13 rows 1}
    tgate_m   {units 4 nf 2 wn 4.0 wp 4.0 l 0.13 rows 1}
    tgate_l   {units 8 nf 2 wn 4.0 wp 4.0 l 0.13 rows 1}
}
set variants {}
foreach {v p} $tgate_params {
    dict set variants $v [list schematic xschem/$v.sch env [list MG_PARAMS $p]]
}

# Sign-off description of the sg13_lv current mirrors (see flow/signoff.tcl), issue 5.
# One layout script, one generated schematic per size variant (xschem/<variant>.sch, written by
# bench/gen_sch.tcl from the same parameters). Each variant's parameters (matchgrid::mirror) are
# passed to the layout script as MG_PARAMS. `mirror_params` is read by the generator and benches.
set cell      mirror
set layout    mag/mirror.tcl
set schematic xschem/mirror_n11.sch
set mirror_params {
    mirror_n11   {type n ratio {1 1}   w 2.0 l 0.5 nf 1 rows 1}
    mirror_n12   {type n ratio {1 2}   w 1.0 l 0.5 nf 2 rows 1}
    mirror_n14   {type n ratio {1 4}   w 2.0 l 1.0 nf 1 rows 2}
    mirror_n23   {type n ratio {2 3}   w 1.0 l 0.5 nf 1 rows 1}
    mirror_p112  {type p ratio {1 1 2} w 2.0 l 0.5 nf 1 rows 2}
    mirror_nc12  {type n ratio {1 2}   w 2.0 l 0.5 nf 1 rows 1 casc 1 lc 0.3}
}
set variants {}
foreach {v p} $mirror_params {
    dict set variants $v [list schematic xschem/$v.sch env [list MG_PARAMS $p]]
}

# Sign-off description of the cross-coupled npn13G2 quad (see flow/signoff.tcl).
# Two size variants: 2 and 4 Nx=1 emitters (units) per side.
set cell      quad_e2
set layout    mag/quad.tcl
set schematic xschem/quad_e2.sch
set variants {
    quad_e2 {schematic xschem/quad_e2.sch env {MG_EMITTERS 2}}
    quad_e4 {schematic xschem/quad_e4.sch env {MG_EMITTERS 4}}
}

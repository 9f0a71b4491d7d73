v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_e4: cross-coupled npn13G2 differential pair, 4 Nx=1 units per side, common centroid
pattern (bottom row first) DDDDDD/DABBAD/DBAABD/DDDDDD, 16 dummies.
Side A: C=CA B=BA E=E; side B: C=CB B=BB E=E; substrate of every unit = VSS (guard ring).
Dummies: C, B and E tied to the emitter rail E, substrate VSS, as drawn (lib/matchgrid/quad.tcl).
Model npn13G2, each unit we=70n le=0.9u as drawn (netgen compares them, see cells/quad/docs/quad.md).} -300 -420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -260 -220 0 1 {name=p_CA lab=CA}
C {devices/iopin.sym} -260 -180 0 1 {name=p_CB lab=CB}
C {devices/ipin.sym} -260 -140 0 0 {name=p_BA lab=BA}
C {devices/ipin.sym} -260 -100 0 0 {name=p_BB lab=BB}
C {devices/iopin.sym} -260 -60 0 1 {name=p_E lab=E}
C {devices/iopin.sym} -260 -20 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_QA1_CA20-30 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_QA1_BA-200 sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_QA1_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_QA1_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l_QB1_CB20-30 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l_QB1_BB-200 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_QB1_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_QB1_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 -200 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 160 -230 0 1 {name=l_QA2_CA20-30 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l_QA2_BA-200 sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 160 -170 0 1 {name=l_QA2_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l_QA2_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 -60 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 160 -90 0 1 {name=l_QB2_CB20-30 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l_QB2_BB-200 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l_QB2_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l_QB2_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 -200 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l_QA3_CA20-30 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l_QA3_BA-200 sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l_QA3_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l_QA3_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 -60 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l_QB3_CB20-30 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l_QB3_BB-200 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l_QB3_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l_QB3_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 -200 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l_QA4_CA20-30 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l_QA4_BA-200 sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l_QA4_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l_QA4_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 -60 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l_QB4_CB20-30 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l_QB4_BB-200 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l_QB4_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l_QB4_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l_QD1_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -20 120 0 0 {name=l_QD1_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_QD1_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 120 0 1 {name=l_QD1_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 120 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 160 90 0 1 {name=l_QD2_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 120 120 0 0 {name=l_QD2_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 160 150 0 1 {name=l_QD2_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 160 120 0 1 {name=l_QD2_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 120 0 0 {name=QD3
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 300 90 0 1 {name=l_QD3_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 260 120 0 0 {name=l_QD3_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 300 150 0 1 {name=l_QD3_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 300 120 0 1 {name=l_QD3_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 120 0 0 {name=QD4
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 440 90 0 1 {name=l_QD4_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 400 120 0 0 {name=l_QD4_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 440 150 0 1 {name=l_QD4_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 440 120 0 1 {name=l_QD4_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 120 0 0 {name=QD5
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 580 90 0 1 {name=l_QD5_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 540 120 0 0 {name=l_QD5_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 580 150 0 1 {name=l_QD5_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 580 120 0 1 {name=l_QD5_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 120 0 0 {name=QD6
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 720 90 0 1 {name=l_QD6_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 680 120 0 0 {name=l_QD6_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 720 150 0 1 {name=l_QD6_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 720 120 0 1 {name=l_QD6_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 120 0 0 {name=QD7
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l_QD7_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 820 120 0 0 {name=l_QD7_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 860 150 0 1 {name=l_QD7_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 860 120 0 1 {name=l_QD7_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 120 0 0 {name=QD8
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 1000 90 0 1 {name=l_QD8_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 960 120 0 0 {name=l_QD8_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l_QD8_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l_QD8_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QD9
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_QD9_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_QD9_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_QD9_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_QD9_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 260 0 0 {name=QD10
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 160 230 0 1 {name=l_QD10_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 120 260 0 0 {name=l_QD10_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 160 290 0 1 {name=l_QD10_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 160 260 0 1 {name=l_QD10_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 260 0 0 {name=QD11
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 300 230 0 1 {name=l_QD11_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 260 260 0 0 {name=l_QD11_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 300 290 0 1 {name=l_QD11_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 300 260 0 1 {name=l_QD11_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 260 0 0 {name=QD12
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 440 230 0 1 {name=l_QD12_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 400 260 0 0 {name=l_QD12_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 440 290 0 1 {name=l_QD12_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 440 260 0 1 {name=l_QD12_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 260 0 0 {name=QD13
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 580 230 0 1 {name=l_QD13_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 540 260 0 0 {name=l_QD13_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 580 290 0 1 {name=l_QD13_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_QD13_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 260 0 0 {name=QD14
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 720 230 0 1 {name=l_QD14_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 680 260 0 0 {name=l_QD14_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 720 290 0 1 {name=l_QD14_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 720 260 0 1 {name=l_QD14_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 260 0 0 {name=QD15
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 860 230 0 1 {name=l_QD15_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 820 260 0 0 {name=l_QD15_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 860 290 0 1 {name=l_QD15_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 860 260 0 1 {name=l_QD15_VSS200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 260 0 0 {name=QD16
model=npn13G2
spiceprefix=X
Nx=1
we=70n
le=0.9u
format="@spiceprefix@name @pinlist @model Nx=@Nx we=@we le=@le"
}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l_QD16_E20-30 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 960 260 0 0 {name=l_QD16_E-200 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l_QD16_E2030 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l_QD16_VSS200 sig_type=std_logic lab=VSS}

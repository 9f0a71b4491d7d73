v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tc_small: common-source stage, sg13_lv_nmos + rppd load + cap_cmim on OUT.
Ports (order): VDD IN OUT VSS. rppd body and nmos bulk tied to VSS (the p+ substrate tie).} -260 -300 0 0 0.25 0.25 {}
N -200 -200 -140 -200 {lab=VDD}
N -200 -150 -140 -150 {lab=IN}
N -200 -100 -140 -100 {lab=OUT}
N -200 -50 -140 -50 {lab=VSS}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -150 0 0 {name=p2 lab=IN}
C {devices/opin.sym} -200 -100 0 1 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 -50 0 1 {name=p4 lab=VSS}
C {devices/lab_pin.sym} -140 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -150 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -140 -50 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 220 -130 0 0 {name=R1
w=0.5e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 380 -10 0 0 {name=C1
model=cap_cmim
w=6.0e-6
l=6.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 20 0 0 {name=l12 sig_type=std_logic lab=VSS}

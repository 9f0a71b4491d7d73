v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {encoder: static CMOS on sg13_lv, 45 transistors. PLA-ROM: NMOS pull-down bit lines with PMOS loads and output inverters; see gates.tcl.
Gates: rom0=npar(C1,C3,C5,C7,C9,C11,C13,C15,L0) ld0=pbias(VB,L0) od0=inv(L0,D0) rom1=npar(C2,C3,C6,C7,C10,C11,C14,C15,L1) 
ld1=pbias(VB,L1) od1=inv(L1,D1) rom2=npar(C4,C5,C6,C7,C12,C13,C14,C15,L2) ld2=pbias(VB,L2) od2=inv(L2,D2) rom3=npar(C8,C9,C10,C11,C12,C13,C14,C15,L3) 
ld3=pbias(VB,L3) od3=inv(L3,D3) bd=pbias(VB,VB) 
Generated from the gate list by matchgrid::logic_xschem: do not edit by hand.} -400 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -70 0 1 {name=p2 lab=C1}
C {devices/iopin.sym} -400 -40 0 1 {name=p3 lab=C2}
C {devices/iopin.sym} -400 -10 0 1 {name=p4 lab=C3}
C {devices/iopin.sym} -400 20 0 1 {name=p5 lab=C4}
C {devices/iopin.sym} -400 50 0 1 {name=p6 lab=C5}
C {devices/iopin.sym} -400 80 0 1 {name=p7 lab=C6}
C {devices/iopin.sym} -400 110 0 1 {name=p8 lab=C7}
C {devices/iopin.sym} -400 140 0 1 {name=p9 lab=C8}
C {devices/iopin.sym} -400 170 0 1 {name=p10 lab=C9}
C {devices/iopin.sym} -400 200 0 1 {name=p11 lab=C10}
C {devices/iopin.sym} -400 230 0 1 {name=p12 lab=C11}
C {devices/iopin.sym} -400 260 0 1 {name=p13 lab=C12}
C {devices/iopin.sym} -400 290 0 1 {name=p14 lab=C13}
C {devices/iopin.sym} -400 320 0 1 {name=p15 lab=C14}
C {devices/iopin.sym} -400 350 0 1 {name=p16 lab=C15}
C {devices/iopin.sym} -400 380 0 1 {name=p17 lab=D0}
C {devices/iopin.sym} -400 410 0 1 {name=p18 lab=D1}
C {devices/iopin.sym} -400 440 0 1 {name=p19 lab=D2}
C {devices/iopin.sym} -400 470 0 1 {name=p20 lab=D3}
C {devices/iopin.sym} -400 500 0 1 {name=p21 lab=VB}
C {devices/iopin.sym} -400 530 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mrom0_n00
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=Mrom0_n01
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l4 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 100 0 0 0 {name=l5 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 140 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=Mrom0_n02
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=C5}
C {devices/lab_pin.sym} 260 30 0 1 {name=l10 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 260 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mrom0_n03
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l12 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 340 0 0 0 {name=l13 sig_type=std_logic lab=C7}
C {devices/lab_pin.sym} 380 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=Mrom0_n04
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 0 0 0 {name=l17 sig_type=std_logic lab=C9}
C {devices/lab_pin.sym} 500 30 0 1 {name=l18 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 500 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mrom0_n05
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l20 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=C11}
C {devices/lab_pin.sym} 620 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mrom0_n06
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l25 sig_type=std_logic lab=C13}
C {devices/lab_pin.sym} 740 30 0 1 {name=l26 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 740 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mrom0_n07
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l28 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l29 sig_type=std_logic lab=C15}
C {devices/lab_pin.sym} 860 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=Mld0_p10
l=0.4u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l33 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 980 30 0 1 {name=l34 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 980 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mod0_n20
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l37 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l38 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mod0_p30
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l41 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l42 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=Mrom1_n40
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l45 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l46 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=Mrom1_n41
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l48 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l49 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mrom1_n42
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l53 sig_type=std_logic lab=C6}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l54 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mrom1_n43
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l56 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l57 sig_type=std_logic lab=C7}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mrom1_n44
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l61 sig_type=std_logic lab=C10}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l62 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=Mrom1_n45
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l64 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l65 sig_type=std_logic lab=C11}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=Mrom1_n46
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l69 sig_type=std_logic lab=C14}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l70 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=Mrom1_n47
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l72 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l73 sig_type=std_logic lab=C15}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=Mld1_p50
l=0.4u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l77 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l78 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mod1_n60
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 120 0 0 {name=l81 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l82 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 120 0 0 {name=Mod1_p70
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 90 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 120 0 0 {name=l85 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 140 150 0 1 {name=l86 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 140 120 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=Mrom2_n80
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 90 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 120 0 0 {name=l89 sig_type=std_logic lab=C4}
C {devices/lab_pin.sym} 260 150 0 1 {name=l90 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 260 120 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 120 0 0 {name=Mrom2_n81
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 90 0 1 {name=l92 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 340 120 0 0 {name=l93 sig_type=std_logic lab=C5}
C {devices/lab_pin.sym} 380 150 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 120 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=Mrom2_n82
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 90 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 120 0 0 {name=l97 sig_type=std_logic lab=C6}
C {devices/lab_pin.sym} 500 150 0 1 {name=l98 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 500 120 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=Mrom2_n83
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 0 1 {name=l100 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 580 120 0 0 {name=l101 sig_type=std_logic lab=C7}
C {devices/lab_pin.sym} 620 150 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 120 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=Mrom2_n84
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 90 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 120 0 0 {name=l105 sig_type=std_logic lab=C12}
C {devices/lab_pin.sym} 740 150 0 1 {name=l106 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 740 120 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=Mrom2_n85
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l108 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 820 120 0 0 {name=l109 sig_type=std_logic lab=C13}
C {devices/lab_pin.sym} 860 150 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 120 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=Mrom2_n86
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 90 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 120 0 0 {name=l113 sig_type=std_logic lab=C14}
C {devices/lab_pin.sym} 980 150 0 1 {name=l114 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 980 120 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 120 0 0 {name=Mrom2_n87
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 90 0 1 {name=l116 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l117 sig_type=std_logic lab=C15}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=Mld2_p90
l=0.4u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l121 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l122 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 120 0 0 {name=Mod2_n100
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l125 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l126 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 120 0 0 {name=Mod2_p110
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l129 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l130 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=Mrom3_n120
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l133 sig_type=std_logic lab=C8}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l134 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=Mrom3_n121
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l136 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l137 sig_type=std_logic lab=C9}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=Mrom3_n122
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l141 sig_type=std_logic lab=C10}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l142 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 120 0 0 {name=Mrom3_n123
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 90 0 1 {name=l144 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l145 sig_type=std_logic lab=C11}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 120 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 120 0 0 {name=Mrom3_n124
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 90 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l149 sig_type=std_logic lab=C12}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l150 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 2060 120 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 120 0 0 {name=Mrom3_n125
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 90 0 1 {name=l152 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 2140 120 0 0 {name=l153 sig_type=std_logic lab=C13}
C {devices/lab_pin.sym} 2180 150 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 120 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 120 0 0 {name=Mrom3_n126
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 90 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 120 0 0 {name=l157 sig_type=std_logic lab=C14}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l158 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Mrom3_n127
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 210 0 1 {name=l160 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} -20 240 0 0 {name=l161 sig_type=std_logic lab=C15}
C {devices/lab_pin.sym} 20 270 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 240 0 0 {name=Mld3_p130
l=0.4u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 210 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 240 0 0 {name=l165 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 140 270 0 1 {name=l166 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 140 240 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=Mod3_n140
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 210 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 240 0 0 {name=l169 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 260 270 0 1 {name=l170 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 260 240 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=Mod3_p150
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 210 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 240 0 0 {name=l173 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 380 270 0 1 {name=l174 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 380 240 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=Mbd_p160
l=0.4u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 210 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 240 0 0 {name=l177 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 500 270 0 1 {name=l178 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 500 240 0 1 {name=l179 sig_type=std_logic lab=VDD}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux: static CMOS on sg13_lv, 80 transistors. 4:1 mux of four 4-bit channel words, one-hot selects; see gates.tcl.
Gates: x001=aoi22(SEL0,W0_0,SEL1,W1_0,x001) x023=aoi22(SEL2,W2_0,SEL3,W3_0,x023) ob0=nand2(x001,x023,O0) x101=aoi22(SEL0,W0_1,SEL1,W1_1,x101) 
x123=aoi22(SEL2,W2_1,SEL3,W3_1,x123) ob1=nand2(x101,x123,O1) x201=aoi22(SEL0,W0_2,SEL1,W1_2,x201) x223=aoi22(SEL2,W2_2,SEL3,W3_2,x223) 
ob2=nand2(x201,x223,O2) x301=aoi22(SEL0,W0_3,SEL1,W1_3,x301) x323=aoi22(SEL2,W2_3,SEL3,W3_3,x323) ob3=nand2(x301,x323,O3) 
Generated from the gate list by matchgrid::logic_xschem: do not edit by hand.} -400 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -70 0 1 {name=p2 lab=SEL0}
C {devices/iopin.sym} -400 -40 0 1 {name=p3 lab=SEL1}
C {devices/iopin.sym} -400 -10 0 1 {name=p4 lab=SEL2}
C {devices/iopin.sym} -400 20 0 1 {name=p5 lab=SEL3}
C {devices/iopin.sym} -400 50 0 1 {name=p6 lab=W0_0}
C {devices/iopin.sym} -400 80 0 1 {name=p7 lab=W0_1}
C {devices/iopin.sym} -400 110 0 1 {name=p8 lab=W0_2}
C {devices/iopin.sym} -400 140 0 1 {name=p9 lab=W0_3}
C {devices/iopin.sym} -400 170 0 1 {name=p10 lab=W1_0}
C {devices/iopin.sym} -400 200 0 1 {name=p11 lab=W1_1}
C {devices/iopin.sym} -400 230 0 1 {name=p12 lab=W1_2}
C {devices/iopin.sym} -400 260 0 1 {name=p13 lab=W1_3}
C {devices/iopin.sym} -400 290 0 1 {name=p14 lab=W2_0}
C {devices/iopin.sym} -400 320 0 1 {name=p15 lab=W2_1}
C {devices/iopin.sym} -400 350 0 1 {name=p16 lab=W2_2}
C {devices/iopin.sym} -400 380 0 1 {name=p17 lab=W2_3}
C {devices/iopin.sym} -400 410 0 1 {name=p18 lab=W3_0}
C {devices/iopin.sym} -400 440 0 1 {name=p19 lab=W3_1}
C {devices/iopin.sym} -400 470 0 1 {name=p20 lab=W3_2}
C {devices/iopin.sym} -400 500 0 1 {name=p21 lab=W3_3}
C {devices/iopin.sym} -400 530 0 1 {name=p22 lab=O0}
C {devices/iopin.sym} -400 560 0 1 {name=p23 lab=O1}
C {devices/iopin.sym} -400 590 0 1 {name=p24 lab=O2}
C {devices/iopin.sym} -400 620 0 1 {name=p25 lab=O3}
C {devices/iopin.sym} -400 650 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mx001_n00
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=W0_0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=x001__s0c1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=Mx001_n01
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l4 sig_type=std_logic lab=x001__s0c1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l5 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 140 30 0 1 {name=l6 sig_type=std_logic lab=x001}
C {devices/lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=Mx001_n02
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l8 sig_type=std_logic lab=x001}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 260 30 0 1 {name=l10 sig_type=std_logic lab=x001__s0c3}
C {devices/lab_pin.sym} 260 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mx001_n03
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l12 sig_type=std_logic lab=x001__s0c3}
C {devices/lab_pin.sym} 340 0 0 0 {name=l13 sig_type=std_logic lab=W1_0}
C {devices/lab_pin.sym} 380 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=Mx001_p10
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l16 sig_type=std_logic lab=x001}
C {devices/lab_pin.sym} 460 0 0 0 {name=l17 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 500 30 0 1 {name=l18 sig_type=std_logic lab=x001__x}
C {devices/lab_pin.sym} 500 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mx001_p11
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l20 sig_type=std_logic lab=x001__x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=Mx001_p12
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l25 sig_type=std_logic lab=W0_0}
C {devices/lab_pin.sym} 740 30 0 1 {name=l26 sig_type=std_logic lab=x001__x}
C {devices/lab_pin.sym} 740 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mx001_p13
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l28 sig_type=std_logic lab=x001__x}
C {devices/lab_pin.sym} 820 0 0 0 {name=l29 sig_type=std_logic lab=W1_0}
C {devices/lab_pin.sym} 860 30 0 1 {name=l30 sig_type=std_logic lab=x001}
C {devices/lab_pin.sym} 860 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mx023_n20
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l33 sig_type=std_logic lab=W2_0}
C {devices/lab_pin.sym} 980 30 0 1 {name=l34 sig_type=std_logic lab=x023__s2c1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mx023_n21
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l36 sig_type=std_logic lab=x023__s2c1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l37 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l38 sig_type=std_logic lab=x023}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mx023_n22
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l40 sig_type=std_logic lab=x023}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l41 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l42 sig_type=std_logic lab=x023__s2c3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=Mx023_n23
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l44 sig_type=std_logic lab=x023__s2c3}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l45 sig_type=std_logic lab=W3_0}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=Mx023_p30
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l48 sig_type=std_logic lab=x023}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l49 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l50 sig_type=std_logic lab=x023__x}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=Mx023_p31
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l52 sig_type=std_logic lab=x023__x}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l53 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mx023_p32
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l57 sig_type=std_logic lab=W2_0}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l58 sig_type=std_logic lab=x023__x}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mx023_p33
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l60 sig_type=std_logic lab=x023__x}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l61 sig_type=std_logic lab=W3_0}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l62 sig_type=std_logic lab=x023}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=Mob0_n40
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l65 sig_type=std_logic lab=x023}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l66 sig_type=std_logic lab=ob0__s4c1}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=Mob0_n41
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l68 sig_type=std_logic lab=ob0__s4c1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l69 sig_type=std_logic lab=x001}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l70 sig_type=std_logic lab=O0}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=Mob0_p50
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l73 sig_type=std_logic lab=x001}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l74 sig_type=std_logic lab=O0}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=Mob0_p51
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l76 sig_type=std_logic lab=O0}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l77 sig_type=std_logic lab=x023}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mx101_n60
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 120 0 0 {name=l81 sig_type=std_logic lab=W0_1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l82 sig_type=std_logic lab=x101__s6c1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 0 {name=Mx101_n61
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 90 0 1 {name=l84 sig_type=std_logic lab=x101__s6c1}
C {devices/lab_pin.sym} 100 120 0 0 {name=l85 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 140 150 0 1 {name=l86 sig_type=std_logic lab=x101}
C {devices/lab_pin.sym} 140 120 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=Mx101_n62
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 90 0 1 {name=l88 sig_type=std_logic lab=x101}
C {devices/lab_pin.sym} 220 120 0 0 {name=l89 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 260 150 0 1 {name=l90 sig_type=std_logic lab=x101__s6c3}
C {devices/lab_pin.sym} 260 120 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 120 0 0 {name=Mx101_n63
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 90 0 1 {name=l92 sig_type=std_logic lab=x101__s6c3}
C {devices/lab_pin.sym} 340 120 0 0 {name=l93 sig_type=std_logic lab=W1_1}
C {devices/lab_pin.sym} 380 150 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 120 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 120 0 0 {name=Mx101_p70
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 90 0 1 {name=l96 sig_type=std_logic lab=x101}
C {devices/lab_pin.sym} 460 120 0 0 {name=l97 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 500 150 0 1 {name=l98 sig_type=std_logic lab=x101__x}
C {devices/lab_pin.sym} 500 120 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=Mx101_p71
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 0 1 {name=l100 sig_type=std_logic lab=x101__x}
C {devices/lab_pin.sym} 580 120 0 0 {name=l101 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 620 150 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 120 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 120 0 0 {name=Mx101_p72
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 90 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 120 0 0 {name=l105 sig_type=std_logic lab=W0_1}
C {devices/lab_pin.sym} 740 150 0 1 {name=l106 sig_type=std_logic lab=x101__x}
C {devices/lab_pin.sym} 740 120 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 120 0 0 {name=Mx101_p73
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l108 sig_type=std_logic lab=x101__x}
C {devices/lab_pin.sym} 820 120 0 0 {name=l109 sig_type=std_logic lab=W1_1}
C {devices/lab_pin.sym} 860 150 0 1 {name=l110 sig_type=std_logic lab=x101}
C {devices/lab_pin.sym} 860 120 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=Mx123_n80
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 90 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 120 0 0 {name=l113 sig_type=std_logic lab=W2_1}
C {devices/lab_pin.sym} 980 150 0 1 {name=l114 sig_type=std_logic lab=x123__s8c1}
C {devices/lab_pin.sym} 980 120 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 120 0 0 {name=Mx123_n81
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 90 0 1 {name=l116 sig_type=std_logic lab=x123__s8c1}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l117 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l118 sig_type=std_logic lab=x123}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=Mx123_n82
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l120 sig_type=std_logic lab=x123}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l121 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l122 sig_type=std_logic lab=x123__s8c3}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 120 0 0 {name=Mx123_n83
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l124 sig_type=std_logic lab=x123__s8c3}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l125 sig_type=std_logic lab=W3_1}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 120 0 0 {name=Mx123_p90
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l128 sig_type=std_logic lab=x123}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l129 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l130 sig_type=std_logic lab=x123__x}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=Mx123_p91
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l132 sig_type=std_logic lab=x123__x}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l133 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 120 0 0 {name=Mx123_p92
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l137 sig_type=std_logic lab=W2_1}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l138 sig_type=std_logic lab=x123__x}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=Mx123_p93
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l140 sig_type=std_logic lab=x123__x}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l141 sig_type=std_logic lab=W3_1}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l142 sig_type=std_logic lab=x123}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 120 0 0 {name=Mob1_n100
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 90 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l145 sig_type=std_logic lab=x123}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l146 sig_type=std_logic lab=ob1__s10c1}
C {devices/lab_pin.sym} 1940 120 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 120 0 0 {name=Mob1_n101
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 90 0 1 {name=l148 sig_type=std_logic lab=ob1__s10c1}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l149 sig_type=std_logic lab=x101}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l150 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2060 120 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 120 0 0 {name=Mob1_p110
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 90 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 120 0 0 {name=l153 sig_type=std_logic lab=x101}
C {devices/lab_pin.sym} 2180 150 0 1 {name=l154 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2180 120 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 120 0 0 {name=Mob1_p111
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 90 0 1 {name=l156 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2260 120 0 0 {name=l157 sig_type=std_logic lab=x123}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Mx201_n120
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 210 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 240 0 0 {name=l161 sig_type=std_logic lab=W0_2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l162 sig_type=std_logic lab=x201__s12c1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 240 0 0 {name=Mx201_n121
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 210 0 1 {name=l164 sig_type=std_logic lab=x201__s12c1}
C {devices/lab_pin.sym} 100 240 0 0 {name=l165 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 140 270 0 1 {name=l166 sig_type=std_logic lab=x201}
C {devices/lab_pin.sym} 140 240 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=Mx201_n122
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 210 0 1 {name=l168 sig_type=std_logic lab=x201}
C {devices/lab_pin.sym} 220 240 0 0 {name=l169 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 260 270 0 1 {name=l170 sig_type=std_logic lab=x201__s12c3}
C {devices/lab_pin.sym} 260 240 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=Mx201_n123
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 210 0 1 {name=l172 sig_type=std_logic lab=x201__s12c3}
C {devices/lab_pin.sym} 340 240 0 0 {name=l173 sig_type=std_logic lab=W1_2}
C {devices/lab_pin.sym} 380 270 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 240 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=Mx201_p130
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 210 0 1 {name=l176 sig_type=std_logic lab=x201}
C {devices/lab_pin.sym} 460 240 0 0 {name=l177 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 500 270 0 1 {name=l178 sig_type=std_logic lab=x201__x}
C {devices/lab_pin.sym} 500 240 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=Mx201_p131
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 210 0 1 {name=l180 sig_type=std_logic lab=x201__x}
C {devices/lab_pin.sym} 580 240 0 0 {name=l181 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 240 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=Mx201_p132
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 210 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 240 0 0 {name=l185 sig_type=std_logic lab=W0_2}
C {devices/lab_pin.sym} 740 270 0 1 {name=l186 sig_type=std_logic lab=x201__x}
C {devices/lab_pin.sym} 740 240 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 240 0 0 {name=Mx201_p133
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 210 0 1 {name=l188 sig_type=std_logic lab=x201__x}
C {devices/lab_pin.sym} 820 240 0 0 {name=l189 sig_type=std_logic lab=W1_2}
C {devices/lab_pin.sym} 860 270 0 1 {name=l190 sig_type=std_logic lab=x201}
C {devices/lab_pin.sym} 860 240 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=Mx223_n140
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 210 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 240 0 0 {name=l193 sig_type=std_logic lab=W2_2}
C {devices/lab_pin.sym} 980 270 0 1 {name=l194 sig_type=std_logic lab=x223__s14c1}
C {devices/lab_pin.sym} 980 240 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 0 {name=Mx223_n141
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l196 sig_type=std_logic lab=x223__s14c1}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l197 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l198 sig_type=std_logic lab=x223}
C {devices/lab_pin.sym} 1100 240 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=Mx223_n142
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l200 sig_type=std_logic lab=x223}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l201 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l202 sig_type=std_logic lab=x223__s14c3}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 240 0 0 {name=Mx223_n143
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 210 0 1 {name=l204 sig_type=std_logic lab=x223__s14c3}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l205 sig_type=std_logic lab=W3_2}
C {devices/lab_pin.sym} 1340 270 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 240 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=Mx223_p150
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l208 sig_type=std_logic lab=x223}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l209 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l210 sig_type=std_logic lab=x223__x}
C {devices/lab_pin.sym} 1460 240 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 240 0 0 {name=Mx223_p151
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l212 sig_type=std_logic lab=x223__x}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l213 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 240 0 0 {name=Mx223_p152
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l217 sig_type=std_logic lab=W2_2}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l218 sig_type=std_logic lab=x223__x}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=Mx223_p153
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l220 sig_type=std_logic lab=x223__x}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l221 sig_type=std_logic lab=W3_2}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l222 sig_type=std_logic lab=x223}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=Mob2_n160
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 210 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l225 sig_type=std_logic lab=x223}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l226 sig_type=std_logic lab=ob2__s16c1}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 240 0 0 {name=Mob2_n161
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 210 0 1 {name=l228 sig_type=std_logic lab=ob2__s16c1}
C {devices/lab_pin.sym} 2020 240 0 0 {name=l229 sig_type=std_logic lab=x201}
C {devices/lab_pin.sym} 2060 270 0 1 {name=l230 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 2060 240 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 240 0 0 {name=Mob2_p170
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 210 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 240 0 0 {name=l233 sig_type=std_logic lab=x201}
C {devices/lab_pin.sym} 2180 270 0 1 {name=l234 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 2180 240 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 240 0 0 {name=Mob2_p171
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 210 0 1 {name=l236 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 2260 240 0 0 {name=l237 sig_type=std_logic lab=x223}
C {devices/lab_pin.sym} 2300 270 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 240 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=Mx301_n180
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 360 0 0 {name=l241 sig_type=std_logic lab=W0_3}
C {devices/lab_pin.sym} 20 390 0 1 {name=l242 sig_type=std_logic lab=x301__s18c1}
C {devices/lab_pin.sym} 20 360 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 360 0 0 {name=Mx301_n181
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 330 0 1 {name=l244 sig_type=std_logic lab=x301__s18c1}
C {devices/lab_pin.sym} 100 360 0 0 {name=l245 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 140 390 0 1 {name=l246 sig_type=std_logic lab=x301}
C {devices/lab_pin.sym} 140 360 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 360 0 0 {name=Mx301_n182
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 330 0 1 {name=l248 sig_type=std_logic lab=x301}
C {devices/lab_pin.sym} 220 360 0 0 {name=l249 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 260 390 0 1 {name=l250 sig_type=std_logic lab=x301__s18c3}
C {devices/lab_pin.sym} 260 360 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=Mx301_n183
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 330 0 1 {name=l252 sig_type=std_logic lab=x301__s18c3}
C {devices/lab_pin.sym} 340 360 0 0 {name=l253 sig_type=std_logic lab=W1_3}
C {devices/lab_pin.sym} 380 390 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 360 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=Mx301_p190
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 330 0 1 {name=l256 sig_type=std_logic lab=x301}
C {devices/lab_pin.sym} 460 360 0 0 {name=l257 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 500 390 0 1 {name=l258 sig_type=std_logic lab=x301__x}
C {devices/lab_pin.sym} 500 360 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=Mx301_p191
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 330 0 1 {name=l260 sig_type=std_logic lab=x301__x}
C {devices/lab_pin.sym} 580 360 0 0 {name=l261 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 620 390 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 360 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=Mx301_p192
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 330 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 360 0 0 {name=l265 sig_type=std_logic lab=W0_3}
C {devices/lab_pin.sym} 740 390 0 1 {name=l266 sig_type=std_logic lab=x301__x}
C {devices/lab_pin.sym} 740 360 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=Mx301_p193
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 330 0 1 {name=l268 sig_type=std_logic lab=x301__x}
C {devices/lab_pin.sym} 820 360 0 0 {name=l269 sig_type=std_logic lab=W1_3}
C {devices/lab_pin.sym} 860 390 0 1 {name=l270 sig_type=std_logic lab=x301}
C {devices/lab_pin.sym} 860 360 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=Mx323_n200
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 330 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 360 0 0 {name=l273 sig_type=std_logic lab=W2_3}
C {devices/lab_pin.sym} 980 390 0 1 {name=l274 sig_type=std_logic lab=x323__s20c1}
C {devices/lab_pin.sym} 980 360 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 360 0 0 {name=Mx323_n201
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l276 sig_type=std_logic lab=x323__s20c1}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l277 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l278 sig_type=std_logic lab=x323}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=Mx323_n202
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l280 sig_type=std_logic lab=x323}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l281 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l282 sig_type=std_logic lab=x323__s20c3}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 360 0 0 {name=Mx323_n203
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l284 sig_type=std_logic lab=x323__s20c3}
C {devices/lab_pin.sym} 1300 360 0 0 {name=l285 sig_type=std_logic lab=W3_3}
C {devices/lab_pin.sym} 1340 390 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 360 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=Mx323_p210
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l288 sig_type=std_logic lab=x323}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l289 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l290 sig_type=std_logic lab=x323__x}
C {devices/lab_pin.sym} 1460 360 0 1 {name=l291 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 360 0 0 {name=Mx323_p211
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l292 sig_type=std_logic lab=x323__x}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l293 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l294 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 360 0 1 {name=l295 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 360 0 0 {name=Mx323_p212
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 360 0 0 {name=l297 sig_type=std_logic lab=W2_3}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l298 sig_type=std_logic lab=x323__x}
C {devices/lab_pin.sym} 1700 360 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=Mx323_p213
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l300 sig_type=std_logic lab=x323__x}
C {devices/lab_pin.sym} 1780 360 0 0 {name=l301 sig_type=std_logic lab=W3_3}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l302 sig_type=std_logic lab=x323}
C {devices/lab_pin.sym} 1820 360 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 360 0 0 {name=Mob3_n220
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 360 0 0 {name=l305 sig_type=std_logic lab=x323}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l306 sig_type=std_logic lab=ob3__s22c1}
C {devices/lab_pin.sym} 1940 360 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 360 0 0 {name=Mob3_n221
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 330 0 1 {name=l308 sig_type=std_logic lab=ob3__s22c1}
C {devices/lab_pin.sym} 2020 360 0 0 {name=l309 sig_type=std_logic lab=x301}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l310 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 2060 360 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 360 0 0 {name=Mob3_p230
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 360 0 0 {name=l313 sig_type=std_logic lab=x301}
C {devices/lab_pin.sym} 2180 390 0 1 {name=l314 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 2180 360 0 1 {name=l315 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 360 0 0 {name=Mob3_p231
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l316 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 2260 360 0 0 {name=l317 sig_type=std_logic lab=x323}
C {devices/lab_pin.sym} 2300 390 0 1 {name=l318 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 360 0 1 {name=l319 sig_type=std_logic lab=VDD}

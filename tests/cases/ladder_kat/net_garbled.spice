* net_small with an inductor the DC reader does not know: it must stop and name the line
.subckt lad2 T0 T1 T2 VSS
X1 T0.t1 T1.t1 VSS rppd l=1.4u w=2u
R1 T0 T0.t1 10
L1 T1.t1 T1 1n
X2 T1 T2 VSS rppd w=2e-6 l=2.8e-6
.ends

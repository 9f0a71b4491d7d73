* a two-segment ladder for lbench::dc_network / lbench::hand_taps (tests/ladder_kat.test):
* T0 -10 ohm- strip A (planted 100 ohm) -5 ohm- T1 -strip B (planted 200 ohm)- T2, a capacitor.
* T0 = 0.8 V, T2 = 1.2 V: V(T1) = 0.8 + 0.4 * 115 / 315 = 0.946031746 V; with 1 mA drawn from T1
* it is lower by 1 mA * (115 || 200 = 73.015873 ohm): 0.873015873 V.
.subckt lad2 T0 T1 T2 VSS
X1 T0.t1 T1.t1 VSS rppd l=1.4u w=2u
R1 T0 T0.t1 10
R2 T1.t1 T1 5
X2 T1 T2 VSS rppd w=2e-6 l=2.8e-6
C1 T1 VSS 1f
X9 a_1.t0 VSS VSS rppd l=1.4u w=2u
.ends

* tgate_m stub for the bench's transients (tests/tgate_kat.test), nominal corner (VDD 1.2 V).
* OUT follows Y through 1 ohm: Y = V(IN) + e(V(IN)) while CLK is high (track) and V(IN) + p(V(IN))
* while it is low (hold), blended by V(CLK)/V(VDD) (e and p flat outside 0.8..1.2 V). Planted: e(1.2) = -6 mV (the up step, the
* worst and first), e(0.8) = +2 mV; p(0.8) = -1, p(1.0) = -2, p(1.2) = -4 mV. The dummy switch XDUM
* (dropped by the bench's no-dummy copy) sinks 1 mA while CLKB is high: OUT 1 mV lower in hold.
* Answers: settle_up -6 mV, settle_dn +2 mV, settle 6 mV; ped -2/-3/-5 mV, ped_nodum -1/-2/-4 mV
* at 0.8/1.0/1.2 V; ped_gain |-5 - -2| mV / 0.4 V = 0.0075; ft |(1.2 - 0.005) - (0.8 - 0.002)| / 0.4
* = 0.9925 (0.9925 without the dummy: (1.196 - 0.799) / 0.4).
.subckt tgate_m IN OUT CLK CLKB VDD VSS
BY Y VSS V = V(IN,VSS) + pwl(V(IN,VSS), 0, 0.002, 0.8, 0.002, 1.2, -0.006, 2, -0.006) * V(CLK,VSS) / V(VDD,VSS) + pwl(V(IN,VSS), 0, -0.001, 0.8, -0.001, 1.0, -0.002, 1.2, -0.004, 2, -0.004) * (1 - V(CLK,VSS) / V(VDD,VSS))
RY Y OUT 1
XDUM OUT CLKB OUT VSS stubdum
XOFF VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt stubdum d g s b
BD d b I = 1m * V(g,b) / 1.2
.ends

* tgate_m stub for the bench's transients (tests/tgate_kat.test), nominal corner (VDD 1.2 V).
* As stub_tran_first with the directions swapped: e(0.8) = -6 mV (the down step, the worst and
* last), e(1.2) = +2 mV; p(0.8) = -4, p(1.0) = -2, p(1.2) = -1 mV; the dummy sinks 1 mA in hold.
* Answers: settle_up +2 mV, settle_dn -6 mV, settle 6 mV; ped -5/-3/-2 mV, ped_nodum -4/-2/-1 mV;
* ped_gain 0.0075; ft |(1.2 - 0.002) - (0.8 - 0.005)| / 0.4 = 1.0075 (nodum (1.199 - 0.796) / 0.4).
.subckt tgate_m IN OUT CLK CLKB VDD VSS
BY Y VSS V = V(IN,VSS) + pwl(V(IN,VSS), 0, -0.006, 0.8, -0.006, 1.2, 0.002, 2, 0.002) * V(CLK,VSS) / V(VDD,VSS) + pwl(V(IN,VSS), 0, -0.004, 0.8, -0.004, 1.0, -0.002, 1.2, -0.001, 2, -0.001) * (1 - V(CLK,VSS) / V(VDD,VSS))
RY Y OUT 1
XDUM OUT CLKB OUT VSS stubdum
XOFF VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt stubdum d g s b
BD d b I = 1m * V(g,b) / 1.2
.ends

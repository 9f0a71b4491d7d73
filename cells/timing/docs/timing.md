# timing

Written by `make digital` (cells/timing/bench/digital.tcl, datasheet.tcl) from the build in
build/digital/timing: do not edit by hand. Static CMOS on sg13_lv, drawn by
lib/matchgrid/logic.tcl from the gate list cells/timing/gates.tcl.

## Function

```
Gate list of the timing block (issue 8): counter, 2-to-4 pulse decoder with non-overlap, drivers
for the four sampling switches, and the one-hot mux selects.

Clock: a complementary pair CLK/CLKB at 2.5 GHz, both edges used (DDR): 5 GS/s aggregate,
1.25 GS/s per channel, one 200 ps slot per half clock period. Why not a 5 GHz master clock: at
speed_worst (ss, 85 C, 1.08 V) an sg13_lv FO4 delay is 71 ps (27 C tt: 43 ps), so a 200 ps
period is 2.8 FO4; a static master-slave ring of our gates was measured to need 300 ps at
speed_worst (the static 5 GHz counter works at tt/ff only). With DDR the only loop (the toggle
flip-flop) has 400 ps. The 2-bit JK ring counter of the seed paper becomes the toggle JK
flip-flop plus the two latch pairs below (same four states, each lasting one half period).

Counter ("JK ring"): ffa is a toggle flip-flop (a JK flip-flop with J = K = 1, drawn as
lib/matchgrid/logic.tcl's tff: C2MOS master and slave, three gates in the loop) on CLK rising:
A = qa, !A = na. Its clock-to-q is too close to the 200 ps half period at ss to gate a slot
directly, so latches re-time it, each a TG, an inverter and a C2MOS keeper, in complementary
pairs so that both polarities come out of one inverter: l1/l2 (transparent while CLK is low,
from A and !A) give nbx = !B and bx = B, which change after CLK falls; l3/l4 (transparent
while CLK is high, from !B and B) give cx = C = B and ncx = !C, changing after CLK rises. So B
is stable over every CLK-high half and C over every CLK-low half, as long as A arrives at the
l1/l2 latches early enough (this is what fails at VDDL = 1.08 V and at ss, see the datasheet).
Slots (one-hot, 200 ps each):
s0 = CLK.!B   s1 = CLKB.!C   s2 = CLK.B   s3 = CLKB.C      -> always in the order 0 1 2 3.
Every slot edge is a clock edge; B and C only gate (they change in the other half period).
Each slot is made twice, as s = NOR (active high) and ns = NAND of the complementary inputs
(active low), so P = s through 2 inverters and PB = ns through 2 inverters have the same
structure and delay (no n/p gate skew from an odd inverter).
Non-overlap: a slot starts through a series stack (NOR: 2 PMOS, NAND: 2 NMOS) and ends through
a single device, so it starts late and ends early: that edge asymmetry is the gap. (An explicit
s.delay(s) stage cost 70 ps of the 200 ps at tt: FO4 is 43 ps.)
SEL0..3: !ns through one inverter (one-hot, for the output mux).
Ports: VDD CLK CLKB P0..P3 PB0..PB3 SEL0..SEL3 VSS
```

## Layout

- size: 130.0 x 21.0 um (2723 um^2), 9 routing tracks
- devices (extracted): 80 sg13_lv_pmos, 80 sg13_lv_nmos

## Sign-off (flow/signoff.tcl)

| step | verdict | time | detail |
|---|---|---|---|
| build | PASS | 0.3 s | wrote timing.gds |
| extract | PASS | 0.3 s | 80 sg13_lv_pmos, 80 sg13_lv_nmos |
| netlist | PASS | 0.1 s | 80 sg13_lv_nmos, 80 sg13_lv_pmos |
| klayout_drc | PASS | 9.5 s | clean |
| klayout_lvs | PASS | 3.0 s | match, 68 sg13_lv_nmos, 68 sg13_lv_pmos |
| netgen_lvs | PASS | 0.0 s | match, 80 sg13_lv_pmos, 80 sg13_lv_nmos |
| parasitics | PASS | 0.8 s | timing_c.spice, timing_rc.spice with 80 sg13_lv_pmos, 80 sg13_lv_nmos |
| magic_drc | PASS | 0.8 s | clean |

## Benches (extracted netlist timing_c.spice)

Timing check, cells/timing/bench/tb_timing.tcl, corners `digital`: four sampling switches
(32/0.13 um n and p, half-size dummies, 150 fF) on P/PB; times in ps, power in mW.

![timing](timing.png)

| corner | order_ok | gap_p | gap_pb | gap_sw | width_min | width_max | skew | np_skew | sel_ok | power |
|---|---|---|---|---|---|---|---|---|---|---|
| limits | 1 .. 1 | 5 .. - | 5 .. - | 5 .. - | 150 .. - | - .. 200 | - .. 5 | - .. 40 | 1 .. 1 | - .. 10 |
| tt_T-40_Llow | **0** | 39.46 | 115.08 | 39.46 | 158.79 | 163.53 | 0.83 | **48.71** | 1 | 3.69 |
| tt_T-40_Lnom | 1 | 21.92 | 44.52 | 21.92 | 166.10 | 179.95 | 1.93 | 2.78 | 1 | 5.45 |
| tt_T-40_Lhigh | 1 | 16.36 | 29.85 | 15.33 | 179.37 | 183.71 | 1.00 | 3.70 | 1 | 6.67 |
| tt_T27_Llow | **0** | 38.80 | 118.17 | 38.80 | 159.45 | 163.99 | 0.81 | **53.14** | 1 | 3.73 |
| tt_T27_Lnom | 1 | 22.43 | 49.12 | 22.43 | 162.96 | 179.00 | 2.05 | 4.21 | 1 | 5.41 |
| tt_T27_Lhigh | 1 | 16.95 | 30.99 | 15.84 | 177.99 | 183.15 | 0.89 | 4.21 | 1 | 6.66 |
| tt_T85_Llow | **0** | 40.97 | 119.14 | 40.97 | 157.34 | 161.43 | 0.74 | **52.45** | 1 | 3.75 |
| tt_T85_Lnom | 1 | 25.09 | 54.13 | 25.09 | 158.03 | 175.40 | 2.05 | 6.39 | 1 | 5.40 |
| tt_T85_Lhigh | 1 | 18.50 | 31.78 | 15.98 | 176.75 | 183.01 | 1.04 | 5.92 | 1 | 6.67 |
| ss_T-40_Llow | **0** | **nan** | **nan** | **nan** | **nan** | **nan** | 0.0 | **nan** | 1 | 2.73 |
| ss_T-40_Lnom | **0** | 32.88 | 75.32 | 32.88 | 165.44 | 165.83 | 0.64 | 21.36 | 1 | 4.65 |
| ss_T-40_Lhigh | 1 | 21.62 | 36.51 | 21.40 | 168.75 | 180.22 | 0.98 | 2.22 | 1 | 6.49 |
| ss_T27_Llow | **0** | **nan** | **nan** | **nan** | **nan** | **nan** | 0.0 | **nan** | 1 | 2.72 |
| ss_T27_Lnom | **0** | 34.68 | 89.45 | 34.68 | 163.85 | 166.57 | 0.67 | 34.18 | 1 | 4.71 |
| ss_T27_Lhigh | 1 | 23.09 | 44.72 | 23.09 | 161.28 | 177.78 | 2.11 | 4.12 | 1 | 6.43 |
| ss_T85_Llow | **0** | **nan** | **nan** | **nan** | **nan** | **nan** | 0.0 | **nan** | 1 | 2.73 |
| ss_T85_Lnom | **0** | 37.73 | 101.90 | 37.73 | 161.13 | 163.68 | 0.49 | **42.26** | 1 | 4.58 |
| ss_T85_Lhigh | 1 | 26.27 | 53.07 | 26.27 | 153.97 | 174.69 | 0.96 | 15.10 | 1 | 6.36 |
| ff_T-40_Llow | 1 | 26.68 | 48.91 | 23.92 | 162.94 | 177.31 | 2.74 | 4.07 | 1 | 4.48 |
| ff_T-40_Lnom | 1 | 19.01 | 29.77 | 13.55 | 180.69 | 185.46 | 1.04 | 7.81 | 1 | 5.62 |
| ff_T-40_Lhigh | 1 | 15.58 | 23.81 | 10.78 | 184.76 | 187.71 | 0.96 | 6.71 | 1 | 6.83 |
| ff_T27_Llow | 1 | 26.25 | 49.30 | 24.42 | 162.19 | 176.95 | 2.40 | 3.14 | 1 | 4.47 |
| ff_T27_Lnom | 1 | 19.47 | 30.31 | 13.57 | 180.04 | 185.23 | 1.04 | 8.52 | 1 | 5.62 |
| ff_T27_Lhigh | 1 | 16.61 | 24.14 | 10.76 | 184.34 | 187.41 | 1.02 | 8.02 | 1 | 6.84 |
| ff_T85_Llow | 1 | 28.39 | 49.97 | 24.82 | 161.36 | 176.74 | 2.72 | 4.62 | 1 | 4.48 |
| ff_T85_Lnom | 1 | 21.11 | 30.54 | 13.42 | 179.50 | 185.20 | 1.10 | 10.54 | 1 | 5.65 |
| ff_T85_Lhigh | 1 | 18.26 | 24.36 | 10.63 | 184.06 | 187.24 | 1.16 | 10.08 | 1 | 6.88 |
| sf_T-40_Llow | **0** | 48.96 | 80.86 | 48.96 | 150.16 | 153.80 | 1.40 | 10.34 | 1 | 3.87 |
| sf_T-40_Lnom | 1 | 29.17 | 32.96 | 18.40 | 172.00 | 181.85 | 0.74 | 11.88 | 1 | 5.49 |
| sf_T-40_Lhigh | 1 | 22.40 | 22.35 | 13.06 | 182.42 | 185.74 | 1.18 | 11.54 | 1 | 6.70 |
| sf_T27_Llow | **0** | 47.68 | 81.44 | 47.68 | 151.57 | 153.03 | 0.35 | 12.68 | 1 | 3.89 |
| sf_T27_Lnom | 1 | 29.94 | 35.76 | 20.35 | 168.99 | 180.59 | 0.86 | 10.34 | 1 | 5.46 |
| sf_T27_Lhigh | 1 | 23.34 | 22.85 | 13.29 | 181.47 | 185.44 | 1.20 | 12.64 | 1 | 6.69 |
| sf_T85_Llow | **0** | 50.03 | 81.40 | 50.03 | **149.12** | 153.30 | 1.66 | 11.15 | 1 | 3.90 |
| sf_T85_Lnom | 1 | 32.53 | 39.33 | 21.52 | 166.21 | 179.52 | 2.47 | 11.06 | 1 | 5.45 |
| sf_T85_Lhigh | 1 | 25.01 | 23.35 | 13.23 | 180.60 | 185.49 | 1.21 | 14.64 | 1 | 6.71 |
| fs_T-40_Llow | **0** | 633.87 | 721.14 | 633.87 | 165.86 | 166.40 | 0.00 | **53.99** | 1 | 3.50 |
| fs_T-40_Lnom | 1 | 16.99 | 54.58 | 16.99 | 167.36 | 184.77 | 2.18 | 12.22 | 1 | 5.40 |
| fs_T-40_Lhigh | 1 | 12.50 | 35.50 | 12.50 | 181.27 | 186.54 | 2.04 | 5.55 | 1 | 6.64 |
| fs_T27_Llow | **0** | 634.64 | 729.52 | 634.64 | 164.97 | 165.78 | 0.00 | **59.39** | 1 | 3.49 |
| fs_T27_Lnom | 1 | 17.88 | 62.00 | 17.88 | 162.10 | 181.71 | 2.29 | 17.08 | 1 | 5.35 |
| fs_T27_Lhigh | 1 | 12.90 | 37.47 | 12.90 | 180.20 | 186.27 | 2.34 | 6.32 | 1 | 6.62 |
| fs_T85_Llow | **0** | 638.09 | 730.58 | 638.09 | 161.22 | 162.63 | 0.00 | **58.33** | 1 | 3.52 |
| fs_T85_Lnom | 1 | 21.02 | 69.48 | 21.02 | 155.05 | 179.71 | 2.25 | 22.29 | 1 | 5.32 |
| fs_T85_Lhigh | 1 | 14.32 | 38.93 | 14.32 | 178.22 | 185.25 | 2.65 | 5.77 | 1 | 6.63 |

checker: 450 checked, 409 passed, 41 failed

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
speed_worst (the static 5 GHz counter works at tt/ff only). With DDR the counter loop has the
full 400 ps period. The 2-bit JK ring counter of the seed paper becomes the 2-bit Johnson
ring of DDR latches below (same four states, each lasting one half period).

Counter: a 2-bit Johnson (twisted-ring) counter of two DDR latch stages, no flip-flop. The
earlier toggle flip-flop + re-timing latches failed at VDDL 1.08 V in the extracted layout: the
flip-flop's clock-to-q (rise -> A, 220-290 ps extracted) plus the re-timing latch (TG +
inverter, 130-250 ps) exceeded the 400 ps to the next rising edge, so B missed the CLK-high
slot (l1/l2 setup race; the keepers and slot gates were not the cause, np_skew followed it).
Now the loop itself is the counter, every stage is clocked by CLK/CLKB directly and each
gating signal is at most three gates from a clock edge:
B stage, transparent while CLK is low:  l2 (TG + inverter l2i) from cx gives bx = B = !C;
l1 (TG + inverter l1i) from ncx gives nbx = !B.  B changes after CLK falls.
C stage, transparent while CLK is high: l4 (TG + inverter l4i) from bx gives ncx = !C = !B;
ci inverts it: cx = C.                           C changes after CLK rises.
The loop bx -> l4 -> ncx -> ci -> cx -> l2 -> bx has three inversions, so B toggles once a CLK
period and C follows half a period later: (B,C) = 00 10 11 01. Both inputs of the B stage come
from one net (ncx, and cx = !ncx), so B and !B can never agree: no illegal start state (a ring
with two independent latch pairs was tried: it can start and stay with B = !B in simulation).
Keepers are C2MOS clocked inverters (0.5/0.5 um). Setup limit: the C side (TG, l4i, ci) must
settle within the CLK-high half plus the kd/kbd delay; at ss/VDDL 1.08 V in the extracted
layout it does not (see the datasheet).
Slot clocks kd = !CLKB, kbd = !CLK drive all eight slot gates: four fingers each (9.6/19.2 um).
With two fingers the counter outputs, which switch just after a sampling edge at the fast
corners, coupled into kd/kbd (ncx-kbd 5 fF extracted) and moved channel 3 by +5 ps and channel
0 by -3.5 ps (skew over its 5 ps limit at 11 corners, n/p skew 43-47 ps at fs/1.08 V); the
stronger drivers bring the skew to 1-2 ps (extracted, ff/sf/fs/ss spot corners).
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

- size: 115.6 x 21.0 um (2421 um^2), 9 routing tracks
- devices (extracted): 77 sg13_lv_pmos, 77 sg13_lv_nmos

## Sign-off (flow/signoff.tcl)

| step | verdict | time | detail |
|---|---|---|---|
| build | PASS | 0.7 s | wrote timing.gds |
| extract | PASS | 0.7 s | 77 sg13_lv_pmos, 77 sg13_lv_nmos |
| netlist | PASS | 0.2 s | 77 sg13_lv_nmos, 77 sg13_lv_pmos |
| klayout_drc | PASS | 20.5 s | clean |
| klayout_lvs | PASS | 6.7 s | match, 51 sg13_lv_nmos, 51 sg13_lv_pmos |
| netgen_lvs | PASS | 0.0 s | match, 77 sg13_lv_pmos, 77 sg13_lv_nmos |
| parasitics | PASS | 1.7 s | timing_c.spice, timing_rc.spice with 77 sg13_lv_pmos, 77 sg13_lv_nmos |
| magic_drc | PASS | 1.7 s | clean |

## Benches (extracted netlist timing_c.spice)

Timing check, cells/timing/bench/tb_timing.tcl, corners `digital`: four sampling switches
(32/0.13 um n and p, half-size dummies, 150 fF) on P/PB; times in ps, power in mW.

![timing](timing.png)

| corner | order_ok | gap_p | gap_pb | gap_sw | width_min | width_max | skew | np_skew | sel_ok | power |
|---|---|---|---|---|---|---|---|---|---|---|
| limits | 1 .. 1 | 5 .. - | 5 .. - | 5 .. - | 150 .. - | - .. 200 | - .. 5 | - .. 40 | 1 .. 1 | - .. 10 |
| tt_T-40_Llow | 1 | 39.96 | 69.58 | 38.70 | 151.36 | 163.75 | 1.53 | 6.15 | 1 | 4.40 |
| tt_T-40_Lnom | 1 | 25.40 | 37.42 | 18.41 | 174.04 | 180.48 | 0.62 | 8.81 | 1 | 5.61 |
| tt_T-40_Lhigh | 1 | 19.88 | 28.16 | 14.19 | 180.25 | 184.79 | 0.81 | 7.29 | 1 | 6.82 |
| tt_T27_Llow | 1 | 39.45 | 69.27 | 39.40 | 151.65 | 164.04 | 2.00 | 6.70 | 1 | 4.38 |
| tt_T27_Lnom | 1 | 26.32 | 38.21 | 19.54 | 172.80 | 179.30 | 0.68 | 8.26 | 1 | 5.60 |
| tt_T27_Lhigh | 1 | 21.06 | 28.70 | 14.94 | 179.44 | 183.94 | 1.03 | 7.53 | 1 | 6.83 |
| tt_T85_Llow | 1 | 40.13 | 70.73 | 40.13 | 150.88 | 163.16 | 1.79 | 6.47 | 1 | 4.38 |
| tt_T85_Lnom | 1 | 27.62 | 39.76 | 20.45 | 172.00 | 178.34 | 0.77 | 8.30 | 1 | 5.61 |
| tt_T85_Lhigh | 1 | 22.30 | 29.69 | 15.40 | 179.13 | 183.37 | 1.30 | 8.12 | 1 | 6.86 |
| ss_T-40_Llow | **0** | 272.26 | 341.49 | 272.26 | **113.14** | 139.11 | **5.41** | **53.48** | 1 | 2.91 |
| ss_T-40_Lnom | 1 | 35.43 | 52.66 | 30.69 | 157.84 | 168.33 | 0.81 | 5.54 | 1 | 5.42 |
| ss_T-40_Lhigh | 1 | 24.86 | 31.97 | 18.45 | 174.78 | 180.30 | 0.76 | 8.49 | 1 | 6.67 |
| ss_T27_Llow | **0** | 672.49 | 760.20 | 672.49 | **124.31** | 130.04 | 1.04 | **48.67** | 1 | 2.96 |
| ss_T27_Lnom | 1 | 38.13 | 57.35 | 35.06 | 154.51 | 164.85 | 0.40 | 3.07 | 1 | 5.36 |
| ss_T27_Lhigh | 1 | 26.51 | 33.91 | 20.21 | 172.63 | 178.46 | 0.80 | 8.13 | 1 | 6.64 |
| ss_T85_Llow | **0** | 1077.80 | 1147.66 | 1077.80 | **122.18** | 122.24 | 0.0 | 37.27 | 1 | 3.04 |
| ss_T85_Lnom | 1 | 40.30 | 62.23 | 38.71 | 151.25 | 162.67 | 0.74 | 4.03 | 1 | 5.33 |
| ss_T85_Lhigh | 1 | 28.30 | 36.49 | 21.72 | 170.88 | 176.91 | 0.84 | 8.08 | 1 | 6.64 |
| ff_T-40_Llow | 1 | 27.11 | 42.02 | 17.36 | 174.71 | 181.64 | 0.55 | 11.40 | 1 | 4.63 |
| ff_T-40_Lnom | 1 | 20.76 | 30.27 | 12.48 | 181.84 | 186.61 | 0.77 | 9.65 | 1 | 5.76 |
| ff_T-40_Lhigh | 1 | 17.01 | 24.31 | 10.44 | 185.02 | 188.75 | 0.80 | 7.65 | 1 | 6.99 |
| ff_T27_Llow | 1 | 27.19 | 41.95 | 17.92 | 174.38 | 181.05 | 0.62 | 10.51 | 1 | 4.63 |
| ff_T27_Lnom | 1 | 21.47 | 30.50 | 12.88 | 181.55 | 186.13 | 1.02 | 9.72 | 1 | 5.77 |
| ff_T27_Lhigh | 1 | 18.03 | 24.63 | 10.77 | 184.75 | 188.32 | 1.07 | 8.16 | 1 | 7.02 |
| ff_T85_Llow | 1 | 27.93 | 42.75 | 18.41 | 174.35 | 180.52 | 0.81 | 10.41 | 1 | 4.65 |
| ff_T85_Lnom | 1 | 22.36 | 31.28 | 13.14 | 181.62 | 185.79 | 1.33 | 10.15 | 1 | 5.81 |
| ff_T85_Lhigh | 1 | 19.02 | 25.37 | 10.96 | 184.80 | 188.03 | 1.38 | 8.83 | 1 | 7.10 |
| sf_T-40_Llow | 1 | 41.81 | 64.01 | 33.16 | 154.33 | 166.33 | 2.25 | 8.86 | 1 | 4.44 |
| sf_T-40_Lnom | 1 | 26.68 | 34.03 | 15.79 | 178.22 | 183.02 | 0.97 | 13.20 | 1 | 5.64 |
| sf_T-40_Lhigh | 1 | 20.99 | 25.34 | 12.54 | 183.01 | 186.42 | 1.12 | 10.46 | 1 | 6.85 |
| sf_T27_Llow | 1 | 41.31 | 63.28 | 33.66 | 154.27 | 165.81 | 1.96 | 7.65 | 1 | 4.43 |
| sf_T27_Lnom | 1 | 27.46 | 34.53 | 16.69 | 177.35 | 182.08 | 1.12 | 12.82 | 1 | 5.63 |
| sf_T27_Lhigh | 1 | 22.11 | 25.70 | 13.13 | 182.47 | 185.74 | 1.37 | 10.87 | 1 | 6.85 |
| sf_T85_Llow | 1 | 41.73 | 64.60 | 34.76 | 153.77 | 164.76 | 1.82 | 7.12 | 1 | 4.43 |
| sf_T85_Lnom | 1 | 28.52 | 35.95 | 17.43 | 176.81 | 181.30 | 1.31 | 12.86 | 1 | 5.64 |
| sf_T85_Lhigh | 1 | 23.21 | 26.64 | 13.45 | 182.34 | 185.33 | 1.66 | 11.50 | 1 | 6.89 |
| fs_T-40_Llow | 1 | 39.00 | 72.75 | 39.00 | **149.49** | 164.65 | 1.87 | 13.61 | 1 | 4.34 |
| fs_T-40_Lnom | 1 | 24.96 | 40.06 | 20.80 | 170.27 | 178.19 | 0.54 | 5.44 | 1 | 5.58 |
| fs_T-40_Lhigh | 1 | 19.52 | 30.16 | 15.49 | 177.97 | 183.54 | 0.64 | 5.19 | 1 | 6.79 |
| fs_T27_Llow | 1 | 39.19 | 73.60 | 39.19 | **148.84** | 164.19 | 1.92 | 14.79 | 1 | 4.31 |
| fs_T27_Lnom | 1 | 26.22 | 41.48 | 22.31 | 168.44 | 176.63 | 0.55 | 4.74 | 1 | 5.56 |
| fs_T27_Lhigh | 1 | 20.82 | 31.06 | 16.42 | 176.88 | 182.48 | 0.79 | 5.32 | 1 | 6.79 |
| fs_T85_Llow | 1 | 40.30 | 75.67 | 40.30 | **147.67** | 162.85 | 1.95 | 14.80 | 1 | 4.31 |
| fs_T85_Lnom | 1 | 27.81 | 43.47 | 23.52 | 167.21 | 175.36 | 0.58 | 4.71 | 1 | 5.56 |
| fs_T85_Lhigh | 1 | 22.18 | 32.25 | 17.04 | 176.34 | 181.72 | 1.05 | 5.82 | 1 | 6.83 |

checker: 450 checked, 438 passed, 12 failed

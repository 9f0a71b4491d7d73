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
a single device, so it starts late and ends early: that edge asymmetry is the gap. The NOR's
PMOS stack is 8.0 um (7.2 gave on-windows of 148-149 ps at fs/1.08 V, 9.6 closed the switch gap
to 3.3 ps at ff/1.32 V; 8.0 measured 160 ps and 7.6 ps there, extracted). (An explicit
s.delay(s) stage cost 70 ps of the 200 ps at tt: FO4 is 43 ps.)
SEL0..3: !ns through one inverter (one-hot, for the output mux).
Ports: VDD CLK CLKB P0..P3 PB0..PB3 SEL0..SEL3 VSS
```

## Layout

- size: 115.6 x 21.8 um (2514 um^2), 9 routing tracks
- devices (extracted): 77 sg13_lv_pmos, 77 sg13_lv_nmos

## Sign-off (flow/signoff.tcl)

| step | verdict | time | detail |
|---|---|---|---|
| build | PASS | 0.7 s | wrote timing.gds |
| extract | PASS | 0.7 s | 77 sg13_lv_pmos, 77 sg13_lv_nmos |
| netlist | PASS | 0.3 s | 77 sg13_lv_nmos, 77 sg13_lv_pmos |
| klayout_drc | PASS | 23.2 s | clean |
| klayout_lvs | PASS | 5.3 s | match, 51 sg13_lv_nmos, 51 sg13_lv_pmos |
| netgen_lvs | PASS | 0.0 s | match, 77 sg13_lv_pmos, 77 sg13_lv_nmos |
| parasitics | PASS | 1.6 s | timing_c.spice, timing_rc.spice with 77 sg13_lv_pmos, 77 sg13_lv_nmos |
| magic_drc | PASS | 1.3 s | clean |

## Benches (extracted netlist timing_c.spice)

Timing check, cells/timing/bench/tb_timing.tcl, corners `digital`: four sampling switches
(32/0.13 um n and p, half-size dummies, 150 fF) on P/PB; times in ps, power in mW.

![timing](timing.png)

| corner | order_ok | gap_p | gap_pb | gap_sw | width_min | width_max | skew | np_skew | sel_ok | power |
|---|---|---|---|---|---|---|---|---|---|---|
| limits | 1 .. 1 | 5 .. - | 5 .. - | 5 .. - | 150 .. - | - .. 200 | - .. 5 | - .. 40 | 1 .. 1 | - .. 10 |
| tt_T-40_Llow | 1 | 30.54 | 69.84 | 30.54 | 162.33 | 172.83 | 2.23 | 10.88 | 1 | 4.44 |
| tt_T-40_Lnom | 1 | 18.80 | 37.50 | 13.97 | 178.98 | 184.92 | 0.61 | 6.87 | 1 | 5.66 |
| tt_T-40_Lhigh | 1 | 14.58 | 28.22 | 10.60 | 184.24 | 188.40 | 0.83 | 5.71 | 1 | 6.88 |
| tt_T27_Llow | 1 | 29.82 | 69.58 | 29.82 | 162.73 | 173.19 | 1.91 | 11.59 | 1 | 4.42 |
| tt_T27_Lnom | 1 | 19.48 | 38.32 | 15.05 | 177.81 | 183.80 | 0.67 | 6.10 | 1 | 5.64 |
| tt_T27_Lhigh | 1 | 15.53 | 28.78 | 11.25 | 183.56 | 187.64 | 1.05 | 5.80 | 1 | 6.88 |
| tt_T85_Llow | 1 | 30.37 | 71.02 | 30.37 | 162.00 | 172.34 | 1.61 | 11.56 | 1 | 4.42 |
| tt_T85_Lnom | 1 | 20.58 | 39.86 | 16.00 | 177.00 | 182.81 | 0.76 | 5.91 | 1 | 5.65 |
| tt_T85_Lhigh | 1 | 16.58 | 29.75 | 11.66 | 183.31 | 187.12 | 1.32 | 6.22 | 1 | 6.92 |
| ss_T-40_Llow | **0** | 255.01 | 348.81 | 255.01 | **132.01** | 156.66 | 4.71 | **65.39** | 1 | 2.98 |
| ss_T-40_Lnom | 1 | 26.26 | 52.88 | 25.24 | 167.39 | 174.90 | 1.46 | 4.34 | 1 | 5.47 |
| ss_T-40_Lhigh | 1 | 18.44 | 32.08 | 14.14 | 179.55 | 184.63 | 0.77 | 6.53 | 1 | 6.72 |
| ss_T27_Llow | **0** | 653.29 | 767.37 | 653.29 | **140.83** | 151.73 | 2.60 | **66.49** | 1 | 3.05 |
| ss_T27_Lnom | 1 | 28.41 | 57.66 | 28.41 | 165.00 | 173.65 | 2.02 | 7.37 | 1 | 5.41 |
| ss_T27_Lhigh | 1 | 19.62 | 34.05 | 15.72 | 177.61 | 182.97 | 0.81 | 5.89 | 1 | 6.70 |
| ss_T85_Llow | **0** | 1059.22 | 1152.70 | 1059.22 | **140.75** | 140.76 | 0.0 | **51.41** | 1 | 3.08 |
| ss_T85_Lnom | 1 | 30.47 | 62.58 | 30.47 | 162.42 | 171.91 | 1.55 | 9.16 | 1 | 5.38 |
| ss_T85_Lhigh | 1 | 21.03 | 36.64 | 17.17 | 175.95 | 181.47 | 0.83 | 5.52 | 1 | 6.69 |
| ff_T-40_Llow | 1 | 20.50 | 41.98 | 13.00 | 179.62 | 186.00 | 0.54 | 9.45 | 1 | 4.67 |
| ff_T-40_Lnom | 1 | 15.62 | 30.24 | 9.03 | 185.72 | 190.07 | 0.78 | 8.15 | 1 | 5.81 |
| ff_T-40_Lhigh | 1 | 12.75 | 24.30 | 7.59 | 188.21 | 191.60 | 0.82 | 6.36 | 1 | 7.05 |
| ff_T27_Llow | 1 | 20.53 | 41.93 | 13.62 | 179.24 | 185.36 | 0.62 | 8.42 | 1 | 4.67 |
| ff_T27_Lnom | 1 | 16.22 | 30.48 | 9.40 | 185.47 | 189.62 | 1.03 | 8.09 | 1 | 5.82 |
| ff_T27_Lhigh | 1 | 13.62 | 24.62 | 7.86 | 188.02 | 191.23 | 1.09 | 6.75 | 1 | 7.08 |
| ff_T85_Llow | 1 | 21.23 | 42.68 | 14.20 | 179.12 | 184.74 | 0.83 | 8.15 | 1 | 4.69 |
| ff_T85_Lnom | 1 | 17.02 | 31.22 | 9.67 | 185.53 | 189.26 | 1.36 | 8.38 | 1 | 5.86 |
| ff_T85_Lhigh | 1 | 14.48 | 25.34 | 8.02 | 188.12 | 190.97 | 1.41 | 7.30 | 1 | 7.16 |
| sf_T-40_Llow | 1 | 32.01 | 63.91 | 27.95 | 161.92 | 171.60 | 1.46 | 5.34 | 1 | 4.49 |
| sf_T-40_Lnom | 1 | 20.41 | 33.96 | 11.71 | 182.75 | 187.11 | 0.98 | 11.26 | 1 | 5.69 |
| sf_T-40_Lhigh | 1 | 15.93 | 25.30 | 9.22 | 186.68 | 189.75 | 1.14 | 8.87 | 1 | 6.91 |
| sf_T27_Llow | 1 | 31.50 | 63.22 | 28.49 | 162.53 | 171.04 | 1.09 | 3.91 | 1 | 4.47 |
| sf_T27_Lnom | 1 | 20.97 | 34.47 | 12.55 | 181.95 | 186.22 | 1.14 | 10.69 | 1 | 5.68 |
| sf_T27_Lhigh | 1 | 16.83 | 25.67 | 9.71 | 186.25 | 189.17 | 1.39 | 9.14 | 1 | 6.91 |
| sf_T85_Llow | 1 | 32.21 | 64.52 | 29.72 | 162.02 | 170.31 | 0.92 | 3.18 | 1 | 4.47 |
| sf_T85_Lnom | 1 | 21.85 | 35.86 | 13.31 | 181.41 | 185.42 | 1.34 | 10.52 | 1 | 5.69 |
| sf_T85_Lhigh | 1 | 17.75 | 26.58 | 9.99 | 186.19 | 188.80 | 1.68 | 9.60 | 1 | 6.95 |
| fs_T-40_Llow | 1 | 28.87 | 73.21 | 28.87 | 161.41 | 174.24 | 1.87 | 18.90 | 1 | 4.38 |
| fs_T-40_Lnom | 1 | 18.09 | 40.25 | 16.09 | 176.71 | 182.92 | 0.97 | 3.47 | 1 | 5.62 |
| fs_T-40_Lhigh | 1 | 14.05 | 30.30 | 11.70 | 182.20 | 187.34 | 0.65 | 3.62 | 1 | 6.85 |
| fs_T27_Llow | 1 | 28.74 | 74.13 | 28.74 | 161.00 | 173.94 | 1.46 | 20.38 | 1 | 4.35 |
| fs_T27_Lnom | 1 | 19.04 | 41.73 | 17.54 | 175.62 | 181.42 | 1.46 | 2.52 | 1 | 5.60 |
| fs_T27_Lhigh | 1 | 15.09 | 31.22 | 12.51 | 181.26 | 186.40 | 0.80 | 3.58 | 1 | 6.85 |
| fs_T85_Llow | 1 | 29.69 | 76.19 | 29.69 | 159.85 | 172.65 | 1.40 | 20.64 | 1 | 4.35 |
| fs_T85_Lnom | 1 | 20.40 | 43.75 | 18.78 | 174.27 | 180.12 | 1.44 | 2.22 | 1 | 5.61 |
| fs_T85_Lhigh | 1 | 16.24 | 32.40 | 13.08 | 180.78 | 185.69 | 1.06 | 3.90 | 1 | 6.88 |

checker: 450 checked, 441 passed, 9 failed

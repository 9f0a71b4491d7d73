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

Counter: a 2-bit Johnson (twisted-ring) counter of two DDR latch stages, no flip-flop. (An
earlier toggle flip-flop + re-timing latches failed at VDDL 1.08 V in the extracted layout:
clock-to-q plus the re-timing latch exceeded the 400 ps to the next rising edge.) The loop
itself is the counter and every stage is clocked by CLK/CLKB directly:
B stage, transparent while CLK is low: l2c, a C2MOS clocked inverter from ncx, and inverter
l2i give bx = B = !C; l1 (TG + inverter l1i) from ncx gives nbx = !B.
C stage, transparent while CLK is high: l4 (TG + inverter l4i) from bx gives ncx = !C = !B;
l3 (TG + inverter l3i) from nbx gives cxs = C, which only gates slots 1 and 3.
The loop bx -> l4t -> l4i -> ncx -> l2c -> l2i -> bx has three inversions in four elements,
so B toggles once a CLK period and C follows half a period later: (B,C) = 00 10 11 01. Every
net that gates a slot is two elements from a clock edge. Both B-stage inputs come from one net
(ncx), and cxs is not part of the loop, so no two loop nets can start and stay equal (a ring
with two independent latch pairs was tried: it starts and stays with B = !B in simulation).
Why not the earlier loop (TG from cx = !ncx through an inverter ci): five elements, two TGs and
three inverters, each driving 15-40 fF of row wiring, took more than the 400 ps period at ss
with VDDL 1.08 V in the extracted layout, and the ring locked into a divide-by-three mode
(B period 1200 ps, measured). The C2MOS stage takes ci out of the loop; l2c (4 x 3.0/6.0 um)
and l4t (2 x 3.0/6.0 um) are sized so each half of the loop settles within 200 ps at
ss/-40..85 C/1.08 V (extracted).
Keepers are C2MOS clocked inverters (0.5/0.5 um).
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
a single device, so it starts late and ends early: that edge asymmetry is the gap. It sets the
switch gap at the fast corner against the on-window at the slow one (extracted, spot corners
ss/-40 and 85 C/1.08 V, ff/-40 and 85 C/1.32 V): NOR PMOS 9.0 / NAND NMOS 4.4 um gave
windows of 144-147 ps at ss (limit 150); 10.0 / 5.0 gave a 5.1 ps gap at ff (limit 5);
9.6 / 4.8 gave 154-158 ps and 6.1-6.6 ps but a 4.8 ps PB gap at sf/1.32 V (45 corners);
9.6 / 4.4 gives 154 ps at ss/85 C/1.08 V and a 7.2 ps switch gap at sf/1.32 V. (An explicit
s.delay(s) stage cost 70 ps of the 200 ps at tt: FO4 is 43 ps.)
SEL0..3: !ns through one inverter (one-hot, for the output mux).
Ports: VDD CLK CLKB P0..P3 PB0..PB3 SEL0..SEL3 VSS
```

## Layout

- size: 131.9 x 24.2 um (3185 um^2), 9 routing tracks
- devices (extracted): 88 sg13_lv_nmos, 88 sg13_lv_pmos

## Sign-off (flow/signoff.tcl)

| step | verdict | time | detail |
|---|---|---|---|
| build | PASS | 0.7 s | wrote timing.gds |
| extract | PASS | 0.7 s | 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| netlist | PASS | 0.3 s | 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| klayout_drc | PASS | 32.7 s | clean |
| klayout_lvs | PASS | 9.0 s | match, 61 sg13_lv_nmos, 61 sg13_lv_pmos |
| netgen_lvs | PASS | 0.1 s | match, 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| parasitics | PASS | 2.0 s | timing_c.spice, timing_rc.spice with 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| magic_drc | PASS | 2.3 s | clean |

## Benches (extracted netlist timing_c.spice)

Timing check, cells/timing/bench/tb_timing.tcl, corners `digital`: four sampling switches
(32/0.13 um n and p, half-size dummies, 150 fF) on P/PB; times in ps, power in mW.

![timing](timing.png)

| corner | order_ok | gap_p | gap_pb | gap_sw | width_min | width_max | skew | np_skew | sel_ok | power |
|---|---|---|---|---|---|---|---|---|---|---|
| limits | 1 .. 1 | 5 .. - | 5 .. - | 5 .. - | 150 .. - | - .. 200 | - .. 5 | - .. 40 | 1 .. 1 | - .. 10 |
| tt_T-40_Llow | 1 | 16.76 | 29.93 | 16.76 | 176.25 | 184.00 | 1.01 | 5.09 | 1 | 5.04 |
| tt_T-40_Lnom | 1 | 10.56 | 17.67 | 10.43 | 184.09 | 191.37 | 1.12 | 4.81 | 1 | 6.33 |
| tt_T-40_Lhigh | 1 | 8.41 | 13.52 | 8.26 | 187.20 | 193.07 | 0.95 | 3.49 | 1 | 7.69 |
| tt_T27_Llow | 1 | 16.63 | 30.79 | 16.63 | 176.17 | 184.32 | 0.63 | 5.87 | 1 | 5.03 |
| tt_T27_Lnom | 1 | 11.18 | 18.13 | 11.18 | 183.19 | 190.61 | 1.14 | 4.79 | 1 | 6.32 |
| tt_T27_Lhigh | 1 | 9.29 | 13.72 | 8.91 | 186.05 | 192.52 | 1.12 | 3.97 | 1 | 7.70 |
| tt_T85_Llow | 1 | 17.84 | 31.26 | 17.84 | 174.77 | 183.03 | 0.82 | 5.07 | 1 | 5.04 |
| tt_T85_Lnom | 1 | 12.18 | 18.63 | 11.84 | 181.93 | 190.10 | 1.54 | 5.68 | 1 | 6.34 |
| tt_T85_Lhigh | 1 | 10.21 | 14.02 | 9.25 | 185.45 | 192.19 | 1.43 | 4.95 | 1 | 7.74 |
| ss_T-40_Llow | 1 | 34.50 | 53.76 | 34.50 | 154.70 | 168.09 | 3.66 | 18.93 | 1 | 4.67 |
| ss_T-40_Lnom | 1 | 15.07 | 22.13 | 15.07 | 178.59 | 186.09 | 0.78 | 4.83 | 1 | 6.16 |
| ss_T-40_Lhigh | 1 | 11.29 | 13.84 | 10.73 | 183.71 | 190.78 | 1.35 | 4.40 | 1 | 7.52 |
| ss_T27_Llow | 1 | 33.99 | 58.22 | 33.99 | 154.59 | 168.17 | 3.90 | 26.86 | 1 | 4.62 |
| ss_T27_Lnom | 1 | 16.41 | 24.42 | 16.41 | 176.91 | 185.07 | 0.80 | 5.78 | 1 | 6.12 |
| ss_T27_Lhigh | 1 | 12.19 | 14.70 | 11.91 | 182.52 | 189.74 | 1.32 | 4.49 | 1 | 7.51 |
| ss_T85_Llow | 1 | 37.40 | 60.42 | 37.40 | 154.23 | 166.38 | 3.96 | 22.50 | 1 | 4.62 |
| ss_T85_Lnom | 1 | 18.33 | 26.27 | 18.33 | 174.67 | 183.09 | 0.74 | 5.40 | 1 | 6.11 |
| ss_T85_Lhigh | 1 | 13.25 | 15.56 | 12.71 | 181.33 | 188.99 | 1.44 | 5.29 | 1 | 7.52 |
| ff_T-40_Llow | 1 | 11.94 | 19.22 | 9.30 | 184.64 | 192.73 | 3.24 | 7.88 | 1 | 5.23 |
| ff_T-40_Lnom | 1 | 9.23 | 14.19 | 7.11 | 188.07 | 194.41 | 2.36 | 5.91 | 1 | 6.49 |
| ff_T-40_Lhigh | 1 | 7.71 | 11.56 | 6.15 | 189.81 | 195.07 | 1.66 | 4.49 | 1 | 7.87 |
| ff_T27_Llow | 1 | 12.06 | 19.62 | 9.90 | 184.02 | 192.21 | 3.03 | 7.55 | 1 | 5.23 |
| ff_T27_Lnom | 1 | 9.84 | 14.40 | 7.55 | 187.50 | 194.05 | 2.61 | 6.29 | 1 | 6.50 |
| ff_T27_Lhigh | 1 | 8.55 | 11.64 | 6.50 | 189.26 | 194.78 | 2.12 | 5.19 | 1 | 7.91 |
| ff_T85_Llow | 1 | 12.87 | 19.94 | 10.18 | 183.56 | 191.86 | 3.13 | 8.31 | 1 | 5.26 |
| ff_T85_Lnom | 1 | 10.66 | 14.72 | 7.74 | 187.08 | 193.83 | 2.66 | 7.18 | 1 | 6.55 |
| ff_T85_Lhigh | 1 | 9.37 | 11.89 | 6.65 | 188.87 | 194.62 | 2.29 | 6.15 | 1 | 7.98 |
| sf_T-40_Llow | 1 | 20.39 | 22.94 | 14.59 | 176.99 | 187.47 | 4.39 | 12.76 | 1 | 5.09 |
| sf_T-40_Lnom | 1 | 13.14 | 13.07 | 8.21 | 185.53 | 192.99 | 3.55 | 9.27 | 1 | 6.37 |
| sf_T-40_Lhigh | 1 | 10.54 | 9.64 | 6.75 | 188.18 | 194.12 | 2.78 | 6.92 | 1 | 7.72 |
| sf_T27_Llow | 1 | 20.03 | 23.54 | 15.45 | 176.11 | 186.68 | 4.20 | 11.66 | 1 | 5.07 |
| sf_T27_Lnom | 1 | 13.73 | 13.23 | 8.83 | 184.72 | 192.44 | 3.52 | 9.49 | 1 | 6.36 |
| sf_T27_Lhigh | 1 | 11.46 | 9.55 | 7.20 | 188.21 | 193.72 | 2.98 | 7.64 | 1 | 7.73 |
| sf_T85_Llow | 1 | 20.98 | 24.12 | 15.98 | 175.38 | 186.08 | 4.14 | 12.30 | 1 | 5.08 |
| sf_T85_Lnom | 1 | 14.60 | 13.68 | 9.17 | 184.12 | 192.10 | 3.55 | 10.42 | 1 | 6.38 |
| sf_T85_Lhigh | 1 | 12.35 | 9.76 | 7.39 | 187.99 | 193.52 | 3.05 | 8.72 | 1 | 7.77 |
| fs_T-40_Llow | 1 | 14.74 | 35.79 | 14.74 | 177.92 | 186.66 | 2.35 | 10.32 | 1 | 4.99 |
| fs_T-40_Lnom | 1 | 9.18 | 21.03 | 9.18 | 185.20 | 192.07 | 1.03 | 5.37 | 1 | 6.30 |
| fs_T-40_Lhigh | 1 | 7.34 | 16.10 | 7.34 | 188.01 | 194.01 | 0.91 | 4.47 | 1 | 7.66 |
| fs_T27_Llow | 1 | 15.27 | 37.30 | 15.27 | 177.14 | 186.36 | 2.23 | 11.10 | 1 | 4.97 |
| fs_T27_Lnom | 1 | 9.94 | 21.87 | 9.94 | 184.11 | 191.45 | 1.16 | 5.36 | 1 | 6.28 |
| fs_T27_Lhigh | 1 | 8.20 | 16.65 | 8.20 | 186.82 | 193.28 | 0.94 | 4.14 | 1 | 7.66 |
| fs_T85_Llow | 1 | 16.88 | 38.00 | 16.88 | 175.29 | 184.66 | 2.28 | 10.22 | 1 | 4.97 |
| fs_T85_Lnom | 1 | 11.08 | 22.55 | 11.08 | 182.67 | 190.17 | 0.96 | 4.58 | 1 | 6.30 |
| fs_T85_Lhigh | 1 | 9.14 | 17.15 | 9.14 | 185.59 | 192.21 | 0.75 | 3.36 | 1 | 7.70 |

checker: 450 checked, 450 passed, 0 failed

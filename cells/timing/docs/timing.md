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
ss/-40 and 85 C/1.08 V, ff/-40 and 85 C/1.32 V; these sizes were chosen on a lighter
stand-in switch load, 45 fF per phase): NOR PMOS 9.0 / NAND NMOS 4.4 um gave
windows of 144-147 ps at ss (limit 150); 10.0 / 5.0 gave a 5.1 ps gap at ff (limit 5);
9.6 / 4.8 gave 154-158 ps and 6.1-6.6 ps but a 4.8 ps PB gap at sf/1.32 V (45 corners);
9.6 / 4.4 gives 154 ps at ss/85 C/1.08 V and a 7.2 ps switch gap at sf/1.32 V. (An explicit
s.delay(s) stage cost 70 ps of the 200 ps at tt: FO4 is 43 ps.)
On the drawn switch tgate_m (140 fF per phase, extracted; issue 23) the block misses its window,
skew, n/p skew and select lines at ss/1.08 V (103.8 ps at 85 C): docs/spec.md section 11.
SEL0..3: !ns through one inverter (one-hot, for the output mux).
Ports: VDD CLK CLKB P0..P3 PB0..PB3 SEL0..SEL3 VSS
```

## Layout

- size: 131.9 x 24.2 um (3185 um^2), 9 routing tracks
- devices (extracted): 88 sg13_lv_nmos, 88 sg13_lv_pmos

## Sign-off (flow/signoff.tcl)

| step | verdict | time | detail |
|---|---|---|---|
| build | PASS | 0.3 s | wrote timing.gds |
| extract | PASS | 0.4 s | 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| netlist | PASS | 0.1 s | 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| klayout_drc | PASS | 12.9 s | clean |
| klayout_lvs | PASS | 3.8 s | match, 61 sg13_lv_nmos, 61 sg13_lv_pmos |
| netgen_lvs | PASS | 0.1 s | match, 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| parasitics | PASS | 1.1 s | timing_c.spice, timing_rc.spice with 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| magic_drc | PASS | 1.0 s | clean |

## Benches (extracted netlist timing_c.spice)

Timing check, cells/timing/bench/tb_timing.tcl, corners `digital`: P/PB loaded by four of the
drawn sampling switch tgate_m as extracted (tgate_m_c.spice of cells/tgate: n and p 32/0.13 um, a
half-size dummy switch on each side, its wiring), each into 150 fF; times in ps, power in mW.

![timing](timing.png)

| corner | order_ok | gap_p | gap_pb | gap_sw | width_min | width_max | skew | np_skew | sel_ok | power |
|---|---|---|---|---|---|---|---|---|---|---|
| limits | 1 .. 1 | 5 .. - | 5 .. - | 5 .. - | 150 .. - | - .. 200 | - .. 5 | - .. 40 | 1 .. 1 | - .. 10 |
| tt_T-40_Llow | 1 | 31.79 | 42.04 | 31.79 | 160.06 | 170.03 | 1.46 | 8.47 | 1 | 5.93 |
| tt_T-40_Lnom | 1 | 14.14 | 20.85 | 14.14 | 179.74 | 187.25 | 1.18 | 5.29 | 1 | 7.68 |
| tt_T-40_Lhigh | 1 | 9.53 | 14.79 | 9.53 | 185.43 | 191.52 | 0.73 | 4.10 | 1 | 9.36 |
| tt_T27_Llow | 1 | 34.21 | 42.87 | 34.21 | 157.58 | 168.25 | 1.63 | 8.23 | 1 | 5.90 |
| tt_T27_Lnom | 1 | 16.78 | 21.47 | 16.78 | 176.76 | 185.37 | 1.68 | 6.18 | 1 | 7.65 |
| tt_T27_Lhigh | 1 | 11.44 | 14.91 | 11.43 | 183.18 | 190.20 | 1.17 | 4.59 | 1 | 9.36 |
| tt_T85_Llow | 1 | 35.97 | 45.32 | 35.97 | 155.77 | 166.58 | 1.52 | 8.68 | 1 | 5.89 |
| tt_T85_Lnom | 1 | 18.62 | 23.39 | 18.59 | 174.65 | 183.59 | 1.90 | 6.72 | 1 | 7.65 |
| tt_T85_Lhigh | 1 | 12.72 | 15.96 | 12.39 | 181.62 | 189.22 | 1.46 | 5.34 | 1 | 9.38 |
| ss_T-40_Llow | 1 | 74.90 | 102.44 | 74.90 | **111.19** | 128.59 | **6.47** | 36.14 | **0** | 5.09 |
| ss_T-40_Lnom | 1 | 26.46 | 30.77 | 26.46 | 166.09 | 175.77 | 2.03 | 7.54 | 1 | 7.36 |
| ss_T-40_Lhigh | 1 | 13.72 | 16.84 | 13.72 | 181.21 | 187.92 | 1.20 | 5.29 | 1 | 9.15 |
| ss_T27_Llow | 1 | 78.75 | 117.86 | 78.75 | **107.72** | 126.34 | **6.58** | **49.31** | **0** | 5.02 |
| ss_T27_Lnom | 1 | 32.59 | 34.20 | 32.59 | 160.37 | 170.15 | 2.65 | 8.76 | 1 | 7.25 |
| ss_T27_Lhigh | 1 | 17.16 | 18.37 | 16.98 | 178.35 | 184.93 | 1.78 | 5.89 | 1 | 9.10 |
| ss_T85_Llow | **0** | 83.85 | 129.82 | 83.85 | **103.80** | 123.48 | **7.11** | **60.28** | **0** | 5.00 |
| ss_T85_Lnom | 1 | 37.95 | 38.89 | 37.95 | 155.54 | 165.54 | 2.86 | 9.24 | 1 | 7.18 |
| ss_T85_Lhigh | 1 | 20.18 | 20.95 | 19.57 | 174.95 | 182.45 | 2.12 | 7.05 | 1 | 9.07 |
| ff_T-40_Llow | 1 | 15.55 | 23.81 | 14.74 | 178.13 | 187.46 | 2.03 | 7.18 | 1 | 6.32 |
| ff_T-40_Lnom | 1 | 10.37 | 15.73 | 9.22 | 185.31 | 192.45 | 1.67 | 5.73 | 1 | 7.89 |
| ff_T-40_Lhigh | 1 | 8.27 | 12.54 | 7.46 | 187.99 | 193.88 | 1.17 | 4.40 | 1 | 9.57 |
| ff_T27_Llow | 1 | 16.78 | 23.99 | 15.92 | 176.93 | 186.35 | 2.14 | 7.39 | 1 | 6.31 |
| ff_T27_Lnom | 1 | 11.60 | 15.87 | 10.12 | 184.25 | 191.63 | 2.04 | 6.28 | 1 | 7.89 |
| ff_T27_Lhigh | 1 | 9.46 | 12.60 | 8.10 | 187.12 | 193.30 | 1.69 | 5.16 | 1 | 9.59 |
| ff_T85_Llow | 1 | 17.49 | 25.63 | 17.06 | 175.60 | 185.11 | 2.16 | 7.27 | 1 | 6.32 |
| ff_T85_Lnom | 1 | 12.19 | 17.07 | 10.78 | 183.31 | 190.90 | 2.08 | 6.49 | 1 | 7.92 |
| ff_T85_Lhigh | 1 | 10.00 | 13.49 | 8.51 | 186.44 | 192.85 | 1.91 | 5.58 | 1 | 9.65 |
| sf_T-40_Llow | 1 | 27.25 | 41.24 | 27.25 | 165.45 | 173.79 | 1.28 | 9.56 | 1 | 6.01 |
| sf_T-40_Lnom | 1 | 11.43 | 20.68 | 11.43 | 182.86 | 189.02 | 0.43 | 6.17 | 1 | 7.73 |
| sf_T-40_Lhigh | 1 | 7.85 | 14.50 | 7.85 | 187.46 | 192.89 | 0.42 | 5.37 | 1 | 9.40 |
| sf_T27_Llow | 1 | 28.63 | 41.72 | 28.63 | 163.95 | 172.95 | 1.33 | 9.81 | 1 | 5.99 |
| sf_T27_Lnom | 1 | 13.22 | 21.39 | 13.22 | 180.79 | 187.50 | 0.60 | 6.05 | 1 | 7.70 |
| sf_T27_Lhigh | 1 | 9.20 | 14.73 | 9.20 | 185.82 | 191.65 | 0.57 | 4.99 | 1 | 9.40 |
| sf_T85_Llow | 1 | 29.86 | 44.20 | 29.86 | 162.62 | 171.78 | 1.16 | 10.66 | 1 | 5.97 |
| sf_T85_Lnom | 1 | 14.41 | 23.50 | 14.41 | 179.35 | 186.24 | 0.49 | 6.30 | 1 | 7.70 |
| sf_T85_Lhigh | 1 | 9.98 | 15.96 | 9.98 | 184.80 | 190.68 | 0.47 | 4.84 | 1 | 9.42 |
| fs_T-40_Llow | 1 | 38.46 | 43.11 | 38.46 | 153.22 | 164.22 | 1.86 | 8.21 | **0** | 5.84 |
| fs_T-40_Lnom | 1 | 17.99 | 19.89 | 16.77 | 176.64 | 185.97 | 2.24 | 7.37 | 1 | 7.63 |
| fs_T-40_Lhigh | 1 | 12.00 | 13.96 | 11.19 | 183.41 | 190.67 | 1.51 | 5.17 | 1 | 9.32 |
| fs_T27_Llow | 1 | 42.41 | 45.42 | 42.41 | 151.06 | 160.83 | 1.98 | 8.73 | **0** | 5.79 |
| fs_T27_Lnom | 1 | 21.66 | 20.79 | 19.08 | 175.20 | 183.68 | 2.90 | 8.87 | 1 | 7.59 |
| fs_T27_Lhigh | 1 | 14.51 | 14.15 | 12.49 | 183.12 | 189.37 | 2.21 | 6.55 | 1 | 9.31 |
| fs_T85_Llow | 1 | 45.29 | 48.54 | 45.29 | **148.42** | 158.46 | 1.98 | 8.28 | **0** | 5.77 |
| fs_T85_Lnom | 1 | 24.27 | 22.83 | 21.32 | 172.83 | 181.50 | 2.89 | 9.79 | 1 | 7.58 |
| fs_T85_Lhigh | 1 | 16.32 | 15.21 | 13.69 | 181.89 | 188.22 | 2.57 | 7.61 | 1 | 9.33 |

checker: 450 checked, 434 passed, 16 failed

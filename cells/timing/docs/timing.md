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
| tt_T-40_Llow | 0 | 39.46 | 115.08 | 39.46 | 158.79 | 163.53 | 0.83 | 48.71 | 1 | 3.69 |
| tt_T-40_Lnom | 1 | 21.92 | 44.52 | 21.92 | 166.1 | 179.95 | 1.93 | 2.78 | 1 | 5.45 |
| tt_T-40_Lhigh | 1 | 16.36 | 29.85 | 15.33 | 179.37 | 183.71 | 1.0 | 3.7 | 1 | 6.67 |
| tt_T27_Llow | 0 | 38.8 | 118.17 | 38.8 | 159.45 | 163.99 | 0.81 | 53.14 | 1 | 3.73 |
| tt_T27_Lnom | 1 | 22.43 | 49.12 | 22.43 | 162.96 | 179.0 | 2.05 | 4.21 | 1 | 5.41 |
| tt_T27_Lhigh | 1 | 16.95 | 30.99 | 15.84 | 177.99 | 183.15 | 0.89 | 4.21 | 1 | 6.66 |
| tt_T85_Llow | 0 | 40.97 | 119.14 | 40.97 | 157.34 | 161.43 | 0.74 | 52.45 | 1 | 3.75 |
| tt_T85_Lnom | 1 | 25.09 | 54.13 | 25.09 | 158.03 | 175.4 | 2.05 | 6.39 | 1 | 5.4 |
| tt_T85_Lhigh | 1 | 18.5 | 31.78 | 15.98 | 176.75 | 183.01 | 1.04 | 5.92 | 1 | 6.67 |
| ss_T-40_Llow | 0 | - | - | - | - | - | - | - | - | - |



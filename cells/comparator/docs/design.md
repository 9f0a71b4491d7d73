# Comparator slice (issue 7): design note

One of the converter's 60 comparators: npn13G2 quad-input preamp on VDDH, StrongARM-type CMOS
latch on VDDH, NOR set/reset output latch on VDDL. Everything is generated from
`cells/comparator/comparator.tcl` (schematic `xschem/gen_sch.tcl`, layout `mag/comparator.tcl`,
benches `bench/`). CACE datasheets: `comparator.md`, `comparator_schematic.md` (this folder).
Run: `make comparator` (sign-off, group checker, benches on schematic and extracted layout,
CACE, yield table; last line `COMPARATOR: PASS|FAIL`), `make comparator-mc` (300 runs per
netlist), `tclsh tests/comparator.test` (about 5 min on 4 cores).

## Circuit and the decisions behind it
- Ports: VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2. OUT = 1 when
  INP-INN > REFP-REFN. **CKH is a VDDH-level clock** (0..VDDH, high = evaluate, 400 ps): the
  channel's clock driver (issue 8) must supply it. E1/E2 (tail nodes) are ports only because the
  kit DRC deck recognises an npn13G2 only with a Metal2 *pin* on its emitter and Magic writes
  pins only for ports (test points, left open).
- Preamp: two `quad_e4` (4 Nx=1 per side, 16 dummies each): P1 = INP vs REFP, P2 = INN vs REFN,
  collectors crossed onto one load pair (rppd 1x6 um, RL = 1.6 kohm) under a common rppd 2x1 um
  (RC). Tails 2 x 100 uA from an NMOS mirror 1:4:4 (mirror.tcl, 3 rows) fed 25 uA at IBIAS.
  Input CM 1.1 V (at 1.0 V the emitters of the pair at the extreme tap sit at ~0 V when cold).
  Gain 2.8-3.7, f-3dB 1.95-2.7 GHz (schematic). RL was cut from 2.6 to 1.6 kohm: with 2.6 kohm
  the base-collector of the on-side devices forward-biased by 0.6-0.7 V at a full-scale input
  (saturation: 3x base current into the hold node); now <= 0.51 V.
- Latch: the spec's first cut on VDDL cannot meet tau <= 27 ps: measured 100 ps at ss/-40 C/
  1.08 V even as a StrongARM (stack of tail + input + cross device at Vth ~0.5 V). On VDDH
  (1.425 V min, lv Vgs <= 1.575 V < 1.65 V) the regeneration tau is 12-24 ps. A Lewis-Gray
  variant (no clocked tail) removed the preamp kick but gave 16 mV offset (triode input pair);
  kept: StrongARM with clocked tail, no X/Y reset to VDDH (its fast rise of node T kicked the
  preamp outputs up by 0.2 V: worst Vce 1.52 V), ON-OP and X-Y equalisers (without them the
  latch remembered the previous decision by several mV). Units (latch.tcl): tail 2x6u, input
  2x4u per side, cross NMOS/PMOS 2x2u per side, reset 1u, equalisers 2x1u, all L = 0.13.
- Output: inverters on VDDL take the VDDH swing (fine for lv gates), NOR latch holds the
  decision through the reset phase. Outputs are read just before the next edge.

## Schematic results (make comparator, corner set `sheet`; 60-run MC)
| corner | tres LSB/4 (ps) | tres 2 LSB | tau (ps) | P(meta) | hyst. (mV) | P VDDH/VDDL/clock/total (mW) | Vce max (V) | f-3dB (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C nom | 237 | 209 | 16.4 | 1e-9 | 0.14 | 0.60/0.067/0.150/0.81 | 1.27 | 2.30 |
| ss/wcs 85 C low | 362 | 319 | 23.1 | 9.5e-7 | 0.08 | 0.55/0.053/0.128/0.73 | 1.11 | 1.96 |
| ff/bcs -40 C high | 163 | 145 | 12.1 | 2e-13 | 0.17 | 0.64/0.083/0.174/0.90 | **1.441** | 2.67 |
| ss/wcs -40 C low | 346 | 307 | 23.8 | 7.4e-7 | 0.30 | 0.49/0.053/0.129/0.68 | 1.28 | 1.95 |
| sf, fs 27 C nom | 236, 239 | 209, 211 | 16.1, 16.7 | <2e-9 | 0.14 | 0.81, 0.82 total | 1.27 | 2.3 |
| ss/wcs -40 C nom | 273 | 241 | 19.9 | 4e-8 | 0.30 | 0.75 total | 1.36 | 1.97 |
| ff/bcs 85 C high | 181 | 160 | 13.3 | 6e-12 | 0.08 | 0.71/0.085/0.172/0.97 | 1.28 | 2.72 |
tres: clock edge to OUT and OUTB both valid, after a full-scale opposite input in the previous
cycle (input settled 360 ps before the edge). tau: exponential growth of the latch difference
(30 -> 300 mV). P(meta) = 2 Vmin/LSB with Vmin the input deciding exactly at T = 400 ps (twice
the spec's one-sided figure). Systematic threshold <= 0.01 mV (middle tap), <= 1.0 mV at the
extreme tap (base currents through the 0.5 kohm taps). Kickback: tap partner deciding with 0.7 V
overdrive shifts the threshold by <= 0.36 mV; transient tap kick <= 70 mV common mode, <= 23 mV
differential, 1.9 mV left at the next decision. Worst forward Vbc 0.51 V.

## Offset (seeded MC, mos/hbt/res mismatch, 27 C): schematic vs extracted layout
| netlist | runs | mean (mV) | sigma (mV) | yield +-1 | +-2 | +-3 | +-5 | +-7.5 | +-10 mV |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| schematic | 300 | -0.33 | 3.40 | 22 % | 44 % | 63 % | 85 % | 97 % | 100 % |
| extracted (C) | 300 | -0.41 | 3.42 | 24 % | 44 % | 60 % | 84 % | 97 % | 99.7 % |
(seed 1; `comparator_yield_mc300.md`, histogram `comparator_offset_mc300.png`; the 60-run
`make comparator` numbers: 3.75 / 3.54 mV.)
Preamp alone 3.0 mV; spec budget 3.4 mV, limit 5 mV: met with 1.6 mV margin (schematic and extracted). Extracted
**systematic** offset (typical models, no mismatch): -0.38 mV tt, -0.9..+0.6 mV over the sheet
corners. Planted fault (one P1 emitter le 0.9 -> 0.3 um): +4.6 mV, caught.
Measured ngspice fact: in one mismatch draw, a DC analysis that follows a transient sees a new
draw (DC before the transients and the transients agree): the MC deck runs the DC sweep first.

## Layout
Slice 180.6 x 61.1 um (11,000 um^2: 60 slices 0.66 mm^2, spec area budget 0.15 mm^2 for the
whole converter). Blocks in a row (quad P1, quad P2, rppd loads, tail mirror, latch nmos and pmos
columns, output row), a Metal4/Metal5 channel above (one track per net, pairs never adjacent),
TopMetal1 straps edge to edge for VDDH VDDL VSS INP INN CKH IBIAS (tile 15 slices at 61.08 um;
not yet checked as an array), REFP/REFN on Metal5 at the left edge, OUT/OUTB on Metal3 at the
right. Sign-off PASS (Magic + KLayout DRC, KLayout + netgen LVS); group checker 8/8 PASS.

## What falls short (extracted layout)
- Preamp bandwidth 0.67-0.84 GHz extracted (schematic 1.95-2.7): each `quad_e4` couples its two
  collector tracks by 7.2 fF and its two base tracks by 7.2 fF (Magic, quad alone); crossed, the
  two quads put 14 fF between PP and PN (differential Miller load). Needs a spacing/shield option
  in quad.tcl (request to issue 4).
- Latch wiring: CKH couples ~25 fF onto each of ON/OP, ON-OP 7 fF, X-ON 11 fF: the reset is
  incomplete at 400 ps, the latch keeps a 2-6 mV memory of the previous decision and resolve
  times below 2 LSB fail; clock power 0.42 mW, total 1.1-1.8 mW per slice extracted. Needs a
  compact latch layout (shorter spines, ON/OP not routed through the channel).
- Power: 0.68-0.97 mW per slice schematic = 41-58 mW for 60 slices against a 50 mW converter
  budget (spec estimate for the comparators 0.38 mW/slice). The VDDH latch and its clock cost
  ~0.25 mW; a VDDL latch cannot meet tau (above).
- P(meta) margin is thin at ss corners (7-9.5e-7 vs 1e-6); T = 400 ps assumes a 50 % clock.

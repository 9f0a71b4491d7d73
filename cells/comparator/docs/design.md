# Comparator slice (issue 7): design note

One of the converter's 60 comparators: npn13G2 quad-input preamp on VDDH, StrongARM-type CMOS
latch on VDDH, S/R inverters on VDDH and a NOR set/reset output latch on VDDL (session 5). Everything is generated from
`cells/comparator/comparator.tcl` (schematic `xschem/gen_sch.tcl`, layout `mag/comparator.tcl`,
benches `bench/`). CACE datasheets: `comparator.md`, `comparator_schematic.md` (this folder).
Run: `make comparator` (sign-off, group checker, benches on schematic and extracted layout,
CACE, yield table; last line `COMPARATOR: PASS|FAIL`), `make comparator-mc` (300 runs per
netlist), `tclsh tests/comparator.test` (about 16 min on 2 cores: it runs every bench on the extracted slice at the `ci` corners with a 20-run MC at each, the values the ledger rows read).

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
  **Changed in session 4** (section "Session 4" below): a weak X/Y reset to VDDH (0.5/0.5 um,
  slow enough for the Vce line), a preamp-output equaliser, tail 2x8u.
  **Changed in session 5** (section "Session 5" below): half-size dummy switches beside the
  equaliser cancel its clock kick (that kick, not the X/Y reset, set the worst Vce), so the X/Y
  reset is strong again (1.0/0.13 um); tail 4 x 5.5 um.
- Output: inverters S = !ON, R = !OP on VDDH since session 5 (on VDDL they started to pull up
  only once ON/OP had fallen below VDDL - |Vtp|, and the output stage took 270-400 ps of the
  extracted slice's time), NOR latch on VDDL (2 um pull-downs) holds the decision through the
  reset phase. Outputs are read just before the next edge.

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
(seed 1; `comparator_yield_mc300.md`, histogram `comparator_offset_mc300.png`: the extracted
300-run line is from the layout BEFORE the rework below and was not rerun.)
After the rework, `make comparator` (60 runs, seed 1, `comparator_yield_mc60.md`): schematic
sigma 3.75 mV (mean -0.30), extracted 4.10 mV (mean -0.30), preamp alone 2.93 mV extracted;
yield at +-1/2/3/5/7.5/10 mV: schematic 20/32/58/80/98/100 %, extracted 18/38/50/77/93/100 %.
Extracted margin to the 5 mV limit: 0.9 mV on 60 runs (the 60-run sigma has a ~9 % standard
error, so the margin is about one standard error: a 300-run extracted rerun is needed).
Preamp alone 3.0 mV; spec budget 3.4 mV, limit 5 mV: met with 1.6 mV margin on 300 runs (schematic).
Extracted **systematic** offset (typical models, no mismatch), after the rework: -0.45 mV tt,
-1.06..+0.69 mV over the sheet corners (limit +-0.5 mV: fails at 4 of 8 corners; before the
rework -0.38 mV tt, -0.9..+0.6 mV). Planted fault (one P1 emitter le 0.9 -> 0.3 um, extracted,
tests/comparator.test comparator-fault-1): +3.65 mV at tt (+3.90 mV at the extreme tap) against the +-0.5 mV limit: caught.
Measured ngspice fact: in one mismatch draw, a DC analysis that follows a transient sees a new
draw (DC before the transients and the transients agree): the MC deck runs the DC sweep first.

## Layout
Slice 169.5 x 61.1 um (10,350 um^2: 60 slices 0.62 mm^2, against the spec's 0.15 mm^2 for the
whole converter: not met, see below). Blocks in a row (tail mirror, quad P1, quad P2, rppd loads,
latch nmos and pmos columns, output row), a Metal4/Metal5 channel above (one track per net, pairs
never adjacent), TopMetal1 straps edge to edge for VDDH VDDL VSS INP INN CKH IBIAS (tile 15
slices at 61.08 um: `bench/tile.tcl` builds the 15-slice array, 916.2 um high, Magic and KLayout
DRC clean, the seven shared nets one net each and the per-slice nets distinct; `make comparator` step
`tile`), REFP/REFN on Metal5 at the left edge, OUT/OUTB
on Metal3 at the right. Sign-off PASS (Magic + KLayout DRC, KLayout + netgen LVS); group checker
8/8 PASS.

Rework after the first extraction (each step measured on the Magic C-extracted netlist; the
numbers are the total capacitance of a net and its coupling to another, from `comparator_c.spice`):
1. Quads: `quad.tcl` got a `track_pitch` parameter (default 0.55 um, unchanged for `make quad`);
   the slice uses 0.92 um. quad_e4 alone: CA-CB 7.17 -> 2.74 fF (tests/quad.test quad-tp-1).
   A grounded shield track between the collector tracks was drawn first and measured worse:
   CA-CB 0.2 fF but 13-16 fF from each collector to VSS (0.21 um spacing on both sides), so the
   effective load on PP/PN went up, not down; it was not kept. In the slice: PP-PN 20.7 -> 11.8 fF.
2. Floorplan: the tail mirror moved to the left end, so the loads and the latch sit next to the
   quads (PP/PN tracks shorter); the latch's input pair is the top group of its column (PP/PN
   spines short). PP total 64.6 -> 42.5 fF, PP-PN 20.7 -> 10.4 fF.
3. Latch (`latch.tcl`): one spine per net and column instead of two (column 1's on its right,
   column 2's on its left, both between the columns), each order symmetric by itself, CKH alone on
   the far side of each column, CKH's channel track outermost. ON total 74.7 -> 50.2 fF, CKH-ON
   24.6 -> 2.9 fF (OP 3.4 fF), ON-OP 5.3 -> 6.8 fF, X-ON 17.1 -> 11.5 fF, X 43.9 -> 26.2 fF, CKH
   total 81.8 -> 38.2 fF; the latch block 48.4 -> 37.3 um wide.
   Found on the way (measured): with one-sided spines ending at their own spine, X and Y differed
   by 3.3 fF and the extracted threshold moved by more than 20 mV; CKH two spine slots from Y
   (0.2 fF to X, 3.8 fF to Y) gave -13 mV; with the pair order of column 2 reversed, +-0.5 fF of
   CKH imbalance on ON/OP gave -5.8 mV. Tracks now run across every spine of their side (equal
   lengths); the kept orders give -0.45 mV (tt). The extracted latch is sensitive to about 2 mV
   per fF of imbalance on X/Y in the second cycle (a 1.4 fF capacitor added to Y moved both
   cycle-2 thresholds by -2.6 mV).
4. Reset: 2 um reset/equaliser PMOS (instead of 1 um) brought ON/OP to 1.464 V at the end of
   reset (1.367 V with 1 um) and the extracted tt memory from 5.5 to 3.0 mV, but on the schematic
   it raised P(meta) to 2.3e-6 / 1.7e-6 at the ss corners (limit 1e-6) and clock power to
   0.22 mW at ff: kept at 1 um. Making only the reset stronger in the extracted netlist (4 and
   6 um by hand) moved the cycle-2 thresholds to +0.6/-3.3 and +2.0/-2.5 mV: the hysteresis grew,
   so what remains is not only the latch reset (next point).
5. Estimate (not separated by a bench): the memory bench steps the input by 10 mV + x at 500 ps;
   with f-3dB ~1 GHz (tau ~160 ps) about e^-2.2 = 11 % of the step is left at the next edge
   (360 ps later), ~1 mV per direction, ~2 mV of "hysteresis" before the latch adds its own: the
   memory limit (0.5 mV) needs the bandwidth first.
6. Memory bench fixed: its bisection window was +-3 mV and the extracted thresholds sat at the
   window edge (both at -3 mV read as hysteresis 0 and passed at 4 corners). The window is now
   +-20 mV and a threshold at the edge gives no value (the check fails).

## Extracted layout results (`make comparator`, corner set `sheet`, Magic C extraction)
After the rework (tres: n/a = no valid decision in the window, i.e. the 12.5 mV decision went the
wrong way or did not complete; tau/P(meta): n/a where the regeneration bench's 1 mV decision at
the second edge went the wrong way; thresholds at +-20.00 mV = at the window edge):

| corner | f-3dB (GHz) | gain | tres 12.5 mV p/n (ps) | tau (ps) | P(meta) | thr after low/high, hyst. (mV) | P clock/total (mW) | offset_sys (mV) | Vce max (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_typ_typ_T27_Lnom_Hnom | 0.98 | 3.00 | n/a/n/a | n/a | n/a | -3.31/-8.82, 5.51 | 0.26/1.20 | -0.45 | 1.197 |
| ss_wcs_wcs_T85_Llow_Hlow | 0.87 | 2.82 | n/a/n/a | 61.6 | 0.0072 | 20.00/-20.00, n/a | 0.23/0.96 | 0.69 | 1.035 |
| ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.10 | 3.35 | 305/n/a | n/a | n/a | -3.36/-5.22, 1.86 | 0.30/1.34 | -0.40 | 1.375 |
| ss_wcs_wcs_T-40_Llow_Hlow | 0.87 | 3.71 | n/a/n/a | n/a | n/a | 3.80/-14.22, 18.03 | 0.23/0.89 | 0.59 | 1.224 |
| sf_typ_typ_T27_Lnom_Hnom | 0.99 | 2.95 | n/a/n/a | n/a | n/a | -4.21/-7.10, 2.89 | 0.26/1.19 | -0.36 | 1.199 |
| fs_typ_typ_T27_Lnom_Hnom | 0.98 | 3.05 | n/a/n/a | n/a | n/a | -0.12/-12.96, 12.84 | 0.26/1.17 | -0.57 | 1.196 |
| ss_wcs_wcs_T-40_Lnom_Hnom | 0.87 | 3.71 | n/a/n/a | n/a | n/a | -1.04/-9.98, 8.94 | 0.26/1.11 | -0.21 | 1.298 |
| ff_bcs_bcs_T85_Lhigh_Hhigh | 1.11 | 2.52 | 359/n/a | n/a | n/a | -5.52/-7.06, 1.54 | 0.30/1.45 | -1.06 | 1.217 |

Before the rework (same bench, memory window then +-3 mV, so 3.00/-3.00 are window edges):

| corner | f-3dB (GHz) | gain | tres 12.5 mV p/n (ps) | tau (ps) | P(meta) | thr after low/high, hyst. (mV) | P clock/total (mW) | offset_sys (mV) | Vce max (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_typ_typ_T27_Lnom_Hnom | 0.75 | 3.00 | n/a/n/a | n/a | n/a | 3.00/-3.00, 6.00 | 0.42/1.41 | -0.38 | 1.232 |
| ss_wcs_wcs_T85_Llow_Hlow | 0.67 | 2.82 | n/a/n/a | n/a | n/a | 3.00/-3.00, 6.00 | 0.36/1.14 | 0.36 | 1.089 |
| ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.84 | 3.35 | n/a/n/a | n/a | n/a | -2.04/-3.00, 0.96 | 0.49/1.75 | 0.02 | 1.399 |
| ss_wcs_wcs_T-40_Llow_Hlow | 0.67 | 3.71 | n/a/n/a | n/a | n/a | 3.00/-3.00, 6.00 | 0.37/1.15 | 0.63 | 1.250 |
| sf_typ_typ_T27_Lnom_Hnom | 0.75 | 2.95 | n/a/n/a | 55.0 | 0.0028 | 3.00/-3.00, 6.00 | 0.43/1.46 | -0.24 | 1.229 |
| fs_typ_typ_T27_Lnom_Hnom | 0.75 | 3.05 | n/a/n/a | n/a | n/a | 3.00/-3.00, 6.00 | 0.42/1.37 | -0.55 | 1.235 |
| ss_wcs_wcs_T-40_Lnom_Hnom | 0.67 | 3.71 | n/a/n/a | n/a | n/a | 3.00/-3.00, 6.00 | 0.42/1.31 | 0.12 | 1.326 |
| ff_bcs_bcs_T85_Lhigh_Hhigh | 0.84 | 2.52 | n/a/n/a | n/a | n/a | -0.78/-3.00, 2.22 | 0.48/1.79 | -0.91 | 1.252 |

Schematic (unchanged): f-3dB 1.95-2.72 GHz, tres(12.5 mV) 163-362 ps, tau 12.1-23.8 ps, P(meta)
<= 9.5e-7, hysteresis <= 0.31 mV, power 0.68-0.97 mW, Vce max 1.441 V (ff/bcs, -40 C, high).
Extracted Vce max 1.375 V at the same corner (limit 1.5 V: 0.125 V margin).

## What falls short (extracted layout, after the rework)
- Preamp bandwidth 0.87-1.11 GHz extracted (was 0.67-0.84; schematic 1.95-2.72; limit 1.8 GHz).
  PP/PN carry 42.5 fF of wiring each (PP-PN 10.4 fF) on top of the ~43 fF the schematic's devices
  give (from RL = 1.6 kohm and 2.3 GHz); 1.8 GHz needs a total of ~55 fF, i.e. <= ~12 fF of
  wiring, while the two quads alone contribute ~16 fF per node (quad_e4 collector 7.8 fF at
  track_pitch 0.92). Not reachable by routing: the preamp needs a lower RL with more current
  (power, below) or a different stage; the limit is unchanged.
- Memory: the extracted thresholds after a +-10 mV decision differ by 1.5-18 mV and sit at the
  +-20 mV window edge at ss/wcs/85 C/low (limit 0.5 mV); resolve at 12.5 mV (1/4 LSB) fails at
  every corner, and the regeneration bench's 1 mV decision at the second edge goes the wrong way
  at 7 of 8 corners (tau measured only at ss/wcs/85 C: 61.6 ps). Causes: preamp settling
  (above) and an incomplete latch reset at 400 ps (ON/OP 1.367 V of 1.5 V at the end of reset,
  1 um reset devices; 2 um fixes most of the reset but fails P(meta) on the schematic).
- Power 0.89-1.45 mW per slice extracted (was 1.14-1.79; schematic 0.68-0.97; limit 0.83 mW),
  clock 0.23-0.30 mW (was 0.36-0.49; limit 0.2 mW). The rest is VDDH: 0.66-1.04 mW, of which the
  preamp and bias take ~0.34 mW and the latch's node capacitance (ON/OP ~50 fF, X/Y ~26 fF charged
  once per cycle) the rest. The tail current was not cut: it would lower the bandwidth further.
- Area 10,350 um^2 per slice, 0.62 mm^2 for 60 (spec budget 0.15 mm^2 for the converter): the
  two quads with their 32 dummies and guard rings take 76 x 27 um alone. Not addressed: matching
  first (the quad's dummy ring is what its own sign-off and the offset numbers rely on).
- P(meta) margin is thin at ss corners on the schematic (7-9.5e-7 vs 1e-6); T = 400 ps assumes a 50 % clock.

## Memory diagnosis (branch cmp-speed; no size changed, measurements only)
Measured on the extracted netlist of the committed layout (Magic C extraction) with the memory
deck's stimulus (10 mV for the first decision, x = -6 mV from 550 ps, next edge at 910 ps), tt:
- Three parts, not one. (a) **Preamp settling**: PP-PN at 890 ps is -18.3 mV after the small step
  and -12.4 mV after the 16 mV step (final -18 mV): 5.9 mV at the preamp output, ~2.0 mV at the
  input; settling tau ~156 ps (f-3dB 0.98 GHz). Schematic: 0.24 mV left, tau ~45-70 ps.
  (b) **Latch reset**: at 890 ps ON/OP 1.379/1.375 V (+4.3 mV, the old decision), X/Y 0.749 V still
  creeping up through the cross NMOS; schematic ON = OP = 1.4718 V (10 uV apart), X/Y 0.913 V.
  The differential decays with ~40-60 ps after the slow common-mode recharge: ON/OP carry 50 fF of
  wiring, X/Y 25 fF, against 1 um reset devices. (c) **A second-cycle systematic offset**: both
  cycle-2 thresholds sit at -3.3/-8.8 mV (mean -6 mV) while the first decision from a settled reset
  is at -0.45 mV: the layout's capacitance imbalances act through the incomplete, history-dependent
  X/Y/ON/OP start. 1.38 fF added on Y moved the cycle-2 thresholds by -2.2 mV (~1.6 mV/fF). This part
  is what makes the regeneration bench's 1 mV decision at the second edge go the wrong way (tau and
  P(meta) "missing" extracted), more than the hysteresis itself.
- Hand-edited copies of that extracted netlist (device multiplicity m changed, wiring unchanged;
  hysteresis in mV at tt / ss-wcs 85 C low / ff-bcs -40 C high):
  | change | hysteresis | note |
  |---|---|---|
  | none | 5.51 / window edge / 1.86 | |
  | reset + equalisers x3 | 3.41 / 28.0 / 2.02 | ss 85 C: the slow decision leaves the output latch in its old state |
  | all latch devices x2 | 3.08 / 4.52 / 2.71 | preamp f-3dB -9 % (input pair gates) |
  | all latch x2, tails x1.5 with RL 4 um (gain kept) | 1.15 / 1.73 / 1.14 | f-3dB 1.23 / 1.11 / 1.36 GHz |
  | same + X/Y reset PMOS 2 um to VDDH | 1.31 / 3.44 / 1.14 | |
  | cross pair x2, reset/eq x2, tails x1.5, RL 4 um | 0.76 / 3.42 / 0.75 | |
  | cross pair x2, reset/eq x2 (preamp as is) | 2.07 / 5.26 / 1.79 | |
  The ff/-40 C column (fast latch) stays at 1.8-2.0 mV whatever the latch does with the preamp as
  is: that is the preamp floor, 20 mV of input difference x exp(-360 ps / tau_pre). The 0.5 mV
  line needs exp(-360/tau) <= 2.5 %, tau <= 97 ps, **f-3dB >= ~1.6 GHz extracted**: the memory
  limit cannot be met by the latch alone; it needs item "bandwidth" first.
- Real layouts (params changed, gen_sch, sign-off: DRC/LVS clean each; benches sch and pex):
  | latch {wt wi wn wp wr} | pex hysteresis tt / ss85 / ff-40 | sch P(meta) ss 85 C (ss -40 C) | P total tt sch / pex (mW) |
  |---|---|---|---|
  | 6 4 2 2 1 (committed) | 5.51 / edge / 1.86 | 9.5e-7 (7.4e-7) | 0.81 / 1.20 |
  | 6 4 4 4 2 | 2.06 / 4.81 / 1.82 | **2.5e-6** | 1.00 / 1.42 |
  | 10 4 3 3 1.5 | 2.25 / 8.08 / 1.96 | 1.0e-6 (at the limit) | 0.99 / 1.41 |
  | 8 4 4 4 2 | 2.12 / 4.24 / 1.89 | **1.9e-6** | 1.05 / 1.47 |
  | 8 4 2 2 2 | 3.01 / 16.96 / 2.06 (ss -40 C 13.6) | **1.9e-6 (1.5e-6)** | 0.92 / 1.33 |
  None meets the memory line, every one that halves the extracted memory fails P(meta) on the
  schematic (more capacitance on ON/OP for the same tail) and costs 0.1-0.25 mW: none was kept.
- Why the preamp current was not raised: tails x1.5 (mirror 1:6:6, RL 4 um) is the measured way to
  1.2-1.4 GHz extracted, but the design check icc_vddh (150-280 uA, comparator.limits) already reads
  220-264 uA on the schematic: 2 x 150 + 25 uA cannot pass it, and that limit is not loosened here.
  Next steps, in order: (1) less capacitance on PP/PN (quad collector tracks ~16 fF/node, the
  channel and risers ~25 fF) and on ON/OP/X/Y (latch spines and the channel tracks; CKH dummies in
  lt_xn/lt_xp double with wn/wp), since every gain here is wiring; (2) if the project accepts the
  power, tails 150 uA with RL 4 um and the icc_vddh line revisited by its owner; (3) then the
  latch: cross pair and reset x2 (the 0.76 mV row) with the tail widened until P(meta) passes.

## Session 4: latch reset, preamp-output equaliser, X/Y reset (measured, `make comparator`)
What changed in the circuit (schematic, layout and benches together, from `comparator.tcl`):
1. **X/Y reset** (latch.tcl group `lt_xyr`, DEFD, PMOS 0.5/0.5 um to VDDH, gate CKH). Diagnosis
   on the extracted netlist (ss/wcs/85 C/low, memory deck): at the end of reset ON/OP were
   1.252/1.210 V (42 mV apart) and X/Y 0.588/0.606 V, still charging through the cross NMOS
   from ON/OP; the ON-OP equaliser cannot hold ON = OP while the cross NMOS feed X and Y
   unequal currents. With an X/Y reset ON/OP end the reset 1.2 mV apart.
   Its strength is set by the npn SOA: at 1.0/0.13 um (hand-edited extracted netlist: tt
   hysteresis 5.5 -> 1.2 mV, cycle-2 thresholds -0.3 mV) the fast rise of X/Y pulls node T up
   and, through the input pair's Cgs, kicks PP/PN to 1.81 V at the start of reset while the
   emitter node is still slewing after the full-scale input step (both devices of a pair off):
   worst Vce 1.55 V on the schematic (ff/bcs, -40 C, high). 0.5/0.13: 1.511 V; 0.5/0.2: 1.497 V
   but P(meta) 1.05e-6; 0.5/0.5: 1.486 V. Kept 0.5/0.5, and the X-Y equaliser MQ2 stays
   (without it the weak reset left the extracted first decision 1.8 mV off at tt).
2. **Preamp-output equaliser** (`eq_insts`, a logic row on VDDH between the loads and the
   latch): PMOS PP-PN 2 x 4 um, gate CKB = CKH through three inverters. It is closed during the
   evaluate phase, three gate delays after the rising edge (the latch has taken its input),
   and opens three gate delays after the falling edge, so the preamp settles from PP ~ PN
   instead of from the previous decision. Measured on the extracted netlist, tt, full-scale
   input then +12.5 mV: without it PP-PN at the decision edge was 5.4 mV of the 34 mV the
   schematic reaches (the slow preamp, f-3dB 0.85 GHz extracted, still carried the previous
   full-scale swing). Strength: 2 um closed left 140 mV of a 320 mV full-scale swing (divider
   against 2 x RL); 8 um is kept. Hand-edited extracted netlists with the strong X/Y reset, tt
   hysteresis: 4 um after one inverter 0.99 mV, 8 um after one 0.80 mV, 8 um after three
   0.32 mV (ff/-40 C: 0.37 and 0.002 mV); at 2 um one inverter or five made no difference.
   Cost: its junctions on PP/PN lower the schematic f-3dB from 1.95 to 1.73 GHz at the slow
   corners (limit 1.8 GHz: now failing there) and the extracted f-3dB from 0.87-1.11 to
   0.75-0.95 GHz. Negative control in the tests (comparator-memory-1): the extracted tt
   hysteresis is 0.94 mV with it and 4.27 mV with its two PMOS removed from the netlist.
3. **Latch tail 8 um units** (was 6): with the X/Y reset and the equaliser the schematic
   P(meta) was 1.07e-6 at ss/85 C (limit 1e-6); with 8 um 9.1e-7.
4. Slice: 185.5 x 61.1 um (11,340 um^2, was 10,350): the equaliser row adds 16 um of width.
   Sign-off PASS (Magic and KLayout DRC, KLayout and netgen LVS: 48 npn, 55 nmos, 29 pmos,
   3 rppd), 9 matched groups PASS, 15-slice tile PASS.

Tried and not kept (measured): an NMOS X-Y equaliser on CKB (no change at ss); a NAND
set/reset output stage driven by ON/OP (two gate delays instead of three: extracted tres at
ss/85 C 100 mV was 511 ps on an intermediate layout (strong X/Y reset), of which 395 ps in the
inverter + NOR stages; with NANDs the
schematic resolved 1/4 LSB in 177 ps at tt) - the NAND's PMOS gated by ON loads ON by an
amount that depends on the held state (13 mV of hysteresis with ON on the upper NMOS, -2 mV on
the lower one, -0.3..-0.5 mV with a half-size compensating PMOS) and its larger input load
raised the schematic P(meta) to 1.2-1.7e-6 at ss/85 C: the inverter + NOR stage stays.

### Results after session 4 (sheet corners; schematic / extracted C)
| line | limit | before (session 3) | now |
|---|---|---|---|
| offset sigma, 60 runs seed 1 | <= 5 mV | 3.75 / 4.10 mV | **2.96 / 4.26 mV** |
| extracted systematic offset (first decision) | +-0.5 mV | -0.45 mV tt; 4 of 8 corners pass | **+0.13 mV tt; 6 of 8 pass** (ss/low: +1.05, +1.22 mV) |
| memory (hysteresis), extracted | +-0.5 mV | 1.5-18 mV, 0 of 8 pass | tt 0.94, ff/-40 -0.43, sf -0.42 mV pass, ff/85 -0.82, ss/-40 nom 1.51, fs 4.94, ss/-40 low 7.08 mV, ss/85 window edge: **2 of 8 pass** |
| cycle-2 threshold, extracted tt (after low / high) | - | -3.3 / -8.8 mV | -5.8 / -6.8 mV: the second-cycle offset remains (see below) |
| tres 12.5 mV after full scale, extracted, p / n | <= 400 ps | ff/-40 305 ps / none | tt 394 / -, ff/-40 270 / 311, ff/85 299 / 385, sf 390 / -, fs 405 / -, ss: none within 400 ps |
| tres 12.5 mV, schematic | <= 400 ps | 163-362 ps | 162-357 ps |
| P(meta), schematic ss/85 C and ss/-40 C | <= 1e-6 | 9.5e-7, 7.4e-7 | 9.1e-7, 7.4e-7 |
| latch tau, schematic | <= 27 ps | 12.1-23.8 ps | 12.0-23.7 ps |
| hysteresis, schematic | +-0.5 mV | <= 0.31 mV | <= 0.25 mV |
| worst Vce (ff/bcs, -40 C, high) | <= 1.5 V | 1.441 / 1.375 V | **1.487 / 1.389 V** |
| worst forward Vbc, schematic | <= 0.55 V | 0.51 V | 0.528 V |
| preamp f-3dB | >= 1.8 GHz | 1.95-2.72 / 0.87-1.11 GHz | 1.73-2.37 / 0.75-0.95 GHz (worse) |
| power per slice | <= 0.83 mW | 0.68-0.97 / 0.89-1.45 mW | 0.84-1.18 / 1.19-1.74 mW (worse) |
| clock power | <= 0.2 mW | 0.13-0.17 / 0.23-0.30 mW | 0.18-0.25 / 0.30-0.40 mW (worse) |

What the extracted slice still lacks: (a) the latch itself is slow after extraction (tau not
measurable: the 1 mV decision of the regeneration bench does not go the input's way; at
ss/85 C a 100 mV decision does not reach OUT/OUTB in 400 ps), so nothing at the ss corners
passes; (b) a second-cycle offset of about -6 mV at tt (both cycle-2 thresholds), which is
what the continuous converter sees, while the offset_sys bench (first decision from a settled
reset) reads +0.13 mV: the weak X/Y reset does not finish in 400 ps (a strong one removes it,
-0.3 mV, but breaks the Vce line on the schematic). The offset_sys bench does not see (b); the
memory bench's thresholds do, and they are in the table. The order of work is unchanged: less
capacitance on ON/OP/X/Y (50 / 23 fF of wiring) and on PP/PN before more current.

Note (session 4): `comparator_yield_mc300.md` and `comparator_offset_mc300.png` were then still
the session-3 layout's (300 runs: 3.40 / 4.63 mV). They are now the session-5 layout's (below).

## Session 5: where the extracted time went, the output stage on VDDH, the equaliser's clock kick
Measured first (hand-edited copies of the session-4 extracted netlist, 100 mV after a full-scale
opposite input, times after the clock edge at tt): the latch's losing node ON crossed VDDH/2 at
56 ps and 0.4 V at 102 ps, S = !ON crossed VDDL/2 at 159 ps, OUTB fell at 247 ps and OUT rose at
327 ps. At ss/wcs/85 C/low supplies: ON/2 at 79 ps, S at 261 ps, OUTB at 400 ps, OUT not within
490 ps. **The output stage took 270-400 ps, the latch 60-160 ps**: the S/R inverters ran on VDDL,
so their PMOS turned on only once ON/OP had fallen below VDDL - |Vtp| (about 0.6 V at ss/1.08 V)
and then pulled up weakly. S/R carry only 2-4 fF of wiring; it is the supply, not the load.
Measured alternatives (same netlist, devices edited): inverter PMOS 2.4 um: -20 ps; NOR
pull-downs 2 um: another -25..-45 ps; NOR PMOS 8 um: slower (input load); **inverters on VDDH +
NOR pull-downs 2 um: tt 327 -> 232 ps, ss/85 C > 490 -> 352 ps**; with a 2.4 um PMOS on VDDH the
trip point rose so far that the winning node's common-mode dip fired both S and R (461 ps).

1. **Output stage**: S = !ON and R = !OP are now inverters on VDDH (`buf_insts`, their own
   logic row next to the latch); the NOR set/reset latch stays on VDDL with 2 um pull-downs.
   S/R swing 0..VDDH into lv gates on VDDL (Vgs <= 1.575 V). Layout, measured on the way (Magic C
   extraction): S/R risers up to the channel ran 40 um beside the ON/OP gate risers one logic
   slot away: ON-S 9.9 fF, OP-R 10.2 fF, OP-S 2.0 fF, offset -3 mV at every corner; runs just
   above the rows: ON-S 2.4 fF and an OP-S 0.5 fF with no ON-R counterpart, extracted memory at tt
   4 mV (S falling at the start of reset pulls ON down while it is being recharged). Kept: S/R
   leave their columns DOWN, through the rows, to Metal5 runs under the rows (ON-S = OP-R =
   0.73 fF). The NOR row sits 4 um from the inverter row: at 1.5 um its VDDL/VSS rail risers put
   0.5 fF more on OP than on ON and the first-decision threshold moved to +0.5..+0.8 mV (measured).
   KLayout LVS caught a floating S riser (a riser at a track slot without a Metal4 stub) that
   netgen matched, because Magic merged the two pieces by their label: both LVS tools run.
2. **The worst Vce was the equaliser's clock kick.** At ff/bcs/-40 C/high supplies the preamp
   outputs rose to 1.73 V (VDDH 1.575 V) at the start of reset: the 8 um PMOS equaliser opening
   (CKB rising) pushes PP and PN up together through its gate overlap and channel charge. That,
   not the X/Y reset alone, is what capped the X/Y reset strength in session 4. Half-size dummy
   switches (PMOS 4 um, source = drain on PP, resp. PN, gate D2 = the complement of CKB one gate
   earlier) take the charge back: worst Vce (schematic) with the weak X/Y reset 1.487 -> 1.458 V,
   with a strong 1.0/0.13 reset 1.544 -> 1.450 V; dummies of 2 / 3 um: 1.493 / 1.466 V.
3. **Strong X/Y reset** (1.0/0.13 um, gate CKH) now fits the Vce line. It raised the schematic
   P(meta) at ss/85 C to 1.11e-6 (limit 1e-6): tail 2 x 8 um 1.11e-6, 2 x 9 1.05e-6, 2 x 10
   1.01e-6, 2 x 11 0.98e-6, 2 x 12 0.96e-6; a softer reset (1.0/0.2 with 2 x 10: 1.06e-6, 0.8/0.13:
   1.04e-6) did not help. Kept: **4 x 5.5 um tail units** (22 um, no finger above 10 um;
   latch.tcl `nt`): 9.9e-7 at ss/85 C, 8.8e-7 at ss/-40 C (2 % margin).
   ON/OP reset 2 um (instead of 1) measured on the extracted netlist: ss/85 C hysteresis 2.2 ->
   0.04 mV, but schematic P(meta) 1.33e-6: not kept.
4. Latch spine pitch (latch.tcl `sp`, kept 0.7 um), measured ON total: 0.6 um 52.1 fF, 0.7 um
   50.6 fF, 1.4 um 51.4 fF (the tracks run across every spine and lengthen): the latch's ON/OP
   capacitance is in its track-and-spine style, not in the pitch.

Tried and not kept (measured): an NMOS cascode between the quads and the loads (gate VDDH) to
hide the quads' and the channel's capacitance behind a low-impedance node: schematic with the
extracted wiring lumped, f-3dB 0.8-1.0 -> 1.17-1.52 GHz, but the npn collectors sit at VDDH - Vgs
and the base-collector junction forward-biases by 0.73 V at ss/-40 C/low supplies (limit 0.55 V);
an npn cascode is worse (collector at VDDH - Vbe). An NMOS X/Y reset gated by CKB (X/Y to
VDDH - Vth): no memory gain, first-decision threshold -1.4 mV. Gating the X/Y reset by D2 (later):
Vce unchanged (1.55 V).

### Results after session 5 (`make comparator`, sheet corners, Magic C extraction)
Extracted:

| corner | f-3dB (GHz) | tres 12.5 mV p/n (ps) | tres 100 mV p/n (ps) | thr after low/high, hyst. (mV) | offset_sys (mV) | P clock/total (mW) | Vce max (V) |
|---|---|---|---|---|---|---|---|
| tt 27 C nom | 0.74 | 316/333 | 253/259 | -1.52/-0.83, -0.69 | -0.06 | 0.39/1.67 | 1.207 |
| ss/wcs 85 C low | 0.65 | 458/none | 362/372 | -1.08/-3.31, 2.23 | -0.05 | 0.34/1.48 | 1.055 |
| ff/bcs -40 C high | 0.83 | 227/235 | 183/188 | -0.72/-0.43, -0.30 | 0.02 | 0.44/1.86 | 1.376 |
| ss/wcs -40 C low | 0.66 | 436/474 | 338/352 | -1.06/-1.38, 0.32 | -0.02 | 0.34/1.41 | 1.226 |
| sf 27 C nom | 0.74 | 312/326 | 249/255 | -1.24/-0.61, -0.62 | 0.02 | 0.39/1.66 | 1.203 |
| fs 27 C nom | 0.74 | 321/341 | 259/265 | -1.72/-1.13, -0.59 | -0.15 | 0.39/1.68 | 1.213 |
| ss/wcs -40 C nom | 0.66 | 373/403 | 292/303 | -1.43/-0.98, -0.46 | -0.03 | 0.38/1.57 | 1.300 |
| ff/bcs 85 C high | 0.83 | 252/261 | 204/207 | -1.40/-0.80, -0.59 | -0.14 | 0.44/1.98 | 1.224 |

Schematic: tres 12.5 mV 128-252 ps (was 162-357), tau 11.9-23.9 ps, P(meta) 9.9e-7 (ss/85 C) and
8.8e-7 (ss/-40 C), hysteresis <= 0.14 mV, Vce max 1.451 V, f-3dB 1.47-1.97 GHz, power 0.95-1.31 mW
(clock 0.21-0.29 mW).

| line | limit | session 4 (sch / extracted) | session 5 (sch / extracted) |
|---|---|---|---|
| extracted first-decision threshold (offset_sys) | +-0.5 mV | 6 of 8 corners (+1.05, +1.22 mV at ss/low) | **8 of 8**, -0.15..+0.02 mV |
| 1/4 LSB resolve, extracted, p / n | <= 400 ps | tt 394 / -, ff 270-299 / 311-385, sf 390 / -, fs 405 / -, ss none | **p: 6 of 8, n: 5 of 8** (227-373 / 235-341 ps); ss/-40 C low 436/474, ss/85 C low 458/none, ss/-40 C nom -/403 |
| 100 mV resolve, extracted | <= 400 ps | ss/85 C: none | **8 of 8**, 183-372 ps |
| memory (hysteresis), extracted | +-0.5 mV | 2 of 8 (window edge at ss/85 C) | 3 of 8 pass, 4 more within 0.7 mV; ss/85 C 2.23 mV |
| cycle-2 thresholds, extracted tt | - | -5.8 / -6.8 mV | -1.5 / -0.8 mV |
| worst Vce (ff/bcs, -40 C, high) | <= 1.5 V | 1.487 / 1.389 V | **1.451 / 1.376 V** |
| P(meta) schematic, ss/85 C / ss/-40 C | <= 1e-6 | 9.1e-7 / 7.4e-7 | 9.9e-7 / 8.8e-7 (thinner) |
| preamp f-3dB | >= 1.8 GHz | 1.73-2.37 / 0.75-0.95 GHz | 1.47-1.97 / 0.65-0.83 GHz (worse: the dummies' junctions, see below) |
| power per slice | <= 0.83 mW | 0.84-1.18 / 1.19-1.74 mW | 0.95-1.31 / 1.41-1.98 mW (worse) |
| clock power | <= 0.2 mW | 0.18-0.25 / 0.30-0.40 mW | 0.21-0.29 / 0.34-0.44 mW (worse) |
| slice | - | 185.5 x 61.1 um | 201.95 x 60.58 um (12,234 um^2) |

The regeneration bench still finds no tau/P(meta) on the extracted netlist except at ff/-40 C
(30.9 ps): its 1 mV decision at the second edge goes against the input (cycle-2 thresholds
-0.4..-3.3 mV). kick_residual fails on the extracted netlist (3-7 mV at the -0.35 and 0 V taps,
limit 2.5 mV); it failed the same way on the session-4 layout (3.3-5.5 mV, measured this session
before any change), not on the schematic (<= 1.2 mV).
Extraction note: Magic gives each dummy switch (source = drain on PP or PN) a source area of
7.55 um^2 and perimeter 72 um, against 2.26 um^2 / 9.1 um for its drain; the node's other
devices keep their own areas, so PP and PN carry about 5 um^2 and 63 um of junction more than
drawn. Corrected by hand in a copy of the netlist: f-3dB +4-5 % (0.69-0.87 GHz at the four test
corners instead of 0.65-0.83), 60-run offset sigma 5.33 instead of 5.41 mV. The tables above are
the flow's netlist as extracted, artifact included.

### Offset after session 5 (seed 1, 27 C, nominal supplies)
Decomposition on the extracted netlist (mismatch switched off with `mm_ok=0` on every device but
one group, same draws; 60 runs each): latch input pair alone 1.80 mV, cross-coupled NMOS+PMOS
alone **4.08 mV**, every other MOS (tail, resets, equalisers, dummies, output stage) 0.18 mV,
preamp (quads, loads, mirror) 2.82 mV; root sum 5.28 mV (all together: 5.41 mV). On the schematic the whole latch adds
about 1.7 mV. The extracted latch starts regenerating with less input integrated (its X/Y and
ON/OP carry 30 / 50 fF of wiring), so the cross pairs' mismatch (2 x 2 um per side) weighs most.
Same-draw checks (60 runs, hand-edited copies of the extracted netlist, 5.41 mV as extracted):
X/Y reset back to 0.5/0.5 um 5.40, dummy switches shrunk to 0.15 um 5.25, equaliser never closing
5.43, S/R inverters back on VDDL 5.37, tail 4 x 4 um 5.21 mV: none of this session's changes is
the cause. Different device lists draw different numbers for the same seed, so the session-4
60-run figure (4.26 mV) and this one (5.41 mV) are not a same-draw comparison.

**300 runs on this layout** (seed 1; `comparator_yield_mc300.md`, `comparator_offset_mc300.png`,
run this session as `make comparator-mc` runs them, the two netlists in parallel): schematic
sigma 3.13 mV (mean -0.31, preamp alone 2.65 mV), **extracted 4.78 mV** (mean -0.02, preamp alone
2.89 mV). Limit 5 mV: met on the point estimate with 0.22 mV (4 %) of margin, less than the
half-width of a 300-run sigma's 95 % interval (about +-8 %, 4.40-5.17 mV): the line is not met
with confidence. Yield within +-1/2/3/5/7.5/10 mV: schematic 26/47/69/91/97/100 %, extracted
17/30/44/68/89/96 %. Next step for it: larger cross-coupled devices (now 2 x 2 um per side), with
the P(meta) line (2 % margin) watched, since they load ON/OP.

### What the extracted slice still lacks (after session 5)
- Resolve 1/4 LSB within 400 ps at the three ss corners (436-474 ps; 100 mV resolves everywhere).
- Memory within 0.5 mV at 5 of 8 corners (0.59-0.69 mV at four, 2.23 mV at ss/85 C: the ON/OP
  reset is slow there; a 2 um reset fixes it but fails P(meta) on the schematic).
- Regeneration tau/P(meta) after extraction (the regen bench's 1 mV second decision goes against
  the input: cycle-2 thresholds -0.4..-3.3 mV).
- Preamp f-3dB (0.65-0.83 GHz extracted, 1.47-1.97 GHz schematic; limit 1.8 GHz), power per slice
  (1.41-1.98 mW extracted, limit 0.83 mW), clock power, kick_residual on the extracted netlist.
- Offset sigma: 4.78 mV extracted on 300 runs, margin inside the statistical uncertainty.

# Comparator slice (issue 15): design note

One of the converter's 60 comparators, drawn as the unit cell of a channel's 15-slice array.
Everything is generated from `cells/comparator/comparator.tcl` (schematic `xschem/gen_sch.tcl`,
layout `mag/comparator.tcl` + `mag/slice.tcl`, benches `bench/`).
Run: `make comparator` (sign-off of the bare slice and of the three-slice stack, group checker,
the 15-slice array (DRC, LVS, area), the wiring report, benches on the schematic and on the
extracted middle slice at the `sheet` corners, CACE, yield table; last line `COMPARATOR: PASS|FAIL`),
`make comparator-mc` (300 seeded runs per netlist), `tclsh tests/comparator.test` (the ledger's
short form: ci corners, 60 Monte Carlo runs per corner).

## Circuit
- Ports: VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2 (E1/E2: the pairs' emitters,
  test points; the kit DRC deck recognises an npn13G2 only with a Metal2 pin on its emitter).
  OUT = 1 when INP-INN > REFP-REFN. CKH: 0..VDDH, high = evaluate (400 ps of the 800 ps period).
- Preamp on VDDH: two npn13G2 quads in row form (`quad.tcl` `dummy_sides lr ring 0`), 2 Nx=1 units
  per side (rows DABD / DBAD, common centroid), P1 = INP vs REFP, P2 = INN vs REFN, collectors
  crossed onto one rppd load pair (1 x 8.6 um) under a common 2 x 1 um rppd; tails 2 x 80 uA from a
  one-row NMOS mirror 1:4:4 (2/0.5 um units, `mirror.tcl spines left`) fed 20 uA at IBIAS.
  Gain 2.5-4.0; input CM 1.1 V.
- Latch on VDDH: one StrongARM cell (`strongarm.tcl`, 6.8 x 12 um, mirror-symmetric, ON/OP cross
  tracks twisted at the axis): tail 2 x 2 um, input pair 2 x 2 um per side, cross NMOS/PMOS 2 x 1.5
  um per side, ON/OP reset and equaliser 0.6 um, X/Y reset and X-Y equaliser 0.6 um, L = 0.13.
- Output: S = !ON, R = !OP inverters on VDDH (0.5/1.0 um), NOR set/reset latch on VDDL (0.6/1.2 um).
- Dropped from the issue-7 slice: the preamp-output equaliser row (PMOS switch, half-size dummy
  switches, three-inverter clock delay) and two of the four units per device.

## Why these sizes (schematic exploration, lumped wiring)
Benches of `bench/run_bench.tcl` on the schematic with lumped wiring capacitors (PP/PN 8 fF each +
2.5 fF between, ON/OP 8 or 4 fF, X/Y 4 or 2 fF, CKH 15 or 8 fF), corner set `tests` (tt, ss/85 C
low, ff/-40 C high, ss/-40 C low) unless said; `COMPARATOR_OVERRIDE` variants:

| variant | power (mW) | tau (ps) | P(meta) worst | f-3dB (GHz) | hysteresis (mV) |
|---|---|---|---|---|---|
| 2 units, 2 x 80 uA, latch shrunk (tail 2x2, in 2x2, cross 2x1), equaliser kept, wiring 8/8/4 | 0.67-0.87 | 27.5-40.8 | 9.4e-4 | 1.68-2.21 | 0.10-0.23 |
| the same without the equaliser | 0.59-0.76 | 27.5-40.8 | 9.1e-4 | 2.06-2.74 | 0.21-0.32 |
| + cross 2x1.5, no clock-gated dummies | 0.55-0.70 | 17.6-34.6 | 2.9e-4 | 2.06-2.74 | 0.21-0.30 |
| + compact wiring (ON/OP 4, X/Y 2, CKH 8 fF) | 0.49-0.63 | 15.6-30.5 | 5.5e-5 | 2.06-2.74 | 0.22-0.30 |
| + ON-OP equaliser removed | 0.48-0.61 | 14.6-31.7 | 9.3e-6 | 2.06-2.74 | **4.3-16** |
| + X-Y equaliser removed | 0.47-0.63 | 15.7-30.8 | 5.3e-5 | 1.87-2.49 | 0.29-0.45 |

Kept: the fourth line (both equalisers), mirror 2/0.5 um units in one row (a 1 um gate length cut the
ff/85 C tail current from 199 to 172 uA but made the block 23.5 um wide), RL 8.6 um (gain 2.5 at
ff/85 C). Offset (60 runs, seed 1, schematic): 3.36 mV, the preamp alone 3.81 mV (section 4 of
docs/spec.md: quad2 4.1 mV on 300 runs).

## Layout
- Pitch 24.84 um (4 npn rows of 6.21 um), width 58.10 um: 1,443 um^2 plus 2/15 of the end rows,
  **1,491 um^2 per slice** in a 15-slice channel (limit 1,500 um^2). The issue-7 slice was
  201.95 x 60.58 um (12,234 um^2).
- Floorplan (x from the npn column's left site edge): npn column 0-23.2 um (P1 rows 0-1, P2 rows 2-3);
  column B from 23.8 um: the tail mirror and the NOR row at the bottom, the rppd loads, the latch and
  the S/R inverter row at the top. Blocks use Metal1-Metal4; the slice's own nets run on Metal5;
  TopMetal1 straps for VDDH VDDL VSS INP INN CKH IBIAS run over the whole array; REFP/REFN leave on
  Metal5 at the left edge (ladder side), OUT/OUTB at the right edge (encoder side).
- Stack: the array's end rows (4 dummy units each, C = B = E on the emitter of the quad they abut: a
  unit with every terminal on the substrate net is dropped by the KLayout LVS deck and kept by netgen)
  and one p+ guard ring. Signed off: the bare slice, the three-slice stack and the 15-slice array
  (Magic and KLayout DRC, KLayout and netgen LVS), group checker 11/11 on the stack.
- Wiring of the extracted middle slice: `comparator_wiring.md`. PP/PN 16-18 fF each (PP-PN 3.2 fF),
  ON/OP 6.6/6.8 fF, X/Y 2.9 fF, CKH about 12 fF per slice.

Measured on the way (Magic C extraction of the stack, offset_sys on its middle slice):
1. The first routing had the clock strap over the latch's axis: ON's wire to the S/R row passed under
   it, OP's did not (ON-CKH 0.55 fF, OP-CKH 0.36 fF): **+3.9 mV** of systematic offset at every
   corner. The strap now sits beside the latch and both outputs pass under it alike (0.46/0.48 fF):
   -0.27..+0.33 mV.
2. A PN riser beside the latch's clock risers (PN-CKH 0.65 fF against PP-CKH 0.22 fF) was moved over
   the npn column's right dummies; the latch's inputs are now reached alike, from below.
3. The quads' collector tracks 0.55 um apart coupled PP-PN by 7.3 fF in all; track pitch 1.1 um and
   Metal5 runs 1.4 um apart: 3.2 fF, and the preamp f-3dB at tt went from 1.48 to 1.75 GHz.
4. Each neighbour in the stack draws its own bias from the shared IBIAS strap: a bench that fed only
   one slice's 20 uA measured a gain of 1.1 (the three mirrors shared it).
5. The stack's operating point failed ("timestep too small") in single bisection steps at ss/-40 C
   and ff/-40 C: three bistable output latches. A .nodeset in the state the pull-up picks cured it.

## Results (`make comparator`: sheet corners; schematic without wiring / extracted middle slice)
| corner | f-3dB (GHz) | tres 1/4 LSB (ps) | tau (ps) | P(meta) | hyst. (mV) | offset_sys (mV) | Vce max (V) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 3.40 / 1.68 | 208 / 308-312 | 18.8 / 24.4 | 3.0e-8 / 2.9e-6 | 0.15 / 0.48 | 0.00 / 0.15 | 1.41 / 1.26 | 0.53 / 0.62 |
| ss 85 C low | 2.88 / 1.48 | 298 / 453-458 | 26.4 / 34.4 | 1.1e-5 / 2.9e-4 | 0.11 / 0.64 | 0.00 / 0.03 | 1.23 / 1.12 | 0.48 / 0.57 |
| ff -40 C high | 3.99 / 1.92 | 150 / 217-219 | 13.9 / 17.9 | 2e-11 / 9.4e-9 | 0.22 / 0.42 | 0.00 / 0.32 | 1.61 / 1.42 | 0.58 / 0.68 |
| ss -40 C low | 2.88 / 1.48 | 277 / 419-422 | 27.1 / 35.2 | 7.8e-6 / 1.9e-4 | 0.18 / 0.72 | 0.00 / 0.30 | 1.37 / 1.26 | 0.46 / 0.54 |
| sf / fs 27 C | 3.4 / 1.68-1.69 | 203-213 / 299-322 | 18.5-19.1 / 23.9-24.7 | 3.5e-8 / 3.3e-6 | 0.15 / 0.47-0.49 | 0.00 / 0.09-0.19 | 1.41 / 1.26 | 0.53 / 0.62-0.63 |
| ss -40 C nom | 2.90 / 1.49 | 234 / 352-355 | 22.7 / 29.4 | 5.8e-7 / 2.7e-5 | 0.19 / 0.73 | 0.00 / 0.28 | 1.46 / 1.33 | 0.50 / 0.59 |
| ff 85 C high | 4.03 / 1.92 | 168 / 245-248 | 15.4 / 19.8 | 4.5e-10 / 1.3e-7 | 0.14 / 0.33 | 0.00 / -0.20 | 1.46 / 1.29 | 0.62 / 0.73 |

Gain 2.58-4.09 (both). Offset at tt, seed 1: **300 runs (`make comparator-mc`): schematic sigma
3.81 mV (mean -0.23), extracted 4.50 mV (mean 0.50), 95 % upper bound 4.83 mV (limit 5 mV: met
on 300 runs, 3.4 % margin)**; the preamp alone 3.85 / 3.71 mV (`comparator_yield_mc300.md`,
`comparator_offset_mc300.png`; yield within +-5 mV 81.7 % schematic, 75.0 % extracted). The first
60 of them (`make comparator`): schematic 3.28 mV, extracted 4.96 mV (upper bound 5.86 mV). In the ledger's short form (tests/comparator.test, ci corners, the
same middle slice): 4.96 mV (60 runs, tt), 5.60 mV (20 runs, ss/85 C), 4.19 mV (20 runs, ff/-40 C).
Kickback residue at the next decision <= 1.0 mV (limit 2.5); extreme-tap threshold <= 0.61 mV
extracted (1.83 mV on the schematic at ff/-40 C), tap pair <= 0.62 mV; forward Vbc <= 0.49 V.
The bare slice's own extraction (CACE pex datasheet `comparator.md`: no neighbours, the ring right
beside its npn rows) puts the first-decision threshold at 0.59-0.77 mV at three corners where the
stack's middle slice reads <= 0.32 mV: an end slice of the array sees other surroundings than a
middle one (issue 16's per-position systematic error).
The schematic's worst Vce (1.61 V at ff/-40 C, extreme taps) is higher than the extracted one
(1.42 V): at -40 C the low pair's emitter sits near 0 V at an extreme tap (its tail has no
headroom) and without wiring the collectors overshoot further at the reset edge. The limit is
judged on the extracted slice; a DC operating point (tests/comparator.test comparator-vce-1) gives
1.38 V there.

## What falls short (extracted middle slice), and why
- Power per slice 0.54-0.73 mW (limit 0.60 mW): met at the four ss corners only. 0.29 mW is the preamp
  and bias (180 uA from VDDH); the rest is the latch and output stage switching about 90 fF per
  cycle on VDDH and 40-50 fF of clock load (0.10-0.13 mW; the PMOS dummies' gates are on CKH so
  that both LVS tools keep them).
- Preamp f-3dB 1.48-1.92 GHz (limit 1.8 GHz), met at the two ff corners: PP/PN carry 16-18 fF of wiring, the quads and the
  Metal5 runs to the loads and the latch over the npn column. The schematic alone reaches 3-4 GHz.
- Latch tau 29-35 ps and P(meta) 2.7e-5 to 2.9e-4 at the three ss corners, 2.5-3.3e-6 at tt, sf
  and fs (limits 27 ps, 1e-6); 1/4 LSB resolves in 419-458 ps at the two low-supply ss corners
  (limit 400 ps); memory 0.64-0.73 mV at the three ss corners (limit 0.5 mV). The latch was shrunk for power (tail 4 um,
  cross pairs 3 um per side): faster regeneration needs larger cross pairs and costs power.
- Offset sigma: 4.50 mV extracted on 300 runs at tt (95 % upper bound 4.83 mV: met, 3.4 % margin);
  the ledger's short form reads the first 60 (4.96 mV, upper bound 5.86 mV) and 20 at each extreme
  (4.62 mV at ss/85 C, upper bound 6.33 mV): NOT MET there, and the margin on 300 runs is thin. The preamp alone is 3.8 mV (4.6 mV at ss/85 C,
  its 4 mV share): two units per device leave the npn13G2's 10 % per-instance area mismatch as the
  dominant part, and after extraction the latch adds about 3.2 mV (on the schematic it adds little):
  the smaller cross-coupled pairs (3 um per side, 4 um in issue 7) weigh more when the extracted
  latch starts regenerating with less integrated input.

- R+C extraction: the benches run on the stack's C extraction. On its R+C extraction (Magic
  extresist, 121 kB netlist) the bisection decks' operating point fails repeatedly (14 "timestep
  too small" in one offset deck at tt, 7 fallbacks to a transient operating point; neither the
  output-latch nodesets nor gmin/rshunt options cure it), so no R+C figure is reported.

- What the kit's mismatch gives the extracted slice at the extreme ci corners (issue 39, 6 seeds x
  40 runs each): 5.46 mV at ss/85 C low supplies (preamp 4.62 mV), 3.99 mV at ff/-40 C high
  (preamp 2.93 mV). These and the 300-run figures at tt are `bench/mc_kit.txt`. Every Monte Carlo
  sigma of the benches is judged over it (the slice's) or over the kit's npn13G2 law (the preamp's:
  3.66 / 4.36 / 2.84 mV at 27 / 85 / -40 C; the long runs give 1.01-1.06 x), 0.4 .. 2: the
  floor. The preamp's catches a Monte Carlo without the HBTs' mismatch; the slice's cannot (the
  latch alone gives the slice 3.6 mV on the schematic, 3.7 mV extracted).

## Where the extracted offset comes from (same netlist, mismatch switched off with `mm_ok=0`)
The extracted middle slice's netlist at tt, seed 1, 40 runs each, with mismatch left on one group
only: preamp (its quads, loads and tail mirror) 3.05 mV; the whole latch 3.08 mV, of which the
input pair alone 2.26 mV and the cross-coupled NMOS and PMOS alone 2.08 mV (root sum 3.07 mV).
On the schematic the latch adds little (3.81 mV total, 3.85 mV preamp zero crossing, 300 runs): the
extracted latch starts regenerating with less integrated input, so its own mismatch weighs as much
as the preamp's. Both halves need area for the 5 mV line: four units per device (preamp, against
the bandwidth) or resistive averaging between neighbouring preamps (issue 15's measured fact:
3.7 -> 2.0-2.4 mV), and larger latch input and cross-coupled pairs (against power and the clock
load). A bigger cross pair alone (2 x 2.0 um per side) measured 0.65 mW at tt instead of 0.62 and
tau 23.2 instead of 24.4 ps; its 60-run offset drew other random numbers (a different device list)
and did not separate from this one.

## History: the issue-7 slice (sessions 1-5)
Two dummy-ringed quad_e4 (4 units per side, 16 dummies each), a six-group latch with its own
rings, a preamp-output equaliser with half-size dummy switches, a Metal4/Metal5 routing channel:
201.95 x 60.58 um. Its lessons, all kept here: the latch on VDDH (on VDDL tau was 100 ps at
ss/-40 C); S/R inverters on VDDH (the output stage took 270-400 ps on VDDL); every fF of
imbalance on X/Y or ON/OP costs about 2 mV of offset after extraction; separate Nx=1 units average,
an Nx=2 device does not; the extracted preamp bandwidth sets memory and resolve time. After
extraction it reached 0.65-0.83 GHz preamp bandwidth and drew 1.41-1.98 mW; its offset sigma was
4.78 mV on 300 runs (margin inside the statistical uncertainty).

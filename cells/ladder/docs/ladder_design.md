# rppd reference ladder (issue 6): design note

Generator `lib/matchgrid/ladder.tcl` (`ladder_check/_draw`, `ladder_order/_pattern/_devices/_ports`);
cell `cells/ladder/` (variants in `cell.tcl`: ladder16 = the converter, ladder8, ladder4);
`make ladder` (bench/ladder_flow.tcl) ends with `LADDER: PASS|FAIL`. Measured numbers: `ladder_results.md`
(written by `make ladder`), CACE datasheets `<variant>.md`, `<variant>_cace_summary.md`.

## What it is
- n equal segments between taps T0..Tn (T0/Tn = bias ends, pinned by the user), each segment s parallel
  rppd strips w x l. Ports `T0 .. Tn VSS`. rppd body = substrate = VSS (p+ guard ring).
- ladder16: n 16, two 2 x 1.4 um strips per segment: Rseg 108 ohm typ (spec section 6 asks <= 124 ohm,
  so the 1.26 uA base-current bow stays <= 0.1 LSB also at wcs/85 C: 0.097 LSB extracted).
- Interleave `mirror` (s even): s/2 blocks of A..N,N..A; every segment's strips sit symmetric about the
  row centre, so a linear gradient gives every segment the same sum. `linear` (no cancellation) exists
  for comparison. Placer pattern `D<order>D`, sides `lr`: one dummy strip at each end.
- Dummies: bottom end to VSS (ring), top end open. A dummy with both ends on one net is dropped by the
  kit's KLayout LVS deck (Netlist purge) but kept by Magic/netgen, so device counts would disagree.

## Routing, chosen so every segment sees the same metal
- Segment k is upright for even k, flipped for odd k: even taps are collected by Metal2 tracks below the
  row, odd taps above. Segments k and k+1 always sit side by side (both patterns), so the ladder current
  crosses exactly one site pitch of tap track between any two segments.
- Every strip (dummies too) has the same pad-wide Metal1 stub across all tracks of its side; a via1 row only
  on its own tap's track. Every track spans the full row. Top tracks are stacked in reverse tap order so
  the stub length pad->via summed over a segment's two ends does not grow along the ladder (it did: 3 %
  step error in the first extraction).
- Tap pins sit on the tracks at the row centre (symmetric feed). The bias-end tracks (T0, Tn) carry the
  whole ladder current from that pin to strips across the row: 3 um wide (with 0.4 um they gave 0.8 mV,
  0.016 LSB, at T1 in the extracted ladder).
- Cost: full-width tracks side by side couple (T8-T10 15 fF, ~46 fF total on T8 extracted); the extracted
  kick settling is 2x the schematic's (below).

## Bench (bench/run_bench.tcl), LSB = 2 x 0.4 V / n (50 mV for n = 16, spec section 1)
Ends 0.8 / 1.2 V. tap_err: max |tap - ideal|, unloaded; tap_errl: 1.26 uA per inner tap; step_min/max:
steps over the ideal 25 mV; tap_sigma: Monte Carlo sigma of the worst tap (res_<corner>_mismatch,
setseed/reset); t_kick: middle tap back within 0.01 LSB after 2 fC (20 ps) into it, 20 fF per tap;
t_load: same after every tap's load steps 0 -> 1.26 uA. Corners: `ci`.
ladder16 (make ladder, 100 MC runs): systematic 0 (schematic) / 0.0021-0.0025 LSB (extracted, ci corners;
0.0034 before issue 28, when ngspice fell back to an unsettled transient operating point on the
capacitor-only nodes of the extraction: the bench now ties every node to ground through 1 Tohm,
`.options rshunt`, and the tap voltages agree with a hand nodal solution of the extracted resistors);
loaded 0.080-0.094 / 0.083-0.097 LSB; steps 0.998-1.005 extracted; sigma 0.0073-0.0077 (sch) /
0.0058-0.0062 LSB (extracted); t_kick 185-216 ps (sch) / 385-447 ps (ext); t_load 117-148 / 410-513 ps.

## Limits of this work
- ring kind: only psub (an nwell ring would sit over the rppd body); refused with a clear error.
- n <= 25 (one pattern letter per segment, D reserved for dummies).
- The extracted netlists carry Magic's poly-to-substrate cap of each strip in addition to the model's own
  rppd capacitance (flow::split_body_caps keeps both): dynamic numbers are slightly pessimistic.

# cap_cmim unit arrays (issue 6): design note

Generator `lib/matchgrid/caparray.tcl` (`caparray_check/_draw/_active/_pattern/_devices/_ports`); cell
`cells/caparray/` (variants in `cell.tcl`: cap11 {1 1} 2x2 of 4 um, cap1248 {1 2 4 8} 3x5 of 4 um,
cap1124 {1 1 2 4} 4x4 of 5 um); `make caparray` (bench/caparray_flow.tcl) ends with `CAPARRAY: PASS|FAIL`.
Measured numbers: `caparray_results.md`; CACE datasheets `<variant>.md`, `<variant>_cace_summary.md`.

## What it is
- rows x cols active units (u x u MIM) plus a dummy ring (placer sides lrtb). Capacitor j (ratio list
  order) = ratio_j * k units, top plates = net Pj; all bottom plates (Metal5) = BOT; dummies: top VSS,
  bottom BOT. Ports `P1 .. Pk BOT VSS`.
- Assignment: point-symmetric site pairs, centre outwards, each pair to the capacitor furthest behind its
  share; an odd count takes the centre site (only one may, and only with an odd site count: otherwise a
  clear error). All centroids coincide exactly (checker: common centroid).

## Routing (each unit has the same metal, only via positions differ)
- Rows at the plate pitch: a column's Metal5 plates abut; a Metal5 bar above the array joins columns.
- Top plate: TopVia2 over the plate, a TopMetal2 stub into the channel right of the column, TopVia2 /
  TopMetal1 pad / TopVia1 down to Metal5, a Metal5 jog across all track positions, via stack to the
  capacitor's own Metal2 track (dummies: down onto the shield).
- One Metal2 track per capacitor in every active channel, full height, down across one Metal4 bus per
  capacitor below the array (via only on its own bus).
- Shield (VSS): a Metal3 sheet over the whole cell between Metal2 and Metal4, holes only where stacks pass;
  Metal2 lines between neighbouring tracks, Metal4 lines between buses and above the first bus, a Metal5
  plate over the bus region; all tied to the sheet, the sheet to the ring. Without the Metal5 plate the
  first bus saw the bottom row's plates: 0.6 % ratio error (now 0.009 %). Coplanar lines took the top-plate
  coupling from 17 fF to 1.5-2.3 fF; the rest is TopMetal1/2 fringe between neighbouring units' plates,
  which no shield can reach under the TM1/TM2 space rules (1.64 / 2.0 um).

## Bench (bench/run_bench.tcl): C_j = |i(Pj)| / (2 pi 1 MHz) with 1 V AC on BOT, ci corners
make caparray (200 MC runs per corner): ratio error systematic 0 (sch) / 0.002-0.009 % (extracted);
unit 24.64 fF (4 um, sch typ) / 25.3-25.4 fF extracted, cdens 1.39-1.74 fF/um^2 over corners;
Monte Carlo ratio sigma of the worst capacitor 0.12-0.14 % (cap11, cap1124) and 0.24-0.27 % (cap1248:
its single-unit capacitor);
top-plate coupling 1.5 (cap1248) - 2.3 fF (cap1124) extracted.

## Limits of this work
- ring kind: only psub. u >= 3.0 um (TopVia2 over the top plate). At most 25 capacitors, 16 x 16 active.
- Dummies are real capacitors BOT-VSS (both plates on one net would be dropped by the KLayout deck).

# matchgrid

Matched analog primitives and their sign-off on the open IHP SG13G2 kit.

matchgrid is a library of Magic Tcl procedures that draw matched device groups for SG13G2
(a cross-coupled npn13G2 quad with dummy emitters, sg13_lv MOS mirrors with dummies, an rppd
reference ladder, cap_cmim unit arrays, a transmission gate with half-size dummy switches, guard
rings around any of these), the blocks built from them (first the 4-channel time-interleaved 4-bit
flash converter), and a sign-off flow in which every check can fail: the kit's KLayout DRC and LVS
decks read for their own verdict, netgen LVS, extraction and re-simulation, CACE datasheets over
corners and a fixed-seed Monte Carlo, each with a planted fault in the tests that must make it fail.
Both LVS steps also judge device sizes (netgen's property errors fail the step: the kit setup allows
1 % on MOS and rppd W/L, cap_cmim area and perimeter and the npn13G2 emitter length; KLayout's
deck is stricter) and the port order: a schematic subcircuit whose ports are not in the layout's
order (its Magic port numbering) fails both.
A Monte Carlo must draw the kit's mismatch: a deck with `setseed` on a plain library section is
refused, and every Monte Carlo sigma has a floor above zero at 0.4 x what the kit's mismatch gives
the drawn devices (docs/spec.md section 4; a real 20-run draw falls below it with probability
1.2e-5). The cap-array and ladder benches judge each sample sigma over the kit's mismatch law for
the drawn sizes. The comparator judges its preamp's sigma over the kit's npn13G2 law (2.84-4.36
mV from -40 to 85 C) and its slice's sigma over a long seeded Monte Carlo of the same netlist and
corner (`cells/comparator/bench/mc_kit.txt`; the latch has no law; a netlist or corner without a
line there fails), both within 0.4 .. 2; the ledger's comparator sigma rows count only with those
ratios inside. The comparator's absolute 0.5 mV minimums (0.12 x) are the ledger row's figure,
not its floor. The quads' floors are 0.5-0.54 x their 300-run sigma; the mirrors' 0.4 x the
300-run sigma of their smaller output (0.36 x for the other output of mirror_p112). A floor
catches a Monte Carlo that draws none of the kit's mismatch, or too little of it. It cannot catch
a missing part when the other parts stay above 0.4 x. An example is the comparator's slice with
the HBTs' mismatch switched off: the latch alone gives it 3.6-3.7 mV, so only its preamp's floor
fails (0.5 mV, 0.14 x its law). A per-run Monte Carlo figure of a CACE datasheet (tgate_m,
mirror_n12) is judged only for spread (its iterations must not all give one value), not against
an expected sigma.

## What it needs

A machine of the project's `chip` kind: the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
(`PDK_ROOT` defaults to `/opt/pdk`), and `magic`, `klayout`, `netgen`, `xschem`, `ngspice`, `tclsh`
(with tcltest) and `python3` on `PATH`, plus `$PYTHON_EXE` (a Python with the `klayout` module, pandas
and PyYAML, for the kit's `run_drc.py`/`run_lvs.py`). The Makefile sets `PDK=ihp-sg13g2` whatever the
shell says. It creates `.venv/` with pinned CACE 2.13.0 and numpy itself. If the kit or a tool is
missing, `make` stops at once and names it.

## The two commands

    make        # builds every layout, runs DRC, LVS, extraction and the datasheets, writes docs/
    make test   # the test suite (tests/all.tcl), then the spec ledger of what it measured;
                # ends with "suite: N passed, N failed, N skipped"

`make` runs every target that `make help` lists, in turn, each in a make of its own, whatever the
ones before it gave: a cell that misses a figure reports FAIL and the next cell is still built.
After each comes `make: <target>: PASS|FAIL (exit N, S s)`; `status` (last) writes those verdicts
and every sign-off step into `docs/signoff.md`. The last line names every target that failed,
`make: FAIL: k of N targets failed: ...` (make then exits non-zero, after its own `Error 1` line),
or says `make: PASS: all N targets passed`. One target alone: `make comparator`.

CI runs `.ci/run`, which installs the Debian packages the suite uses and calls `make test`.

## The spec ledger

`spec/ledger.tcl` is the one source of every specification limit: a row for each line of the
brief's table (its figure printed beside the limit in force) and for each derived line of
`docs/spec.md` (section 13 gives every row's reason). `make test` runs the short form of every
bench (typical and two extreme corners, a seeded Monte Carlo where matching matters) and ends with
`make ledger`, which fills each row from the values measured in that run and prints
`id | brief | limit | typical | extreme 1 | extreme 2 | MC (runs, seed) | margin | STATUS`, then the
**unmet list**: every row NOT MET or NOT MEASURED. That list is the only place a figure that is not
met lives; `make release` refuses while it holds a row. `spec/met_rows.txt` records the rows met on
main: a recorded row that a run does not meet (NOT MET, or NOT MEASURED) fails `make ledger` and
with it `make test` and CI (one more failure on the closing line). A row that was never met stands
in the unmet list only; a row that a change makes MET is named "newly met" and is recorded in that
change. A row leaves the record only with its reason under "Rows given up" in `docs/spec.md`
section 13: `tests/ledger.test` (ledger-6.11) reads every committed version of the record and fails
on a row removed without one, and fails too when it cannot read that history. Before it judges anything, `make ledger` holds every limit to the specification: a brief
row's first figure to the brief's own words, every row's first figure and limit in force to the
table of `docs/spec.md` section 13, and each first figure to the one the row was first committed
with (the git history of `spec/ledger.tcl`). A number moved in the ledger, in that table or in both
fails the run unless it is a revision that follows the rule (once, by a factor of 2 at most, its
reason in `docs/spec.md`); so does a history that cannot be read (no git, no repository, a
folder inside another repository, a shallow clone, a git error). The suite therefore runs in a
full clone; an export of the tree (`git archive`) fails these checks, naming why.

## Every figure twice

Each figure that a datasheet or the ledger reports is also obtained a second way, except those named
under "Not covered" below, and CI compares the two (at typical and the two extreme corners for the
benches) with a tolerance that a factor of 2, a wrong sign or edge, or a best case reported for the
worst cannot pass; each comparison has planted faults that must fail it. Each reduction to a worst
value (least gap, longest window, largest Vce, worst tap, last settling crossing, worst over
corners) also has known-answer tests on planted inputs in both orders, without the real device
(`tests/*_kat.test`): synthetic waves, or the bench's own deck run on a stub subcircuit of ideal
sources. A file a bench reads that has a line it cannot parse stops the bench, naming the line (case
c-minmax: the timing analysis on a garbled wave file).

| block | first method | second method |
|---|---|---|
| timing (pulse order, gaps, windows, skews, power) | Tcl crossings of the waves | ngspice's own `meas` on the raw waves of the same run (`tb_timing.tcl` second_deck); the bench fails on a disagreement; layout size vs KLayout's GDS box |
| encoder, mux | Tcl analysis of the waves | ngspice `meas` reduced in `.control`; supply currents by a Tcl trapezoid; istatic by a DC operating point |
| comparator | ngspice `meas`/`let` and bisections | Tcl over `wrdata` waves of the same runs (latch and resolve times, tau, P(meta), f-3dB, Vce/Vcb, kick, power); gain by the DC sweep's slope; icc by the operating point; tau by the decision times; every threshold confirmed by single decisions at +-20 uV; Vce by the DC point; area by the GDS box; power by the stack / 3 |
| ladder | ngspice DC and settling | tap voltages by a hand nodal solution of the extracted resistors; settling in Tcl on the waves; sigma against the kit's law |
| tgate | ngspice transients | Ron by a deck of DC operating points (V/I); settle, pedestal, feedthrough in Tcl on the waves, instants found on the clock wave |
| mirror | ngspice sweeps | a second deck (outputs held at V(IN), reference current measured); the window by ngspice `meas`; sigma against the kit's law |
| quad | ngspice sweeps | the test recomputes offset, gain and every Monte Carlo offset from the bench's waves; gain against gm RL; sigma against the kit's npn law |
| cap arrays | ngspice | capacitances by hand from the netlist (area x CJ + perimeter x CJSW of the corner); sigma against the kit's law |

What the second methods found: the extracted ladder16's unloaded tap error was 0.0034 LSB and the
extracted mirror p112's error -0.1 .. -0.24 % because ngspice fell back to an unsettled transient
operating point on capacitor-only nodes (now 0.0021-0.0025 LSB and 0.000-0.004 %: both benches tie
every node to ground through 1 Tohm); the mux data window took the last good cycle instead of the
first bad one (data_tsu at ss 228 ps, was 192); the encoder's settle wrapped a crossing later than a
period; the timing skew weighted a channel by its number of whole windows (up to 0.2 ps); the
comparator's preamp offset (DC sweep) was read on a preamp left saturated by the transient before it,
and its VDDL current at the end of reset is the reset's settling tail (38-309 nA per slice), not
leakage (0.1-0.3 nA at the operating point; the ledger row judges the transient figure).

Not covered, plainly:
- Where both methods read the same simulation, a wrong deck (stimulus, load, supply) fools both;
  only the rows named above with a second deck or a hand calculation are independent of it.
- At a corner where the timing pulses are out of order (ss, 85 C, VDDL low) only order_ok and
  sel_ok are compared: the other timing figures there are those of a broken pulse train.
- Monte Carlo sigmas: the per-run values are recomputed and, except for the comparator (no law for
  the whole slice), the sigma is held against the kit's mismatch law within a band; no second Monte
  Carlo is run. The 300-500-run figures of `make *-mc` are not run in CI (CI runs 20-200 runs of the
  same code).
- CACE datasheets (`*_cace_summary.md`, the CACE pages of ladder, tgate, mirror, caparray,
  comparator, tc_small): CACE's own benches, not compared by a second method; neither are the
  hand-written numbers of the design notes, nor the hand analysis of spec/analysis.tcl (whose
  reductions have known answers).
- Variants built only by `make` (mirror n11/n14/n23, quad_e4's bench, cap1124, tgate_s/tgate_l,
  ladder8) and the full 45-corner digital sweeps: the same code is compared in CI on the variants
  and corners CI runs; the timing bench compares its two methods at every corner it runs.
- Figures that are zero by construction (schematic mirror and cap-array ratio errors, the encoder
  counts) or near the resolution of their second method (comparator VDDL current below about
  100 nA, kick_shift 20-30 uV and offset_sys at ss 34 uV against decisions 20 uV apart): a factor
  of 2 cannot be seen there; the faults are shown on extracted or stub runs or at tt.

## Where things are

- `flow/` — one wrapper per tool for any cell (`flow.tcl`), the cell sign-off driver
  (`signoff.tcl`), the KLayout LVS report reader (`lvsdb_report.py`), the tool check, the result
  checker, and the build-time patch of the kit's Magic tech (`magic_tech.tcl`).
- `lib/matchgrid/` — the Magic Tcl package (device drawers, placer, guard rings, checker). Every
  numeric parameter of every drawing proc has a range with a lower and an upper bound
  (`<family>_spec`, with the reason) and goes through one rule, `matchgrid::num`, before anything
  is painted: anything but a plain finite decimal number in range is a Tcl error naming the
  parameter and the range (a layout script prints it as `MG_BUILD_ERROR ...` and writes no cell).
  Coordinates stay within -10000..10000 um. Magic itself dies without a message on a box past
  about 5e6 um, so `matchgrid::box_um` also refuses any coordinate past twice that reach before
  Magic sees it (`tests/magnitude.test`, issue 29).
- `cells/<name>/` — one CACE-style project per primitive and block (`xschem/ cace/ mag/ bench/ docs/`).
- `spec/`, `docs/spec.md` — the ledger (`spec/ledger.tcl`), the hand analysis and the corner set
  (`spec/corners.tcl`); `flow/ledger.tcl` fills and prints the ledger.
- `tests/` — the suite; `tests/cases/` holds inputs we wrote (e.g. the small cell `tc_small`),
  `tests/fixtures/` files from elsewhere (the shared cases' inputs).
- `build/` — everything generated (GDS, extraction, runs); never committed.

Single steps: `tclsh flow/signoff.tcl tests/cases/tc_small` signs off one cell and ends with
`SIGNOFF tc_small: PASS|FAIL (...)`; `make help` lists the targets.

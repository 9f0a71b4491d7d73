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
refused, every Monte Carlo sigma has a floor above zero (0.4 x what the kit's mismatch gives the
drawn devices), and the cap-array and ladder benches judge each sample sigma against the kit's
mismatch law for the drawn sizes (docs/spec.md section 4). A per-run Monte Carlo figure of a CACE
datasheet (tgate_m, mirror_n12) is judged only for spread (its iterations must not all give one
value), not against an expected sigma.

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
change.

## Where things are

- `flow/` — one wrapper per tool for any cell (`flow.tcl`), the cell sign-off driver
  (`signoff.tcl`), the KLayout LVS report reader (`lvsdb_report.py`), the tool check, the result
  checker, and the build-time patch of the kit's Magic tech (`magic_tech.tcl`).
- `lib/matchgrid/` — the Magic Tcl package (device drawers, placer, guard rings, checker).
- `cells/<name>/` — one CACE-style project per primitive and block (`xschem/ cace/ mag/ bench/ docs/`).
- `spec/`, `docs/spec.md` — the ledger (`spec/ledger.tcl`), the hand analysis and the corner set
  (`spec/corners.tcl`); `flow/ledger.tcl` fills and prints the ledger.
- `tests/` — the suite; `tests/cases/` holds inputs we wrote (e.g. the small cell `tc_small`),
  `tests/fixtures/` files from elsewhere (the shared cases' inputs).
- `build/` — everything generated (GDS, extraction, runs); never committed.

Single steps: `tclsh flow/signoff.tcl tests/cases/tc_small` signs off one cell and ends with
`SIGNOFF tc_small: PASS|FAIL (...)`; `make help` lists the targets.

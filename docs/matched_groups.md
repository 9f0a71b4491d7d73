# Matched groups: one placer, one guard ring, one checker

Every matched array in matchgrid (HBT quad, MOS mirror, rppd ladder, cap_cmim array, the
transmission gate's dummies) is a **unit cell placed by a pattern**, enclosed by a **guard ring**,
and read back by the **matched-group checker**. All three live in `lib/matchgrid/` and are plain
Magic Tcl; the checker also runs in plain `tclsh` on the `.mag` file.

## Pattern

A pattern is a list of rows, each a string of letters, bottom row first:

    {D D D D D D}
    {D A B B A D}
    {D B A A B D}
    {D D D D D D}

- `D` is a dummy unit (drawn exactly like an active unit, terminals tied off as the generator says).
- Any other letter is a device (or segment, or capacitor) of the group: `A`, `B`, ... in the order
  the generator's schematic names them.
- `.` is an empty site (no unit), allowed only where the generator says so.

`matchgrid::pattern_check pattern ?allow_empty?` validates shape (all rows equal length, `A-Z` and
`.` only, not empty) and returns the rows as strings (a row may be written `DABBAD` or `{D A B B A D}`).
`matchgrid::pattern_centroid pattern letter` gives the centroid `{col row}` in site units.
`matchgrid::pattern_common_centroid rows letters ?count?` returns a pattern with `count` units per
letter (default 2 per row) whose letters share one centroid: mirrored rows with the letter order
rotated row by row (`ABBA/BAAB`) when possible, else a point-symmetric fill; an impossible request
is an error. `matchgrid::pattern_interleave n letters ?dummies?` gives one row: mirrored when `n` is
even (`ABBA`, `ABCCBA`), cyclic when odd (`ABAB`), with `dummies` D at each end.
`matchgrid::pattern_dummies pattern sides` adds D columns/rows; `matchgrid::pattern_sides_ok
pattern sides` returns "" or why the promise is broken; `matchgrid::pattern_is_cc pattern`.

## Placer

    matchgrid::place_group $name $pattern $pitch_x $pitch_y $x0 $y0 $unitcmd $kind $sides

- calls `{*}$unitcmd $letter $row $col $x $y` for every site (lower-left corner `x y` in um); the
  unit command paints one unit and returns a dict of its pin boxes (`{pin {x1 y1 x2 y2} ...}`).
- returns a dict: `units` (list of `{letter row col x y pins}`), `bbox` `{x1 y1 x2 y2}`, and
  `name kind sides pattern` (x, y, bbox as %.3f strings).
- `bbox` is the site grid: `{x0 y0 x0+cols*pitch_x y0+rows*pitch_y}`; a unit may paint outside
  its site (the guard ring looks at the real paint, below).
- writes the group's marks into the layout as sticky labels on Magic's `comment` layer. Magic
  refuses spaces and `/` in label names, so the fields are joined by `:` and rows by `-`.
  With the patched tech (flow/magic_tech_patch.tcl, edit 5) comment labels go to TEXT 63/0 in
  GDS; the kit decks read TEXT only for fixed device names (`npn13G2*`, `sub!`, `well`,
  `isolbox`, `SVaricap`, `rfnmos`, ...), so `mg_*` texts change neither DRC nor LVS:
  - `mg_group:<name>:<kind>:<sides>:<pattern>` on the group's bbox, where
    `<pattern>` is the rows joined by `-` (bottom row first, e.g. `DDDDDD-DABBAD-DBAABD-DDDDDD`) and
    `<sides>` is the set of sides on which the generator promises a full column/row of dummies
    (`lr` for rows with dummy ends, `lrtb` for a dummy ring, `none`); `place_group` refuses a
    pattern that does not keep that promise, and any invalid argument, before painting anything;
  - `mg_unit:<name>:<letter>:<row>:<col>` on each unit's site box.
- `name`: letters, digits, `_`. `kind`: `npn nmos pmos rppd cmim`. Pitches and origin on the
  0.005 um grid, each through the library's one range rule (`matchgrid::num`: a plain finite
  decimal number within its range, or an error naming the argument and the range): pitches
  0.005..1000 um, origin within the reach of -10000..10000 um, the group's far edge
  (`x0 + columns x pitch_x`, likewise in y) within the reach too, at most 4096 sites. Every
  drawing family of the library does the same for every numeric parameter (`<family>_spec`), and
  `matchgrid::box_um` refuses any coordinate past twice the reach before Magic sees it: Magic 8.3
  dies (segmentation fault, no message, nothing written) on a box past about 5e6 um (issue 29). The unit command runs at global level (`uplevel #0`) and must paint flat into
  the edit cell (the checker reads flat paint only; subcell instances are not seen). A unit
  command error is re-raised naming the site (units already drawn stay). The marks are made
  first (each in an empty spot 1000 um below, set sticky there, then moved into place), so a
  unit command that selects and moves an area around its site also moves marks lying there.
  place_group and guard_ring change Magic's box and clear the selection.
  `kind` says which device layer proves a unit is really there: `npn`, `nmos`, `pmos`, `rppd`,
  `cmim` (checker below).

## Guard ring

    matchgrid::guard_ring $name $bbox ?options?

- options (dict): `kind psub|nwell` (p+ substrate ring, or n+ ring in an n-well that covers the
  ring and its whole inside, so pmos wells merge with it; an nwell ring around n-type devices or
  an npn is refused), `space` (minimum from the bbox to the ring's inner tap edge, default 0.3),
  `width` (tap width, default 0.3 = minimum contacted), `pitch` (0: one contact strip per side,
  Magic cuts at the minimum pitch; else separate contacts at <= pitch, >= 0.34), `pin` (label
  name, e.g. VSS; "" none), `pinindex` (port index), `pinlayer` (metal1 only), `search` (2.5).
- the ring is pushed out beyond `space` wherever paint found within `search` um of the bbox needs
  it, per layer (clearance from the layer's extent to the inner tap edge, `ring_rules_psub`/
  `ring_rules_nwell` in guard_ring.tcl): Activ 0.31, NWell 0.31, poly 0.20, gates 0.35,
  metal1 0.20, rppd 0.60, npn13G2 base region 1.635 left/right, 0.16 below, 2.10 above (the
  geometry of npn_draw's own ring). The hole is at least 1.0 um each way (pSD.l).
- draws four taps with `tap_draw` (tap.tcl): a closed ring of tap diffusion with contacts and
  metal1 on top, DRC-clean in Magic (full) and the kit KLayout deck around nmos, pmos (nwell),
  rppd, cmim and npn13G2 (tests/groups.test; measured once during development: still clean with
  every clearance scaled by 0.85, and failing at 0.6 for MOS, rppd and npn, so the table is
  tight to within about 30 %).
- writes `mg_ring:<name>:<kind>:<width>` on a comment box equal to the ring's outer tap bbox.
- returns `{inner {..} outer {..} pin {..} found {rule classes seen} ?well {..}?}` (um).
- usable around any cell or placed group: `matchgrid::guard_ring_cell ?cellname? ?options?` takes
  the bbox of the current edit cell's contents (ring name = cell name).

## Checker

    tclsh lib/matchgrid/checker.tcl cell.mag ?tolerance_um?      (or matchgrid::check_groups path)

Reads the `.mag` file (flat paint and labels of that cell only), converts to um (.mag units are
lambda x n/d for a `magscale n d` header; lambda from the tech's cifoutput `scalefactor`, 10 nm
for ihp-sg13g2), and for every `mg_group` prints one line:

    GROUP <name> PASS|FAIL <reason>

(all failing reasons, joined by `; `, each starting with `ring:`, `unit <L> row <r> col <c>:`,
`sides:` or `centroid:`), and exits 1 if any group fails or no group is found (`NO GROUPS`), 2 on
an unreadable file. `matchgrid::check_groups path ?tol?` returns `{name PASS|FAIL reason}` per group.
It checks:
1. **Ring**: an `mg_ring` with the group's name (else any ring enclosing the group) exists, encloses
   the group's bbox, and its tap paint (`psubdiff/psubdiffcont`, or `nsubdiff/nsubdiffcont`)
   covers the whole band of the ring's width inside its outer box (no gap on any side).
2. **Units and dummies**: every site of the pattern in the group label has its `mg_unit` label with
   the right letter on its site box, the promised sides are all `D`, and inside every unit's site
   there is paint of the device layer of the group's `kind` (`npn`: pbase/gemitterc, `nmos`,
   `pmos`, `rppd`: ppolyres, `cmim`: mimcap/mimcapcontact), so a removed dummy is caught even if
   its label stayed.
3. **Centroid**: when the pattern is common-centroid by construction, the centroids of the unit
   labels of each active letter coincide within the tolerance (default 0.01 um).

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

`matchgrid::pattern_check pattern` validates shape (all rows equal length, letters only).
`matchgrid::pattern_centroid pattern letter` gives the centroid in site units.
`matchgrid::pattern_common_centroid rows letters` returns patterns such as `ABBA/BAAB` for a given
count; `matchgrid::pattern_interleave n ...` gives the 1-D interleaved order (ladder, mirror rows).

## Placer

    matchgrid::place_group $name $pattern $pitch_x $pitch_y $x0 $y0 $unitcmd $kind $sides

- calls `{*}$unitcmd $letter $row $col $x $y` for every site (lower-left corner `x y` in um); the
  unit command paints one unit and returns a dict of its pin boxes (`{pin {x1 y1 x2 y2} ...}`).
- returns a dict: `units` (list of `{letter row col x y pins}`), `bbox` `{x1 y1 x2 y2}` of all units.
- writes the group's marks into the layout, on Magic's `comment` layer (they go nowhere in GDS):
  - one label `mg_group <name> <kind> <sides> <pattern>` on a box equal to the group's bbox, where
    `<pattern>` is the rows joined by `/` (bottom row first, e.g. `DDDDDD/DABBAD/DBAABD/DDDDDD`) and
    `<sides>` is the set of sides on which the generator promises a full column/row of dummies
    (`lr` for rows with dummy ends, `lrtb` for a dummy ring); `place_group` refuses a pattern that
    does not keep that promise;
  - one label `mg_unit <name> <letter> <row> <col>` on a small box at each unit's centre.
  `kind` says which device layer proves a unit is really there: `npn`, `nmos`, `pmos`, `rppd`,
  `cmim` (checker below).

## Guard ring

    matchgrid::guard_ring $name $bbox ?options?

- options (dict): `kind psub|nwell` (p+ substrate ring, or n+ ring in an n-well), `space` (from the
  bbox to the ring's inner edge; at least the kit rule for the nearest layer inside), `width`
  (tap width, default the minimum contacted), `pitch` (contact pitch), `pin` (label name, e.g. VSS),
  `pinlayer` (default metal1).
- draws a closed rectangular ring of tap diffusion with contacts and metal1 on top, fully around
  `bbox`, DRC-clean against the kit's rules, and a pin label.
- writes `mg_ring <name> <kind>` on a comment box equal to the ring's outer bbox.
- returns `{outer {x1 y1 x2 y2} inner {x1 y1 x2 y2} pin {x1 y1 x2 y2}}`.
- usable around any cell or placed group: `matchgrid::guard_ring_cell $cellname ?options?` takes
  the bbox of the current edit cell's contents.

## Checker

    tclsh lib/matchgrid/checker.tcl cell.mag ?tolerance_um?      (or matchgrid::check_groups path)

Reads the `.mag` file (flat paint and labels), and for every `mg_group` prints one line:

    GROUP <name> PASS|FAIL <reason>

and exits non-zero if any group fails or no group is found. It checks:
1. **Ring**: an `mg_ring` with the group's name exists, and the ring's tap layer paint covers the
   whole closed band around the group's bbox (no gap on any side).
2. **Units and dummies**: every site of the pattern in the group label has its `mg_unit` label with
   the right letter, the promised sides are all `D`, and under every unit label there is paint of
   the device layer of the group's `kind` (a removed dummy is caught even if its label stayed).
3. **Centroid**: for common-centroid groups, the centroids of the unit labels of each active letter
   coincide within the tolerance (default 0.01 um).

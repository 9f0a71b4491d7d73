# c-zero-mc: a Monte Carlo that drew no mismatch (issue 25)

Part 1 of the case shared/cases/c-zero-mc, written out in the benches' results-file format
(`<quantity> <condition> <value>`): what the caparray, ladder and mirror benches wrote when their
Monte Carlo deck loaded the corner's plain library section. tests/mc.test judges each file with
the cell's own limits; every sigma line must FAIL below its minimum.

- caparray_cap1248_rc.txt: extracted cap1248, 20 runs (unchanged commit: 0.1886 / 0.1891 / 0.1881 %)
- ladder16_rc.txt: extracted ladder16, 20 runs (unchanged: 0.0054-0.0058 LSB)
- mirror_n12_sch.txt: mirror_n12 schematic, 30 runs (unchanged: 3.311 %)

Part 2 (the real benches on a plain section, and on runs that never re-draw) is built by
tests/mc.test from copies of the benches.

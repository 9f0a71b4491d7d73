# sg13_lv current mirrors (issue 5): cells/mirror/.
#   make mirror      schematics check, sign-off of every size, matched-group checker, benches on the
#                    schematic and the extracted RC netlist (ci corners, 60-run seeded MC), datasheet
#                    cells/mirror/docs/mirror.md; last line "MIRROR: PASS|FAIL"
#   make mirror-mc   the same with 400 Monte Carlo runs (MIRROR_RUNS, MIRROR_SEED override)
MIRROR_RUNS ?= 60
MIRROR_SEED ?= 1
.PHONY: mirror mirror-mc
mirror: check-tools venv
	$(TCLSH) cells/mirror/bench/make_mirror.tcl -runs $(MIRROR_RUNS) -seed $(MIRROR_SEED) -py $(PY) -cace $(dir $(PY))cace -out $(BUILD)/mirror

mirror-mc: check-tools venv
	$(TCLSH) cells/mirror/bench/make_mirror.tcl -runs 400 -seed $(MIRROR_SEED) -py $(PY) -cace $(dir $(PY))cace -out $(BUILD)/mirror

ALL_TARGETS += mirror

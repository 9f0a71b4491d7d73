# npn13G2 cross-coupled quad (issue 4): sign-off of quad_e2 and quad_e4, matched-group checker,
# re-simulation of schematic and extracted layout, CACE datasheets (docs/ of the cell).
# `make quad` ends with one line "QUAD: PASS|FAIL (...)"; `make quad-mc` runs QUAD_MC_RUNS seeded
# Monte Carlo runs per netlist and writes the histograms and yield tables to cells/quad/docs/.
QUAD_DIR     := $(TOP)/cells/quad
QUAD_MC_RUNS ?= 500
QUAD_SEED    ?= 1

.PHONY: quad quad-mc
quad: venv
	$(TCLSH) $(QUAD_DIR)/bench/quad_flow.tcl -build $(BUILD)/quad -cace $(dir $(PY))cace -py $(PY) \
	    -docs $(QUAD_DIR)/docs -seed $(QUAD_SEED)

quad-mc: venv
	$(TCLSH) $(QUAD_DIR)/bench/quad_flow.tcl -mode mc -build $(BUILD)/quad -py $(PY) \
	    -docs $(QUAD_DIR)/docs -runs $(QUAD_MC_RUNS) -seed $(QUAD_SEED)

ALL_TARGETS += quad

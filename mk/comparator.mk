# Comparator slice (issue 15): sign-off of the slice and its 3-slice stack, the 15-slice array,
# matched-group checker, benches on the schematic and the
# extracted layout, CACE datasheets, offset yield table and histogram (cells/comparator/docs/).
# `make comparator` ends with one line "COMPARATOR: PASS|FAIL (...)"; `make comparator-mc` runs
# COMPARATOR_MC_RUNS seeded Monte Carlo runs per netlist (histogram + yield table in docs/).
COMPARATOR_DIR     := $(TOP)/cells/comparator
COMPARATOR_MC_RUNS ?= 300
COMPARATOR_RUNS    ?= 60
COMPARATOR_SEED    ?= 1
COMPARATOR_SET     ?= sheet
COMPARATOR_JOBS    ?= 2

.PHONY: comparator comparator-mc
comparator: venv
	$(TCLSH) $(COMPARATOR_DIR)/bench/comparator_flow.tcl -build $(BUILD)/comparator/flow \
	    -cace $(dir $(PY))cace -py $(PY) -docs $(COMPARATOR_DIR)/docs -set $(COMPARATOR_SET) \
	    -runs $(COMPARATOR_RUNS) -seed $(COMPARATOR_SEED) -jobs $(COMPARATOR_JOBS)

comparator-mc: venv
	$(TCLSH) $(COMPARATOR_DIR)/bench/comparator_flow.tcl -mode mc -build $(BUILD)/comparator/flow \
	    -py $(PY) -docs $(COMPARATOR_DIR)/docs -runs $(COMPARATOR_MC_RUNS) -seed $(COMPARATOR_SEED) \
	    -jobs $(COMPARATOR_JOBS)

ALL_TARGETS += comparator

# tc_small schematic side: plain ngspice bench + CACE datasheet + comparison.
# `make tc_small-sch` writes tests/cases/tc_small/docs/ (the CACE datasheet);
# everything else goes to $(BUILD)/tc_small/.
TC_SMALL_DIR := $(TOP)/tests/cases/tc_small

.PHONY: tc_small-sch
tc_small-sch: venv
	$(TCLSH) $(TC_SMALL_DIR)/bench/sch_flow.tcl -build $(BUILD)/tc_small/sch \
	    -cace $(dir $(PY))cace -docs $(TC_SMALL_DIR)/docs

ALL_TARGETS += tc_small-sch

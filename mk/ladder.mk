# rppd reference ladder (issue 6): sign-off of every size, benches (schematic + extracted, ci
# corners, Monte Carlo), CACE datasheets into cells/ladder/docs/. Ends with "LADDER: PASS|FAIL".
#   LADDER_RUNS: Monte Carlo runs per corner (default 100)
LADDER_RUNS ?= 100
.PHONY: ladder
ladder: check-tools venv
	$(TCLSH) cells/ladder/bench/ladder_flow.tcl -build $(BUILD)/ladder -runs $(LADDER_RUNS) \
	    -cace $(dir $(PY))cace -docs $(TOP)/cells/ladder/docs

ALL_TARGETS += ladder

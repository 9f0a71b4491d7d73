# cap_cmim unit arrays (issue 6): sign-off of every size, benches (schematic + extracted, ci
# corners, Monte Carlo), CACE datasheets into cells/caparray/docs/. Ends with "CAPARRAY: PASS|FAIL".
#   CAPARRAY_RUNS: Monte Carlo runs per corner (default 200)
CAPARRAY_RUNS ?= 200
.PHONY: caparray
caparray: check-tools venv
	$(TCLSH) cells/caparray/bench/caparray_flow.tcl -build $(BUILD)/caparray -runs $(CAPARRAY_RUNS) \
	    -cace $(dir $(PY))cace -docs $(TOP)/cells/caparray/docs

ALL_TARGETS += caparray

# The spec ledger (issue 14): spec/ledger.tcl filled with the values that the short benches of
# `make test` measured in the same run (flow/ledger.tcl; only result files written after
# build/ledger/run.stamp, which `make test` touches first, count).
#   make ledger    prints every row (brief figure, limit, typical and two extreme corners, MC runs
#                  and seed, margin, MET / NOT MET / NOT MEASURED) and the unmet list; fails when a
#                  row recorded as met on main (spec/met_rows.txt) is not MET in this run
#   make release   refuses, with the unmet list, while that list holds a row; otherwise writes
#                  build/release/matchgrid-<commit>.tar.gz of the committed tree
LEDGER_STAMP := $(BUILD)/ledger/run.stamp
.PHONY: ledger release
ledger:
	@$(TCLSH) flow/ledger.tcl -build $(BUILD) -out $(BUILD)/ledger/ledger.txt

release:
	@$(TCLSH) flow/ledger.tcl -build $(BUILD) -release 1 -out $(BUILD)/ledger/ledger.txt
	@mkdir -p $(BUILD)/release
	git archive --format=tar.gz -o $(BUILD)/release/matchgrid-$$(git rev-parse --short HEAD).tar.gz HEAD
	@echo "release: build/release/matchgrid-$$(git rev-parse --short HEAD).tar.gz"

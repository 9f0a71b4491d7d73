# Cell sign-off through flow/signoff.tcl (one driver for every cell).
# `make signoff-<celldir-name>` for a cell under cells/ or tests/cases/.
.PHONY: tc_small-signoff help
tc_small-signoff: check-tools
	$(TCLSH) flow/signoff.tcl tests/cases/tc_small $(BUILD)/tc_small/signoff

help:
	@echo "make            build, sign off and write docs/ for every cell: $(ALL_TARGETS)"
	@echo "                (each target in turn, whatever the ones before it gave; the last line names"
	@echo "                every target that failed)"
	@echo "make test       the suite (tests/all.tcl); TESTS='x.test' MATCH='name*' narrow it"
	@echo "make ledger     the spec ledger filled from the last make test run, and its unmet list;"
	@echo "                fails when a row met on main (spec/met_rows.txt) is missed"
	@echo "make release    refuses while the ledger's unmet list holds a row"
	@echo "targets:        $(ALL_TARGETS)"

ALL_TARGETS += tc_small-signoff

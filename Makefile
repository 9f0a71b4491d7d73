# matchgrid — two commands: `make` (build, sign off, write docs/) and `make test`.
# Every sub-area adds its targets in mk/<area>.mk; this file holds only the
# environment, the tool check and the venv.
SHELL := /bin/bash
.DEFAULT_GOAL := all

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
KIT        := $(PDK_ROOT)/$(PDK)
TOP        := $(CURDIR)
BUILD      := $(TOP)/build
VENV       := $(TOP)/.venv
PY         := $(VENV)/bin/python
CACE_VERSION := 2.13.0
NUMPY_VERSION := 1.26.4
TCLSH      ?= tclsh
export MATCHGRID := $(TOP)

# Targets of the areas: each mk/*.mk appends to ALL_TARGETS.
ALL_TARGETS :=
-include $(sort $(wildcard mk/*.mk))

# `make` runs every target of ALL_TARGETS in turn, each in a make of its own, whatever the ones
# before it gave: a cell that misses a figure reports FAIL and the next cell is still built. After
# each: "make: <target>: PASS|FAIL (exit N, S s)", also written to build/make/targets.txt (status
# puts that table in docs/signoff.md). The last line names every target that failed, and make exits
# non-zero then: "make: FAIL: k of N targets failed: a b"; else "make: PASS: all N targets passed".
MAKE_RESULTS := $(BUILD)/make/targets.txt
.PHONY: all test check-tools venv clean
all: check-tools venv
	@mkdir -p $(dir $(MAKE_RESULTS)) && rm -f $(MAKE_RESULTS); \
	  n=$(words $(ALL_TARGETS)); k=0; failed=""; \
	  for t in $(ALL_TARGETS); do k=$$((k + 1)); t0=$$(date +%s); \
	    echo "make: target $$k of $$n: $$t"; \
	    if $(MAKE) --no-print-directory $$t; then rc=0; v=PASS; else rc=$$?; v=FAIL; failed="$$failed $$t"; fi; \
	    dt=$$(( $$(date +%s) - t0 )); echo "$$t $$v $$rc $$dt" >> $(MAKE_RESULTS); \
	    echo "make: $$t: $$v (exit $$rc, $$dt s)"; \
	  done; \
	  if [ -n "$$failed" ]; then \
	    echo "make: FAIL: $$(echo $$failed | wc -w) of $$n targets failed:$$failed"; exit 1; \
	  else echo "make: PASS: all $$n targets passed"; fi

check-tools:
	@$(TCLSH) flow/check_tools.tcl

venv: $(VENV)/.stamp
$(VENV)/.stamp: Makefile
	@echo "venv: creating $(VENV) with cace==$(CACE_VERSION) numpy==$(NUMPY_VERSION)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q "cace==$(CACE_VERSION)" "numpy==$(NUMPY_VERSION)"
	@touch $@

# The suite, then the ledger of what it measured; the suite's closing line is repeated last
# ("suite: N passed, N failed, N skipped"). A row of the ledger's unmet list that was never met does
# not fail the suite; a row met on main (spec/met_rows.txt) that this run misses, a limit that is not
# the specification's figure (flow/ledger.tcl -rules), and a ledger that cannot be read, do: each
# counts as one more failure on that closing line, which names it.
test: check-tools venv
	@mkdir -p $(BUILD)/ledger && rm -f $(BUILD)/ledger/suite.txt && touch $(BUILD)/ledger/run.stamp
	@SUITE_SUMMARY=$(BUILD)/ledger/suite.txt $(TCLSH) tests/all.tcl; rc=$$?; \
	  $(MAKE) --no-print-directory ledger; lrc=$$?; \
	  if [ -s $(BUILD)/ledger/suite.txt ]; then \
	    read p w1 f w2 s w3 < $(BUILD)/ledger/suite.txt; why=""; \
	    if [ $$lrc -ne 0 ]; then f=$$((f + 1)); rc=1; \
	      why=" (1 of them the ledger: a row met on main is missed, a limit is not the specification's figure, or the ledger cannot be read)"; fi; \
	    echo "suite: $$p passed, $$f failed, $$s skipped$$why"; \
	  else echo "suite: the suite wrote no closing line"; rc=1; fi; \
	  exit $$rc

clean:
	rm -rf $(BUILD)

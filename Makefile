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

.PHONY: all test check-tools venv clean
all: check-tools venv $(ALL_TARGETS)
	@echo "make: all targets done: $(ALL_TARGETS)"

check-tools:
	@$(TCLSH) flow/check_tools.tcl

venv: $(VENV)/.stamp
$(VENV)/.stamp: Makefile
	@echo "venv: creating $(VENV) with cace==$(CACE_VERSION) numpy==$(NUMPY_VERSION)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q "cace==$(CACE_VERSION)" "numpy==$(NUMPY_VERSION)"
	@touch $@

# The suite, then the ledger of what it measured; the suite's closing line is repeated last
# ("suite: N passed, N failed, N skipped"). The ledger's unmet list does not fail the suite; a
# ledger that cannot be read does.
test: check-tools venv
	@mkdir -p $(BUILD)/ledger && rm -f $(BUILD)/ledger/suite.txt && touch $(BUILD)/ledger/run.stamp
	@SUITE_SUMMARY=$(BUILD)/ledger/suite.txt $(TCLSH) tests/all.tcl; rc=$$?; \
	  $(MAKE) --no-print-directory ledger || rc=1; \
	  if [ -s $(BUILD)/ledger/suite.txt ]; then echo "suite: $$(cat $(BUILD)/ledger/suite.txt)"; \
	  else echo "suite: the suite wrote no closing line"; rc=1; fi; \
	  exit $$rc

clean:
	rm -rf $(BUILD)

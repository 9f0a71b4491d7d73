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

test: check-tools venv
	$(TCLSH) tests/all.tcl

clean:
	rm -rf $(BUILD)

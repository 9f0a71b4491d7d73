# Digital blocks of the converter (issue 8): abbar, encoder, mux, timing.
# `make digital` builds and signs off every block (schematic freshness, Magic/KLayout DRC,
# KLayout/netgen LVS, parasitic extraction), re-simulates the extracted netlists over the
# `digital` corner set (5 MOS corners x -40/27/85 C x VDDL low/nom/high; the exhaustive encoder
# truth table over `ci`), writes cells/<cell>/docs/<cell>.md and cells/timing/docs/timing.png,
# and ends with one line "DIGITAL: PASS|FAIL (...)". About an hour on 2 cores.
# DIGITAL_CORNERS=ci gives a quick run (a few minutes).
DIGITAL_CORNERS ?= digital

.PHONY: digital
digital: venv
	$(TCLSH) $(TOP)/cells/timing/bench/digital.tcl -build $(BUILD)/digital \
	    -corners $(DIGITAL_CORNERS) -py $(PY)

ALL_TARGETS += digital

# spec area (issue 3): re-runs the ngspice spec decks and the hand analysis.
# Outputs: build/spec/results.txt (measured), build/spec/derived.txt (hand analysis), build/spec/mc/.
SPEC_NMC ?= 300
.PHONY: spec
spec:
	$(TCLSH) spec/gen_hbt_mc.tcl
	$(TCLSH) spec/gen_mos_mc.tcl
	$(TCLSH) spec/run.tcl -nmc $(SPEC_NMC)
	$(TCLSH) spec/analysis.tcl
ALL_TARGETS += spec

# sg13_lv transmission gate with half-size dummy switches (issue 5): cells/tgate/.
#   make tgate   schematics check, sign-off of every size, matched-group checker, benches on the
#                schematic and the extracted C and RC netlists (ci corners), the sampling-switch
#                requirement of docs/spec.md as SPEC lines, datasheet cells/tgate/docs/tgate.md;
#                last line "TGATE: PASS|FAIL"
.PHONY: tgate
tgate: check-tools venv
	$(TCLSH) cells/tgate/bench/make_tgate.tcl -py $(PY) -cace $(dir $(PY))cace -out $(BUILD)/tgate

ALL_TARGETS += tgate

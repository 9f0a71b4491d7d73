# Last of the areas (sorted name): the sign-off summary docs/signoff.md from every run under build/.
.PHONY: status
status:
	$(TCLSH) flow/status.tcl $(BUILD) docs/signoff.md
ALL_TARGETS += status

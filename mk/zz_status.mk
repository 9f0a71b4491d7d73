# Last of the areas (sorted name): the sign-off summary docs/signoff.md from every run under build/
# and the targets of the last `make` (build/make/targets.txt). STATUS_OUT writes it elsewhere.
STATUS_OUT ?= $(TOP)/docs/signoff.md
.PHONY: status
status:
	$(TCLSH) flow/status.tcl $(BUILD) $(STATUS_OUT)
ALL_TARGETS += status

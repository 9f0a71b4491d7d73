# Patched copy of the kit's Magic tech (flow/magic_tech.tcl): build/tech/magic/ihp-sg13g2.magicrc.
# Every Magic run that draws or extracts an npn13G2 must use this rc (see lib/matchgrid/npn.tcl).
TECH_MAGIC_DIR := $(BUILD)/tech/magic
TECH_MAGICRC   := $(TECH_MAGIC_DIR)/ihp-sg13g2.magicrc
export MATCHGRID_MAGICRC := $(TECH_MAGICRC)

.PHONY: tech
tech: $(TECH_MAGICRC)
$(TECH_MAGICRC): flow/magic_tech.tcl flow/magic_tech_patch.tcl \
		$(wildcard $(KIT)/libs.tech/magic/*.tech $(KIT)/libs.tech/magic/*.tcl $(KIT)/libs.tech/magic/*.magicrc)
	$(TCLSH) flow/magic_tech.tcl
ALL_TARGETS += tech

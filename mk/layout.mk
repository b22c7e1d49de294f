# ============================================================================
# layout.mk : drawn slice, GDS and its picture
# ============================================================================

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := $(BUILD)/layout

.PHONY: layout layout-png
all: layout

# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------
# The script paints into fresh cells, so stale .mag files are removed first.
layout: $(LAYOUT_DIR)/diereg_slice.gds

$(LAYOUT_DIR)/diereg_slice.gds: layout/diereg_slice.tcl mk/layout.mk
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/diereg_slice.tcl < /dev/null > magic.log 2>&1
	! grep -q 'Error parsing' $(LAYOUT_DIR)/magic.log
	test -s $@ && test -s $(LAYOUT_DIR)/diereg_cell.mag

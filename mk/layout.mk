# ============================================================================
# layout.mk : drawn slice, GDS and its picture
# ============================================================================

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := $(BUILD)/layout

.PHONY: layout layout-png layout-tile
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

# ----------------------------------------------------------------------------
# Tiling
# ----------------------------------------------------------------------------
# Two columns of two slices each must be clean in Magic's full rules.
layout-tile: $(LAYOUT_DIR)/diereg_slice.gds layout/tile_check.tcl
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/tile_check.tcl < /dev/null > tile.log 2>&1
	grep -q 'tile DRC errors: 0$$' $(LAYOUT_DIR)/tile.log || \
	    { grep 'tile DRC\|(' $(LAYOUT_DIR)/tile.log; exit 1; }

# ----------------------------------------------------------------------------
# Picture for the documents
# ----------------------------------------------------------------------------
# The PNG is committed, so this target runs by hand, not from all.
KLAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-png: $(LAYOUT_DIR)/diereg_slice.gds layout/slice_png.py
	klayout -zz -rd gds=$< -rd lyp=$(KLAYOUT_LYP) -rd png=doc/diereg_slice.png \
	    -r layout/slice_png.py
	test -s doc/diereg_slice.png

# ============================================================================
# Makefile : builds the diereg netlists, logic and bench stimuli
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all netlists test clean
all: netlists

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
# Each xschem run gets its own undo store, so parallel runs do not collide.
netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch | $(BUILD)/cells
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(BUILD)/cells -N $*.spice $<
	test -s $@

$(BUILD)/cells:
	mkdir -p $@

include $(wildcard mk/*.mk)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# The Tcl tests, and the drawn slice tiled two by two under Magic's rules
test: layout-tile
	tclsh tests/all.tcl

clean:
	rm -rf $(BUILD)

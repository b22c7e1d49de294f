# ============================================================================
# flow.mk : control logic through the stock OpenROAD flow
# ============================================================================

.PHONY: flow flow-png
flow:
	sh flow/run.sh

# ----------------------------------------------------------------------------
# Picture for the documents
# ----------------------------------------------------------------------------
# The PNG is committed, so this target runs by hand after make flow.
FLOW_GDS := $(BUILD)/flow/results/sky130hd/diereg_ctrl/base/6_final.gds

flow-png: flow/layout_png.py
	test -s $(FLOW_GDS)
	klayout -zz -rd gds=$(FLOW_GDS) -rd lyp=$(KLAYOUT_LYP) -rd png=doc/diereg_ctrl.png \
	    -r flow/layout_png.py
	test -s doc/diereg_ctrl.png

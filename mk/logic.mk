# ============================================================================
# logic.mk : Icarus testbench and reset test of the model
# ============================================================================

.PHONY: logic
logic:
	tclsh meas/logic.tcl $(BUILD)/logic

# ============================================================================
# ctrl.mk : control logic synthesis to kit cells
# ============================================================================

CTRL_DIR   := $(BUILD)/ctrl
CTRL_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_AVOID := -dont_use *lpflow* -dont_use *probe*

.PHONY: ctrl ctrl-test
all: ctrl
ctrl: $(CTRL_DIR)/diereg_ctrl.spice

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
# ABC hangs on a long TMPDIR, so Yosys runs with /tmp. read_verilog is used
# because it infers latches with asynchronous reset, which maps to dlrtn.

CTRL_YOSYS := \
	read_liberty -lib $(CTRL_LIB); \
	read_verilog -sv rtl/diereg_ctrl.sv; \
	synth -flatten -top diereg_ctrl; \
	dfflibmap -liberty $(CTRL_LIB) $(CTRL_AVOID); \
	abc -liberty $(CTRL_LIB) $(CTRL_AVOID); \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean -purge; \
	hierarchy -top diereg_ctrl -purge_lib; \
	check -assert; \
	tee -o $(CTRL_DIR)/diereg_ctrl.stat stat -liberty $(CTRL_LIB); \
	write_json $(CTRL_DIR)/diereg_ctrl.json

$(CTRL_DIR)/diereg_ctrl.json: rtl/diereg_ctrl.sv mk/ctrl.mk | $(CTRL_DIR)
	TMPDIR=/tmp yosys -q -w 'Latch inferred' -l $(CTRL_DIR)/yosys.txt -p '$(CTRL_YOSYS)'
	test -s $@

# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------

$(CTRL_DIR)/diereg_ctrl.spice: $(CTRL_DIR)/diereg_ctrl.json scripts/kit_netlist.tcl flow/input_delay.tcl
	tclsh scripts/kit_netlist.tcl -json $< -kit $(CTRL_KIT) -top diereg_ctrl \
	    -fanout 16 -delay flow/input_delay.tcl -o $@

$(CTRL_DIR):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Converter and netlist cases
# ----------------------------------------------------------------------------

ctrl-test: ctrl
	tclsh tests/kit_netlist.test

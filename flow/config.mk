# ============================================================================
# config.mk : OpenROAD flow settings of the diereg control logic
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = diereg_ctrl
export DESIGN_NICKNAME = diereg_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/diereg_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/diereg_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.16

export PLACE_DENSITY = 0.45

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.0
export HOLD_SLACK_MARGIN  = 0.02

export DONT_BUFFER_PORTS = 1

# The input delay cells are buffers to the resizer, which would take them out
export SKIP_BUFFER_REMOVAL = 1

# ----------------------------------------------------------------------------
# Input delay cells
# ----------------------------------------------------------------------------
export PROJECT_ROOT
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pre_cts.tcl

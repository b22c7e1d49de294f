# ============================================================================
# diereg_ctrl.sdc : clock, port budgets and derates of the control logic
# ============================================================================

set period    10.0
set setup     1.35

# The hold is given per corner, and run.sh times each Liberty corner with its
# own figure through FLOW_HOLD. The delay cells of input_delay.tcl meet the
# fast corner's figure, so the flow itself repairs against the slow one.
set hold 0.42
if {[info exists ::env(FLOW_HOLD)]} {
    set hold $::env(FLOW_HOLD)
}

# Slowest predecoded line into its four decoders, ss, 1.62 V, 0 C (predec
# bench, schematic, 0.466 ns)
set predecode 0.47

# The decoded lines need to settle only before the port enable rises, which
# follows the clk pin by 0.2998 ns at ss (enable block of the model bench,
# schematic). It is counted with the early derate.
set enable    [expr {0.95 * 0.2998}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# Every input, the release of rst_n too, is timed at the macro pin against the
# rising edge, on which the latches close and the flip-flops load. The clock
# is not moved to the registers' mean arrival, so the tree's latency counts
# against the hold time as the datasheet gives it.
set inputs [get_ports {rst_n fen ra[*] rb[*] wa[*] wd[*] we}]
set_input_delay -clock clk -max [expr {$period - $setup}] $inputs
set_input_delay -clock clk -min $hold $inputs

# Drivers as in the testbench harness
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The predecoded read lines must settle by the port enable, so ra_l and rb_l
# must arrive a predecoder delay ahead of it. fen_l enters the port enable's
# NAND3 beside clk and needs only to be there at the edge. None of the three
# may change before the latches open at the falling edge.
set latched [get_ports {ra_l[*] rb_l[*] fen_l}]
set_output_delay -clock clk -max [expr {$predecode - $enable}] [get_ports {ra_l[*] rb_l[*]}]
set_output_delay -clock clk -max 0 [get_ports fen_l]
set_output_delay -clock clk -clock_fall -min 0 $latched -add_delay

# The write port decodes and drives in the low phase through the same
# predecoder, so the write registers must settle a predecoder delay before
# the falling edge, and may change only after the rising edge.
set registered [get_ports {wa_q[*] wd_q[*] we_q}]
set_output_delay -clock clk -clock_fall -max $predecode $registered
set_output_delay -clock clk -min 0 $registered -add_delay

# Wire of 6 to 10 fF, as estimated in the macro's netlist, and the gates
set_load 0.015 [all_outputs]

# ----------------------------------------------------------------------------
# Design rules
# ----------------------------------------------------------------------------
# The ports are not buffered, so rst_n would reach all 30 registers from the
# pin with a 0.9 ns edge. The fanout limit makes the flow buffer it.
set_max_fanout 16 [current_design]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# input_delay.tcl : delay cells between the input pins and their registers
# ============================================================================

# The clock reaches the registers through a buffer tree, so each input
# passes a kit cell first, which takes the hold at the pins below a kit
# flip-flop's clock to output. The latch inputs take the shortest cell,
# since their setup carries the predecoder. rst_n takes its cell ahead of
# its own fanout, for the removal time of the flip-flops.
set input_delay {
    ra    sky130_fd_sc_hd__buf_1
    rb    sky130_fd_sc_hd__buf_1
    fen   sky130_fd_sc_hd__buf_1
    rst_n sky130_fd_sc_hd__buf_2
    we    sky130_fd_sc_hd__clkdlybuf4s15_1
    wa    sky130_fd_sc_hd__clkdlybuf4s15_1
    wd    sky130_fd_sc_hd__clkdlybuf4s15_1
}

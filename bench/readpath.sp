* ============================================================================
* readpath.sp : port A read path, stage by stage
* ============================================================================
.include harness.sp
.include ../build/bench/access.spice

* The first read of word 15 (FFFF) is on the clock edge at 25 ns, so the run
* stops at 30 ns.
.tran 0.05n 30n
.save v(vdd) v(clk) v(qa15)
.save v(xdut.xporta.en_b) v(xdut.xporta.y15) v(xdut.rwla15)
.save v(xdut.xarray.xcol15.la1) v(xdut.xarray.xcol15.xga.nd) v(xdut.xarray.xcol15.gbla)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The local bit line is taken at half supply like every other node, not at
* the NAND2 threshold, so that the stages add up to the path.
.control
set num_threads=1
run

let half = v(vdd)[0] / 2
meas tran t_clk      when v(clk)=$&half rise=1 td=24n
meas tran t_enable   when v(xdut.xporta.en_b)=$&half fall=1 td=24n
meas tran t_decode   when v(xdut.xporta.y15)=$&half rise=1 td=24n
meas tran t_wordline when v(xdut.rwla15)=$&half rise=1 td=24n
meas tran t_local    when v(xdut.xarray.xcol15.la1)=$&half fall=1 td=24n
meas tran t_nand     when v(xdut.xarray.xcol15.xga.nd)=$&half rise=1 td=24n
meas tran t_global   when v(xdut.xarray.xcol15.gbla)=$&half fall=1 td=24n
meas tran t_output   when v(qa15)=$&half rise=1 td=24n

let stage_enable_ns   = (t_enable - t_clk) * 1e9
let stage_decode_ns   = (t_decode - t_enable) * 1e9
let stage_wordline_ns = (t_wordline - t_decode) * 1e9
let stage_local_ns    = (t_local - t_wordline) * 1e9
let stage_nand_ns     = (t_nand - t_local) * 1e9
let stage_global_ns   = (t_global - t_nand) * 1e9
let stage_output_ns   = (t_output - t_global) * 1e9
let path_ns           = (t_output - t_clk) * 1e9
print stage_enable_ns stage_decode_ns stage_wordline_ns stage_local_ns
print stage_nand_ns stage_global_ns stage_output_ns path_ns

* Waveforms for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata readpath.dat v(clk) v(xdut.xporta.en_b) v(xdut.xporta.y15) v(xdut.rwla15) v(xdut.xarray.xcol15.la1) v(xdut.xarray.xcol15.xga.nd) v(xdut.xarray.xcol15.gbla) v(qa15)
rusage time
.endc
.end

* ============================================================================
* reference.sp : whole-macro clock to output of bit 15
* ============================================================================
.include ../harness.sp
.include ../../build/bench/model.spice

* The run starts from the cell contents (uic) and powers up under reset
* before the first edge, as the access bench does. Edge 1 reads word 15 and
* edge 2 word 0 on both ports.
.option bypass=1
.tran 0.05n {tstop} uic
.save v(clk) v(qa15) v(qb15)

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata reference.dat v(clk) v(qa15) v(qb15)
.endc
.end

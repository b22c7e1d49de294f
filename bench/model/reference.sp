* ============================================================================
* reference.sp : whole-macro clock to output of bit 15, hold of every output
* ============================================================================
.include ../harness.sp
.include ../../build/bench/model.spice
.include ../outputs.sp

* The run starts from the cell contents (uic) and powers up under reset
* before the first edge, as the access bench does. Edge 1 reads word 15 and
* edge 2 word 0 on both ports. Clock to output is timed on bit 15 and the
* output hold on all 32 outputs.
.option bypass=1
.tran 0.05n {tstop} uic

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata reference.dat $outputs
.endc
.end

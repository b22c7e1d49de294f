* ============================================================================
* access.sp : clock to data out and output hold
* ============================================================================
.include harness.sp
.include outputs.sp
.include ../build/bench/access.spice

* The run starts from the cell contents of the stimulus (uic), with every
* other node at 0 V, and the macro powers up under reset before the first
* edge. An operating point that holds the 512 cell nodes took 2 to 5 minutes
* of each run. Bypass skips the evaluation of devices whose terminals have
* not moved.
.option bypass=1
.tran 0.05n {tstop} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata access.dat $outputs
.endc
.end

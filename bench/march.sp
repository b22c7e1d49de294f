* ============================================================================
* march.sp : MATS+ march of the whole macro at 100 MHz
* ============================================================================
.include harness.sp
.include outputs.sp
.include ../build/bench/march.spice

* The run starts from the cell contents of the stimulus (uic), with every
* other node at 0 V, and the macro powers up under reset before the first
* edge. An operating point that holds the 512 cell nodes took 2 to 5 minutes
* of each run. Bypass skips the evaluation of devices whose terminals have
* not moved. The 0.15 ns step bound moves the slowest clock to output by
* less than 1 % from 0.1 ns at tt and ss.
.option bypass=1
.tran 0.15n {tstop} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata march.dat $outputs
.endc
.end

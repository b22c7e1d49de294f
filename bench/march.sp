* march : MATS+ march of the whole macro at 100 MHz
* ============================================================================
* march.sp : MATS+ march of the whole macro at 100 MHz
* ============================================================================
.include harness.sp
.include ../build/bench/march.spice

* The run starts from the cell contents of the stimulus (uic), with every
* other node at 0 V, and the macro powers up under reset before the first
* edge. An operating point that holds the 512 cell nodes took 2 to 5 minutes
* of each run. Bypass skips the evaluation of devices whose terminals have
* not moved. The 0.15 ns step bound moves the slowest clock to output by
* less than 1 % from 0.1 ns at tt and ss.
.option bypass=1
.tran 0.15n {tstop} uic
.save v(clk)
.save v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15)
.save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata march.dat v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
.endc
.end

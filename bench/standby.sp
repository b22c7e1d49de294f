* ============================================================================
* standby.sp : standby current of three entries and retention
* ============================================================================
.include harness.sp
.include outputs.sp
.include ../build/bench/standby.spice

* The run starts from the cell contents of the stimulus (uic), with every
* other node at 0 V, and the macro powers up under reset before the first
* edge. Each entry is made from operation, so no node needs a settled start.
*
* gmin is 1 fS, as in the other leakage benches. The default of 1 pS puts
* about 2 pA across every junction, about 5 nA over the macro.
*
* Trapezoidal integration rings in the quiet gaps by up to 200 uA from one
* step to the next, far above the standby current, so the bench integrates
* with Gear's method, which damps it. The step in the gaps follows the
* breakpoints that the stimulus marks on the clock, not the 1 us bound.
* Device bypass is left off: it reuses a device's last evaluation while its
* terminals move less than the tolerances, which held the slowly falling
* leakage of the floating nodes a few % high.
.options method=gear gmin=1e-15
.tran 0.1n {tstop} 0 1u uic
.save i(vdd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata standby.dat $outputs i(vdd)
rusage all
.endc
.end

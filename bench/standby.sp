* standby : standby current and retention of the whole macro
* ============================================================================
* standby.sp : standby current of three entries and retention
* ============================================================================
.include harness.sp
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
.save v(clk)
.save v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15)
.save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
.save i(vdd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata standby.dat v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) i(vdd)
rusage all
.endc
.end

* ============================================================================
* power.sp : supply power at 100 MHz
* ============================================================================
.include harness.sp
.include ../build/bench/power.spice

* The run starts from the cell contents of the stimulus (uic), with every
* other node at 0 V, and the macro powers up under reset before the first
* edge. An operating point that holds the 512 cell nodes took 2 to 5 minutes
* of each run. Bypass skips the evaluation of devices whose terminals have
* not moved.
.option bypass=1
.tran 0.1n {tstop} uic
.save v(clk) i(vdd) v(vdd)

* Four cycles from the first edge after reset, 25 ns to 65 ns, two periods
* of the alternating data

.control
set num_threads=1
run
meas tran idd_avg avg i(vdd) from=25n to=65n
let power_mw = -idd_avg * v(vdd)[0] * 1e3
print power_mw
.endc
.end

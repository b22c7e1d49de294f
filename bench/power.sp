* power : supply power at 100 MHz, two reads and a write each cycle
* ============================================================================
* power.sp : supply power at 100 MHz
* ============================================================================
.include harness.sp
.include powerup.sp
.include ../build/bench/power.spice

.tran 0.1n {tstop}
.save v(clk) i(vdd) v(vdd)

* Ten cycles from the first edge after reset, 25 ns to 125 ns

.control
set num_threads=1
run
meas tran idd_avg avg i(vdd) from=25n to=125n
let power_mw = -idd_avg * v(vdd)[0] * 1e3
print power_mw
.endc
.end

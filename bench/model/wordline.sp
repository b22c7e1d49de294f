* ============================================================================
* wordline.sp : word line driver into 16 columns
* ============================================================================
.param wire=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdut  vdut  0 {vdd}
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0

* ----------------------------------------------------------------------------
* Clock, decoders, driver and load
* ----------------------------------------------------------------------------
.include wordline_chain.sp

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* One read of word 15: the clock rises at 1 ns and falls at 6 ns.
* Bypass skips the evaluation of the many devices that stay still.
.option bypass=1
.tran 0.02n 11n
.save v(y15) v(rwl15) i(vdut)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wordline.dat v(y15) v(rwl15) i(vdut)
rusage time
.endc
.end

* ============================================================================
* decode.sp : final decoders, en_b to y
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
* Port enable driving en_b
* ----------------------------------------------------------------------------
* The enable's own outputs other than en_b are left unloaded, since they
* come from chains of their own.
vclk  s_clk 0 PWL(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
xbclk s_clk vss vss vbn vbn clk sky130_fd_sc_hd__clkbuf_8
cclk  clk vss {15f*wire}
xen   clk vdd vdd en_b pch_b lea lea_b ftr vdd vss diereg_rden
cen_b en_b vss {8.1f*wire}

* ----------------------------------------------------------------------------
* Final decoders under test
* ----------------------------------------------------------------------------
* All 16 decoders of the port, with word 15 selected (pl3 and ph3 high)
xd0  vss vss en_b y0 vdut vss diereg_dec
xd1  vss vss en_b y1 vdut vss diereg_dec
xd2  vss vss en_b y2 vdut vss diereg_dec
xd3  vdd vss en_b y3 vdut vss diereg_dec
xd4  vss vss en_b y4 vdut vss diereg_dec
xd5  vss vss en_b y5 vdut vss diereg_dec
xd6  vss vss en_b y6 vdut vss diereg_dec
xd7  vdd vss en_b y7 vdut vss diereg_dec
xd8  vss vss en_b y8 vdut vss diereg_dec
xd9  vss vss en_b y9 vdut vss diereg_dec
xd10 vss vss en_b y10 vdut vss diereg_dec
xd11 vdd vss en_b y11 vdut vss diereg_dec
xd12 vss vdd en_b y12 vdut vss diereg_dec
xd13 vss vdd en_b y13 vdut vss diereg_dec
xd14 vss vdd en_b y14 vdut vss diereg_dec
xd15 vdd vdd en_b y15 vdut vss diereg_dec

* ----------------------------------------------------------------------------
* Word line drivers
* ----------------------------------------------------------------------------
* The selected word line is a capacitor of the extracted wire, since only
* the driver's input loads the decoder.
xr0  y0 rwl0 vdd vss diereg_wldrv
xr1  y1 rwl1 vdd vss diereg_wldrv
xr2  y2 rwl2 vdd vss diereg_wldrv
xr3  y3 rwl3 vdd vss diereg_wldrv
xr4  y4 rwl4 vdd vss diereg_wldrv
xr5  y5 rwl5 vdd vss diereg_wldrv
xr6  y6 rwl6 vdd vss diereg_wldrv
xr7  y7 rwl7 vdd vss diereg_wldrv
xr8  y8 rwl8 vdd vss diereg_wldrv
xr9  y9 rwl9 vdd vss diereg_wldrv
xr10 y10 rwl10 vdd vss diereg_wldrv
xr11 y11 rwl11 vdd vss diereg_wldrv
xr12 y12 rwl12 vdd vss diereg_wldrv
xr13 y13 rwl13 vdd vss diereg_wldrv
xr14 y14 rwl14 vdd vss diereg_wldrv
xr15 y15 rwl15 vdd vss diereg_wldrv
crwl  rwl15 vss {16*slice_rwl_cap + 0.75f}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* One read: the clock rises at 1 ns and falls at 6 ns.
* Bypass skips the evaluation of the many devices that stay still.
.option bypass=1
.tran 0.02n 11n
.save v(en_b) v(y15) i(vdut)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata decode.dat v(en_b) v(y15) i(vdut)
rusage time
.endc
.end

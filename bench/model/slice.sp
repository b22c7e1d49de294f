* ============================================================================
* slice.sp : extracted slice, rwl to lbl and nd
* ============================================================================
.param wire=1
.include wordline_load.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdut  vdut  0 {vdd}
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
* A port enable from the clock makes en_b, the precharge, the footer enable
* and the latch enable, as in the port.
vclk  s_clk 0 PWL(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
xbclk s_clk vss vss vbn vbn clk sky130_fd_sc_hd__clkbuf_8
cclk  clk vss {15f*wire}
xen   clk vdd vdd en_b pch_b lea lea_b ftr vdd vss diereg_rden
cen_b en_b vss {8.1f*wire}
cpch  pch_b vss 22f
cftr  ftr   vss 10.5f
clea  lea   vss 16f
cleab lea_b vss 16f

* ----------------------------------------------------------------------------
* Final decoders
* ----------------------------------------------------------------------------
* Word 15 is selected (pl3 and ph3 high).
xd0  vss vss en_b y0 vdd vss diereg_dec
xd1  vss vss en_b y1 vdd vss diereg_dec
xd2  vss vss en_b y2 vdd vss diereg_dec
xd3  vdd vss en_b y3 vdd vss diereg_dec
xd4  vss vss en_b y4 vdd vss diereg_dec
xd5  vss vss en_b y5 vdd vss diereg_dec
xd6  vss vss en_b y6 vdd vss diereg_dec
xd7  vdd vss en_b y7 vdd vss diereg_dec
xd8  vss vss en_b y8 vdd vss diereg_dec
xd9  vss vss en_b y9 vdd vss diereg_dec
xd10 vss vss en_b y10 vdd vss diereg_dec
xd11 vdd vss en_b y11 vdd vss diereg_dec
xd12 vss vdd en_b y12 vdd vss diereg_dec
xd13 vss vdd en_b y13 vdd vss diereg_dec
xd14 vss vdd en_b y14 vdd vss diereg_dec
xd15 vdd vdd en_b y15 vdd vss diereg_dec

* ----------------------------------------------------------------------------
* Word line drivers
* ----------------------------------------------------------------------------
xr15  y15 rwl15 vdd vss diereg_wldrv
crwl15 rwl15 vss 0.75f

* ----------------------------------------------------------------------------
* Column 15 and the word line load
* ----------------------------------------------------------------------------
* Column 15 is the far column that the macro's reference reads.
xu15  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl15
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la1 lb1 vdut vss diereg_slice
xwl   rwl15 vss pch_b ftr vdd vss model_wordline
clb1  lb1 vss 0.45f

* Lower slice of column 15, on the NAND2's other input
xl15  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la0 lb0 vdd vss diereg_slice
cla0  la0 vss 0.45f
cla1  la1 vss 0.45f
clb0  lb0 vss 0.45f

* ----------------------------------------------------------------------------
* Merge, global bit line and output latch of column 15
* ----------------------------------------------------------------------------
* The output drives the harness's load, a buffer input and 10 fF.
xga   la0 la1 gbl pch_b lea lea_b q vdd vss diereg_gbl
cgbl  gbl vss 6.0f
xlq   q vss vss vbn vbn nq sky130_fd_sc_hd__buf_2
cq    q vss 10f

* ----------------------------------------------------------------------------
* Cell contents
* ----------------------------------------------------------------------------
* Bit 15 of words 8 to 15 (upper slice) and 0 to 7 (lower slice) of the
* access contents
.ic v(xu15.xc0_q)={vdd} v(xu15.xc0_qb)=0 v(xu15.xc1_q)=0 v(xu15.xc1_qb)={vdd} v(xu15.xc2_q)={vdd} v(xu15.xc2_qb)=0 v(xu15.xc3_q)=0 v(xu15.xc3_qb)={vdd}
.ic v(xu15.xc4_q)={vdd} v(xu15.xc4_qb)=0 v(xu15.xc5_q)=0 v(xu15.xc5_qb)={vdd} v(xu15.xc6_q)={vdd} v(xu15.xc6_qb)=0 v(xu15.xc7_q)={vdd} v(xu15.xc7_qb)=0
.ic v(xl15.xc0_q)=0 v(xl15.xc0_qb)={vdd} v(xl15.xc1_q)=0 v(xl15.xc1_qb)={vdd} v(xl15.xc2_q)={vdd} v(xl15.xc2_qb)=0 v(xl15.xc3_q)=0 v(xl15.xc3_qb)={vdd}
.ic v(xl15.xc4_q)={vdd} v(xl15.xc4_qb)=0 v(xl15.xc5_q)=0 v(xl15.xc5_qb)={vdd} v(xl15.xc6_q)={vdd} v(xl15.xc6_qb)=0 v(xl15.xc7_q)=0 v(xl15.xc7_qb)={vdd}
.ic v(xga.s)={vdd} v(xga.sb)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* One read of word 15: the clock rises at 1 ns and falls at 6 ns.
* Bypass skips the evaluation of the many devices that stay still.
.option bypass=1
.tran 0.02n 11n
.save v(rwl15) v(la1) v(xga.nd) i(vdut)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata slice.dat v(rwl15) v(la1) v(xga.nd) i(vdut)
rusage time
.endc
.end

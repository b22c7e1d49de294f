* ============================================================================
* gbl.sp : global bit line and output latch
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
vclk  s_clk 0 PWL(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0 10.95n 0 11.05n {vdd} 15.95n {vdd} 16.05n 0)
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
* Word 15 is selected in the first cycle and word 13 in the second. The
* low predecoded lines of the other decoders stand on the supply rails.
vpl1  s_pl1 0 PWL(0 0 8.45n 0 8.55n {vdd})
vpl3  s_pl3 0 PWL(0 {vdd} 8.45n {vdd} 8.55n 0)
xbpl1 s_pl1 vss vss vbn vbn pl1 sky130_fd_sc_hd__buf_2
xbpl3 s_pl3 vss vss vbn vbn pl3 sky130_fd_sc_hd__buf_2
cpl1  pl1 vss {8.1f*wire}
cpl3  pl3 vss {8.1f*wire}
xd0  vss vss en_b y0 vdd vss diereg_dec
xd1  pl1 vss en_b y1 vdd vss diereg_dec
xd2  vss vss en_b y2 vdd vss diereg_dec
xd3  pl3 vss en_b y3 vdd vss diereg_dec
xd4  vss vss en_b y4 vdd vss diereg_dec
xd5  pl1 vss en_b y5 vdd vss diereg_dec
xd6  vss vss en_b y6 vdd vss diereg_dec
xd7  pl3 vss en_b y7 vdd vss diereg_dec
xd8  vss vss en_b y8 vdd vss diereg_dec
xd9  pl1 vss en_b y9 vdd vss diereg_dec
xd10 vss vss en_b y10 vdd vss diereg_dec
xd11 pl3 vss en_b y11 vdd vss diereg_dec
xd12 vss vdd en_b y12 vdd vss diereg_dec
xd13 pl1 vdd en_b y13 vdd vss diereg_dec
xd14 vss vdd en_b y14 vdd vss diereg_dec
xd15 pl3 vdd en_b y15 vdd vss diereg_dec

* ----------------------------------------------------------------------------
* Word line drivers
* ----------------------------------------------------------------------------
xr15  y15 rwl15 vdd vss diereg_wldrv
xr13  y13 rwl13 vdd vss diereg_wldrv
crwl15 rwl15 vss 0.75f
crwl13 rwl13 vss 0.75f

* ----------------------------------------------------------------------------
* Column 15 and the word line load
* ----------------------------------------------------------------------------
* Column 15 is the far column that the macro's reference reads.
xu15  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl13 vss rwl15
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la1 lb1 vdd vss diereg_slice
xwl   rwl15 rwl13 pch_b ftr vdd vss model_wordline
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
xga   la0 la1 gbl pch_b lea lea_b q vdut vss diereg_gbl
cgbl  gbl vss 6.0f
xlq   q vss vss vbn vbn nq sky130_fd_sc_hd__buf_2
cq    q vss 10f

* The other 15 columns' latches load lea and lea_b
xg0  vdd vdd gbl0 pch_b lea lea_b q0 vdd vss diereg_gbl
xg1  vdd vdd gbl1 pch_b lea lea_b q1 vdd vss diereg_gbl
xg2  vdd vdd gbl2 pch_b lea lea_b q2 vdd vss diereg_gbl
xg3  vdd vdd gbl3 pch_b lea lea_b q3 vdd vss diereg_gbl
xg4  vdd vdd gbl4 pch_b lea lea_b q4 vdd vss diereg_gbl
xg5  vdd vdd gbl5 pch_b lea lea_b q5 vdd vss diereg_gbl
xg6  vdd vdd gbl6 pch_b lea lea_b q6 vdd vss diereg_gbl
xg7  vdd vdd gbl7 pch_b lea lea_b q7 vdd vss diereg_gbl
xg8  vdd vdd gbl8 pch_b lea lea_b q8 vdd vss diereg_gbl
xg9  vdd vdd gbl9 pch_b lea lea_b q9 vdd vss diereg_gbl
xg10 vdd vdd gbl10 pch_b lea lea_b q10 vdd vss diereg_gbl
xg11 vdd vdd gbl11 pch_b lea lea_b q11 vdd vss diereg_gbl
xg12 vdd vdd gbl12 pch_b lea lea_b q12 vdd vss diereg_gbl
xg13 vdd vdd gbl13 pch_b lea lea_b q13 vdd vss diereg_gbl
xg14 vdd vdd gbl14 pch_b lea lea_b q14 vdd vss diereg_gbl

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
.ic v(xg0.s)={vdd} v(xg0.sb)=0
.ic v(xg1.s)={vdd} v(xg1.sb)=0
.ic v(xg2.s)={vdd} v(xg2.sb)=0
.ic v(xg3.s)={vdd} v(xg3.sb)=0
.ic v(xg4.s)={vdd} v(xg4.sb)=0
.ic v(xg5.s)={vdd} v(xg5.sb)=0
.ic v(xg6.s)={vdd} v(xg6.sb)=0
.ic v(xg7.s)={vdd} v(xg7.sb)=0
.ic v(xg8.s)={vdd} v(xg8.sb)=0
.ic v(xg9.s)={vdd} v(xg9.sb)=0
.ic v(xg10.s)={vdd} v(xg10.sb)=0
.ic v(xg11.s)={vdd} v(xg11.sb)=0
.ic v(xg12.s)={vdd} v(xg12.sb)=0
.ic v(xg13.s)={vdd} v(xg13.sb)=0
.ic v(xg14.s)={vdd} v(xg14.sb)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* A read of word 15 (bit 15 is 1) on the edge at 1 ns, then a read of
* word 13 (bit 15 is 0) on the edge at 11 ns, which leaves the global bit
* line high while the latch opens.
* Bypass skips the evaluation of the many devices that stay still.
.option bypass=1
.tran 0.02n 21n
.save v(lea) v(xga.nd) v(gbl) v(q) i(vdut)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata gbl.dat v(lea) v(xga.nd) v(gbl) v(q) i(vdut)
rusage time
.endc
.end

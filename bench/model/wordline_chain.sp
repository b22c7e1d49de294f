* ============================================================================
* wordline_chain.sp : clock to read word line 15, 16 columns
* ============================================================================
.include wordline_load.sp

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
xr15  y15 rwl15 vdut vss diereg_wldrv
crwl15 rwl15 vss 0.75f

* ----------------------------------------------------------------------------
* Column 15 and the word line load
* ----------------------------------------------------------------------------
* Column 15 is the far column that the macro's reference reads.
xu15  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl15
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la1 lb1 vdd vss diereg_slice
xwl   rwl15 vss pch_b ftr vdd vss model_wordline
clb1  lb1 vss 0.45f
cla1  la1 vss 0.45f

* ----------------------------------------------------------------------------
* Cell contents
* ----------------------------------------------------------------------------
* Bit 15 of words 8 to 15 (upper slice) and 0 to 7 (lower slice) of the
* access contents
.ic v(xu15.xc0_q)={vdd} v(xu15.xc0_qb)=0 v(xu15.xc1_q)=0 v(xu15.xc1_qb)={vdd} v(xu15.xc2_q)={vdd} v(xu15.xc2_qb)=0 v(xu15.xc3_q)=0 v(xu15.xc3_qb)={vdd}
.ic v(xu15.xc4_q)={vdd} v(xu15.xc4_qb)=0 v(xu15.xc5_q)=0 v(xu15.xc5_qb)={vdd} v(xu15.xc6_q)={vdd} v(xu15.xc6_qb)=0 v(xu15.xc7_q)={vdd} v(xu15.xc7_qb)=0

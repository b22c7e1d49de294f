* ============================================================================
* enable.sp : port enable, clk to en_b and lea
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
* Clock and its load
* ----------------------------------------------------------------------------
* The clock pin carries both read enables, the write enable, the control
* logic's two clock buffers and the harness's 32 buffer inputs, which
* stand for the clock pins of the capture flip-flops.
vclk  s_clk 0 PWL(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
xbclk s_clk vss vss vbn vbn clk sky130_fd_sc_hd__clkbuf_8
xenb  clk vdd vdd enb_b pchb_b leb leb_b ftrb vdd vss diereg_rden
xenw  clk vss vdd enw_b wen wen_b vdd vss diereg_wren
xck0  clk vss vss vdd vdd ck0 sky130_fd_sc_hd__clkbuf_4
xck1  clk vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
cclk  clk vss {15f*wire}
xlclk0  clk vss vss vbn vbn nclk0  sky130_fd_sc_hd__buf_2
xlclk1  clk vss vss vbn vbn nclk1  sky130_fd_sc_hd__buf_2
xlclk2  clk vss vss vbn vbn nclk2  sky130_fd_sc_hd__buf_2
xlclk3  clk vss vss vbn vbn nclk3  sky130_fd_sc_hd__buf_2
xlclk4  clk vss vss vbn vbn nclk4  sky130_fd_sc_hd__buf_2
xlclk5  clk vss vss vbn vbn nclk5  sky130_fd_sc_hd__buf_2
xlclk6  clk vss vss vbn vbn nclk6  sky130_fd_sc_hd__buf_2
xlclk7  clk vss vss vbn vbn nclk7  sky130_fd_sc_hd__buf_2
xlclk8  clk vss vss vbn vbn nclk8  sky130_fd_sc_hd__buf_2
xlclk9  clk vss vss vbn vbn nclk9  sky130_fd_sc_hd__buf_2
xlclk10 clk vss vss vbn vbn nclk10 sky130_fd_sc_hd__buf_2
xlclk11 clk vss vss vbn vbn nclk11 sky130_fd_sc_hd__buf_2
xlclk12 clk vss vss vbn vbn nclk12 sky130_fd_sc_hd__buf_2
xlclk13 clk vss vss vbn vbn nclk13 sky130_fd_sc_hd__buf_2
xlclk14 clk vss vss vbn vbn nclk14 sky130_fd_sc_hd__buf_2
xlclk15 clk vss vss vbn vbn nclk15 sky130_fd_sc_hd__buf_2
xlclk16 clk vss vss vbn vbn nclk16 sky130_fd_sc_hd__buf_2
xlclk17 clk vss vss vbn vbn nclk17 sky130_fd_sc_hd__buf_2
xlclk18 clk vss vss vbn vbn nclk18 sky130_fd_sc_hd__buf_2
xlclk19 clk vss vss vbn vbn nclk19 sky130_fd_sc_hd__buf_2
xlclk20 clk vss vss vbn vbn nclk20 sky130_fd_sc_hd__buf_2
xlclk21 clk vss vss vbn vbn nclk21 sky130_fd_sc_hd__buf_2
xlclk22 clk vss vss vbn vbn nclk22 sky130_fd_sc_hd__buf_2
xlclk23 clk vss vss vbn vbn nclk23 sky130_fd_sc_hd__buf_2
xlclk24 clk vss vss vbn vbn nclk24 sky130_fd_sc_hd__buf_2
xlclk25 clk vss vss vbn vbn nclk25 sky130_fd_sc_hd__buf_2
xlclk26 clk vss vss vbn vbn nclk26 sky130_fd_sc_hd__buf_2
xlclk27 clk vss vss vbn vbn nclk27 sky130_fd_sc_hd__buf_2
xlclk28 clk vss vss vbn vbn nclk28 sky130_fd_sc_hd__buf_2
xlclk29 clk vss vss vbn vbn nclk29 sky130_fd_sc_hd__buf_2
xlclk30 clk vss vss vbn vbn nclk30 sky130_fd_sc_hd__buf_2
xlclk31 clk vss vss vbn vbn nclk31 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Port enable under test
* ----------------------------------------------------------------------------
xen   clk vdd vdd en_b pch_b lea lea_b ftr vdut vss diereg_rden

* ----------------------------------------------------------------------------
* Final decoders on en_b
* ----------------------------------------------------------------------------
* Word 15 is selected. Its word line driver carries the word line as a
* capacitor, since only the driver's input loads the decoder.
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
xr15  y15 rwl15 vdd vss diereg_wldrv
crwl  rwl15 vss {16*slice_rwl_cap + 0.75f}
cen_b en_b vss {8.1f*wire}

* ----------------------------------------------------------------------------
* Merges and output latches on pch_b, lea and lea_b
* ----------------------------------------------------------------------------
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
xg15 vdd vdd gbl15 pch_b lea lea_b q15 vdd vss diereg_gbl

* ----------------------------------------------------------------------------
* Local bit lines on pch_b and ftr
* ----------------------------------------------------------------------------
* The 32 local bit lines of the port, with the precharge and footer rows that
* the extracted slices carry.
xl0  lbl0 vg0 pch_b ftr vdd vss diereg_lbl
xl1  lbl1 vg1 pch_b ftr vdd vss diereg_lbl
xl2  lbl2 vg2 pch_b ftr vdd vss diereg_lbl
xl3  lbl3 vg3 pch_b ftr vdd vss diereg_lbl
xl4  lbl4 vg4 pch_b ftr vdd vss diereg_lbl
xl5  lbl5 vg5 pch_b ftr vdd vss diereg_lbl
xl6  lbl6 vg6 pch_b ftr vdd vss diereg_lbl
xl7  lbl7 vg7 pch_b ftr vdd vss diereg_lbl
xl8  lbl8 vg8 pch_b ftr vdd vss diereg_lbl
xl9  lbl9 vg9 pch_b ftr vdd vss diereg_lbl
xl10 lbl10 vg10 pch_b ftr vdd vss diereg_lbl
xl11 lbl11 vg11 pch_b ftr vdd vss diereg_lbl
xl12 lbl12 vg12 pch_b ftr vdd vss diereg_lbl
xl13 lbl13 vg13 pch_b ftr vdd vss diereg_lbl
xl14 lbl14 vg14 pch_b ftr vdd vss diereg_lbl
xl15 lbl15 vg15 pch_b ftr vdd vss diereg_lbl
xl16 lbl16 vg16 pch_b ftr vdd vss diereg_lbl
xl17 lbl17 vg17 pch_b ftr vdd vss diereg_lbl
xl18 lbl18 vg18 pch_b ftr vdd vss diereg_lbl
xl19 lbl19 vg19 pch_b ftr vdd vss diereg_lbl
xl20 lbl20 vg20 pch_b ftr vdd vss diereg_lbl
xl21 lbl21 vg21 pch_b ftr vdd vss diereg_lbl
xl22 lbl22 vg22 pch_b ftr vdd vss diereg_lbl
xl23 lbl23 vg23 pch_b ftr vdd vss diereg_lbl
xl24 lbl24 vg24 pch_b ftr vdd vss diereg_lbl
xl25 lbl25 vg25 pch_b ftr vdd vss diereg_lbl
xl26 lbl26 vg26 pch_b ftr vdd vss diereg_lbl
xl27 lbl27 vg27 pch_b ftr vdd vss diereg_lbl
xl28 lbl28 vg28 pch_b ftr vdd vss diereg_lbl
xl29 lbl29 vg29 pch_b ftr vdd vss diereg_lbl
xl30 lbl30 vg30 pch_b ftr vdd vss diereg_lbl
xl31 lbl31 vg31 pch_b ftr vdd vss diereg_lbl

* Wires of the array
cpch  pch_b vss {22f + 32*slice_pch_cap}
cftr  ftr   vss {10.5f + 32*slice_ftr_cap}
clea  lea   vss 16f
cleab lea_b vss 16f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* One read: the clock rises at 1 ns and falls at 6 ns. The output latches
* start closed on 0.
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
.ic v(xg15.s)={vdd} v(xg15.sb)=0
* Bypass skips the evaluation of the many devices that stay still.
.option bypass=1
.tran 0.02n 11n
.save v(clk) v(en_b) v(lea) i(vdut)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata enable.dat v(clk) v(en_b) v(lea) i(vdut)
rusage time
.endc
.end

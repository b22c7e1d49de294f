* ============================================================================
* ctrlhold.sp : input hold of the control logic at its pins
* ============================================================================
.param wire=1
.include ../spice/diereg_rport.spice
.include ../spice/diereg_wport.spice
.include ../build/ctrl/diereg_ctrl.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0
vclk  s_clk 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0)
vrst  s_rst_n 0 PWL(0 0 0.95n 0 1.05n {vdd})
xbclk s_clk vss vss vbn vbn clk sky130_fd_sc_hd__clkbuf_8
xbrst s_rst_n vss vss vbn vbn rst_n sky130_fd_sc_hd__buf_2

* The clock pin carries the three port enables, the 15 fF of wire of the
* macro's netlist and the harness's 32 capture loads.
xpa ra_l0 ra_l1 ra_l2 ra_l3 clk fen_l rst_n rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15 pcha_b lea lea_b ftra vdd vss diereg_rport
xpb rb_l0 rb_l1 rb_l2 rb_l3 clk fen_l rst_n rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 pchb_b leb leb_b ftrb vdd vss diereg_rport
xpw wa_q0 wa_q1 wa_q2 wa_q3 clk we_q rst_n wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15 wen wen_b vdd vss diereg_wport
cclk clk vss 15f
xlclk0 clk vss vss vbn vbn nclk0 sky130_fd_sc_hd__buf_2
xlclk1 clk vss vss vbn vbn nclk1 sky130_fd_sc_hd__buf_2
xlclk2 clk vss vss vbn vbn nclk2 sky130_fd_sc_hd__buf_2
xlclk3 clk vss vss vbn vbn nclk3 sky130_fd_sc_hd__buf_2
xlclk4 clk vss vss vbn vbn nclk4 sky130_fd_sc_hd__buf_2
xlclk5 clk vss vss vbn vbn nclk5 sky130_fd_sc_hd__buf_2
xlclk6 clk vss vss vbn vbn nclk6 sky130_fd_sc_hd__buf_2
xlclk7 clk vss vss vbn vbn nclk7 sky130_fd_sc_hd__buf_2
xlclk8 clk vss vss vbn vbn nclk8 sky130_fd_sc_hd__buf_2
xlclk9 clk vss vss vbn vbn nclk9 sky130_fd_sc_hd__buf_2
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
* Inputs
* ----------------------------------------------------------------------------
* Every input rises at 8 ns and falls again after the 15 ns edge, each bit
* of a field one step later than the one before, so the edge captures 1
* wherever the hold is met.
vwd0 s_wd0 0 PWL(0 0 7.95n 0 8.05n {vdd} 14.850n {vdd} 14.950n 0)
vwd1 s_wd1 0 PWL(0 0 7.95n 0 8.05n {vdd} 14.890n {vdd} 14.990n 0)
vwd2 s_wd2 0 PWL(0 0 7.95n 0 8.05n {vdd} 14.930n {vdd} 15.030n 0)
vwd3 s_wd3 0 PWL(0 0 7.95n 0 8.05n {vdd} 14.970n {vdd} 15.070n 0)
vwd4 s_wd4 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.010n {vdd} 15.110n 0)
vwd5 s_wd5 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.050n {vdd} 15.150n 0)
vwd6 s_wd6 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.090n {vdd} 15.190n 0)
vwd7 s_wd7 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.130n {vdd} 15.230n 0)
vwd8 s_wd8 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.170n {vdd} 15.270n 0)
vwd9 s_wd9 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.210n {vdd} 15.310n 0)
vwd10 s_wd10 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.250n {vdd} 15.350n 0)
vwd11 s_wd11 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.290n {vdd} 15.390n 0)
vwd12 s_wd12 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.330n {vdd} 15.430n 0)
vwd13 s_wd13 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.370n {vdd} 15.470n 0)
vwd14 s_wd14 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.410n {vdd} 15.510n 0)
vwd15 s_wd15 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.450n {vdd} 15.550n 0)
vra0 s_ra0 0 PWL(0 0 7.95n 0 8.05n {vdd} 14.850n {vdd} 14.950n 0)
vra1 s_ra1 0 PWL(0 0 7.95n 0 8.05n {vdd} 14.950n {vdd} 15.050n 0)
vra2 s_ra2 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.050n {vdd} 15.150n 0)
vra3 s_ra3 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.150n {vdd} 15.250n 0)
vrb0 s_rb0 0 PWL(0 0 7.95n 0 8.05n {vdd} 14.900n {vdd} 15.000n 0)
vrb1 s_rb1 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.000n {vdd} 15.100n 0)
vrb2 s_rb2 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.100n {vdd} 15.200n 0)
vrb3 s_rb3 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.200n {vdd} 15.300n 0)
vwa0 s_wa0 0 PWL(0 0 7.95n 0 8.05n {vdd} 14.950n {vdd} 15.050n 0)
vwa1 s_wa1 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.050n {vdd} 15.150n 0)
vwa2 s_wa2 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.150n {vdd} 15.250n 0)
vwa3 s_wa3 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.250n {vdd} 15.350n 0)
vfen s_fen 0 PWL(0 0 7.95n 0 8.05n {vdd} 15.150n {vdd} 15.250n 0)
vwe s_we 0 0
xbwd0 s_wd0 vss vss vbn vbn wd0 sky130_fd_sc_hd__buf_2
xbwd1 s_wd1 vss vss vbn vbn wd1 sky130_fd_sc_hd__buf_2
xbwd2 s_wd2 vss vss vbn vbn wd2 sky130_fd_sc_hd__buf_2
xbwd3 s_wd3 vss vss vbn vbn wd3 sky130_fd_sc_hd__buf_2
xbwd4 s_wd4 vss vss vbn vbn wd4 sky130_fd_sc_hd__buf_2
xbwd5 s_wd5 vss vss vbn vbn wd5 sky130_fd_sc_hd__buf_2
xbwd6 s_wd6 vss vss vbn vbn wd6 sky130_fd_sc_hd__buf_2
xbwd7 s_wd7 vss vss vbn vbn wd7 sky130_fd_sc_hd__buf_2
xbwd8 s_wd8 vss vss vbn vbn wd8 sky130_fd_sc_hd__buf_2
xbwd9 s_wd9 vss vss vbn vbn wd9 sky130_fd_sc_hd__buf_2
xbwd10 s_wd10 vss vss vbn vbn wd10 sky130_fd_sc_hd__buf_2
xbwd11 s_wd11 vss vss vbn vbn wd11 sky130_fd_sc_hd__buf_2
xbwd12 s_wd12 vss vss vbn vbn wd12 sky130_fd_sc_hd__buf_2
xbwd13 s_wd13 vss vss vbn vbn wd13 sky130_fd_sc_hd__buf_2
xbwd14 s_wd14 vss vss vbn vbn wd14 sky130_fd_sc_hd__buf_2
xbwd15 s_wd15 vss vss vbn vbn wd15 sky130_fd_sc_hd__buf_2
xbra0 s_ra0 vss vss vbn vbn ra0 sky130_fd_sc_hd__buf_2
xbra1 s_ra1 vss vss vbn vbn ra1 sky130_fd_sc_hd__buf_2
xbra2 s_ra2 vss vss vbn vbn ra2 sky130_fd_sc_hd__buf_2
xbra3 s_ra3 vss vss vbn vbn ra3 sky130_fd_sc_hd__buf_2
xbrb0 s_rb0 vss vss vbn vbn rb0 sky130_fd_sc_hd__buf_2
xbrb1 s_rb1 vss vss vbn vbn rb1 sky130_fd_sc_hd__buf_2
xbrb2 s_rb2 vss vss vbn vbn rb2 sky130_fd_sc_hd__buf_2
xbrb3 s_rb3 vss vss vbn vbn rb3 sky130_fd_sc_hd__buf_2
xbwa0 s_wa0 vss vss vbn vbn wa0 sky130_fd_sc_hd__buf_2
xbwa1 s_wa1 vss vss vbn vbn wa1 sky130_fd_sc_hd__buf_2
xbwa2 s_wa2 vss vss vbn vbn wa2 sky130_fd_sc_hd__buf_2
xbwa3 s_wa3 vss vss vbn vbn wa3 sky130_fd_sc_hd__buf_2
xbfen s_fen vss vss vbn vbn fen sky130_fd_sc_hd__buf_2
xbwe s_we vss vss vbn vbn we sky130_fd_sc_hd__buf_2

xctrl clk rst_n fen ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we
+ ra_l0 ra_l1 ra_l2 ra_l3 rb_l0 rb_l1 rb_l2 rb_l3 fen_l wa_q0 wa_q1 wa_q2 wa_q3
+ wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15 we_q vdd vss diereg_ctrl

.control
set num_threads=1
tran 5p 20n
let half = v(vdd)[0] / 2
meas tran t_ins0 trig v(clk) val=$&half rise=2 targ v(xctrl.clk_b1_0) val=$&half rise=2
meas tran t_ins1 trig v(clk) val=$&half rise=2 targ v(xctrl.clk_b1_1) val=$&half rise=2
meas tran t_pin trig v(s_clk) val=$&half rise=2 targ v(clk) val=$&half rise=2
meas tran t_din trig v(s_wd0) val=$&half fall=1 targ v(wd0) val=$&half fall=1
meas tran wd_q0 find v(wd_q0) at=19.5n
meas tran wd_q1 find v(wd_q1) at=19.5n
meas tran wd_q2 find v(wd_q2) at=19.5n
meas tran wd_q3 find v(wd_q3) at=19.5n
meas tran wd_q4 find v(wd_q4) at=19.5n
meas tran wd_q5 find v(wd_q5) at=19.5n
meas tran wd_q6 find v(wd_q6) at=19.5n
meas tran wd_q7 find v(wd_q7) at=19.5n
meas tran wd_q8 find v(wd_q8) at=19.5n
meas tran wd_q9 find v(wd_q9) at=19.5n
meas tran wd_q10 find v(wd_q10) at=19.5n
meas tran wd_q11 find v(wd_q11) at=19.5n
meas tran wd_q12 find v(wd_q12) at=19.5n
meas tran wd_q13 find v(wd_q13) at=19.5n
meas tran wd_q14 find v(wd_q14) at=19.5n
meas tran wd_q15 find v(wd_q15) at=19.5n
meas tran ra_l0 find v(ra_l0) at=19.5n
meas tran ra_l1 find v(ra_l1) at=19.5n
meas tran ra_l2 find v(ra_l2) at=19.5n
meas tran ra_l3 find v(ra_l3) at=19.5n
meas tran rb_l0 find v(rb_l0) at=19.5n
meas tran rb_l1 find v(rb_l1) at=19.5n
meas tran rb_l2 find v(rb_l2) at=19.5n
meas tran rb_l3 find v(rb_l3) at=19.5n
meas tran wa_q0 find v(wa_q0) at=19.5n
meas tran wa_q1 find v(wa_q1) at=19.5n
meas tran wa_q2 find v(wa_q2) at=19.5n
meas tran wa_q3 find v(wa_q3) at=19.5n
meas tran fen_l find v(fen_l) at=19.5n
.endc
.end

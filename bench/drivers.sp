* ============================================================================
* drivers.sp : bench supplies, input drivers, output capture and loads
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The macro has its own supply so that its current is measured alone. The
* drivers and capture flip-flops run from the bench supply.
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------
* The clock buffer also clocks the 32 capture flip-flops, so the macro and
* its load see one edge.
xbclk s_clk vss vss vbn vbn clk sky130_fd_sc_hd__clkbuf_8
xbrst_n  s_rst_n  vss vss vbn vbn rst_n  sky130_fd_sc_hd__buf_2
xbfen    s_fen    vss vss vbn vbn fen    sky130_fd_sc_hd__buf_2
xbra0    s_ra0    vss vss vbn vbn ra0    sky130_fd_sc_hd__buf_2
xbra1    s_ra1    vss vss vbn vbn ra1    sky130_fd_sc_hd__buf_2
xbra2    s_ra2    vss vss vbn vbn ra2    sky130_fd_sc_hd__buf_2
xbra3    s_ra3    vss vss vbn vbn ra3    sky130_fd_sc_hd__buf_2
xbrb0    s_rb0    vss vss vbn vbn rb0    sky130_fd_sc_hd__buf_2
xbrb1    s_rb1    vss vss vbn vbn rb1    sky130_fd_sc_hd__buf_2
xbrb2    s_rb2    vss vss vbn vbn rb2    sky130_fd_sc_hd__buf_2
xbrb3    s_rb3    vss vss vbn vbn rb3    sky130_fd_sc_hd__buf_2
xbwa0    s_wa0    vss vss vbn vbn wa0    sky130_fd_sc_hd__buf_2
xbwa1    s_wa1    vss vss vbn vbn wa1    sky130_fd_sc_hd__buf_2
xbwa2    s_wa2    vss vss vbn vbn wa2    sky130_fd_sc_hd__buf_2
xbwa3    s_wa3    vss vss vbn vbn wa3    sky130_fd_sc_hd__buf_2
xbwd0    s_wd0    vss vss vbn vbn wd0    sky130_fd_sc_hd__buf_2
xbwd1    s_wd1    vss vss vbn vbn wd1    sky130_fd_sc_hd__buf_2
xbwd2    s_wd2    vss vss vbn vbn wd2    sky130_fd_sc_hd__buf_2
xbwd3    s_wd3    vss vss vbn vbn wd3    sky130_fd_sc_hd__buf_2
xbwd4    s_wd4    vss vss vbn vbn wd4    sky130_fd_sc_hd__buf_2
xbwd5    s_wd5    vss vss vbn vbn wd5    sky130_fd_sc_hd__buf_2
xbwd6    s_wd6    vss vss vbn vbn wd6    sky130_fd_sc_hd__buf_2
xbwd7    s_wd7    vss vss vbn vbn wd7    sky130_fd_sc_hd__buf_2
xbwd8    s_wd8    vss vss vbn vbn wd8    sky130_fd_sc_hd__buf_2
xbwd9    s_wd9    vss vss vbn vbn wd9    sky130_fd_sc_hd__buf_2
xbwd10   s_wd10   vss vss vbn vbn wd10   sky130_fd_sc_hd__buf_2
xbwd11   s_wd11   vss vss vbn vbn wd11   sky130_fd_sc_hd__buf_2
xbwd12   s_wd12   vss vss vbn vbn wd12   sky130_fd_sc_hd__buf_2
xbwd13   s_wd13   vss vss vbn vbn wd13   sky130_fd_sc_hd__buf_2
xbwd14   s_wd14   vss vss vbn vbn wd14   sky130_fd_sc_hd__buf_2
xbwd15   s_wd15   vss vss vbn vbn wd15   sky130_fd_sc_hd__buf_2
xbwe     s_we     vss vss vbn vbn we     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Output capture and load
* ----------------------------------------------------------------------------
xfa0  clk qa0  vss vss vbn vbn fa0  sky130_fd_sc_hd__dfxtp_1
xfa1  clk qa1  vss vss vbn vbn fa1  sky130_fd_sc_hd__dfxtp_1
xfa2  clk qa2  vss vss vbn vbn fa2  sky130_fd_sc_hd__dfxtp_1
xfa3  clk qa3  vss vss vbn vbn fa3  sky130_fd_sc_hd__dfxtp_1
xfa4  clk qa4  vss vss vbn vbn fa4  sky130_fd_sc_hd__dfxtp_1
xfa5  clk qa5  vss vss vbn vbn fa5  sky130_fd_sc_hd__dfxtp_1
xfa6  clk qa6  vss vss vbn vbn fa6  sky130_fd_sc_hd__dfxtp_1
xfa7  clk qa7  vss vss vbn vbn fa7  sky130_fd_sc_hd__dfxtp_1
xfa8  clk qa8  vss vss vbn vbn fa8  sky130_fd_sc_hd__dfxtp_1
xfa9  clk qa9  vss vss vbn vbn fa9  sky130_fd_sc_hd__dfxtp_1
xfa10 clk qa10 vss vss vbn vbn fa10 sky130_fd_sc_hd__dfxtp_1
xfa11 clk qa11 vss vss vbn vbn fa11 sky130_fd_sc_hd__dfxtp_1
xfa12 clk qa12 vss vss vbn vbn fa12 sky130_fd_sc_hd__dfxtp_1
xfa13 clk qa13 vss vss vbn vbn fa13 sky130_fd_sc_hd__dfxtp_1
xfa14 clk qa14 vss vss vbn vbn fa14 sky130_fd_sc_hd__dfxtp_1
xfa15 clk qa15 vss vss vbn vbn fa15 sky130_fd_sc_hd__dfxtp_1
xfb0  clk qb0  vss vss vbn vbn fb0  sky130_fd_sc_hd__dfxtp_1
xfb1  clk qb1  vss vss vbn vbn fb1  sky130_fd_sc_hd__dfxtp_1
xfb2  clk qb2  vss vss vbn vbn fb2  sky130_fd_sc_hd__dfxtp_1
xfb3  clk qb3  vss vss vbn vbn fb3  sky130_fd_sc_hd__dfxtp_1
xfb4  clk qb4  vss vss vbn vbn fb4  sky130_fd_sc_hd__dfxtp_1
xfb5  clk qb5  vss vss vbn vbn fb5  sky130_fd_sc_hd__dfxtp_1
xfb6  clk qb6  vss vss vbn vbn fb6  sky130_fd_sc_hd__dfxtp_1
xfb7  clk qb7  vss vss vbn vbn fb7  sky130_fd_sc_hd__dfxtp_1
xfb8  clk qb8  vss vss vbn vbn fb8  sky130_fd_sc_hd__dfxtp_1
xfb9  clk qb9  vss vss vbn vbn fb9  sky130_fd_sc_hd__dfxtp_1
xfb10 clk qb10 vss vss vbn vbn fb10 sky130_fd_sc_hd__dfxtp_1
xfb11 clk qb11 vss vss vbn vbn fb11 sky130_fd_sc_hd__dfxtp_1
xfb12 clk qb12 vss vss vbn vbn fb12 sky130_fd_sc_hd__dfxtp_1
xfb13 clk qb13 vss vss vbn vbn fb13 sky130_fd_sc_hd__dfxtp_1
xfb14 clk qb14 vss vss vbn vbn fb14 sky130_fd_sc_hd__dfxtp_1
xfb15 clk qb15 vss vss vbn vbn fb15 sky130_fd_sc_hd__dfxtp_1
cqa0   qa0   vss 10f
cqa1   qa1   vss 10f
cqa2   qa2   vss 10f
cqa3   qa3   vss 10f
cqa4   qa4   vss 10f
cqa5   qa5   vss 10f
cqa6   qa6   vss 10f
cqa7   qa7   vss 10f
cqa8   qa8   vss 10f
cqa9   qa9   vss 10f
cqa10  qa10  vss 10f
cqa11  qa11  vss 10f
cqa12  qa12  vss 10f
cqa13  qa13  vss 10f
cqa14  qa14  vss 10f
cqa15  qa15  vss 10f
cqb0   qb0   vss 10f
cqb1   qb1   vss 10f
cqb2   qb2   vss 10f
cqb3   qb3   vss 10f
cqb4   qb4   vss 10f
cqb5   qb5   vss 10f
cqb6   qb6   vss 10f
cqb7   qb7   vss 10f
cqb8   qb8   vss 10f
cqb9   qb9   vss 10f
cqb10  qb10  vss 10f
cqb11  qb11  vss 10f
cqb12  qb12  vss 10f
cqb13  qb13  vss 10f
cqb14  qb14  vss 10f
cqb15  qb15  vss 10f

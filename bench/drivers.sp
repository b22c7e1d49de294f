* ============================================================================
* drivers.sp : bench supplies, input drivers and loads
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The macro has its own supply so that its current is measured alone. The
* drivers and loads run from the bench supply.
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------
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
* Clock load
* ----------------------------------------------------------------------------
* A buffer input stands for the clock pin of each of the 32 flip-flops that
* capture qa and qb (1.73 fF against 1.79 fF in the kit's tt Liberty). It
* holds the edge at the clk pin within 3 ps and its slew within 13 ps of
* the flip-flops' at every corner (clockload bench).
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
* Output load
* ----------------------------------------------------------------------------
* Each output drives a buffer input in place of a flip-flop's D pin (1.73 fF
* against 1.68 fF) and 10 fF of wire.
xlqa0  qa0  vss vss vbn vbn nqa0  sky130_fd_sc_hd__buf_2
xlqa1  qa1  vss vss vbn vbn nqa1  sky130_fd_sc_hd__buf_2
xlqa2  qa2  vss vss vbn vbn nqa2  sky130_fd_sc_hd__buf_2
xlqa3  qa3  vss vss vbn vbn nqa3  sky130_fd_sc_hd__buf_2
xlqa4  qa4  vss vss vbn vbn nqa4  sky130_fd_sc_hd__buf_2
xlqa5  qa5  vss vss vbn vbn nqa5  sky130_fd_sc_hd__buf_2
xlqa6  qa6  vss vss vbn vbn nqa6  sky130_fd_sc_hd__buf_2
xlqa7  qa7  vss vss vbn vbn nqa7  sky130_fd_sc_hd__buf_2
xlqa8  qa8  vss vss vbn vbn nqa8  sky130_fd_sc_hd__buf_2
xlqa9  qa9  vss vss vbn vbn nqa9  sky130_fd_sc_hd__buf_2
xlqa10 qa10 vss vss vbn vbn nqa10 sky130_fd_sc_hd__buf_2
xlqa11 qa11 vss vss vbn vbn nqa11 sky130_fd_sc_hd__buf_2
xlqa12 qa12 vss vss vbn vbn nqa12 sky130_fd_sc_hd__buf_2
xlqa13 qa13 vss vss vbn vbn nqa13 sky130_fd_sc_hd__buf_2
xlqa14 qa14 vss vss vbn vbn nqa14 sky130_fd_sc_hd__buf_2
xlqa15 qa15 vss vss vbn vbn nqa15 sky130_fd_sc_hd__buf_2
xlqb0  qb0  vss vss vbn vbn nqb0  sky130_fd_sc_hd__buf_2
xlqb1  qb1  vss vss vbn vbn nqb1  sky130_fd_sc_hd__buf_2
xlqb2  qb2  vss vss vbn vbn nqb2  sky130_fd_sc_hd__buf_2
xlqb3  qb3  vss vss vbn vbn nqb3  sky130_fd_sc_hd__buf_2
xlqb4  qb4  vss vss vbn vbn nqb4  sky130_fd_sc_hd__buf_2
xlqb5  qb5  vss vss vbn vbn nqb5  sky130_fd_sc_hd__buf_2
xlqb6  qb6  vss vss vbn vbn nqb6  sky130_fd_sc_hd__buf_2
xlqb7  qb7  vss vss vbn vbn nqb7  sky130_fd_sc_hd__buf_2
xlqb8  qb8  vss vss vbn vbn nqb8  sky130_fd_sc_hd__buf_2
xlqb9  qb9  vss vss vbn vbn nqb9  sky130_fd_sc_hd__buf_2
xlqb10 qb10 vss vss vbn vbn nqb10 sky130_fd_sc_hd__buf_2
xlqb11 qb11 vss vss vbn vbn nqb11 sky130_fd_sc_hd__buf_2
xlqb12 qb12 vss vss vbn vbn nqb12 sky130_fd_sc_hd__buf_2
xlqb13 qb13 vss vss vbn vbn nqb13 sky130_fd_sc_hd__buf_2
xlqb14 qb14 vss vss vbn vbn nqb14 sky130_fd_sc_hd__buf_2
xlqb15 qb15 vss vss vbn vbn nqb15 sky130_fd_sc_hd__buf_2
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

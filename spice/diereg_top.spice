* ============================================================================
* diereg_top.spice : control logic, ports and wire loads of the top level
* ============================================================================

* This file is included inside the subcircuits diereg and diereg_onecol, so
* it holds no .subckt of its own.

* Control logic, kit cells
xctrl clk rst_n fen ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we
+ ra_l0 ra_l1 ra_l2 ra_l3 rb_l0 rb_l1 rb_l2 rb_l3 fen_l wa_q0 wa_q1 wa_q2 wa_q3
+ wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15 we_q vdd vss diereg_ctrl

* Ports
xporta ra_l0 ra_l1 ra_l2 ra_l3 clk fen_l rst_n rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ pcha_b lea lea_b ftra vdd vss diereg_rport
xportb rb_l0 rb_l1 rb_l2 rb_l3 clk fen_l rst_n rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pchb_b leb leb_b ftrb vdd vss diereg_rport
xportw wa_q0 wa_q1 wa_q2 wa_q3 clk we_q rst_n wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wen wen_b vdd vss diereg_wport

* Wire loads: data registers to the drivers 40 um, latched controls 70 um
cwd0     wd_q0   vss  {6f*wire}
cwd1     wd_q1   vss  {6f*wire}
cwd2     wd_q2   vss  {6f*wire}
cwd3     wd_q3   vss  {6f*wire}
cwd4     wd_q4   vss  {6f*wire}
cwd5     wd_q5   vss  {6f*wire}
cwd6     wd_q6   vss  {6f*wire}
cwd7     wd_q7   vss  {6f*wire}
cwd8     wd_q8   vss  {6f*wire}
cwd9     wd_q9   vss  {6f*wire}
cwd10    wd_q10  vss  {6f*wire}
cwd11    wd_q11  vss  {6f*wire}
cwd12    wd_q12  vss  {6f*wire}
cwd13    wd_q13  vss  {6f*wire}
cwd14    wd_q14  vss  {6f*wire}
cwd15    wd_q15  vss  {6f*wire}
cfen     fen_l   vss  {10f*wire}
cweq     we_q    vss  {10f*wire}
cclk     clk     vss  {15f*wire}

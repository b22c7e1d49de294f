* ============================================================================
* diereg.spice : 16x16 register file, two read ports, one write port
* ============================================================================

* Wire-load scale of the top-level and port estimates
.param wire=1

.include diereg_slice.spice
.include diereg_column.spice
.include diereg_array.spice
.include diereg_rport.spice
.include diereg_wport.spice

.subckt diereg clk rst_n fen ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ vdd vss

.include diereg_top.spice

* Array
* The supplies lead the array's 108 ports. ngspice renames a node that
* shares its name with a parameter (vdd) when it stands past the 99th node
* of an instance, which left the whole array unpowered.
xarray vdd vss wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15 wen wen_b
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ diereg_array
.ends diereg

* ============================================================================
* harness.sp : whole macro with its bench drivers and loads
* ============================================================================

.include ../spice/diereg.spice
.include ../build/ctrl/diereg_ctrl.spice
.include drivers.sp

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut clk rst_n fen ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ vdd vss diereg

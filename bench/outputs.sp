* ============================================================================
* outputs.sp : saved clock and data outputs of the macro
* ============================================================================
.save v(clk)
.save v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15)
.save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)

* Column list of wrdata. ngspice runs the control sections in deck order,
* so a bench includes this file ahead of its own.
.control
set outputs = ( v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) )
.endc

* ============================================================================
* diereg_slice.spice : half-column slice, eight cells and two local bit lines
* ============================================================================

* Devices only: this is the LVS reference of the drawn slice, whose
* extraction supplies the wiring capacitance.

.subckt diereg_slice bl blb wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ pcha_b pchb_b ftra ftrb lbla lblb vdd vss

* Cells
xc0 bl blb wlw0 rwla0 rwlb0 lbla lblb vga vgb vdd vss diereg_cell
xc1 bl blb wlw1 rwla1 rwlb1 lbla lblb vga vgb vdd vss diereg_cell
xc2 bl blb wlw2 rwla2 rwlb2 lbla lblb vga vgb vdd vss diereg_cell
xc3 bl blb wlw3 rwla3 rwlb3 lbla lblb vga vgb vdd vss diereg_cell
xc4 bl blb wlw4 rwla4 rwlb4 lbla lblb vga vgb vdd vss diereg_cell
xc5 bl blb wlw5 rwla5 rwlb5 lbla lblb vga vgb vdd vss diereg_cell
xc6 bl blb wlw6 rwla6 rwlb6 lbla lblb vga vgb vdd vss diereg_cell
xc7 bl blb wlw7 rwla7 rwlb7 lbla lblb vga vgb vdd vss diereg_cell

* Local bit lines
xla lbla vga pcha_b ftra vdd vss diereg_lbl
xlb lblb vgb pchb_b ftrb vdd vss diereg_lbl
.ends diereg_slice

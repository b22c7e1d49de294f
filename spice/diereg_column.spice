* ============================================================================
* diereg_column.spice : one data bit, two slices, merge, latch, driver
* ============================================================================

.subckt diereg_column wd wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa qb vdd vss

* Slices, words 0 to 7 and 8 to 15
xs0 bl blb wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ pcha_b pchb_b ftra ftrb la0 lb0 vdd vss diereg_slice
xs1 bl blb wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb la1 lb1 vdd vss diereg_slice

* Merge and output latches
xga la0 la1 gbla pcha_b lea lea_b qa vdd vss diereg_gbl
xgb lb0 lb1 gblb pchb_b leb leb_b qb vdd vss diereg_gbl

* Write driver
xw wd wen wen_b bl blb vdd vss diereg_wrdrv

* Wire outside the slices, at 0.15 fF/um. The extracted slices carry the bit
* lines over their own 49 um, so only the run through the merge block and
* down to the write driver is left (12 um). Each local bit line reaches its
* NAND2 over 3 um, and the global bit lines keep their 40 um.
cbl    bl     vss  1.8f
cblb   blb    vss  1.8f
cla0   la0    vss  0.45f
cla1   la1    vss  0.45f
clb0   lb0    vss  0.45f
clb1   lb1    vss  0.45f
cga    gbla   vss  6.0f
cgb    gblb   vss  6.0f
.ends diereg_column

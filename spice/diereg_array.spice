* ============================================================================
* diereg_array.spice : sixteen columns and their shared wires
* ============================================================================

.subckt diereg_array vdd vss wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wen wen_b
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15

* Columns, bit 0 nearest the decoders
xcol0 wd0 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa0 qb0 vdd vss diereg_column
xcol1 wd1 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa1 qb1 vdd vss diereg_column
xcol2 wd2 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa2 qb2 vdd vss diereg_column
xcol3 wd3 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa3 qb3 vdd vss diereg_column
xcol4 wd4 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa4 qb4 vdd vss diereg_column
xcol5 wd5 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa5 qb5 vdd vss diereg_column
xcol6 wd6 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa6 qb6 vdd vss diereg_column
xcol7 wd7 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa7 qb7 vdd vss diereg_column
xcol8 wd8 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa8 qb8 vdd vss diereg_column
xcol9 wd9 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa9 qb9 vdd vss diereg_column
xcol10 wd10 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa10 qb10 vdd vss diereg_column
xcol11 wd11 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa11 qb11 vdd vss diereg_column
xcol12 wd12 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa12 qb12 vdd vss diereg_column
xcol13 wd13 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa13 qb13 vdd vss diereg_column
xcol14 wd14 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa14 qb14 vdd vss diereg_column
xcol15 wd15 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa15 qb15 vdd vss diereg_column

* Word line wires: the extracted slices carry each line across the 16
* columns, so only the 5 um from its driver to column 0 is left.
crwla0    rwla0   vss  0.75f
crwlb0    rwlb0   vss  0.75f
cwlw0     wlw0    vss  0.75f
crwla1    rwla1   vss  0.75f
crwlb1    rwlb1   vss  0.75f
cwlw1     wlw1    vss  0.75f
crwla2    rwla2   vss  0.75f
crwlb2    rwlb2   vss  0.75f
cwlw2     wlw2    vss  0.75f
crwla3    rwla3   vss  0.75f
crwlb3    rwlb3   vss  0.75f
cwlw3     wlw3    vss  0.75f
crwla4    rwla4   vss  0.75f
crwlb4    rwlb4   vss  0.75f
cwlw4     wlw4    vss  0.75f
crwla5    rwla5   vss  0.75f
crwlb5    rwlb5   vss  0.75f
cwlw5     wlw5    vss  0.75f
crwla6    rwla6   vss  0.75f
crwlb6    rwlb6   vss  0.75f
cwlw6     wlw6    vss  0.75f
crwla7    rwla7   vss  0.75f
crwlb7    rwlb7   vss  0.75f
cwlw7     wlw7    vss  0.75f
crwla8    rwla8   vss  0.75f
crwlb8    rwlb8   vss  0.75f
cwlw8     wlw8    vss  0.75f
crwla9    rwla9   vss  0.75f
crwlb9    rwlb9   vss  0.75f
cwlw9     wlw9    vss  0.75f
crwla10   rwla10  vss  0.75f
crwlb10   rwlb10  vss  0.75f
cwlw10    wlw10   vss  0.75f
crwla11   rwla11  vss  0.75f
crwlb11   rwlb11  vss  0.75f
cwlw11    wlw11   vss  0.75f
crwla12   rwla12  vss  0.75f
crwlb12   rwlb12  vss  0.75f
cwlw12    wlw12   vss  0.75f
crwla13   rwla13  vss  0.75f
crwlb13   rwlb13  vss  0.75f
cwlw13    wlw13   vss  0.75f
crwla14   rwla14  vss  0.75f
crwlb14   rwlb14  vss  0.75f
cwlw14    wlw14   vss  0.75f
crwla15   rwla15  vss  0.75f
crwlb15   rwlb15  vss  0.75f
cwlw15    wlw15   vss  0.75f

* Clock and enable wires: rows of 74 um with a 70 um spine. The slices now
* carry their own precharge and footer rows, which leaves the spine on the
* footer enables and the spine and merge row on the precharge lines.
cpcha     pcha_b  vss  22f
cpchb     pchb_b  vss  22f
cftra     ftra    vss  10.5f
cftrb     ftrb    vss  10.5f
clea      lea     vss  16f
cleab     lea_b   vss  16f
cleb      leb     vss  16f
clebb     leb_b   vss  16f
cwen      wen     vss  14f
cwenb     wen_b   vss  14f
.ends diereg_array

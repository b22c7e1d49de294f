* ============================================================================
* diereg_onecol.spice : macro with one whole column, for the wake bench
* ============================================================================

* Column 15 is whole. Every other column keeps what loads the nets that the
* wake read drives: its four local bit lines (precharge and footer gates),
* both merges and output latches, and the cells of words 14 and 15 on the
* word lines that the wake bench reads.

* Wire-load scale of the top-level and port estimates
.param wire=1

.include diereg_slice.spice
.include diereg_column.spice
.include diereg_rport.spice
.include diereg_wport.spice

* ----------------------------------------------------------------------------
* Load of one other column
* ----------------------------------------------------------------------------
* Its bit lines float, since no write driver stands on them.

.subckt diereg_colload wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb
+ lea lea_b leb leb_b qa qb vdd vss

* Cells of words 14 and 15, in the upper slice
xc14 bl blb wlw14 rwla14 rwlb14 la1 lb1 va1 vb1 vdd vss diereg_cell
xc15 bl blb wlw15 rwla15 rwlb15 la1 lb1 va1 vb1 vdd vss diereg_cell

* Local bit lines of both slices
xla0 la0 va0 pcha_b ftra vdd vss diereg_lbl
xlb0 lb0 vb0 pchb_b ftrb vdd vss diereg_lbl
xla1 la1 va1 pcha_b ftra vdd vss diereg_lbl
xlb1 lb1 vb1 pchb_b ftrb vdd vss diereg_lbl

* Merge and output latches
xga la0 la1 gbla pcha_b lea lea_b qa vdd vss diereg_gbl
xgb lb0 lb1 gblb pchb_b leb leb_b qb vdd vss diereg_gbl
.ends diereg_colload

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
* The pins are those of diereg, so the whole-macro harness drives it. Bits 0
* to 14 of qa and qb come from the column loads and read only words 14 and 15.

.subckt diereg_onecol clk rst_n fen ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ vdd vss

.include diereg_top.spice

* Column 15
xcol15 wd_q15 wen wen_b wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa15 qb15 vdd vss diereg_column

* Loads of columns 0 to 14
xload0  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa0  qb0  vdd vss diereg_colload
xload1  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa1  qb1  vdd vss diereg_colload
xload2  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa2  qb2  vdd vss diereg_colload
xload3  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa3  qb3  vdd vss diereg_colload
xload4  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa4  qb4  vdd vss diereg_colload
xload5  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa5  qb5  vdd vss diereg_colload
xload6  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa6  qb6  vdd vss diereg_colload
xload7  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa7  qb7  vdd vss diereg_colload
xload8  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa8  qb8  vdd vss diereg_colload
xload9  wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa9  qb9  vdd vss diereg_colload
xload10 wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa10 qb10 vdd vss diereg_colload
xload11 wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa11 qb11 vdd vss diereg_colload
xload12 wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa12 qb12 vdd vss diereg_colload
xload13 wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa13 qb13 vdd vss diereg_colload
xload14 wlw14 wlw15 rwla14 rwla15 rwlb14 rwlb15 pcha_b pchb_b ftra ftrb lea lea_b leb leb_b qa14 qb14 vdd vss diereg_colload

* Wire loads of the array: word lines 74 um, clock and enable rows of 74 um
* with a 70 um spine. The load columns carry no extracted wiring, so the
* word, precharge and footer lines keep their whole runs, which the array
* level trims to what its slices do not carry. Column 15's share of each
* run is counted twice.
crwla0    rwla0   vss  11f
crwlb0    rwlb0   vss  11f
cwlw0     wlw0    vss  11f
crwla1    rwla1   vss  11f
crwlb1    rwlb1   vss  11f
cwlw1     wlw1    vss  11f
crwla2    rwla2   vss  11f
crwlb2    rwlb2   vss  11f
cwlw2     wlw2    vss  11f
crwla3    rwla3   vss  11f
crwlb3    rwlb3   vss  11f
cwlw3     wlw3    vss  11f
crwla4    rwla4   vss  11f
crwlb4    rwlb4   vss  11f
cwlw4     wlw4    vss  11f
crwla5    rwla5   vss  11f
crwlb5    rwlb5   vss  11f
cwlw5     wlw5    vss  11f
crwla6    rwla6   vss  11f
crwlb6    rwlb6   vss  11f
cwlw6     wlw6    vss  11f
crwla7    rwla7   vss  11f
crwlb7    rwlb7   vss  11f
cwlw7     wlw7    vss  11f
crwla8    rwla8   vss  11f
crwlb8    rwlb8   vss  11f
cwlw8     wlw8    vss  11f
crwla9    rwla9   vss  11f
crwlb9    rwlb9   vss  11f
cwlw9     wlw9    vss  11f
crwla10   rwla10  vss  11f
crwlb10   rwlb10  vss  11f
cwlw10    wlw10   vss  11f
crwla11   rwla11  vss  11f
crwlb11   rwlb11  vss  11f
cwlw11    wlw11   vss  11f
crwla12   rwla12  vss  11f
crwlb12   rwlb12  vss  11f
cwlw12    wlw12   vss  11f
crwla13   rwla13  vss  11f
crwlb13   rwlb13  vss  11f
cwlw13    wlw13   vss  11f
crwla14   rwla14  vss  11f
crwlb14   rwlb14  vss  11f
cwlw14    wlw14   vss  11f
crwla15   rwla15  vss  11f
crwlb15   rwlb15  vss  11f
cwlw15    wlw15   vss  11f
cpcha     pcha_b  vss  45f
cpchb     pchb_b  vss  45f
cftra     ftra    vss  31f
cftrb     ftrb    vss  31f
clea      lea     vss  16f
cleab     lea_b   vss  16f
cleb      leb     vss  16f
clebb     leb_b   vss  16f
cwen      wen     vss  14f
cwenb     wen_b   vss  14f
.ends diereg_onecol

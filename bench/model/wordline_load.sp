* ============================================================================
* wordline_load.sp : read word lines across the other fifteen columns
* ============================================================================

* Each column's upper slice is extracted and carries its own share of the
* word line wire. Rows 7 (word 15) and 5 (word 13) are the ones read.
.subckt model_wordline rwl7 rwl5 pch_b ftr vdd vss
xs0  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la0 lb0 vdd vss diereg_slice
xs1  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la1 lb1 vdd vss diereg_slice
xs2  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la2 lb2 vdd vss diereg_slice
xs3  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la3 lb3 vdd vss diereg_slice
xs4  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la4 lb4 vdd vss diereg_slice
xs5  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la5 lb5 vdd vss diereg_slice
xs6  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la6 lb6 vdd vss diereg_slice
xs7  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la7 lb7 vdd vss diereg_slice
xs8  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la8 lb8 vdd vss diereg_slice
xs9  vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la9 lb9 vdd vss diereg_slice
xs10 vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la10 lb10 vdd vss diereg_slice
xs11 vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la11 lb11 vdd vss diereg_slice
xs12 vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la12 lb12 vdd vss diereg_slice
xs13 vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la13 lb13 vdd vss diereg_slice
xs14 vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss rwl5 vss rwl7
+ vss vss vss vss vss vss vss vss pch_b pch_b ftr ftr la14 lb14 vdd vss diereg_slice

* Local bit line wire to each NAND2
cla0  la0  vss 0.45f
clb0  lb0  vss 0.45f
cla1  la1  vss 0.45f
clb1  lb1  vss 0.45f
cla2  la2  vss 0.45f
clb2  lb2  vss 0.45f
cla3  la3  vss 0.45f
clb3  lb3  vss 0.45f
cla4  la4  vss 0.45f
clb4  lb4  vss 0.45f
cla5  la5  vss 0.45f
clb5  lb5  vss 0.45f
cla6  la6  vss 0.45f
clb6  lb6  vss 0.45f
cla7  la7  vss 0.45f
clb7  lb7  vss 0.45f
cla8  la8  vss 0.45f
clb8  lb8  vss 0.45f
cla9  la9  vss 0.45f
clb9  lb9  vss 0.45f
cla10 la10 vss 0.45f
clb10 lb10 vss 0.45f
cla11 la11 vss 0.45f
clb11 lb11 vss 0.45f
cla12 la12 vss 0.45f
clb12 lb12 vss 0.45f
cla13 la13 vss 0.45f
clb13 lb13 vss 0.45f
cla14 la14 vss 0.45f
clb14 lb14 vss 0.45f
.ends model_wordline

* ----------------------------------------------------------------------------
* Cell contents
* ----------------------------------------------------------------------------
* Word 15 holds FFFF and word 13 5555, as in the access contents. Every other
* cell holds 0, so that none starts between its two states.
.ic v(xwl.xs0.xc7_q)={vdd} v(xwl.xs0.xc7_qb)=0 v(xwl.xs0.xc5_q)={vdd} v(xwl.xs0.xc5_qb)=0
.ic v(xwl.xs0.xc0_q)=0 v(xwl.xs0.xc0_qb)={vdd} v(xwl.xs0.xc1_q)=0 v(xwl.xs0.xc1_qb)={vdd} v(xwl.xs0.xc2_q)=0 v(xwl.xs0.xc2_qb)={vdd} v(xwl.xs0.xc3_q)=0 v(xwl.xs0.xc3_qb)={vdd} v(xwl.xs0.xc4_q)=0 v(xwl.xs0.xc4_qb)={vdd} v(xwl.xs0.xc6_q)=0 v(xwl.xs0.xc6_qb)={vdd}
.ic v(xwl.xs1.xc7_q)={vdd} v(xwl.xs1.xc7_qb)=0 v(xwl.xs1.xc5_q)=0 v(xwl.xs1.xc5_qb)={vdd}
.ic v(xwl.xs1.xc0_q)=0 v(xwl.xs1.xc0_qb)={vdd} v(xwl.xs1.xc1_q)=0 v(xwl.xs1.xc1_qb)={vdd} v(xwl.xs1.xc2_q)=0 v(xwl.xs1.xc2_qb)={vdd} v(xwl.xs1.xc3_q)=0 v(xwl.xs1.xc3_qb)={vdd} v(xwl.xs1.xc4_q)=0 v(xwl.xs1.xc4_qb)={vdd} v(xwl.xs1.xc6_q)=0 v(xwl.xs1.xc6_qb)={vdd}
.ic v(xwl.xs2.xc7_q)={vdd} v(xwl.xs2.xc7_qb)=0 v(xwl.xs2.xc5_q)={vdd} v(xwl.xs2.xc5_qb)=0
.ic v(xwl.xs2.xc0_q)=0 v(xwl.xs2.xc0_qb)={vdd} v(xwl.xs2.xc1_q)=0 v(xwl.xs2.xc1_qb)={vdd} v(xwl.xs2.xc2_q)=0 v(xwl.xs2.xc2_qb)={vdd} v(xwl.xs2.xc3_q)=0 v(xwl.xs2.xc3_qb)={vdd} v(xwl.xs2.xc4_q)=0 v(xwl.xs2.xc4_qb)={vdd} v(xwl.xs2.xc6_q)=0 v(xwl.xs2.xc6_qb)={vdd}
.ic v(xwl.xs3.xc7_q)={vdd} v(xwl.xs3.xc7_qb)=0 v(xwl.xs3.xc5_q)=0 v(xwl.xs3.xc5_qb)={vdd}
.ic v(xwl.xs3.xc0_q)=0 v(xwl.xs3.xc0_qb)={vdd} v(xwl.xs3.xc1_q)=0 v(xwl.xs3.xc1_qb)={vdd} v(xwl.xs3.xc2_q)=0 v(xwl.xs3.xc2_qb)={vdd} v(xwl.xs3.xc3_q)=0 v(xwl.xs3.xc3_qb)={vdd} v(xwl.xs3.xc4_q)=0 v(xwl.xs3.xc4_qb)={vdd} v(xwl.xs3.xc6_q)=0 v(xwl.xs3.xc6_qb)={vdd}
.ic v(xwl.xs4.xc7_q)={vdd} v(xwl.xs4.xc7_qb)=0 v(xwl.xs4.xc5_q)={vdd} v(xwl.xs4.xc5_qb)=0
.ic v(xwl.xs4.xc0_q)=0 v(xwl.xs4.xc0_qb)={vdd} v(xwl.xs4.xc1_q)=0 v(xwl.xs4.xc1_qb)={vdd} v(xwl.xs4.xc2_q)=0 v(xwl.xs4.xc2_qb)={vdd} v(xwl.xs4.xc3_q)=0 v(xwl.xs4.xc3_qb)={vdd} v(xwl.xs4.xc4_q)=0 v(xwl.xs4.xc4_qb)={vdd} v(xwl.xs4.xc6_q)=0 v(xwl.xs4.xc6_qb)={vdd}
.ic v(xwl.xs5.xc7_q)={vdd} v(xwl.xs5.xc7_qb)=0 v(xwl.xs5.xc5_q)=0 v(xwl.xs5.xc5_qb)={vdd}
.ic v(xwl.xs5.xc0_q)=0 v(xwl.xs5.xc0_qb)={vdd} v(xwl.xs5.xc1_q)=0 v(xwl.xs5.xc1_qb)={vdd} v(xwl.xs5.xc2_q)=0 v(xwl.xs5.xc2_qb)={vdd} v(xwl.xs5.xc3_q)=0 v(xwl.xs5.xc3_qb)={vdd} v(xwl.xs5.xc4_q)=0 v(xwl.xs5.xc4_qb)={vdd} v(xwl.xs5.xc6_q)=0 v(xwl.xs5.xc6_qb)={vdd}
.ic v(xwl.xs6.xc7_q)={vdd} v(xwl.xs6.xc7_qb)=0 v(xwl.xs6.xc5_q)={vdd} v(xwl.xs6.xc5_qb)=0
.ic v(xwl.xs6.xc0_q)=0 v(xwl.xs6.xc0_qb)={vdd} v(xwl.xs6.xc1_q)=0 v(xwl.xs6.xc1_qb)={vdd} v(xwl.xs6.xc2_q)=0 v(xwl.xs6.xc2_qb)={vdd} v(xwl.xs6.xc3_q)=0 v(xwl.xs6.xc3_qb)={vdd} v(xwl.xs6.xc4_q)=0 v(xwl.xs6.xc4_qb)={vdd} v(xwl.xs6.xc6_q)=0 v(xwl.xs6.xc6_qb)={vdd}
.ic v(xwl.xs7.xc7_q)={vdd} v(xwl.xs7.xc7_qb)=0 v(xwl.xs7.xc5_q)=0 v(xwl.xs7.xc5_qb)={vdd}
.ic v(xwl.xs7.xc0_q)=0 v(xwl.xs7.xc0_qb)={vdd} v(xwl.xs7.xc1_q)=0 v(xwl.xs7.xc1_qb)={vdd} v(xwl.xs7.xc2_q)=0 v(xwl.xs7.xc2_qb)={vdd} v(xwl.xs7.xc3_q)=0 v(xwl.xs7.xc3_qb)={vdd} v(xwl.xs7.xc4_q)=0 v(xwl.xs7.xc4_qb)={vdd} v(xwl.xs7.xc6_q)=0 v(xwl.xs7.xc6_qb)={vdd}
.ic v(xwl.xs8.xc7_q)={vdd} v(xwl.xs8.xc7_qb)=0 v(xwl.xs8.xc5_q)={vdd} v(xwl.xs8.xc5_qb)=0
.ic v(xwl.xs8.xc0_q)=0 v(xwl.xs8.xc0_qb)={vdd} v(xwl.xs8.xc1_q)=0 v(xwl.xs8.xc1_qb)={vdd} v(xwl.xs8.xc2_q)=0 v(xwl.xs8.xc2_qb)={vdd} v(xwl.xs8.xc3_q)=0 v(xwl.xs8.xc3_qb)={vdd} v(xwl.xs8.xc4_q)=0 v(xwl.xs8.xc4_qb)={vdd} v(xwl.xs8.xc6_q)=0 v(xwl.xs8.xc6_qb)={vdd}
.ic v(xwl.xs9.xc7_q)={vdd} v(xwl.xs9.xc7_qb)=0 v(xwl.xs9.xc5_q)=0 v(xwl.xs9.xc5_qb)={vdd}
.ic v(xwl.xs9.xc0_q)=0 v(xwl.xs9.xc0_qb)={vdd} v(xwl.xs9.xc1_q)=0 v(xwl.xs9.xc1_qb)={vdd} v(xwl.xs9.xc2_q)=0 v(xwl.xs9.xc2_qb)={vdd} v(xwl.xs9.xc3_q)=0 v(xwl.xs9.xc3_qb)={vdd} v(xwl.xs9.xc4_q)=0 v(xwl.xs9.xc4_qb)={vdd} v(xwl.xs9.xc6_q)=0 v(xwl.xs9.xc6_qb)={vdd}
.ic v(xwl.xs10.xc7_q)={vdd} v(xwl.xs10.xc7_qb)=0 v(xwl.xs10.xc5_q)={vdd} v(xwl.xs10.xc5_qb)=0
.ic v(xwl.xs10.xc0_q)=0 v(xwl.xs10.xc0_qb)={vdd} v(xwl.xs10.xc1_q)=0 v(xwl.xs10.xc1_qb)={vdd} v(xwl.xs10.xc2_q)=0 v(xwl.xs10.xc2_qb)={vdd} v(xwl.xs10.xc3_q)=0 v(xwl.xs10.xc3_qb)={vdd} v(xwl.xs10.xc4_q)=0 v(xwl.xs10.xc4_qb)={vdd} v(xwl.xs10.xc6_q)=0 v(xwl.xs10.xc6_qb)={vdd}
.ic v(xwl.xs11.xc7_q)={vdd} v(xwl.xs11.xc7_qb)=0 v(xwl.xs11.xc5_q)=0 v(xwl.xs11.xc5_qb)={vdd}
.ic v(xwl.xs11.xc0_q)=0 v(xwl.xs11.xc0_qb)={vdd} v(xwl.xs11.xc1_q)=0 v(xwl.xs11.xc1_qb)={vdd} v(xwl.xs11.xc2_q)=0 v(xwl.xs11.xc2_qb)={vdd} v(xwl.xs11.xc3_q)=0 v(xwl.xs11.xc3_qb)={vdd} v(xwl.xs11.xc4_q)=0 v(xwl.xs11.xc4_qb)={vdd} v(xwl.xs11.xc6_q)=0 v(xwl.xs11.xc6_qb)={vdd}
.ic v(xwl.xs12.xc7_q)={vdd} v(xwl.xs12.xc7_qb)=0 v(xwl.xs12.xc5_q)={vdd} v(xwl.xs12.xc5_qb)=0
.ic v(xwl.xs12.xc0_q)=0 v(xwl.xs12.xc0_qb)={vdd} v(xwl.xs12.xc1_q)=0 v(xwl.xs12.xc1_qb)={vdd} v(xwl.xs12.xc2_q)=0 v(xwl.xs12.xc2_qb)={vdd} v(xwl.xs12.xc3_q)=0 v(xwl.xs12.xc3_qb)={vdd} v(xwl.xs12.xc4_q)=0 v(xwl.xs12.xc4_qb)={vdd} v(xwl.xs12.xc6_q)=0 v(xwl.xs12.xc6_qb)={vdd}
.ic v(xwl.xs13.xc7_q)={vdd} v(xwl.xs13.xc7_qb)=0 v(xwl.xs13.xc5_q)=0 v(xwl.xs13.xc5_qb)={vdd}
.ic v(xwl.xs13.xc0_q)=0 v(xwl.xs13.xc0_qb)={vdd} v(xwl.xs13.xc1_q)=0 v(xwl.xs13.xc1_qb)={vdd} v(xwl.xs13.xc2_q)=0 v(xwl.xs13.xc2_qb)={vdd} v(xwl.xs13.xc3_q)=0 v(xwl.xs13.xc3_qb)={vdd} v(xwl.xs13.xc4_q)=0 v(xwl.xs13.xc4_qb)={vdd} v(xwl.xs13.xc6_q)=0 v(xwl.xs13.xc6_qb)={vdd}
.ic v(xwl.xs14.xc7_q)={vdd} v(xwl.xs14.xc7_qb)=0 v(xwl.xs14.xc5_q)={vdd} v(xwl.xs14.xc5_qb)=0
.ic v(xwl.xs14.xc0_q)=0 v(xwl.xs14.xc0_qb)={vdd} v(xwl.xs14.xc1_q)=0 v(xwl.xs14.xc1_qb)={vdd} v(xwl.xs14.xc2_q)=0 v(xwl.xs14.xc2_qb)={vdd} v(xwl.xs14.xc3_q)=0 v(xwl.xs14.xc3_qb)={vdd} v(xwl.xs14.xc4_q)=0 v(xwl.xs14.xc4_qb)={vdd} v(xwl.xs14.xc6_q)=0 v(xwl.xs14.xc6_qb)={vdd}

* ============================================================================
* diereg_rport.spice : read port decoder, enable and word line drivers
* ============================================================================

.subckt diereg_rport a0 a1 a2 a3 clk fen_l rst_n rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pch_b le le_b ftr vdd vss

* Predecoders and enable
xpl a0 a1 pl0 pl1 pl2 pl3 vdd vss diereg_predec
xph a2 a3 ph0 ph1 ph2 ph3 vdd vss diereg_predec
xen clk fen_l rst_n en_b pch_b le le_b ftr vdd vss diereg_rden

* Final decoders and word line drivers
xd0  pl0 ph0 en_b y0 vdd vss diereg_dec
xd1  pl1 ph0 en_b y1 vdd vss diereg_dec
xd2  pl2 ph0 en_b y2 vdd vss diereg_dec
xd3  pl3 ph0 en_b y3 vdd vss diereg_dec
xd4  pl0 ph1 en_b y4 vdd vss diereg_dec
xd5  pl1 ph1 en_b y5 vdd vss diereg_dec
xd6  pl2 ph1 en_b y6 vdd vss diereg_dec
xd7  pl3 ph1 en_b y7 vdd vss diereg_dec
xd8  pl0 ph2 en_b y8 vdd vss diereg_dec
xd9  pl1 ph2 en_b y9 vdd vss diereg_dec
xd10 pl2 ph2 en_b y10 vdd vss diereg_dec
xd11 pl3 ph2 en_b y11 vdd vss diereg_dec
xd12 pl0 ph3 en_b y12 vdd vss diereg_dec
xd13 pl1 ph3 en_b y13 vdd vss diereg_dec
xd14 pl2 ph3 en_b y14 vdd vss diereg_dec
xd15 pl3 ph3 en_b y15 vdd vss diereg_dec
xr0  y0 rwl0 vdd vss diereg_wldrv
xr1  y1 rwl1 vdd vss diereg_wldrv
xr2  y2 rwl2 vdd vss diereg_wldrv
xr3  y3 rwl3 vdd vss diereg_wldrv
xr4  y4 rwl4 vdd vss diereg_wldrv
xr5  y5 rwl5 vdd vss diereg_wldrv
xr6  y6 rwl6 vdd vss diereg_wldrv
xr7  y7 rwl7 vdd vss diereg_wldrv
xr8  y8 rwl8 vdd vss diereg_wldrv
xr9  y9 rwl9 vdd vss diereg_wldrv
xr10 y10 rwl10 vdd vss diereg_wldrv
xr11 y11 rwl11 vdd vss diereg_wldrv
xr12 y12 rwl12 vdd vss diereg_wldrv
xr13 y13 rwl13 vdd vss diereg_wldrv
xr14 y14 rwl14 vdd vss diereg_wldrv
xr15 y15 rwl15 vdd vss diereg_wldrv

* Wire loads: predecoded lines and enable along 16 rows, 54 um at 0.15 fF/um
cpl0     pl0    vss  {8.1f*wire}
cpl1     pl1    vss  {8.1f*wire}
cpl2     pl2    vss  {8.1f*wire}
cpl3     pl3    vss  {8.1f*wire}
cph0     ph0    vss  {8.1f*wire}
cph1     ph1    vss  {8.1f*wire}
cph2     ph2    vss  {8.1f*wire}
cph3     ph3    vss  {8.1f*wire}
cen_b    en_b   vss  {8.1f*wire}
.ends diereg_rport

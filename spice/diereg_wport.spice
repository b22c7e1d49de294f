* ============================================================================
* diereg_wport.spice : write port decoder, enable and word line drivers
* ============================================================================

.subckt diereg_wport a0 a1 a2 a3 clk we_q rst_n wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wen wen_b vdd vss

* Predecoders and enable
xpl a0 a1 pl0 pl1 pl2 pl3 vdd vss diereg_predec
xph a2 a3 ph0 ph1 ph2 ph3 vdd vss diereg_predec
xen clk we_q rst_n enw_b wen wen_b vdd vss diereg_wren

* Final decoders and word line drivers
xd0  pl0 ph0 enw_b y0 vdd vss diereg_dec
xd1  pl1 ph0 enw_b y1 vdd vss diereg_dec
xd2  pl2 ph0 enw_b y2 vdd vss diereg_dec
xd3  pl3 ph0 enw_b y3 vdd vss diereg_dec
xd4  pl0 ph1 enw_b y4 vdd vss diereg_dec
xd5  pl1 ph1 enw_b y5 vdd vss diereg_dec
xd6  pl2 ph1 enw_b y6 vdd vss diereg_dec
xd7  pl3 ph1 enw_b y7 vdd vss diereg_dec
xd8  pl0 ph2 enw_b y8 vdd vss diereg_dec
xd9  pl1 ph2 enw_b y9 vdd vss diereg_dec
xd10 pl2 ph2 enw_b y10 vdd vss diereg_dec
xd11 pl3 ph2 enw_b y11 vdd vss diereg_dec
xd12 pl0 ph3 enw_b y12 vdd vss diereg_dec
xd13 pl1 ph3 enw_b y13 vdd vss diereg_dec
xd14 pl2 ph3 enw_b y14 vdd vss diereg_dec
xd15 pl3 ph3 enw_b y15 vdd vss diereg_dec
xr0  y0 wlw0 vdd vss diereg_wldrvw
xr1  y1 wlw1 vdd vss diereg_wldrvw
xr2  y2 wlw2 vdd vss diereg_wldrvw
xr3  y3 wlw3 vdd vss diereg_wldrvw
xr4  y4 wlw4 vdd vss diereg_wldrvw
xr5  y5 wlw5 vdd vss diereg_wldrvw
xr6  y6 wlw6 vdd vss diereg_wldrvw
xr7  y7 wlw7 vdd vss diereg_wldrvw
xr8  y8 wlw8 vdd vss diereg_wldrvw
xr9  y9 wlw9 vdd vss diereg_wldrvw
xr10 y10 wlw10 vdd vss diereg_wldrvw
xr11 y11 wlw11 vdd vss diereg_wldrvw
xr12 y12 wlw12 vdd vss diereg_wldrvw
xr13 y13 wlw13 vdd vss diereg_wldrvw
xr14 y14 wlw14 vdd vss diereg_wldrvw
xr15 y15 wlw15 vdd vss diereg_wldrvw

* Wire loads: predecoded lines and enable along 16 rows, 54 um at 0.15 fF/um
cpl0     pl0    vss  {8.1f*wire}
cpl1     pl1    vss  {8.1f*wire}
cpl2     pl2    vss  {8.1f*wire}
cpl3     pl3    vss  {8.1f*wire}
cph0     ph0    vss  {8.1f*wire}
cph1     ph1    vss  {8.1f*wire}
cph2     ph2    vss  {8.1f*wire}
cph3     ph3    vss  {8.1f*wire}
cenw_b   enw_b  vss  {8.1f*wire}
.ends diereg_wport

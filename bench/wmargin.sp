* ============================================================================
* wmargin.sp : write margin of the bit cell
* ============================================================================

.param tr=0.1n
.param tramp=200n
.param over=1.3
.param wire=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The word line driver runs from a slow ramp, so the word line follows it and
* the cells flip at their own write threshold. The ramp goes on past the
* supply to 1.3 times it at the same slope, so a cell that cannot be written
* at the supply still gives a margin, a negative one, and not a void run.
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vbw   vbw   0 {over*vdd}
vss   vss   0 0
vwl   vwl   0 pwl(0 0 5n 0 {5n+tramp} {vdd} {5n+over*tramp} {over*vdd})

* ----------------------------------------------------------------------------
* One row of sixteen cells, each written 0 over a stored 1
* ----------------------------------------------------------------------------
* The driver input stands at the top of the ramp, so its first stage stays
* off above the supply.
xbwl swl vss vss vbw vbw wlin sky130_fd_sc_hd__buf_2
xwl wlin wl vwl vss diereg_wldrvw
vswl swl 0 {over*vdd}
cwl wl vss {11f*wire}

xbwe swe vss vss vbn vbn wen sky130_fd_sc_hd__buf_2
xbwb swb vss vss vbn vbn wen_b sky130_fd_sc_hd__buf_2
vswe swe 0 {vdd}
vswb swb 0 0
xbwd swd vss vss vbn vbn wd sky130_fd_sc_hd__buf_2
vswd swd 0 0

xc0 bl0 blb0 wl vss vss lbla0 lblb0 vss vss vdd vss diereg_cell
xw0 wd wen wen_b bl0 blb0 vdd vss diereg_wrdrv
cbl0 bl0 vss {9.6f*wire}
cblb0 blb0 vss {9.6f*wire}
clba0 lbla0 vss {4.1f*wire}
clbb0 lblb0 vss {4.1f*wire}
xc1 bl1 blb1 wl vss vss lbla1 lblb1 vss vss vdd vss diereg_cell
xw1 wd wen wen_b bl1 blb1 vdd vss diereg_wrdrv
cbl1 bl1 vss {9.6f*wire}
cblb1 blb1 vss {9.6f*wire}
clba1 lbla1 vss {4.1f*wire}
clbb1 lblb1 vss {4.1f*wire}
xc2 bl2 blb2 wl vss vss lbla2 lblb2 vss vss vdd vss diereg_cell
xw2 wd wen wen_b bl2 blb2 vdd vss diereg_wrdrv
cbl2 bl2 vss {9.6f*wire}
cblb2 blb2 vss {9.6f*wire}
clba2 lbla2 vss {4.1f*wire}
clbb2 lblb2 vss {4.1f*wire}
xc3 bl3 blb3 wl vss vss lbla3 lblb3 vss vss vdd vss diereg_cell
xw3 wd wen wen_b bl3 blb3 vdd vss diereg_wrdrv
cbl3 bl3 vss {9.6f*wire}
cblb3 blb3 vss {9.6f*wire}
clba3 lbla3 vss {4.1f*wire}
clbb3 lblb3 vss {4.1f*wire}
xc4 bl4 blb4 wl vss vss lbla4 lblb4 vss vss vdd vss diereg_cell
xw4 wd wen wen_b bl4 blb4 vdd vss diereg_wrdrv
cbl4 bl4 vss {9.6f*wire}
cblb4 blb4 vss {9.6f*wire}
clba4 lbla4 vss {4.1f*wire}
clbb4 lblb4 vss {4.1f*wire}
xc5 bl5 blb5 wl vss vss lbla5 lblb5 vss vss vdd vss diereg_cell
xw5 wd wen wen_b bl5 blb5 vdd vss diereg_wrdrv
cbl5 bl5 vss {9.6f*wire}
cblb5 blb5 vss {9.6f*wire}
clba5 lbla5 vss {4.1f*wire}
clbb5 lblb5 vss {4.1f*wire}
xc6 bl6 blb6 wl vss vss lbla6 lblb6 vss vss vdd vss diereg_cell
xw6 wd wen wen_b bl6 blb6 vdd vss diereg_wrdrv
cbl6 bl6 vss {9.6f*wire}
cblb6 blb6 vss {9.6f*wire}
clba6 lbla6 vss {4.1f*wire}
clbb6 lblb6 vss {4.1f*wire}
xc7 bl7 blb7 wl vss vss lbla7 lblb7 vss vss vdd vss diereg_cell
xw7 wd wen wen_b bl7 blb7 vdd vss diereg_wrdrv
cbl7 bl7 vss {9.6f*wire}
cblb7 blb7 vss {9.6f*wire}
clba7 lbla7 vss {4.1f*wire}
clbb7 lblb7 vss {4.1f*wire}
xc8 bl8 blb8 wl vss vss lbla8 lblb8 vss vss vdd vss diereg_cell
xw8 wd wen wen_b bl8 blb8 vdd vss diereg_wrdrv
cbl8 bl8 vss {9.6f*wire}
cblb8 blb8 vss {9.6f*wire}
clba8 lbla8 vss {4.1f*wire}
clbb8 lblb8 vss {4.1f*wire}
xc9 bl9 blb9 wl vss vss lbla9 lblb9 vss vss vdd vss diereg_cell
xw9 wd wen wen_b bl9 blb9 vdd vss diereg_wrdrv
cbl9 bl9 vss {9.6f*wire}
cblb9 blb9 vss {9.6f*wire}
clba9 lbla9 vss {4.1f*wire}
clbb9 lblb9 vss {4.1f*wire}
xc10 bl10 blb10 wl vss vss lbla10 lblb10 vss vss vdd vss diereg_cell
xw10 wd wen wen_b bl10 blb10 vdd vss diereg_wrdrv
cbl10 bl10 vss {9.6f*wire}
cblb10 blb10 vss {9.6f*wire}
clba10 lbla10 vss {4.1f*wire}
clbb10 lblb10 vss {4.1f*wire}
xc11 bl11 blb11 wl vss vss lbla11 lblb11 vss vss vdd vss diereg_cell
xw11 wd wen wen_b bl11 blb11 vdd vss diereg_wrdrv
cbl11 bl11 vss {9.6f*wire}
cblb11 blb11 vss {9.6f*wire}
clba11 lbla11 vss {4.1f*wire}
clbb11 lblb11 vss {4.1f*wire}
xc12 bl12 blb12 wl vss vss lbla12 lblb12 vss vss vdd vss diereg_cell
xw12 wd wen wen_b bl12 blb12 vdd vss diereg_wrdrv
cbl12 bl12 vss {9.6f*wire}
cblb12 blb12 vss {9.6f*wire}
clba12 lbla12 vss {4.1f*wire}
clbb12 lblb12 vss {4.1f*wire}
xc13 bl13 blb13 wl vss vss lbla13 lblb13 vss vss vdd vss diereg_cell
xw13 wd wen wen_b bl13 blb13 vdd vss diereg_wrdrv
cbl13 bl13 vss {9.6f*wire}
cblb13 blb13 vss {9.6f*wire}
clba13 lbla13 vss {4.1f*wire}
clbb13 lblb13 vss {4.1f*wire}
xc14 bl14 blb14 wl vss vss lbla14 lblb14 vss vss vdd vss diereg_cell
xw14 wd wen wen_b bl14 blb14 vdd vss diereg_wrdrv
cbl14 bl14 vss {9.6f*wire}
cblb14 blb14 vss {9.6f*wire}
clba14 lbla14 vss {4.1f*wire}
clbb14 lblb14 vss {4.1f*wire}
xc15 bl15 blb15 wl vss vss lbla15 lblb15 vss vss vdd vss diereg_cell
xw15 wd wen wen_b bl15 blb15 vdd vss diereg_wrdrv
cbl15 bl15 vss {9.6f*wire}
cblb15 blb15 vss {9.6f*wire}
clba15 lbla15 vss {4.1f*wire}
clbb15 lblb15 vss {4.1f*wire}

.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)={vdd} v(xc15.qb)=0

.tran 0.1n {10n+over*tramp}
.save v(vdd) v(wl) v(xc15.q) v(xc15.qb) v(xc0.q) v(xc0.qb)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The far cell is judged; the near one is printed beside it.
.control
set num_threads=1
run
meas tran vwl_flip find v(wl) when v(xc15.q)=v(xc15.qb) cross=1
meas tran vwl_flip_near find v(wl) when v(xc0.q)=v(xc0.qb) cross=1
let vsup = v(vdd)[0]
let margin_mv = (vsup - vwl_flip) * 1000
print margin_mv
.endc
.end

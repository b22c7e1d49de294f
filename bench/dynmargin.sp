* dynmargin : local bit line dynamic-node margin over a 5 ns evaluation
* ============================================================================
* dynmargin.sp : local bit line dynamic-node margin
* ============================================================================
.include ../spice/diereg_slice.spice

.param tr=0.1n
.param tpre=4n
.param teval=5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0

* ----------------------------------------------------------------------------
* Slice under test
* ----------------------------------------------------------------------------
* Cell 0 is read and holds 0, cells 1 to 7 hold 1 and leak into the line.
xs bl blb wlo wlo wlo wlo wlo wlo wlo wlo
+ rwl0 wlo wlo wlo wlo wlo wlo wlo
+ wlo wlo wlo wlo wlo wlo wlo wlo
+ pch_b pch_b ftr ftr lbla lblb vdd vss diereg_slice

* Word line 0 through its own driver, the others held low by theirs
xbwl swl vss vss vbn vbn wlin sky130_fd_sc_hd__buf_2
xwl0 wlin rwl0 vdd vss diereg_wldrv
xwlo vss wlo vdd vss diereg_wldrv

* Next stage: the column merge, the other slice's line precharged high
xg lbla lblhi gbl pch_b le le_b q vdd vss diereg_gbl
xgb lblb lblhi gblb pch_b le le_b qb vdd vss diereg_gbl
xhi lblhi vgx pch_b ftr vdd vss diereg_lbl

* Bit lines idle, held by the write driver
xw vss vss vdd bl blb vdd vss diereg_wrdrv
cbl bl vss 9.6f
cblb blb vss 9.6f
cwl rwl0 vss 11f
cwlo wlo vss 11f
cq q vss 10f
cqb qb vss 10f

* Clock drivers
xbpc spc vss vss vbn vbn pch_b sky130_fd_sc_hd__buf_2
xbft sft vss vss vbn vbn ftr sky130_fd_sc_hd__buf_2
xble sle vss vss vbn vbn le sky130_fd_sc_hd__buf_2
xblb sleb vss vss vbn vbn le_b sky130_fd_sc_hd__buf_2
vpc  spc  0 pwl(0 0 {tpre} 0 {tpre+tr} {vdd})
vft  sft  0 {vdd}
vwl  swl  0 pwl(0 0 {tpre+0.3n} 0 {tpre+0.3n+tr} {vdd})
vle  sle  0 0
vleb sleb 0 {vdd}

* ----------------------------------------------------------------------------
* Threshold references
* ----------------------------------------------------------------------------
* Copies of the inverter and NAND2 with their input ramped slowly, so the
* switching point is where output and input cross.
xinv lblr vgr vdd vss vdd vss diereg_lbl
xnand lblr vdd gblr vdd le le_b qr vdd vss diereg_gbl
vr lblr 0 pwl(0 0 30n {vdd})

.ic v(xs.xc0.q)=0 v(xs.xc0.qb)={vdd}
.ic v(xs.xc1.q)={vdd} v(xs.xc1.qb)=0 v(xs.xc2.q)={vdd} v(xs.xc2.qb)=0
.ic v(xs.xc3.q)={vdd} v(xs.xc3.qb)=0 v(xs.xc4.q)={vdd} v(xs.xc4.qb)=0
.ic v(xs.xc5.q)={vdd} v(xs.xc5.qb)=0 v(xs.xc6.q)={vdd} v(xs.xc6.qb)=0
.ic v(xs.xc7.q)={vdd} v(xs.xc7.qb)=0

.tran 5p 30n
.save v(lbla) v(rwl0) v(lblr) v(xinv.lbln) v(xnand.nd) v(vdd)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Evaluation runs from the precharge release at 4 ns to 5 ns after the word
* line starts at 4.3 ns.
.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_eval   when v(rwl0)=$&half rise=1
meas tran lbl_min  min v(lbla) from=4n to=9.3n
meas tran vth_inv  find v(lblr) when v(xinv.lbln)=v(lblr) cross=1
meas tran vth_nand find v(lblr) when v(xnand.nd)=v(lblr) cross=1
let margin_mv = (lbl_min - vth_inv) * 1000
let inv_over_nand_mv = (vth_inv - vth_nand) * 1000
print margin_mv inv_over_nand_mv
.endc
.end

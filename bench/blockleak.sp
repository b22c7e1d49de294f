* blockleak : standby current of each block of the macro
* ============================================================================
* blockleak.sp : standby current of one instance of each block
* ============================================================================
.include ../build/ctrl/diereg_ctrl.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vss              vss              0  0
vdd_cell_zero    vdd_cell_zero    0  {vdd}
vdd_cell_one     vdd_cell_one     0  {vdd}
vdd_lbl          vdd_lbl          0  {vdd}
vdd_gbl          vdd_gbl          0  {vdd}
vdd_wldrv        vdd_wldrv        0  {vdd}
vdd_wldrvw       vdd_wldrvw       0  {vdd}
vdd_dec          vdd_dec          0  {vdd}
vdd_predec       vdd_predec       0  {vdd}
vdd_wrdrv        vdd_wrdrv        0  {vdd}
vdd_rden         vdd_rden         0  {vdd}
vdd_wren         vdd_wren         0  {vdd}
vdd_ctrl         vdd_ctrl         0  {vdd}

* ----------------------------------------------------------------------------
* Bit cells
* ----------------------------------------------------------------------------
* The last write left 1 on bl, so the cell that stores 0 leaks through both
* access devices and the cell that stores 1 through neither. The local bit
* lines are precharged and stand at the cell's own supply, so the read
* stacks are counted here.
xcell_zero  bl_zero blb_zero vss vss vss vdd_cell_zero vdd_cell_zero vga_zero vgb_zero vdd_cell_zero vss diereg_cell
xcell_one   bl_one  blb_one  vss vss vss vdd_cell_one  vdd_cell_one  vga_one  vgb_one  vdd_cell_one  vss diereg_cell
cbl_zero    bl_zero   vss  9.6f
cblb_zero   blb_zero  vss  9.6f
cvga_zero   vga_zero  vss  4.1f
cvgb_zero   vgb_zero  vss  4.1f
cbl_one     bl_one    vss  9.6f
cblb_one    blb_one   vss  9.6f
cvga_one    vga_one   vss  4.1f
cvgb_one    vgb_one   vss  4.1f

* ----------------------------------------------------------------------------
* Local and global bit lines
* ----------------------------------------------------------------------------
xlbl  lbl vg vss vss vdd_lbl vss diereg_lbl
clbl  lbl  vss  4.1f
cvg   vg   vss  4.1f

xgbl  vdd_gbl vdd_gbl gbl vss vss vdd_gbl q_gbl vdd_gbl vss diereg_gbl
cgbl  gbl  vss  6.0f

* ----------------------------------------------------------------------------
* Word line drivers, decoders and predecoders
* ----------------------------------------------------------------------------
* The latched addresses are 0, so most decoders see both predecoded lines
* low. The decoder is placed in that state.
xwldrv   vss wl_read  vdd_wldrv  vss diereg_wldrv
xwldrvw  vss wl_write vdd_wldrvw vss diereg_wldrvw
xdec     vss vss vdd_dec y_dec vdd_dec vss diereg_dec
xpredec  vss vss p0 p1 p2 p3 vdd_predec vss diereg_predec

* ----------------------------------------------------------------------------
* Write driver
* ----------------------------------------------------------------------------
xwrdrv     vdd_wrdrv vss vdd_wrdrv bl_wrdrv blb_wrdrv vdd_wrdrv vss diereg_wrdrv
cbl_wrdrv  bl_wrdrv   vss  9.6f
cblb_wrdrv blb_wrdrv  vss  9.6f

* ----------------------------------------------------------------------------
* Port enables
* ----------------------------------------------------------------------------
xrden  vss vss vdd_rden en_b_rden pch_b_rden le_rden le_b_rden ftr_rden vdd_rden vss diereg_rden
xwren  vss vss vdd_wren enw_b_wren wen_wren wen_b_wren vdd_wren vss diereg_wren

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
xctrl vss vdd_ctrl vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl
+ vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vss
+ ra_l0 ra_l1 ra_l2 ra_l3 rb_l0 rb_l1 rb_l2 rb_l3 fen_l wa_q0 wa_q1 wa_q2 wa_q3
+ wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15 we_q
+ vdd_ctrl vss diereg_ctrl

* ----------------------------------------------------------------------------
* Floating nodes at standby entry
* ----------------------------------------------------------------------------
* The virtual grounds start at 0, where the footers left them, and rise only
* by millivolts in the run. The read stacks therefore see the full supply,
* which overstates their share.
.ic v(xcell_zero.q)=0     v(xcell_zero.qb)={vdd}
.ic v(xcell_one.q)={vdd}  v(xcell_one.qb)=0
.ic v(bl_zero)={vdd}      v(blb_zero)=0
.ic v(bl_one)={vdd}       v(blb_one)=0
.ic v(vga_zero)=0         v(vgb_zero)=0
.ic v(vga_one)=0          v(vgb_one)=0
.ic v(vg)=0
.ic v(xgbl.s)={vdd}       v(xgbl.sb)=0
.ic v(bl_wrdrv)={vdd}     v(blb_wrdrv)=0

* The clock stays low, so the slave latches of the write registers hold
* what the last write left: wd at 1, wa and we at 0. The operating point
* finds no state for them by itself and can stop between the two.
.ic v(xctrl.xwa_q0.a_1108_47)=0        v(xctrl.xwa_q0.a_1283_21)={vdd}
.ic v(xctrl.xwa_q1.a_1108_47)=0        v(xctrl.xwa_q1.a_1283_21)={vdd}
.ic v(xctrl.xwa_q2.a_1108_47)=0        v(xctrl.xwa_q2.a_1283_21)={vdd}
.ic v(xctrl.xwa_q3.a_1108_47)=0        v(xctrl.xwa_q3.a_1283_21)={vdd}
.ic v(xctrl.xwd_q0.a_1108_47)={vdd}    v(xctrl.xwd_q0.a_1283_21)=0
.ic v(xctrl.xwd_q1.a_1108_47)={vdd}    v(xctrl.xwd_q1.a_1283_21)=0
.ic v(xctrl.xwd_q2.a_1108_47)={vdd}    v(xctrl.xwd_q2.a_1283_21)=0
.ic v(xctrl.xwd_q3.a_1108_47)={vdd}    v(xctrl.xwd_q3.a_1283_21)=0
.ic v(xctrl.xwd_q4.a_1108_47)={vdd}    v(xctrl.xwd_q4.a_1283_21)=0
.ic v(xctrl.xwd_q5.a_1108_47)={vdd}    v(xctrl.xwd_q5.a_1283_21)=0
.ic v(xctrl.xwd_q6.a_1108_47)={vdd}    v(xctrl.xwd_q6.a_1283_21)=0
.ic v(xctrl.xwd_q7.a_1108_47)={vdd}    v(xctrl.xwd_q7.a_1283_21)=0
.ic v(xctrl.xwd_q8.a_1108_47)={vdd}    v(xctrl.xwd_q8.a_1283_21)=0
.ic v(xctrl.xwd_q9.a_1108_47)={vdd}    v(xctrl.xwd_q9.a_1283_21)=0
.ic v(xctrl.xwd_q10.a_1108_47)={vdd}   v(xctrl.xwd_q10.a_1283_21)=0
.ic v(xctrl.xwd_q11.a_1108_47)={vdd}   v(xctrl.xwd_q11.a_1283_21)=0
.ic v(xctrl.xwd_q12.a_1108_47)={vdd}   v(xctrl.xwd_q12.a_1283_21)=0
.ic v(xctrl.xwd_q13.a_1108_47)={vdd}   v(xctrl.xwd_q13.a_1283_21)=0
.ic v(xctrl.xwd_q14.a_1108_47)={vdd}   v(xctrl.xwd_q14.a_1283_21)=0
.ic v(xctrl.xwd_q15.a_1108_47)={vdd}   v(xctrl.xwd_q15.a_1283_21)=0
.ic v(xctrl.xwe_q.a_1108_47)=0         v(xctrl.xwe_q.a_1283_21)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The default gmin of 1 pS puts about 2 pA across every junction, which is
* the size of a cell's leakage, so it is lowered here.
.options gmin=1e-15
.tran 0.1n 300n 0 2n

.meas tran idd_cell_zero_na  avg par('-i(vdd_cell_zero) * 1e9')  from=150n to=300n
.meas tran idd_cell_one_na   avg par('-i(vdd_cell_one) * 1e9')   from=150n to=300n
.meas tran idd_lbl_na        avg par('-i(vdd_lbl) * 1e9')        from=150n to=300n
.meas tran idd_gbl_na        avg par('-i(vdd_gbl) * 1e9')        from=150n to=300n
.meas tran idd_wldrv_na      avg par('-i(vdd_wldrv) * 1e9')      from=150n to=300n
.meas tran idd_wldrvw_na     avg par('-i(vdd_wldrvw) * 1e9')     from=150n to=300n
.meas tran idd_dec_na        avg par('-i(vdd_dec) * 1e9')        from=150n to=300n
.meas tran idd_predec_na     avg par('-i(vdd_predec) * 1e9')     from=150n to=300n
.meas tran idd_wrdrv_na      avg par('-i(vdd_wrdrv) * 1e9')      from=150n to=300n
.meas tran idd_rden_na       avg par('-i(vdd_rden) * 1e9')       from=150n to=300n
.meas tran idd_wren_na       avg par('-i(vdd_wren) * 1e9')       from=150n to=300n
.meas tran idd_ctrl_na       avg par('-i(vdd_ctrl) * 1e9')       from=150n to=300n

* Counts in the macro
.meas tran idd_cell_na  param='(idd_cell_zero_na + idd_cell_one_na) / 2'
.meas tran total_na     param='256 * idd_cell_na + 64 * idd_lbl_na + 32 * idd_gbl_na
+ + 32 * idd_wldrv_na + 16 * idd_wldrvw_na + 48 * idd_dec_na + 6 * idd_predec_na
+ + 16 * idd_wrdrv_na + 2 * idd_rden_na + idd_wren_na + idd_ctrl_na'

.control
set num_threads=1
.endc
.end

* ============================================================================
* blockleak.sp : standby current of each block in each standby state
* ============================================================================
.include ../build/ctrl/diereg_ctrl.spice

.param wire=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vss              vss              0  0
vdd_cell_zero        vdd_cell_zero        0  {vdd}
vdd_cell_one         vdd_cell_one         0  {vdd}
vdd_lbl              vdd_lbl              0  {vdd}
vdd_predec           vdd_predec           0  {vdd}
vdd_wldrv            vdd_wldrv            0  {vdd}
vdd_wldrvw           vdd_wldrvw           0  {vdd}
vdd_wldrvw_sel       vdd_wldrvw_sel       0  {vdd}
vdd_dec_off_00       vdd_dec_off_00       0  {vdd}
vdd_dec_off_01       vdd_dec_off_01       0  {vdd}
vdd_dec_off_10       vdd_dec_off_10       0  {vdd}
vdd_dec_off_11       vdd_dec_off_11       0  {vdd}
vdd_dec_on_00        vdd_dec_on_00        0  {vdd}
vdd_dec_on_01        vdd_dec_on_01        0  {vdd}
vdd_dec_on_10        vdd_dec_on_10        0  {vdd}
vdd_dec_on_11        vdd_dec_on_11        0  {vdd}
vdd_gbl              vdd_gbl              0  {vdd}
vdd_gbl_reset        vdd_gbl_reset        0  {vdd}
vdd_wrdrv            vdd_wrdrv            0  {vdd}
vdd_wrdrv_write      vdd_wrdrv_write      0  {vdd}
vdd_wrdrv_reset      vdd_wrdrv_reset      0  {vdd}
vdd_rden             vdd_rden             0  {vdd}
vdd_rden_reset       vdd_rden_reset       0  {vdd}
vdd_wren             vdd_wren             0  {vdd}
vdd_wren_write       vdd_wren_write       0  {vdd}
vdd_wren_reset       vdd_wren_reset       0  {vdd}
vdd_ctrl             vdd_ctrl             0  {vdd}
vdd_ctrl_write       vdd_ctrl_write       0  {vdd}
vdd_ctrl_reset       vdd_ctrl_reset       0  {vdd}

* ----------------------------------------------------------------------------
* Bit cells
* ----------------------------------------------------------------------------
* The last write left 1 on bl, so the cell that stores 0 leaks through both
* access devices and the cell that stores 1 through neither. The local bit
* lines are precharged and stand at the cell's own supply, so the read
* stacks are counted here.
xcell_zero  bl_zero blb_zero vss vss vss vdd_cell_zero vdd_cell_zero vga_zero vgb_zero vdd_cell_zero vss diereg_cell
xcell_one   bl_one  blb_one  vss vss vss vdd_cell_one  vdd_cell_one  vga_one  vgb_one  vdd_cell_one  vss diereg_cell
cbl_zero    bl_zero   vss  {9.6f*wire}
cblb_zero   blb_zero  vss  {9.6f*wire}
cvga_zero   vga_zero  vss  {4.1f*wire}
cvgb_zero   vgb_zero  vss  {4.1f*wire}
cbl_one     bl_one    vss  {9.6f*wire}
cblb_one    blb_one   vss  {9.6f*wire}
cvga_one    vga_one   vss  {4.1f*wire}
cvgb_one    vgb_one   vss  {4.1f*wire}

* ----------------------------------------------------------------------------
* Local and global bit lines
* ----------------------------------------------------------------------------
* The output latch is closed and holds 0 after a read or a write, and open
* under reset.
xlbl  lbl vg vss vss vdd_lbl vss diereg_lbl
clbl  lbl  vss  {4.1f*wire}
cvg   vg   vss  {4.1f*wire}

xgbl        vdd_gbl vdd_gbl gbl vss vss vdd_gbl q_gbl vdd_gbl vss diereg_gbl
cgbl        gbl        vss  {6.0f*wire}
xgbl_reset  vdd_gbl_reset vdd_gbl_reset gbl_reset vss vdd_gbl_reset vss q_gbl_reset vdd_gbl_reset vss diereg_gbl
cgbl_reset  gbl_reset  vss  {6.0f*wire}

* ----------------------------------------------------------------------------
* Word line drivers
* ----------------------------------------------------------------------------
* An armed write leaves one write word line high through the standby.
xwldrv       vss             wl_read      vdd_wldrv      vss diereg_wldrv
xwldrvw      vss             wl_write     vdd_wldrvw     vss diereg_wldrvw
xwldrvw_sel  vdd_wldrvw_sel  wl_selected  vdd_wldrvw_sel vss diereg_wldrvw

* ----------------------------------------------------------------------------
* Decoders and predecoders
* ----------------------------------------------------------------------------
* One predecoded line of each pair is high, so of a port's 16 decoders 9 see
* neither input high, 3 only pa, 3 only pb and 1 both. The enable is off on
* every port but the write port after an armed write.
xdec_off_00  vss            vss            vdd_dec_off_00 y_off_00 vdd_dec_off_00 vss diereg_dec
xdec_off_01  vss            vdd_dec_off_01 vdd_dec_off_01 y_off_01 vdd_dec_off_01 vss diereg_dec
xdec_off_10  vdd_dec_off_10 vss            vdd_dec_off_10 y_off_10 vdd_dec_off_10 vss diereg_dec
xdec_off_11  vdd_dec_off_11 vdd_dec_off_11 vdd_dec_off_11 y_off_11 vdd_dec_off_11 vss diereg_dec
xdec_on_00   vss            vss            vss            y_on_00  vdd_dec_on_00  vss diereg_dec
xdec_on_01   vss            vdd_dec_on_01  vss            y_on_01  vdd_dec_on_01  vss diereg_dec
xdec_on_10   vdd_dec_on_10  vss            vss            y_on_10  vdd_dec_on_10  vss diereg_dec
xdec_on_11   vdd_dec_on_11  vdd_dec_on_11  vss            y_on_11  vdd_dec_on_11  vss diereg_dec
xpredec      vss vss p0 p1 p2 p3 vdd_predec vss diereg_predec

* ----------------------------------------------------------------------------
* Write drivers
* ----------------------------------------------------------------------------
* Released after a read and under reset, driving after an armed write
xwrdrv        vdd_wrdrv       vss              vdd_wrdrv       bl_wrdrv       blb_wrdrv       vdd_wrdrv       vss diereg_wrdrv
xwrdrv_write  vdd_wrdrv_write vdd_wrdrv_write  vss             bl_wrdrv_write blb_wrdrv_write vdd_wrdrv_write vss diereg_wrdrv
xwrdrv_reset  vss             vss              vdd_wrdrv_reset bl_wrdrv_reset blb_wrdrv_reset vdd_wrdrv_reset vss diereg_wrdrv
cbl_wrdrv        bl_wrdrv        vss  {9.6f*wire}
cblb_wrdrv       blb_wrdrv       vss  {9.6f*wire}
cbl_wrdrv_write  bl_wrdrv_write  vss  {9.6f*wire}
cblb_wrdrv_write blb_wrdrv_write vss  {9.6f*wire}
cbl_wrdrv_reset  bl_wrdrv_reset  vss  {9.6f*wire}
cblb_wrdrv_reset blb_wrdrv_reset vss  {9.6f*wire}

* ----------------------------------------------------------------------------
* Port enables
* ----------------------------------------------------------------------------
xrden        vss vss vdd_rden       en_b_rden pch_b_rden le_rden le_b_rden ftr_rden vdd_rden vss diereg_rden
xrden_reset  vss vss vss            en_b_rden_reset pch_b_rden_reset le_rden_reset le_b_rden_reset ftr_rden_reset vdd_rden_reset vss diereg_rden
xwren        vss vss                    vdd_wren       enw_b_wren       wen_wren       wen_b_wren       vdd_wren       vss diereg_wren
xwren_write  vss vdd_wren_write         vdd_wren_write enw_b_wren_write wen_wren_write wen_b_wren_write vdd_wren_write vss diereg_wren
xwren_reset  vss vss                    vss            enw_b_wren_reset wen_wren_reset wen_b_wren_reset vdd_wren_reset vss diereg_wren

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
* The write registers hold address 0 and data FFFF, with we_q low after a
* read and high after an armed write. Under reset every register is clear.
xctrl vss vdd_ctrl vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl
+ vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vdd_ctrl vss
+ ctrl_ra0 ctrl_ra1 ctrl_ra2 ctrl_ra3 ctrl_rb0 ctrl_rb1 ctrl_rb2 ctrl_rb3 ctrl_fen ctrl_wa0 ctrl_wa1 ctrl_wa2 ctrl_wa3
+ ctrl_wd0 ctrl_wd1 ctrl_wd2 ctrl_wd3 ctrl_wd4 ctrl_wd5 ctrl_wd6 ctrl_wd7 ctrl_wd8 ctrl_wd9 ctrl_wd10 ctrl_wd11 ctrl_wd12 ctrl_wd13 ctrl_wd14 ctrl_wd15 ctrl_we
+ vdd_ctrl vss diereg_ctrl
xctrl_write vss vdd_ctrl_write vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write
+ vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vdd_ctrl_write vss
+ ctrl_write_ra0 ctrl_write_ra1 ctrl_write_ra2 ctrl_write_ra3 ctrl_write_rb0 ctrl_write_rb1 ctrl_write_rb2 ctrl_write_rb3 ctrl_write_fen ctrl_write_wa0 ctrl_write_wa1 ctrl_write_wa2 ctrl_write_wa3
+ ctrl_write_wd0 ctrl_write_wd1 ctrl_write_wd2 ctrl_write_wd3 ctrl_write_wd4 ctrl_write_wd5 ctrl_write_wd6 ctrl_write_wd7 ctrl_write_wd8 ctrl_write_wd9 ctrl_write_wd10 ctrl_write_wd11 ctrl_write_wd12 ctrl_write_wd13 ctrl_write_wd14 ctrl_write_wd15 ctrl_write_we
+ vdd_ctrl_write vss diereg_ctrl
xctrl_reset vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset
+ vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vdd_ctrl_reset vss
+ ctrl_reset_ra0 ctrl_reset_ra1 ctrl_reset_ra2 ctrl_reset_ra3 ctrl_reset_rb0 ctrl_reset_rb1 ctrl_reset_rb2 ctrl_reset_rb3 ctrl_reset_fen ctrl_reset_wa0 ctrl_reset_wa1 ctrl_reset_wa2 ctrl_reset_wa3
+ ctrl_reset_wd0 ctrl_reset_wd1 ctrl_reset_wd2 ctrl_reset_wd3 ctrl_reset_wd4 ctrl_reset_wd5 ctrl_reset_wd6 ctrl_reset_wd7 ctrl_reset_wd8 ctrl_reset_wd9 ctrl_reset_wd10 ctrl_reset_wd11 ctrl_reset_wd12 ctrl_reset_wd13 ctrl_reset_wd14 ctrl_reset_wd15 ctrl_reset_we
+ vdd_ctrl_reset vss diereg_ctrl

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
.ic v(xgbl_reset.s)={vdd} v(xgbl_reset.sb)=0
.ic v(bl_wrdrv)={vdd}       v(blb_wrdrv)=0
.ic v(bl_wrdrv_reset)={vdd} v(blb_wrdrv_reset)=0

* The clock stays low, so the slave latches of the write registers hold
* what the last write left. The operating point finds no state for them by
* itself and can stop between the two.
.ic v(xctrl.xwa_q0.a_1108_47)=0              v(xctrl.xwa_q0.a_1283_21)={vdd}
.ic v(xctrl.xwa_q1.a_1108_47)=0              v(xctrl.xwa_q1.a_1283_21)={vdd}
.ic v(xctrl.xwa_q2.a_1108_47)=0              v(xctrl.xwa_q2.a_1283_21)={vdd}
.ic v(xctrl.xwa_q3.a_1108_47)=0              v(xctrl.xwa_q3.a_1283_21)={vdd}
.ic v(xctrl.xwd_q0.a_1108_47)={vdd}          v(xctrl.xwd_q0.a_1283_21)=0
.ic v(xctrl.xwd_q1.a_1108_47)={vdd}          v(xctrl.xwd_q1.a_1283_21)=0
.ic v(xctrl.xwd_q2.a_1108_47)={vdd}          v(xctrl.xwd_q2.a_1283_21)=0
.ic v(xctrl.xwd_q3.a_1108_47)={vdd}          v(xctrl.xwd_q3.a_1283_21)=0
.ic v(xctrl.xwd_q4.a_1108_47)={vdd}          v(xctrl.xwd_q4.a_1283_21)=0
.ic v(xctrl.xwd_q5.a_1108_47)={vdd}          v(xctrl.xwd_q5.a_1283_21)=0
.ic v(xctrl.xwd_q6.a_1108_47)={vdd}          v(xctrl.xwd_q6.a_1283_21)=0
.ic v(xctrl.xwd_q7.a_1108_47)={vdd}          v(xctrl.xwd_q7.a_1283_21)=0
.ic v(xctrl.xwd_q8.a_1108_47)={vdd}          v(xctrl.xwd_q8.a_1283_21)=0
.ic v(xctrl.xwd_q9.a_1108_47)={vdd}          v(xctrl.xwd_q9.a_1283_21)=0
.ic v(xctrl.xwd_q10.a_1108_47)={vdd}         v(xctrl.xwd_q10.a_1283_21)=0
.ic v(xctrl.xwd_q11.a_1108_47)={vdd}         v(xctrl.xwd_q11.a_1283_21)=0
.ic v(xctrl.xwd_q12.a_1108_47)={vdd}         v(xctrl.xwd_q12.a_1283_21)=0
.ic v(xctrl.xwd_q13.a_1108_47)={vdd}         v(xctrl.xwd_q13.a_1283_21)=0
.ic v(xctrl.xwd_q14.a_1108_47)={vdd}         v(xctrl.xwd_q14.a_1283_21)=0
.ic v(xctrl.xwd_q15.a_1108_47)={vdd}         v(xctrl.xwd_q15.a_1283_21)=0
.ic v(xctrl.xwe_q.a_1108_47)=0               v(xctrl.xwe_q.a_1283_21)={vdd}
.ic v(xctrl_write.xwa_q0.a_1108_47)=0        v(xctrl_write.xwa_q0.a_1283_21)={vdd}
.ic v(xctrl_write.xwa_q1.a_1108_47)=0        v(xctrl_write.xwa_q1.a_1283_21)={vdd}
.ic v(xctrl_write.xwa_q2.a_1108_47)=0        v(xctrl_write.xwa_q2.a_1283_21)={vdd}
.ic v(xctrl_write.xwa_q3.a_1108_47)=0        v(xctrl_write.xwa_q3.a_1283_21)={vdd}
.ic v(xctrl_write.xwd_q0.a_1108_47)={vdd}    v(xctrl_write.xwd_q0.a_1283_21)=0
.ic v(xctrl_write.xwd_q1.a_1108_47)={vdd}    v(xctrl_write.xwd_q1.a_1283_21)=0
.ic v(xctrl_write.xwd_q2.a_1108_47)={vdd}    v(xctrl_write.xwd_q2.a_1283_21)=0
.ic v(xctrl_write.xwd_q3.a_1108_47)={vdd}    v(xctrl_write.xwd_q3.a_1283_21)=0
.ic v(xctrl_write.xwd_q4.a_1108_47)={vdd}    v(xctrl_write.xwd_q4.a_1283_21)=0
.ic v(xctrl_write.xwd_q5.a_1108_47)={vdd}    v(xctrl_write.xwd_q5.a_1283_21)=0
.ic v(xctrl_write.xwd_q6.a_1108_47)={vdd}    v(xctrl_write.xwd_q6.a_1283_21)=0
.ic v(xctrl_write.xwd_q7.a_1108_47)={vdd}    v(xctrl_write.xwd_q7.a_1283_21)=0
.ic v(xctrl_write.xwd_q8.a_1108_47)={vdd}    v(xctrl_write.xwd_q8.a_1283_21)=0
.ic v(xctrl_write.xwd_q9.a_1108_47)={vdd}    v(xctrl_write.xwd_q9.a_1283_21)=0
.ic v(xctrl_write.xwd_q10.a_1108_47)={vdd}   v(xctrl_write.xwd_q10.a_1283_21)=0
.ic v(xctrl_write.xwd_q11.a_1108_47)={vdd}   v(xctrl_write.xwd_q11.a_1283_21)=0
.ic v(xctrl_write.xwd_q12.a_1108_47)={vdd}   v(xctrl_write.xwd_q12.a_1283_21)=0
.ic v(xctrl_write.xwd_q13.a_1108_47)={vdd}   v(xctrl_write.xwd_q13.a_1283_21)=0
.ic v(xctrl_write.xwd_q14.a_1108_47)={vdd}   v(xctrl_write.xwd_q14.a_1283_21)=0
.ic v(xctrl_write.xwd_q15.a_1108_47)={vdd}   v(xctrl_write.xwd_q15.a_1283_21)=0
.ic v(xctrl_write.xwe_q.a_1108_47)={vdd}     v(xctrl_write.xwe_q.a_1283_21)=0

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The default gmin of 1 pS puts about 2 pA across every junction, which is
* the size of a cell's leakage, so it is lowered here.
.options gmin=1e-15
.tran 0.1n 300n 0 2n

.meas tran idd_cell_zero_na        avg par('-i(vdd_cell_zero) * 1e9')      from=150n to=300n
.meas tran idd_cell_one_na         avg par('-i(vdd_cell_one) * 1e9')       from=150n to=300n
.meas tran idd_lbl_na              avg par('-i(vdd_lbl) * 1e9')            from=150n to=300n
.meas tran idd_predec_na           avg par('-i(vdd_predec) * 1e9')         from=150n to=300n
.meas tran idd_wldrv_na            avg par('-i(vdd_wldrv) * 1e9')          from=150n to=300n
.meas tran idd_wldrvw_na           avg par('-i(vdd_wldrvw) * 1e9')         from=150n to=300n
.meas tran idd_wldrvw_sel_na       avg par('-i(vdd_wldrvw_sel) * 1e9')     from=150n to=300n
.meas tran idd_dec_off_00_na       avg par('-i(vdd_dec_off_00) * 1e9')     from=150n to=300n
.meas tran idd_dec_off_01_na       avg par('-i(vdd_dec_off_01) * 1e9')     from=150n to=300n
.meas tran idd_dec_off_10_na       avg par('-i(vdd_dec_off_10) * 1e9')     from=150n to=300n
.meas tran idd_dec_off_11_na       avg par('-i(vdd_dec_off_11) * 1e9')     from=150n to=300n
.meas tran idd_dec_on_00_na        avg par('-i(vdd_dec_on_00) * 1e9')      from=150n to=300n
.meas tran idd_dec_on_01_na        avg par('-i(vdd_dec_on_01) * 1e9')      from=150n to=300n
.meas tran idd_dec_on_10_na        avg par('-i(vdd_dec_on_10) * 1e9')      from=150n to=300n
.meas tran idd_dec_on_11_na        avg par('-i(vdd_dec_on_11) * 1e9')      from=150n to=300n
.meas tran idd_gbl_na              avg par('-i(vdd_gbl) * 1e9')            from=150n to=300n
.meas tran idd_gbl_reset_na        avg par('-i(vdd_gbl_reset) * 1e9')      from=150n to=300n
.meas tran idd_wrdrv_na            avg par('-i(vdd_wrdrv) * 1e9')          from=150n to=300n
.meas tran idd_wrdrv_write_na      avg par('-i(vdd_wrdrv_write) * 1e9')    from=150n to=300n
.meas tran idd_wrdrv_reset_na      avg par('-i(vdd_wrdrv_reset) * 1e9')    from=150n to=300n
.meas tran idd_rden_na             avg par('-i(vdd_rden) * 1e9')           from=150n to=300n
.meas tran idd_rden_reset_na       avg par('-i(vdd_rden_reset) * 1e9')     from=150n to=300n
.meas tran idd_wren_na             avg par('-i(vdd_wren) * 1e9')           from=150n to=300n
.meas tran idd_wren_write_na       avg par('-i(vdd_wren_write) * 1e9')     from=150n to=300n
.meas tran idd_wren_reset_na       avg par('-i(vdd_wren_reset) * 1e9')     from=150n to=300n
.meas tran idd_ctrl_na             avg par('-i(vdd_ctrl) * 1e9')           from=150n to=300n
.meas tran idd_ctrl_write_na       avg par('-i(vdd_ctrl_write) * 1e9')     from=150n to=300n
.meas tran idd_ctrl_reset_na       avg par('-i(vdd_ctrl_reset) * 1e9')     from=150n to=300n

* Counts in the macro, by standby entry
.meas tran idd_cell_na  param='(idd_cell_zero_na + idd_cell_one_na) / 2'
.meas tran shared_na    param='256 * idd_cell_na + 64 * idd_lbl_na + 32 * idd_wldrv_na + 6 * idd_predec_na'
.meas tran total_read_na  param='shared_na + 32 * idd_gbl_na + 16 * idd_wldrvw_na
+ + 27 * idd_dec_off_00_na + 9 * idd_dec_off_01_na + 9 * idd_dec_off_10_na + 3 * idd_dec_off_11_na
+ + 16 * idd_wrdrv_na + 2 * idd_rden_na + idd_wren_na + idd_ctrl_na'
.meas tran total_write_na param='shared_na + 32 * idd_gbl_na + 15 * idd_wldrvw_na + idd_wldrvw_sel_na
+ + 18 * idd_dec_off_00_na + 6 * idd_dec_off_01_na + 6 * idd_dec_off_10_na + 2 * idd_dec_off_11_na
+ + 9 * idd_dec_on_00_na + 3 * idd_dec_on_01_na + 3 * idd_dec_on_10_na + idd_dec_on_11_na
+ + 16 * idd_wrdrv_write_na + 2 * idd_rden_na + idd_wren_write_na + idd_ctrl_write_na'
.meas tran total_reset_na param='shared_na + 32 * idd_gbl_reset_na + 16 * idd_wldrvw_na
+ + 27 * idd_dec_off_00_na + 9 * idd_dec_off_01_na + 9 * idd_dec_off_10_na + 3 * idd_dec_off_11_na
+ + 16 * idd_wrdrv_reset_na + 2 * idd_rden_reset_na + idd_wren_reset_na + idd_ctrl_reset_na'
.meas tran total_na param='max(total_read_na, max(total_write_na, total_reset_na))'

.control
set num_threads=1
.endc
.end

* ============================================================================
* dynmargin.sp : local bit line margin with the column's own blocks
* ============================================================================
.control
set nand_node = xg.nd
.endc
.include dynmargin_core.sp

* Word lines through their own drivers, the others held low
xwl0 wlin rwl0 vdd vss diereg_wldrv
xwlb wlin rwlb1 vdd vss diereg_wldrv
xwlo vss wlo vdd vss diereg_wldrv

* Next stage: the column merge, the other slice's lines precharged high
xg lbla lblhi gbl pch_b le le_b q vdd vss diereg_gbl
xgb lblb lblhi gblb pch_b le le_b qb vdd vss diereg_gbl
xhi lblhi vgx pch_b ftr vdd vss diereg_lbl
cq    q      vss  10f
cqb   qb     vss  10f

* Bit lines idle, held by the write driver
xw vss vss vdd bl blb vdd vss diereg_wrdrv

* Output latches closed
xble sle vss vss vbn vbn le sky130_fd_sc_hd__buf_2
xblb sleb vss vss vbn vbn le_b sky130_fd_sc_hd__buf_2
vle  sle  0 0
vleb sleb 0 {vdd}

.save v(xg.nd)
.end

* ============================================================================
* dynmargin_drawn.sp : local bit line margin, kit cells around the slice
* ============================================================================
* The slice's own configuration judges a deck whose every block is drawn, so
* the word line drivers, the NAND2 merge and the write driver are kit cells
* of about the same strength and input load as the column's own blocks. The
* far slice's line is precharged high, so that NAND2 input is tied high.
.control
set nand_node = nd
.endc
.include dynmargin_core.sp

* Word lines, the selected two driven high, the others held low
xwl0 wlin vss vss vdd vdd rwl0 sky130_fd_sc_hd__buf_8
xwlb wlin vss vss vdd vdd rwlb1 sky130_fd_sc_hd__buf_8
xwlo vss vss vss vdd vdd wlo sky130_fd_sc_hd__buf_8

* Next stage: a NAND2 on each local bit line
xg lbla vdd vss vss vdd vdd nd sky130_fd_sc_hd__nand2_1
xgb lblb vdd vss vss vdd vdd ndb sky130_fd_sc_hd__nand2_1

* Bit lines idle, behind a disabled three-state driver each
xwbl vss vdd vss vss vdd vdd bl sky130_fd_sc_hd__ebufn_1
xwblb vss vdd vss vss vdd vdd blb sky130_fd_sc_hd__ebufn_1

.save v(nd)
.end

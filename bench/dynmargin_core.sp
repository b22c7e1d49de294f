* ============================================================================
* dynmargin_core.sp : slice, wires, clocks and measures of the margin decks
* ============================================================================
.include ../spice/diereg_slice.spice

.param tr=0.1n
.param tpre=4n
.param wire=1
.param rforce=1e15

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0

* ----------------------------------------------------------------------------
* Slice under test
* ----------------------------------------------------------------------------
* Port A reads cell 0, which holds 0, while cells 1 to 7 hold 1 and leak
* into lbla. Port B reads cell 1 at the same time, so lblb discharges beside
* the held line.
xs bl blb wlo wlo wlo wlo wlo wlo wlo wlo
+ rwl0 wlo wlo wlo wlo wlo wlo wlo
+ wlo rwlb1 wlo wlo wlo wlo wlo wlo
+ pch_b pch_b ftr ftr lbla lblb vdd vss diereg_slice

* ----------------------------------------------------------------------------
* Wire outside the slice
* ----------------------------------------------------------------------------
* Straight-line lengths at 0.15 fF/um, scaled together by wire. Bit lines
* cross the other slice and the merge block (60 um), word lines the other
* 15 columns (50 um), and the local bit lines reach the merge block (3 um).
cbl   bl     vss  {9.0f * wire}
cblb  blb    vss  {9.0f * wire}
cwl   rwl0   vss  {7.4f * wire}
cwlb  rwlb1  vss  {7.4f * wire}
cwlo  wlo    vss  {7.4f * wire}
cla   lbla   vss  {0.45f * wire}
clb   lblb   vss  {0.45f * wire}

* ----------------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------------
xbpc spc vss vss vbn vbn pch_b sky130_fd_sc_hd__buf_2
xbft sft vss vss vbn vbn ftr sky130_fd_sc_hd__buf_2
xbwl swl vss vss vbn vbn wlin sky130_fd_sc_hd__buf_2
vpc  spc  0 pwl(0 0 {tpre} 0 {tpre+tr} {vdd})
vft  sft  0 {vdd}
vwl  swl  0 pwl(0 0 {tpre+0.3n} 0 {tpre+0.3n+tr} {vdd})

* ----------------------------------------------------------------------------
* Threshold sweep
* ----------------------------------------------------------------------------
* The second analysis forces lbla through rforce, which is open during the
* transient, and sweeps it in dc, so the thresholds are those of the
* inverter and NAND2 on the node itself, with their own mismatch draw. The
* crossing is interpolated between 5 mV steps: at ff the thresholds match
* those of 0.5 mV steps to 0.01 mV, for a tenth of the time.
vforce nforce 0 0
rforce nforce lbla {rforce}

.ic v(xs.xc0.q)=0 v(xs.xc0.qb)={vdd}
.ic v(xs.xc1.q)={vdd} v(xs.xc1.qb)=0 v(xs.xc2.q)={vdd} v(xs.xc2.qb)=0
.ic v(xs.xc3.q)={vdd} v(xs.xc3.qb)=0 v(xs.xc4.q)={vdd} v(xs.xc4.qb)=0
.ic v(xs.xc5.q)={vdd} v(xs.xc5.qb)=0 v(xs.xc6.q)={vdd} v(xs.xc6.qb)=0
.ic v(xs.xc7.q)={vdd} v(xs.xc7.qb)=0

.save v(lbla) v(lblb) v(rwl0) v(vdd) v(xs.xla.lbln)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Evaluation runs from the precharge release at 4 ns to 5 ns after the word
* line crosses half the supply. The deck names the NAND2 output that loads
* lbla in nand_node before this block runs.
.control
set num_threads=1
tran 5p 11n
let half = v(vdd)[0] / 2
meas tran t_eval when v(rwl0)=$&half rise=1
let t_end = t_eval + 5e-9
meas tran lbl_min min v(lbla) from=4e-9 to=$&t_end
meas tran lblb_end find v(lblb) at=$&t_end
set lbl_min = "$&lbl_min"
set t_end = "$&t_end"
set aggressor = "$&lblb_end"

alterparam rforce=1
reset
dc vforce 0 2 5m
meas dc vth_inv find v(lbla) when v(xs.xla.lbln)=v(lbla) cross=1
meas dc vth_nand find v(lbla) when v($nand_node)=v(lbla) cross=1
* Transient results come as variables, since the dc plot is now current.
let margin_mv = ($lbl_min - vth_inv) * 1000
let vth_inv_mv = vth_inv * 1000
let vth_nand_mv = vth_nand * 1000
let inv_over_nand_mv = (vth_inv - vth_nand) * 1000
let vth_high = vth_inv + (vth_nand - vth_inv) * (vth_nand gt vth_inv)
let margin_high_mv = ($lbl_min - vth_high) * 1000
let aggressor_mv = $aggressor * 1000
let window_ns = ($t_end - 4e-9) * 1e9
print margin_mv margin_high_mv vth_inv_mv vth_nand_mv inv_over_nand_mv aggressor_mv window_ns
.endc

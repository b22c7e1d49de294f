* ============================================================================
* outload.sp : output latch into each candidate capture load
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0
vlbl  s_lbl 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 5.95n 0 6.05n {vdd})
vpch  s_pch 0 PWL(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
xblbl s_lbl vss vss vbn vbn lbl   sky130_fd_sc_hd__buf_2
xbpch s_pch vss vss vbn vbn pch_b sky130_fd_sc_hd__buf_2

* Each copy of the merge and output latch is held open and reads a 1 when
* its lower local bit line falls, then returns to 0 when the global bit
* line precharges. Its output drives 10 fF and one candidate load.

* ----------------------------------------------------------------------------
* Output into a flip-flop D pin, clock high
* ----------------------------------------------------------------------------
xg_flop vdd lbl gbl_flop pch_b vdd vss q_flop vdd vss diereg_gbl
cg_flop gbl_flop vss 6.0f
cq_flop q_flop vss 10f
xf_flop vbn q_flop vss vss vbn vbn f_flop sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Output into a flip-flop D pin, clock low
* ----------------------------------------------------------------------------
xg_floplow vdd lbl gbl_floplow pch_b vdd vss q_floplow vdd vss diereg_gbl
cg_floplow gbl_floplow vss 6.0f
cq_floplow q_floplow vss 10f
xf_floplow vss q_floplow vss vss vbn vbn f_floplow sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Output into a inverter input
* ----------------------------------------------------------------------------
xg_inv vdd lbl gbl_inv pch_b vdd vss q_inv vdd vss diereg_gbl
cg_inv gbl_inv vss 6.0f
cq_inv q_inv vss 10f
xi_inv q_inv vss vss vbn vbn n_inv sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Output into a buffer input
* ----------------------------------------------------------------------------
xg_buf vdd lbl gbl_buf pch_b vdd vss q_buf vdd vss diereg_gbl
cg_buf gbl_buf vss 6.0f
cq_buf q_buf vss 10f
xu_buf q_buf vss vss vbn vbn n_buf sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Output with no capture load
* ----------------------------------------------------------------------------
xg_bare vdd lbl gbl_bare pch_b vdd vss q_bare vdd vss diereg_gbl
cg_bare gbl_bare vss 6.0f
cq_bare q_bare vss 10f

* ----------------------------------------------------------------------------
* Delays to the output at half supply
* ----------------------------------------------------------------------------
.control
set num_threads=1
save lbl pch_b q_flop q_floplow q_inv q_buf q_bare
tran 2p 11n
let half = @vdd[dc] / 2

meas tran rise trig v(lbl) val=$&half fall=1 targ v(q_flop) val=$&half rise=1
meas tran fall trig v(pch_b) val=$&half fall=1 targ v(q_flop) val=$&half fall=1
let flop_rise_ps = rise * 1e12
echo "flop_rise_ps = $&flop_rise_ps"
let flop_fall_ps = fall * 1e12
echo "flop_fall_ps = $&flop_fall_ps"

meas tran rise trig v(lbl) val=$&half fall=1 targ v(q_floplow) val=$&half rise=1
meas tran fall trig v(pch_b) val=$&half fall=1 targ v(q_floplow) val=$&half fall=1
let floplow_rise_ps = rise * 1e12
echo "floplow_rise_ps = $&floplow_rise_ps"
let floplow_fall_ps = fall * 1e12
echo "floplow_fall_ps = $&floplow_fall_ps"

meas tran rise trig v(lbl) val=$&half fall=1 targ v(q_inv) val=$&half rise=1
meas tran fall trig v(pch_b) val=$&half fall=1 targ v(q_inv) val=$&half fall=1
let inv_rise_ps = rise * 1e12
echo "inv_rise_ps = $&inv_rise_ps"
let inv_fall_ps = fall * 1e12
echo "inv_fall_ps = $&inv_fall_ps"

meas tran rise trig v(lbl) val=$&half fall=1 targ v(q_buf) val=$&half rise=1
meas tran fall trig v(pch_b) val=$&half fall=1 targ v(q_buf) val=$&half fall=1
let buf_rise_ps = rise * 1e12
echo "buf_rise_ps = $&buf_rise_ps"
let buf_fall_ps = fall * 1e12
echo "buf_fall_ps = $&buf_fall_ps"

meas tran rise trig v(lbl) val=$&half fall=1 targ v(q_bare) val=$&half rise=1
meas tran fall trig v(pch_b) val=$&half fall=1 targ v(q_bare) val=$&half fall=1
let bare_rise_ps = rise * 1e12
echo "bare_rise_ps = $&bare_rise_ps"
let bare_fall_ps = fall * 1e12
echo "bare_fall_ps = $&bare_fall_ps"
.endc

.end

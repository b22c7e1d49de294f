* ============================================================================
* clockload.sp : clock pin edge under each candidate capture load
* ============================================================================

.param wire=1

* ----------------------------------------------------------------------------
* Supplies and clock source
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbn   vbn   0 {vdd}
vss   vss   0 0
vclk  s_clk 0 PWL(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)

* Each net is the harness's clock buffer into the macro's own clock load
* (both read enables, the write enable, the control logic's two clock
* buffers and the wire) and one stand-in for the clock pins of the 32
* flip-flops that capture qa and qb.

* ----------------------------------------------------------------------------
* Clock net with 32 capture flip-flops
* ----------------------------------------------------------------------------
xb_flop s_clk vss vss vbn vbn clk_flop sky130_fd_sc_hd__clkbuf_8
xa_flop clk_flop vdd vdd ena_flop pcha_flop lea_flop leab_flop ftra_flop vdd vss diereg_rden
xr_flop clk_flop vdd vdd enb_flop pchb_flop leb_flop lebb_flop ftrb_flop vdd vss diereg_rden
xw_flop clk_flop vss vdd enw_flop wen_flop wenb_flop vdd vss diereg_wren
xk0_flop clk_flop vss vss vdd vdd ck0_flop sky130_fd_sc_hd__clkbuf_4
xk1_flop clk_flop vss vss vdd vdd ck1_flop sky130_fd_sc_hd__clkbuf_4
cw_flop clk_flop vss {15f*wire}
xf0_flop clk_flop vss vss vss vbn vbn f0_flop sky130_fd_sc_hd__dfxtp_1
xf1_flop clk_flop vss vss vss vbn vbn f1_flop sky130_fd_sc_hd__dfxtp_1
xf2_flop clk_flop vss vss vss vbn vbn f2_flop sky130_fd_sc_hd__dfxtp_1
xf3_flop clk_flop vss vss vss vbn vbn f3_flop sky130_fd_sc_hd__dfxtp_1
xf4_flop clk_flop vss vss vss vbn vbn f4_flop sky130_fd_sc_hd__dfxtp_1
xf5_flop clk_flop vss vss vss vbn vbn f5_flop sky130_fd_sc_hd__dfxtp_1
xf6_flop clk_flop vss vss vss vbn vbn f6_flop sky130_fd_sc_hd__dfxtp_1
xf7_flop clk_flop vss vss vss vbn vbn f7_flop sky130_fd_sc_hd__dfxtp_1
xf8_flop clk_flop vss vss vss vbn vbn f8_flop sky130_fd_sc_hd__dfxtp_1
xf9_flop clk_flop vss vss vss vbn vbn f9_flop sky130_fd_sc_hd__dfxtp_1
xf10_flop clk_flop vss vss vss vbn vbn f10_flop sky130_fd_sc_hd__dfxtp_1
xf11_flop clk_flop vss vss vss vbn vbn f11_flop sky130_fd_sc_hd__dfxtp_1
xf12_flop clk_flop vss vss vss vbn vbn f12_flop sky130_fd_sc_hd__dfxtp_1
xf13_flop clk_flop vss vss vss vbn vbn f13_flop sky130_fd_sc_hd__dfxtp_1
xf14_flop clk_flop vss vss vss vbn vbn f14_flop sky130_fd_sc_hd__dfxtp_1
xf15_flop clk_flop vss vss vss vbn vbn f15_flop sky130_fd_sc_hd__dfxtp_1
xf16_flop clk_flop vss vss vss vbn vbn f16_flop sky130_fd_sc_hd__dfxtp_1
xf17_flop clk_flop vss vss vss vbn vbn f17_flop sky130_fd_sc_hd__dfxtp_1
xf18_flop clk_flop vss vss vss vbn vbn f18_flop sky130_fd_sc_hd__dfxtp_1
xf19_flop clk_flop vss vss vss vbn vbn f19_flop sky130_fd_sc_hd__dfxtp_1
xf20_flop clk_flop vss vss vss vbn vbn f20_flop sky130_fd_sc_hd__dfxtp_1
xf21_flop clk_flop vss vss vss vbn vbn f21_flop sky130_fd_sc_hd__dfxtp_1
xf22_flop clk_flop vss vss vss vbn vbn f22_flop sky130_fd_sc_hd__dfxtp_1
xf23_flop clk_flop vss vss vss vbn vbn f23_flop sky130_fd_sc_hd__dfxtp_1
xf24_flop clk_flop vss vss vss vbn vbn f24_flop sky130_fd_sc_hd__dfxtp_1
xf25_flop clk_flop vss vss vss vbn vbn f25_flop sky130_fd_sc_hd__dfxtp_1
xf26_flop clk_flop vss vss vss vbn vbn f26_flop sky130_fd_sc_hd__dfxtp_1
xf27_flop clk_flop vss vss vss vbn vbn f27_flop sky130_fd_sc_hd__dfxtp_1
xf28_flop clk_flop vss vss vss vbn vbn f28_flop sky130_fd_sc_hd__dfxtp_1
xf29_flop clk_flop vss vss vss vbn vbn f29_flop sky130_fd_sc_hd__dfxtp_1
xf30_flop clk_flop vss vss vss vbn vbn f30_flop sky130_fd_sc_hd__dfxtp_1
xf31_flop clk_flop vss vss vss vbn vbn f31_flop sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Clock net with 25 inverter inputs, 57.6 fF in the tt Liberty
* ----------------------------------------------------------------------------
xb_inv s_clk vss vss vbn vbn clk_inv sky130_fd_sc_hd__clkbuf_8
xa_inv clk_inv vdd vdd ena_inv pcha_inv lea_inv leab_inv ftra_inv vdd vss diereg_rden
xr_inv clk_inv vdd vdd enb_inv pchb_inv leb_inv lebb_inv ftrb_inv vdd vss diereg_rden
xw_inv clk_inv vss vdd enw_inv wen_inv wenb_inv vdd vss diereg_wren
xk0_inv clk_inv vss vss vdd vdd ck0_inv sky130_fd_sc_hd__clkbuf_4
xk1_inv clk_inv vss vss vdd vdd ck1_inv sky130_fd_sc_hd__clkbuf_4
cw_inv clk_inv vss {15f*wire}
xi0_inv clk_inv vss vss vbn vbn i0_inv sky130_fd_sc_hd__inv_1
xi1_inv clk_inv vss vss vbn vbn i1_inv sky130_fd_sc_hd__inv_1
xi2_inv clk_inv vss vss vbn vbn i2_inv sky130_fd_sc_hd__inv_1
xi3_inv clk_inv vss vss vbn vbn i3_inv sky130_fd_sc_hd__inv_1
xi4_inv clk_inv vss vss vbn vbn i4_inv sky130_fd_sc_hd__inv_1
xi5_inv clk_inv vss vss vbn vbn i5_inv sky130_fd_sc_hd__inv_1
xi6_inv clk_inv vss vss vbn vbn i6_inv sky130_fd_sc_hd__inv_1
xi7_inv clk_inv vss vss vbn vbn i7_inv sky130_fd_sc_hd__inv_1
xi8_inv clk_inv vss vss vbn vbn i8_inv sky130_fd_sc_hd__inv_1
xi9_inv clk_inv vss vss vbn vbn i9_inv sky130_fd_sc_hd__inv_1
xi10_inv clk_inv vss vss vbn vbn i10_inv sky130_fd_sc_hd__inv_1
xi11_inv clk_inv vss vss vbn vbn i11_inv sky130_fd_sc_hd__inv_1
xi12_inv clk_inv vss vss vbn vbn i12_inv sky130_fd_sc_hd__inv_1
xi13_inv clk_inv vss vss vbn vbn i13_inv sky130_fd_sc_hd__inv_1
xi14_inv clk_inv vss vss vbn vbn i14_inv sky130_fd_sc_hd__inv_1
xi15_inv clk_inv vss vss vbn vbn i15_inv sky130_fd_sc_hd__inv_1
xi16_inv clk_inv vss vss vbn vbn i16_inv sky130_fd_sc_hd__inv_1
xi17_inv clk_inv vss vss vbn vbn i17_inv sky130_fd_sc_hd__inv_1
xi18_inv clk_inv vss vss vbn vbn i18_inv sky130_fd_sc_hd__inv_1
xi19_inv clk_inv vss vss vbn vbn i19_inv sky130_fd_sc_hd__inv_1
xi20_inv clk_inv vss vss vbn vbn i20_inv sky130_fd_sc_hd__inv_1
xi21_inv clk_inv vss vss vbn vbn i21_inv sky130_fd_sc_hd__inv_1
xi22_inv clk_inv vss vss vbn vbn i22_inv sky130_fd_sc_hd__inv_1
xi23_inv clk_inv vss vss vbn vbn i23_inv sky130_fd_sc_hd__inv_1
xi24_inv clk_inv vss vss vbn vbn i24_inv sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Clock net with 32 buffer inputs, 55.3 fF in the tt Liberty
* ----------------------------------------------------------------------------
xb_buf s_clk vss vss vbn vbn clk_buf sky130_fd_sc_hd__clkbuf_8
xa_buf clk_buf vdd vdd ena_buf pcha_buf lea_buf leab_buf ftra_buf vdd vss diereg_rden
xr_buf clk_buf vdd vdd enb_buf pchb_buf leb_buf lebb_buf ftrb_buf vdd vss diereg_rden
xw_buf clk_buf vss vdd enw_buf wen_buf wenb_buf vdd vss diereg_wren
xk0_buf clk_buf vss vss vdd vdd ck0_buf sky130_fd_sc_hd__clkbuf_4
xk1_buf clk_buf vss vss vdd vdd ck1_buf sky130_fd_sc_hd__clkbuf_4
cw_buf clk_buf vss {15f*wire}
xu0_buf clk_buf vss vss vbn vbn u0_buf sky130_fd_sc_hd__buf_2
xu1_buf clk_buf vss vss vbn vbn u1_buf sky130_fd_sc_hd__buf_2
xu2_buf clk_buf vss vss vbn vbn u2_buf sky130_fd_sc_hd__buf_2
xu3_buf clk_buf vss vss vbn vbn u3_buf sky130_fd_sc_hd__buf_2
xu4_buf clk_buf vss vss vbn vbn u4_buf sky130_fd_sc_hd__buf_2
xu5_buf clk_buf vss vss vbn vbn u5_buf sky130_fd_sc_hd__buf_2
xu6_buf clk_buf vss vss vbn vbn u6_buf sky130_fd_sc_hd__buf_2
xu7_buf clk_buf vss vss vbn vbn u7_buf sky130_fd_sc_hd__buf_2
xu8_buf clk_buf vss vss vbn vbn u8_buf sky130_fd_sc_hd__buf_2
xu9_buf clk_buf vss vss vbn vbn u9_buf sky130_fd_sc_hd__buf_2
xu10_buf clk_buf vss vss vbn vbn u10_buf sky130_fd_sc_hd__buf_2
xu11_buf clk_buf vss vss vbn vbn u11_buf sky130_fd_sc_hd__buf_2
xu12_buf clk_buf vss vss vbn vbn u12_buf sky130_fd_sc_hd__buf_2
xu13_buf clk_buf vss vss vbn vbn u13_buf sky130_fd_sc_hd__buf_2
xu14_buf clk_buf vss vss vbn vbn u14_buf sky130_fd_sc_hd__buf_2
xu15_buf clk_buf vss vss vbn vbn u15_buf sky130_fd_sc_hd__buf_2
xu16_buf clk_buf vss vss vbn vbn u16_buf sky130_fd_sc_hd__buf_2
xu17_buf clk_buf vss vss vbn vbn u17_buf sky130_fd_sc_hd__buf_2
xu18_buf clk_buf vss vss vbn vbn u18_buf sky130_fd_sc_hd__buf_2
xu19_buf clk_buf vss vss vbn vbn u19_buf sky130_fd_sc_hd__buf_2
xu20_buf clk_buf vss vss vbn vbn u20_buf sky130_fd_sc_hd__buf_2
xu21_buf clk_buf vss vss vbn vbn u21_buf sky130_fd_sc_hd__buf_2
xu22_buf clk_buf vss vss vbn vbn u22_buf sky130_fd_sc_hd__buf_2
xu23_buf clk_buf vss vss vbn vbn u23_buf sky130_fd_sc_hd__buf_2
xu24_buf clk_buf vss vss vbn vbn u24_buf sky130_fd_sc_hd__buf_2
xu25_buf clk_buf vss vss vbn vbn u25_buf sky130_fd_sc_hd__buf_2
xu26_buf clk_buf vss vss vbn vbn u26_buf sky130_fd_sc_hd__buf_2
xu27_buf clk_buf vss vss vbn vbn u27_buf sky130_fd_sc_hd__buf_2
xu28_buf clk_buf vss vss vbn vbn u28_buf sky130_fd_sc_hd__buf_2
xu29_buf clk_buf vss vss vbn vbn u29_buf sky130_fd_sc_hd__buf_2
xu30_buf clk_buf vss vss vbn vbn u30_buf sky130_fd_sc_hd__buf_2
xu31_buf clk_buf vss vss vbn vbn u31_buf sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Clock net with 57.4 fF, the flip-flops' clock pins in the tt Liberty
* ----------------------------------------------------------------------------
xb_cap s_clk vss vss vbn vbn clk_cap sky130_fd_sc_hd__clkbuf_8
xa_cap clk_cap vdd vdd ena_cap pcha_cap lea_cap leab_cap ftra_cap vdd vss diereg_rden
xr_cap clk_cap vdd vdd enb_cap pchb_cap leb_cap lebb_cap ftrb_cap vdd vss diereg_rden
xw_cap clk_cap vss vdd enw_cap wen_cap wenb_cap vdd vss diereg_wren
xk0_cap clk_cap vss vss vdd vdd ck0_cap sky130_fd_sc_hd__clkbuf_4
xk1_cap clk_cap vss vss vdd vdd ck1_cap sky130_fd_sc_hd__clkbuf_4
cw_cap clk_cap vss {15f*wire}
cl_cap clk_cap vss 57.4f

* ----------------------------------------------------------------------------
* Clock net with no capture load
* ----------------------------------------------------------------------------
xb_bare s_clk vss vss vbn vbn clk_bare sky130_fd_sc_hd__clkbuf_8
xa_bare clk_bare vdd vdd ena_bare pcha_bare lea_bare leab_bare ftra_bare vdd vss diereg_rden
xr_bare clk_bare vdd vdd enb_bare pchb_bare leb_bare lebb_bare ftrb_bare vdd vss diereg_rden
xw_bare clk_bare vss vdd enw_bare wen_bare wenb_bare vdd vss diereg_wren
xk0_bare clk_bare vss vss vdd vdd ck0_bare sky130_fd_sc_hd__clkbuf_4
xk1_bare clk_bare vss vss vdd vdd ck1_bare sky130_fd_sc_hd__clkbuf_4
cw_bare clk_bare vss {15f*wire}

* ----------------------------------------------------------------------------
* Delay from the source and 20 % to 80 % slew of each net
* ----------------------------------------------------------------------------
.control
set num_threads=1
save s_clk clk_flop clk_inv clk_buf clk_cap clk_bare
tran 2p 11n
let supply = @vdd[dc]
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

meas tran delay_rise trig v(s_clk) val=$&half rise=1 targ v(clk_flop) val=$&half rise=1
meas tran delay_fall trig v(s_clk) val=$&half fall=1 targ v(clk_flop) val=$&half fall=1
meas tran slew_rise trig v(clk_flop) val=$&low rise=1 targ v(clk_flop) val=$&high rise=1
meas tran slew_fall trig v(clk_flop) val=$&high fall=1 targ v(clk_flop) val=$&low fall=1
let flop_delay_rise_ps = delay_rise * 1e12
echo "flop_delay_rise_ps = $&flop_delay_rise_ps"
let flop_delay_fall_ps = delay_fall * 1e12
echo "flop_delay_fall_ps = $&flop_delay_fall_ps"
let flop_slew_rise_ps = slew_rise * 1e12
echo "flop_slew_rise_ps = $&flop_slew_rise_ps"
let flop_slew_fall_ps = slew_fall * 1e12
echo "flop_slew_fall_ps = $&flop_slew_fall_ps"

meas tran delay_rise trig v(s_clk) val=$&half rise=1 targ v(clk_inv) val=$&half rise=1
meas tran delay_fall trig v(s_clk) val=$&half fall=1 targ v(clk_inv) val=$&half fall=1
meas tran slew_rise trig v(clk_inv) val=$&low rise=1 targ v(clk_inv) val=$&high rise=1
meas tran slew_fall trig v(clk_inv) val=$&high fall=1 targ v(clk_inv) val=$&low fall=1
let inv_delay_rise_ps = delay_rise * 1e12
echo "inv_delay_rise_ps = $&inv_delay_rise_ps"
let inv_delay_fall_ps = delay_fall * 1e12
echo "inv_delay_fall_ps = $&inv_delay_fall_ps"
let inv_slew_rise_ps = slew_rise * 1e12
echo "inv_slew_rise_ps = $&inv_slew_rise_ps"
let inv_slew_fall_ps = slew_fall * 1e12
echo "inv_slew_fall_ps = $&inv_slew_fall_ps"

meas tran delay_rise trig v(s_clk) val=$&half rise=1 targ v(clk_buf) val=$&half rise=1
meas tran delay_fall trig v(s_clk) val=$&half fall=1 targ v(clk_buf) val=$&half fall=1
meas tran slew_rise trig v(clk_buf) val=$&low rise=1 targ v(clk_buf) val=$&high rise=1
meas tran slew_fall trig v(clk_buf) val=$&high fall=1 targ v(clk_buf) val=$&low fall=1
let buf_delay_rise_ps = delay_rise * 1e12
echo "buf_delay_rise_ps = $&buf_delay_rise_ps"
let buf_delay_fall_ps = delay_fall * 1e12
echo "buf_delay_fall_ps = $&buf_delay_fall_ps"
let buf_slew_rise_ps = slew_rise * 1e12
echo "buf_slew_rise_ps = $&buf_slew_rise_ps"
let buf_slew_fall_ps = slew_fall * 1e12
echo "buf_slew_fall_ps = $&buf_slew_fall_ps"

meas tran delay_rise trig v(s_clk) val=$&half rise=1 targ v(clk_cap) val=$&half rise=1
meas tran delay_fall trig v(s_clk) val=$&half fall=1 targ v(clk_cap) val=$&half fall=1
meas tran slew_rise trig v(clk_cap) val=$&low rise=1 targ v(clk_cap) val=$&high rise=1
meas tran slew_fall trig v(clk_cap) val=$&high fall=1 targ v(clk_cap) val=$&low fall=1
let cap_delay_rise_ps = delay_rise * 1e12
echo "cap_delay_rise_ps = $&cap_delay_rise_ps"
let cap_delay_fall_ps = delay_fall * 1e12
echo "cap_delay_fall_ps = $&cap_delay_fall_ps"
let cap_slew_rise_ps = slew_rise * 1e12
echo "cap_slew_rise_ps = $&cap_slew_rise_ps"
let cap_slew_fall_ps = slew_fall * 1e12
echo "cap_slew_fall_ps = $&cap_slew_fall_ps"

meas tran delay_rise trig v(s_clk) val=$&half rise=1 targ v(clk_bare) val=$&half rise=1
meas tran delay_fall trig v(s_clk) val=$&half fall=1 targ v(clk_bare) val=$&half fall=1
meas tran slew_rise trig v(clk_bare) val=$&low rise=1 targ v(clk_bare) val=$&high rise=1
meas tran slew_fall trig v(clk_bare) val=$&high fall=1 targ v(clk_bare) val=$&low fall=1
let bare_delay_rise_ps = delay_rise * 1e12
echo "bare_delay_rise_ps = $&bare_delay_rise_ps"
let bare_delay_fall_ps = delay_fall * 1e12
echo "bare_delay_fall_ps = $&bare_delay_fall_ps"
let bare_slew_rise_ps = slew_rise * 1e12
echo "bare_slew_rise_ps = $&bare_slew_rise_ps"
let bare_slew_fall_ps = slew_fall * 1e12
echo "bare_slew_fall_ps = $&bare_slew_fall_ps"
.endc

.end

* ============================================================================
* flopcq.sp : clock to output of a kit flip-flop
* ============================================================================

vdd  vdd 0 {vdd}
vss  vss 0 0
vclk s_clk 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
vd   s_d   0 PWL(0 0 8n 0 8.05n {vdd} 18n {vdd} 18.05n 0)

* Sharp clock and data edges and one gate of load, as in the fastest entry
* of the kit's Liberty. The first edge clears the flip-flop, the second
* loads 1 and the third 0.
xbclk s_clk vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_8
xbd   s_d   vss vss vdd vdd d   sky130_fd_sc_hd__buf_2
xff   clk d vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
xlq   q vss vss vdd vdd nq sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Clock to output at half supply
* ----------------------------------------------------------------------------
.control
set num_threads=1
save vdd clk q
tran 5p 30n
let half = v(vdd)[0] / 2
meas tran t_rise trig v(clk) val=$&half rise=1 td=11n targ v(q) val=$&half rise=1 td=11n
meas tran t_fall trig v(clk) val=$&half rise=1 td=21n targ v(q) val=$&half fall=1 td=21n
let cq_rise_ns = t_rise * 1e9
let cq_fall_ns = t_fall * 1e9
let cq_min_ns = min(cq_rise_ns, cq_fall_ns)
echo "cq_rise_ns = $&cq_rise_ns"
echo "cq_fall_ns = $&cq_fall_ns"
echo "cq_min_ns = $&cq_min_ns"
.endc

.end

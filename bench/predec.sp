* ============================================================================
* predec.sp : predecoder delay into its final decoders
* ============================================================================

.param wire=1

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vbn  vbn  0 {vdd}
vss  vss  0 0
vsa0 sa0 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
xba0 sa0 vss vss vbn vbn a0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Predecoder, each line into four final decoders and its wire
* ----------------------------------------------------------------------------
* The enable input of every decoder is held high, as between reads, so the
* NAND2 inputs load each line as in the port.
xp a0 vss p0 p1 p2 p3 vdd vss diereg_predec

xd00 p0 vdd vdd y00 vdd vss diereg_dec
xd01 p0 vdd vdd y01 vdd vss diereg_dec
xd02 p0 vdd vdd y02 vdd vss diereg_dec
xd03 p0 vdd vdd y03 vdd vss diereg_dec
xd10 p1 vdd vdd y10 vdd vss diereg_dec
xd11 p1 vdd vdd y11 vdd vss diereg_dec
xd12 p1 vdd vdd y12 vdd vss diereg_dec
xd13 p1 vdd vdd y13 vdd vss diereg_dec
xd20 p2 vdd vdd y20 vdd vss diereg_dec
xd21 p2 vdd vdd y21 vdd vss diereg_dec
xd22 p2 vdd vdd y22 vdd vss diereg_dec
xd23 p2 vdd vdd y23 vdd vss diereg_dec
xd30 p3 vdd vdd y30 vdd vss diereg_dec
xd31 p3 vdd vdd y31 vdd vss diereg_dec
xd32 p3 vdd vdd y32 vdd vss diereg_dec
xd33 p3 vdd vdd y33 vdd vss diereg_dec
cp0 p0 vss {8.1f*wire}
cp1 p1 vss {8.1f*wire}
cp2 p2 vss {8.1f*wire}
cp3 p3 vss {8.1f*wire}

* ----------------------------------------------------------------------------
* Delays from the address pin at half supply
* ----------------------------------------------------------------------------
* a1 is low, so a0 rising moves p0 down and p1 up, and a0 falling the reverse.
.control
set num_threads=1
save vdd a0 p0 p1
tran 5p 10n
let half = v(vdd)[0] / 2
meas tran t_p0_fall trig v(a0) val=$&half rise=1 targ v(p0) val=$&half fall=1
meas tran t_p1_rise trig v(a0) val=$&half rise=1 targ v(p1) val=$&half rise=1
meas tran t_p0_rise trig v(a0) val=$&half fall=1 targ v(p0) val=$&half rise=1
meas tran t_p1_fall trig v(a0) val=$&half fall=1 targ v(p1) val=$&half fall=1
let p0_fall_ns = t_p0_fall * 1e9
let p1_rise_ns = t_p1_rise * 1e9
let p0_rise_ns = t_p0_rise * 1e9
let p1_fall_ns = t_p1_fall * 1e9
let predec_ns = max(max(p0_fall_ns, p1_rise_ns), max(p0_rise_ns, p1_fall_ns))
echo "p0_fall_ns = $&p0_fall_ns"
echo "p1_rise_ns = $&p1_rise_ns"
echo "p0_rise_ns = $&p0_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "predec_ns = $&predec_ns"
.endc

.end

* ============================================================================
* edchar.sp : wide-domino stack current and capacitance constants
* ============================================================================

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
.subckt nmos d g s w=1
xm d g s 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt pmos d g s b w=1
xm d g s b sky130_fd_pr__pfet_01v8 w={w} l=0.15
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt pmoshvt d g s b w=1
xm d g s b sky130_fd_pr__pfet_01v8_hvt w={w} l=0.15
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* Top device on the bit line, bottom device on the cell node, then the footer
.subckt stack bl wl q en w=1 wf=1
xtop    bl  wl q_mid nmos w={w}
xbottom q_mid q  foot  nmos w={w}
xfooter foot  en 0     nmos w={wf}
.ends

.subckt inv a y vdd wn=0.5 wp=1
xn y a 0   nmos    w={wn}
xp y a vdd vdd pmoshvt w={wp}
.ends

* ----------------------------------------------------------------------------
* Supplies and ramps
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vrise rise  0 pwl(0 0 1n 0 11n {vdd} 14n {vdd})
vfall fall  0 pwl(0 {vdd} 1n {vdd} 11n 0 14n 0)

* ----------------------------------------------------------------------------
* Stack current, footer as wide as the stack
* ----------------------------------------------------------------------------
vi042 bi042 0 {vdd}
xi042 bi042 vdd vdd vdd stack w=0.42 wf=0.42
vi060 bi060 0 {vdd}
xi060 bi060 vdd vdd vdd stack w=0.6 wf=0.6
vi080 bi080 0 {vdd}
xi080 bi080 vdd vdd vdd stack w=0.8 wf=0.8
vi100 bi100 0 {vdd}
xi100 bi100 vdd vdd vdd stack w=1 wf=1

* Footer twice as wide, for comparison
vj080 bj080 0 {vdd}
xj080 bj080 vdd vdd vdd stack w=0.8 wf=1.6

* ----------------------------------------------------------------------------
* Stack current against word line voltage
* ----------------------------------------------------------------------------
vwl wl  0 0
vir bir 0 {vdd}
xir bir wl vdd vdd stack w=1 wf=1

* ----------------------------------------------------------------------------
* Drain capacitance of an unselected stack
* ----------------------------------------------------------------------------
* The cell node is high, so the internal node is held low through the footer,
* which is the larger of the two unselected loads.
vd042 fall bd042 0
xd042 bd042 0 vdd vdd stack w=0.42 wf=0.42
vd060 fall bd060 0
xd060 bd060 0 vdd vdd stack w=0.6 wf=0.6
vd080 fall bd080 0
xd080 bd080 0 vdd vdd stack w=0.8 wf=0.8
vd100 fall bd100 0
xd100 bd100 0 vdd vdd stack w=1 wf=1

* ----------------------------------------------------------------------------
* Drain capacitance of an off pfet
* ----------------------------------------------------------------------------
vp100 fall bp100 0
xp100 bp100 vdd vdd vdd pmos w=1

* ----------------------------------------------------------------------------
* Gate capacitance
* ----------------------------------------------------------------------------
vgn042 rise gn042 0
xgn042 0 gn042 0 nmos w=0.42
vgn060 rise gn060 0
xgn060 0 gn060 0 nmos w=0.6
vgn080 rise gn080 0
xgn080 0 gn080 0 nmos w=0.8
vgn100 rise gn100 0
xgn100 0 gn100 0 nmos w=1
vgp100 fall gp100 0
xgp100 vdd gp100 vdd vdd pmoshvt w=1

* ----------------------------------------------------------------------------
* Word line edge at a stage ratio of 1.5
* ----------------------------------------------------------------------------
* The edge is read at c5, which is driven by an edge of the same ratio and
* loaded by a gate 1.5 times its driver's.
vchain c0 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xc0 c0 c1 vdd inv wn=0.5  wp=1
xc1 c1 c2 vdd inv wn=0.75 wp=1.5
xc2 c2 c3 vdd inv wn=1.13 wp=2.25
xc3 c3 c4 vdd inv wn=1.69 wp=3.38
xc4 c4 c5 vdd inv wn=2.53 wp=5.06
xc5 c5 c6 vdd inv wn=3.8  wp=7.59
xc6 c6 c7 vdd inv wn=5.7  wp=11.39

* ----------------------------------------------------------------------------
* Local bit line load of the extracted slice
* ----------------------------------------------------------------------------
* Every stack is off with its cell node high and its footer on, as on an
* unselected word. The line falls in 0.2 ns, about as fast as a read, so
* that the keeper adds little charge. lblb stays at the supply, which counts
* its coupling whole.
vlblr lbl_ramp 0 pwl(0 {vdd} 12n {vdd} 12.2n 0 14n 0)
vlbl  lbl_ramp lbl 0
xs    vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     vdd vdd vdd vdd lbl vdd vdd 0 diereg_slice
xg    lbl vdd gbl vdd 0 vdd q vdd 0 diereg_gbl
clbl  lbl 0 0.45f
.ic v(xs.xc0_q)={vdd} v(xs.xc1_q)={vdd} v(xs.xc2_q)={vdd} v(xs.xc3_q)={vdd}
.ic v(xs.xc4_q)={vdd} v(xs.xc5_q)={vdd} v(xs.xc6_q)={vdd} v(xs.xc7_q)={vdd}
.ic v(xs.xc0_qb)=0 v(xs.xc1_qb)=0 v(xs.xc2_qb)=0 v(xs.xc3_qb)=0
.ic v(xs.xc4_qb)=0 v(xs.xc5_qb)=0 v(xs.xc6_qb)=0 v(xs.xc7_qb)=0

* ----------------------------------------------------------------------------
* Read word line of the macro
* ----------------------------------------------------------------------------
.param wire=1
vdut vdut 0 {vdd}
vbn  vbn  0 {vdd}
vss  vss  0 0
.include model/wordline_chain.sp

.control
set num_threads=1
tran 2p 14n

let vs = v(vdd)[0]
let last = length(time) - 1
let supply_v = vs
echo "supply_v = $&supply_v"

* stack current per width, fitted through the origin over 0.42 to 1 um
let widths = vector(4)
let widths[0] = 0.42
let widths[1] = 0.6
let widths[2] = 0.8
let widths[3] = 1
let sumsq = mean(widths*widths)
let current = vector(4)
let current[0] = -i(vi042)[0]*1e6
let current[1] = -i(vi060)[0]*1e6
let current[2] = -i(vi080)[0]*1e6
let current[3] = -i(vi100)[0]*1e6
let k_i_ua_per_um = mean(current*widths)/sumsq
let k_i_footer2_ua_per_um = -i(vj080)[0]*1e6/0.8
echo "k_i_ua_per_um = $&k_i_ua_per_um"
echo "k_i_footer2_ua_per_um = $&k_i_footer2_ua_per_um"

* drain capacitance over the evaluation swing, supply to half supply
let half = (time gt 1n) * (time lt 6n)
let whole = (time gt 1n) * (time lt 11n)
let drain = vector(4)
let charge = integ(i(vd042)*half)
let drain[0] = -charge[last]*1e15/(vs/2)
let charge = integ(i(vd060)*half)
let drain[1] = -charge[last]*1e15/(vs/2)
let charge = integ(i(vd080)*half)
let drain[2] = -charge[last]*1e15/(vs/2)
let charge = integ(i(vd100)*half)
let drain[3] = -charge[last]*1e15/(vs/2)
let k_gd_ff_per_um = mean(drain*widths)/sumsq
let charge = integ(i(vd100)*whole)
let k_gd_full_swing_ff_per_um = -charge[last]*1e15/vs
let charge = integ(i(vp100)*half)
let k_gd_pfet_ff_per_um = -charge[last]*1e15/(vs/2)
echo "k_gd_ff_per_um = $&k_gd_ff_per_um"
echo "k_gd_full_swing_ff_per_um = $&k_gd_full_swing_ff_per_um"
echo "k_gd_pfet_ff_per_um = $&k_gd_pfet_ff_per_um"

* gate capacitance over the full swing
let gate = vector(4)
let charge = integ(i(vgn042)*whole)
let gate[0] = charge[last]*1e15/vs
let charge = integ(i(vgn060)*whole)
let gate[1] = charge[last]*1e15/vs
let charge = integ(i(vgn080)*whole)
let gate[2] = charge[last]*1e15/vs
let charge = integ(i(vgn100)*whole)
let gate[3] = charge[last]*1e15/vs
let k_g_ff_per_um = mean(gate*widths)/sumsq
let charge = integ(i(vgp100)*whole)
let k_g_pfet_hvt_ff_per_um = -charge[last]*1e15/vs
echo "k_g_ff_per_um = $&k_g_ff_per_um"
echo "k_g_pfet_hvt_ff_per_um = $&k_g_pfet_hvt_ff_per_um"

* word line edge, (t90 - t10) / 0.8
let low = 0.1*vs
let high = 0.9*vs
meas tran r10 when v(c5)=$&low rise=1
meas tran r90 when v(c5)=$&high rise=1
meas tran s10 when v(c3)=$&low rise=1
meas tran s90 when v(c3)=$&high rise=1
let t_t_ps = (r90 - r10)/0.8*1e12
let t_t_stage3_ps = (s90 - s10)/0.8*1e12
echo "t_t_ps = $&t_t_ps"
echo "t_t_stage3_ps = $&t_t_stage3_ps"
* local bit line to half supply, and the read word line edge
let lbl_window = (time gt 11.9n) * (time lt 12.1n)
let charge = integ(i(vlbl)*lbl_window)
let c_lbl_ff = -charge[last]*1e15/(vs/2)
echo "c_lbl_ff = $&c_lbl_ff"
meas tran w10 when v(rwl15)=$&low rise=1
meas tran w90 when v(rwl15)=$&high rise=1
let t_t_wl_ps = (w90 - w10)/0.8*1e12
echo "t_t_wl_ps = $&t_t_wl_ps"

* stack current against word line voltage, 1 um stack, 0.5 to 1 of the supply
let wl_start = 0.5*vs
let wl_step = 0.05*vs
let wl_stop = 1.001*vs
dc vwl $&wl_start $&wl_stop $&wl_step
let i_wl050_ua = -i(vir)[0]*1e6
let i_wl055_ua = -i(vir)[1]*1e6
let i_wl060_ua = -i(vir)[2]*1e6
let i_wl065_ua = -i(vir)[3]*1e6
let i_wl070_ua = -i(vir)[4]*1e6
let i_wl075_ua = -i(vir)[5]*1e6
let i_wl080_ua = -i(vir)[6]*1e6
let i_wl085_ua = -i(vir)[7]*1e6
let i_wl090_ua = -i(vir)[8]*1e6
let i_wl095_ua = -i(vir)[9]*1e6
let i_wl100_ua = -i(vir)[10]*1e6
echo "i_wl050_ua = $&i_wl050_ua"
echo "i_wl055_ua = $&i_wl055_ua"
echo "i_wl060_ua = $&i_wl060_ua"
echo "i_wl065_ua = $&i_wl065_ua"
echo "i_wl070_ua = $&i_wl070_ua"
echo "i_wl075_ua = $&i_wl075_ua"
echo "i_wl080_ua = $&i_wl080_ua"
echo "i_wl085_ua = $&i_wl085_ua"
echo "i_wl090_ua = $&i_wl090_ua"
echo "i_wl095_ua = $&i_wl095_ua"
echo "i_wl100_ua = $&i_wl100_ua"
.endc
.end

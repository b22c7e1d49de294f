* ============================================================================
* devleak.sp : off-state device leakage, single and two-high stack
* ============================================================================

* Every device is off with its drain across the full supply. Each single
* device has its own gate and body sources, so the gate and junction parts
* of its drain current can be read apart. Currents print in nA.

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* nfet_01v8
* ----------------------------------------------------------------------------
vd_n_w042_l015_single d_n_w042_l015_single 0 {vdd}
vg_n_w042_l015_single g_n_w042_l015_single 0 0
vb_n_w042_l015_single b_n_w042_l015_single 0 0
x_n_w042_l015_single d_n_w042_l015_single g_n_w042_l015_single 0 b_n_w042_l015_single sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_n_w042_l015_stack d_n_w042_l015_stack 0 {vdd}
x_n_w042_l015_top d_n_w042_l015_stack 0 m_n_w042_l015_stack 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x_n_w042_l015_bottom m_n_w042_l015_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vd_n_w042_l025_single d_n_w042_l025_single 0 {vdd}
vg_n_w042_l025_single g_n_w042_l025_single 0 0
vb_n_w042_l025_single b_n_w042_l025_single 0 0
x_n_w042_l025_single d_n_w042_l025_single g_n_w042_l025_single 0 b_n_w042_l025_single sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_n_w042_l025_stack d_n_w042_l025_stack 0 {vdd}
x_n_w042_l025_top d_n_w042_l025_stack 0 m_n_w042_l025_stack 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x_n_w042_l025_bottom m_n_w042_l025_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vd_n_w100_l015_single d_n_w100_l015_single 0 {vdd}
vg_n_w100_l015_single g_n_w100_l015_single 0 0
vb_n_w100_l015_single b_n_w100_l015_single 0 0
x_n_w100_l015_single d_n_w100_l015_single g_n_w100_l015_single 0 b_n_w100_l015_single sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_n_w100_l015_stack d_n_w100_l015_stack 0 {vdd}
x_n_w100_l015_top d_n_w100_l015_stack 0 m_n_w100_l015_stack 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_n_w100_l015_bottom m_n_w100_l015_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vd_n_w100_l025_single d_n_w100_l025_single 0 {vdd}
vg_n_w100_l025_single g_n_w100_l025_single 0 0
vb_n_w100_l025_single b_n_w100_l025_single 0 0
x_n_w100_l025_single d_n_w100_l025_single g_n_w100_l025_single 0 b_n_w100_l025_single sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_n_w100_l025_stack d_n_w100_l025_stack 0 {vdd}
x_n_w100_l025_top d_n_w100_l025_stack 0 m_n_w100_l025_stack 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_n_w100_l025_bottom m_n_w100_l025_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

vd_n_w1000_l015_single d_n_w1000_l015_single 0 {vdd}
vg_n_w1000_l015_single g_n_w1000_l015_single 0 0
vb_n_w1000_l015_single b_n_w1000_l015_single 0 0
x_n_w1000_l015_single d_n_w1000_l015_single g_n_w1000_l015_single 0 b_n_w1000_l015_single sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd_n_w1000_l015_stack d_n_w1000_l015_stack 0 {vdd}
x_n_w1000_l015_top d_n_w1000_l015_stack 0 m_n_w1000_l015_stack 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
x_n_w1000_l015_bottom m_n_w1000_l015_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

vd_n_w1000_l025_single d_n_w1000_l025_single 0 {vdd}
vg_n_w1000_l025_single g_n_w1000_l025_single 0 0
vb_n_w1000_l025_single b_n_w1000_l025_single 0 0
x_n_w1000_l025_single d_n_w1000_l025_single g_n_w1000_l025_single 0 b_n_w1000_l025_single sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd_n_w1000_l025_stack d_n_w1000_l025_stack 0 {vdd}
x_n_w1000_l025_top d_n_w1000_l025_stack 0 m_n_w1000_l025_stack 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
x_n_w1000_l025_bottom m_n_w1000_l025_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* pfet_01v8_hvt
* ----------------------------------------------------------------------------
vd_p_w042_l015_single d_p_w042_l015_single 0 0
vg_p_w042_l015_single g_p_w042_l015_single 0 {vdd}
vb_p_w042_l015_single b_p_w042_l015_single 0 {vdd}
x_p_w042_l015_single d_p_w042_l015_single g_p_w042_l015_single vdd b_p_w042_l015_single sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_p_w042_l015_stack d_p_w042_l015_stack 0 0
x_p_w042_l015_bottom d_p_w042_l015_stack vdd m_p_w042_l015_stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x_p_w042_l015_top m_p_w042_l015_stack vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vd_p_w042_l025_single d_p_w042_l025_single 0 0
vg_p_w042_l025_single g_p_w042_l025_single 0 {vdd}
vb_p_w042_l025_single b_p_w042_l025_single 0 {vdd}
x_p_w042_l025_single d_p_w042_l025_single g_p_w042_l025_single vdd b_p_w042_l025_single sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_p_w042_l025_stack d_p_w042_l025_stack 0 0
x_p_w042_l025_bottom d_p_w042_l025_stack vdd m_p_w042_l025_stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x_p_w042_l025_top m_p_w042_l025_stack vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vd_p_w100_l015_single d_p_w100_l015_single 0 0
vg_p_w100_l015_single g_p_w100_l015_single 0 {vdd}
vb_p_w100_l015_single b_p_w100_l015_single 0 {vdd}
x_p_w100_l015_single d_p_w100_l015_single g_p_w100_l015_single vdd b_p_w100_l015_single sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_p_w100_l015_stack d_p_w100_l015_stack 0 0
x_p_w100_l015_bottom d_p_w100_l015_stack vdd m_p_w100_l015_stack vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_p_w100_l015_top m_p_w100_l015_stack vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vd_p_w100_l025_single d_p_w100_l025_single 0 0
vg_p_w100_l025_single g_p_w100_l025_single 0 {vdd}
vb_p_w100_l025_single b_p_w100_l025_single 0 {vdd}
x_p_w100_l025_single d_p_w100_l025_single g_p_w100_l025_single vdd b_p_w100_l025_single sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_p_w100_l025_stack d_p_w100_l025_stack 0 0
x_p_w100_l025_bottom d_p_w100_l025_stack vdd m_p_w100_l025_stack vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_p_w100_l025_top m_p_w100_l025_stack vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

vd_p_w1000_l015_single d_p_w1000_l015_single 0 0
vg_p_w1000_l015_single g_p_w1000_l015_single 0 {vdd}
vb_p_w1000_l015_single b_p_w1000_l015_single 0 {vdd}
x_p_w1000_l015_single d_p_w1000_l015_single g_p_w1000_l015_single vdd b_p_w1000_l015_single sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd_p_w1000_l015_stack d_p_w1000_l015_stack 0 0
x_p_w1000_l015_bottom d_p_w1000_l015_stack vdd m_p_w1000_l015_stack vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
x_p_w1000_l015_top m_p_w1000_l015_stack vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

vd_p_w1000_l025_single d_p_w1000_l025_single 0 0
vg_p_w1000_l025_single g_p_w1000_l025_single 0 {vdd}
vb_p_w1000_l025_single b_p_w1000_l025_single 0 {vdd}
x_p_w1000_l025_single d_p_w1000_l025_single g_p_w1000_l025_single vdd b_p_w1000_l025_single sky130_fd_pr__pfet_01v8_hvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd_p_w1000_l025_stack d_p_w1000_l025_stack 0 0
x_p_w1000_l025_bottom d_p_w1000_l025_stack vdd m_p_w1000_l025_stack vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
x_p_w1000_l025_top m_p_w1000_l025_stack vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* pfet_01v8, for comparison
* ----------------------------------------------------------------------------
vd_psvt_w042_l015_single d_psvt_w042_l015_single 0 0
vg_psvt_w042_l015_single g_psvt_w042_l015_single 0 {vdd}
vb_psvt_w042_l015_single b_psvt_w042_l015_single 0 {vdd}
x_psvt_w042_l015_single d_psvt_w042_l015_single g_psvt_w042_l015_single vdd b_psvt_w042_l015_single sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_psvt_w042_l015_stack d_psvt_w042_l015_stack 0 0
x_psvt_w042_l015_bottom d_psvt_w042_l015_stack vdd m_psvt_w042_l015_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x_psvt_w042_l015_top m_psvt_w042_l015_stack vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vd_psvt_w042_l025_single d_psvt_w042_l025_single 0 0
vg_psvt_w042_l025_single g_psvt_w042_l025_single 0 {vdd}
vb_psvt_w042_l025_single b_psvt_w042_l025_single 0 {vdd}
x_psvt_w042_l025_single d_psvt_w042_l025_single g_psvt_w042_l025_single vdd b_psvt_w042_l025_single sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_psvt_w042_l025_stack d_psvt_w042_l025_stack 0 0
x_psvt_w042_l025_bottom d_psvt_w042_l025_stack vdd m_psvt_w042_l025_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x_psvt_w042_l025_top m_psvt_w042_l025_stack vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vd_psvt_w100_l015_single d_psvt_w100_l015_single 0 0
vg_psvt_w100_l015_single g_psvt_w100_l015_single 0 {vdd}
vb_psvt_w100_l015_single b_psvt_w100_l015_single 0 {vdd}
x_psvt_w100_l015_single d_psvt_w100_l015_single g_psvt_w100_l015_single vdd b_psvt_w100_l015_single sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_psvt_w100_l015_stack d_psvt_w100_l015_stack 0 0
x_psvt_w100_l015_bottom d_psvt_w100_l015_stack vdd m_psvt_w100_l015_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_psvt_w100_l015_top m_psvt_w100_l015_stack vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vd_psvt_w100_l025_single d_psvt_w100_l025_single 0 0
vg_psvt_w100_l025_single g_psvt_w100_l025_single 0 {vdd}
vb_psvt_w100_l025_single b_psvt_w100_l025_single 0 {vdd}
x_psvt_w100_l025_single d_psvt_w100_l025_single g_psvt_w100_l025_single vdd b_psvt_w100_l025_single sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_psvt_w100_l025_stack d_psvt_w100_l025_stack 0 0
x_psvt_w100_l025_bottom d_psvt_w100_l025_stack vdd m_psvt_w100_l025_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_psvt_w100_l025_top m_psvt_w100_l025_stack vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

vd_psvt_w1000_l015_single d_psvt_w1000_l015_single 0 0
vg_psvt_w1000_l015_single g_psvt_w1000_l015_single 0 {vdd}
vb_psvt_w1000_l015_single b_psvt_w1000_l015_single 0 {vdd}
x_psvt_w1000_l015_single d_psvt_w1000_l015_single g_psvt_w1000_l015_single vdd b_psvt_w1000_l015_single sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd_psvt_w1000_l015_stack d_psvt_w1000_l015_stack 0 0
x_psvt_w1000_l015_bottom d_psvt_w1000_l015_stack vdd m_psvt_w1000_l015_stack vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
x_psvt_w1000_l015_top m_psvt_w1000_l015_stack vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

vd_psvt_w1000_l025_single d_psvt_w1000_l025_single 0 0
vg_psvt_w1000_l025_single g_psvt_w1000_l025_single 0 {vdd}
vb_psvt_w1000_l025_single b_psvt_w1000_l025_single 0 {vdd}
x_psvt_w1000_l025_single d_psvt_w1000_l025_single g_psvt_w1000_l025_single vdd b_psvt_w1000_l025_single sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd_psvt_w1000_l025_stack d_psvt_w1000_l025_stack 0 0
x_psvt_w1000_l025_bottom d_psvt_w1000_l025_stack vdd m_psvt_w1000_l025_stack vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
x_psvt_w1000_l025_top m_psvt_w1000_l025_stack vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* The default gmin of 1 pS puts about 2 pA across every junction, which is
* the size of the leakage itself, so it is lowered for this deck.
option gmin=1e-15
tran 10p 2n
let last = length(time) - 1

let leak_n_w042_l015_single = -i(vd_n_w042_l015_single)[last]*1e9
let leak_n_w042_l015_stack = -i(vd_n_w042_l015_stack)[last]*1e9
let leak_n_w042_l015_single_gate = abs(i(vg_n_w042_l015_single)[last])*1e9
let leak_n_w042_l015_single_body = abs(i(vb_n_w042_l015_single)[last])*1e9
echo "leak_n_w042_l015_single = $&leak_n_w042_l015_single"
echo "leak_n_w042_l015_stack = $&leak_n_w042_l015_stack"
echo "leak_n_w042_l015_single_gate = $&leak_n_w042_l015_single_gate"
echo "leak_n_w042_l015_single_body = $&leak_n_w042_l015_single_body"

let leak_n_w042_l025_single = -i(vd_n_w042_l025_single)[last]*1e9
let leak_n_w042_l025_stack = -i(vd_n_w042_l025_stack)[last]*1e9
let leak_n_w042_l025_single_gate = abs(i(vg_n_w042_l025_single)[last])*1e9
let leak_n_w042_l025_single_body = abs(i(vb_n_w042_l025_single)[last])*1e9
echo "leak_n_w042_l025_single = $&leak_n_w042_l025_single"
echo "leak_n_w042_l025_stack = $&leak_n_w042_l025_stack"
echo "leak_n_w042_l025_single_gate = $&leak_n_w042_l025_single_gate"
echo "leak_n_w042_l025_single_body = $&leak_n_w042_l025_single_body"

let leak_n_w100_l015_single = -i(vd_n_w100_l015_single)[last]*1e9
let leak_n_w100_l015_stack = -i(vd_n_w100_l015_stack)[last]*1e9
let leak_n_w100_l015_single_gate = abs(i(vg_n_w100_l015_single)[last])*1e9
let leak_n_w100_l015_single_body = abs(i(vb_n_w100_l015_single)[last])*1e9
echo "leak_n_w100_l015_single = $&leak_n_w100_l015_single"
echo "leak_n_w100_l015_stack = $&leak_n_w100_l015_stack"
echo "leak_n_w100_l015_single_gate = $&leak_n_w100_l015_single_gate"
echo "leak_n_w100_l015_single_body = $&leak_n_w100_l015_single_body"

let leak_n_w100_l025_single = -i(vd_n_w100_l025_single)[last]*1e9
let leak_n_w100_l025_stack = -i(vd_n_w100_l025_stack)[last]*1e9
let leak_n_w100_l025_single_gate = abs(i(vg_n_w100_l025_single)[last])*1e9
let leak_n_w100_l025_single_body = abs(i(vb_n_w100_l025_single)[last])*1e9
echo "leak_n_w100_l025_single = $&leak_n_w100_l025_single"
echo "leak_n_w100_l025_stack = $&leak_n_w100_l025_stack"
echo "leak_n_w100_l025_single_gate = $&leak_n_w100_l025_single_gate"
echo "leak_n_w100_l025_single_body = $&leak_n_w100_l025_single_body"

let leak_n_w1000_l015_single = -i(vd_n_w1000_l015_single)[last]*1e9
let leak_n_w1000_l015_stack = -i(vd_n_w1000_l015_stack)[last]*1e9
let leak_n_w1000_l015_single_gate = abs(i(vg_n_w1000_l015_single)[last])*1e9
let leak_n_w1000_l015_single_body = abs(i(vb_n_w1000_l015_single)[last])*1e9
echo "leak_n_w1000_l015_single = $&leak_n_w1000_l015_single"
echo "leak_n_w1000_l015_stack = $&leak_n_w1000_l015_stack"
echo "leak_n_w1000_l015_single_gate = $&leak_n_w1000_l015_single_gate"
echo "leak_n_w1000_l015_single_body = $&leak_n_w1000_l015_single_body"

let leak_n_w1000_l025_single = -i(vd_n_w1000_l025_single)[last]*1e9
let leak_n_w1000_l025_stack = -i(vd_n_w1000_l025_stack)[last]*1e9
let leak_n_w1000_l025_single_gate = abs(i(vg_n_w1000_l025_single)[last])*1e9
let leak_n_w1000_l025_single_body = abs(i(vb_n_w1000_l025_single)[last])*1e9
echo "leak_n_w1000_l025_single = $&leak_n_w1000_l025_single"
echo "leak_n_w1000_l025_stack = $&leak_n_w1000_l025_stack"
echo "leak_n_w1000_l025_single_gate = $&leak_n_w1000_l025_single_gate"
echo "leak_n_w1000_l025_single_body = $&leak_n_w1000_l025_single_body"

let leak_p_w042_l015_single = i(vd_p_w042_l015_single)[last]*1e9
let leak_p_w042_l015_stack = i(vd_p_w042_l015_stack)[last]*1e9
let leak_p_w042_l015_single_gate = abs(i(vg_p_w042_l015_single)[last])*1e9
let leak_p_w042_l015_single_body = abs(i(vb_p_w042_l015_single)[last])*1e9
echo "leak_p_w042_l015_single = $&leak_p_w042_l015_single"
echo "leak_p_w042_l015_stack = $&leak_p_w042_l015_stack"
echo "leak_p_w042_l015_single_gate = $&leak_p_w042_l015_single_gate"
echo "leak_p_w042_l015_single_body = $&leak_p_w042_l015_single_body"

let leak_p_w042_l025_single = i(vd_p_w042_l025_single)[last]*1e9
let leak_p_w042_l025_stack = i(vd_p_w042_l025_stack)[last]*1e9
let leak_p_w042_l025_single_gate = abs(i(vg_p_w042_l025_single)[last])*1e9
let leak_p_w042_l025_single_body = abs(i(vb_p_w042_l025_single)[last])*1e9
echo "leak_p_w042_l025_single = $&leak_p_w042_l025_single"
echo "leak_p_w042_l025_stack = $&leak_p_w042_l025_stack"
echo "leak_p_w042_l025_single_gate = $&leak_p_w042_l025_single_gate"
echo "leak_p_w042_l025_single_body = $&leak_p_w042_l025_single_body"

let leak_p_w100_l015_single = i(vd_p_w100_l015_single)[last]*1e9
let leak_p_w100_l015_stack = i(vd_p_w100_l015_stack)[last]*1e9
let leak_p_w100_l015_single_gate = abs(i(vg_p_w100_l015_single)[last])*1e9
let leak_p_w100_l015_single_body = abs(i(vb_p_w100_l015_single)[last])*1e9
echo "leak_p_w100_l015_single = $&leak_p_w100_l015_single"
echo "leak_p_w100_l015_stack = $&leak_p_w100_l015_stack"
echo "leak_p_w100_l015_single_gate = $&leak_p_w100_l015_single_gate"
echo "leak_p_w100_l015_single_body = $&leak_p_w100_l015_single_body"

let leak_p_w100_l025_single = i(vd_p_w100_l025_single)[last]*1e9
let leak_p_w100_l025_stack = i(vd_p_w100_l025_stack)[last]*1e9
let leak_p_w100_l025_single_gate = abs(i(vg_p_w100_l025_single)[last])*1e9
let leak_p_w100_l025_single_body = abs(i(vb_p_w100_l025_single)[last])*1e9
echo "leak_p_w100_l025_single = $&leak_p_w100_l025_single"
echo "leak_p_w100_l025_stack = $&leak_p_w100_l025_stack"
echo "leak_p_w100_l025_single_gate = $&leak_p_w100_l025_single_gate"
echo "leak_p_w100_l025_single_body = $&leak_p_w100_l025_single_body"

let leak_p_w1000_l015_single = i(vd_p_w1000_l015_single)[last]*1e9
let leak_p_w1000_l015_stack = i(vd_p_w1000_l015_stack)[last]*1e9
let leak_p_w1000_l015_single_gate = abs(i(vg_p_w1000_l015_single)[last])*1e9
let leak_p_w1000_l015_single_body = abs(i(vb_p_w1000_l015_single)[last])*1e9
echo "leak_p_w1000_l015_single = $&leak_p_w1000_l015_single"
echo "leak_p_w1000_l015_stack = $&leak_p_w1000_l015_stack"
echo "leak_p_w1000_l015_single_gate = $&leak_p_w1000_l015_single_gate"
echo "leak_p_w1000_l015_single_body = $&leak_p_w1000_l015_single_body"

let leak_p_w1000_l025_single = i(vd_p_w1000_l025_single)[last]*1e9
let leak_p_w1000_l025_stack = i(vd_p_w1000_l025_stack)[last]*1e9
let leak_p_w1000_l025_single_gate = abs(i(vg_p_w1000_l025_single)[last])*1e9
let leak_p_w1000_l025_single_body = abs(i(vb_p_w1000_l025_single)[last])*1e9
echo "leak_p_w1000_l025_single = $&leak_p_w1000_l025_single"
echo "leak_p_w1000_l025_stack = $&leak_p_w1000_l025_stack"
echo "leak_p_w1000_l025_single_gate = $&leak_p_w1000_l025_single_gate"
echo "leak_p_w1000_l025_single_body = $&leak_p_w1000_l025_single_body"

let leak_psvt_w042_l015_single = i(vd_psvt_w042_l015_single)[last]*1e9
let leak_psvt_w042_l015_stack = i(vd_psvt_w042_l015_stack)[last]*1e9
let leak_psvt_w042_l015_single_gate = abs(i(vg_psvt_w042_l015_single)[last])*1e9
let leak_psvt_w042_l015_single_body = abs(i(vb_psvt_w042_l015_single)[last])*1e9
echo "leak_psvt_w042_l015_single = $&leak_psvt_w042_l015_single"
echo "leak_psvt_w042_l015_stack = $&leak_psvt_w042_l015_stack"
echo "leak_psvt_w042_l015_single_gate = $&leak_psvt_w042_l015_single_gate"
echo "leak_psvt_w042_l015_single_body = $&leak_psvt_w042_l015_single_body"

let leak_psvt_w042_l025_single = i(vd_psvt_w042_l025_single)[last]*1e9
let leak_psvt_w042_l025_stack = i(vd_psvt_w042_l025_stack)[last]*1e9
let leak_psvt_w042_l025_single_gate = abs(i(vg_psvt_w042_l025_single)[last])*1e9
let leak_psvt_w042_l025_single_body = abs(i(vb_psvt_w042_l025_single)[last])*1e9
echo "leak_psvt_w042_l025_single = $&leak_psvt_w042_l025_single"
echo "leak_psvt_w042_l025_stack = $&leak_psvt_w042_l025_stack"
echo "leak_psvt_w042_l025_single_gate = $&leak_psvt_w042_l025_single_gate"
echo "leak_psvt_w042_l025_single_body = $&leak_psvt_w042_l025_single_body"

let leak_psvt_w100_l015_single = i(vd_psvt_w100_l015_single)[last]*1e9
let leak_psvt_w100_l015_stack = i(vd_psvt_w100_l015_stack)[last]*1e9
let leak_psvt_w100_l015_single_gate = abs(i(vg_psvt_w100_l015_single)[last])*1e9
let leak_psvt_w100_l015_single_body = abs(i(vb_psvt_w100_l015_single)[last])*1e9
echo "leak_psvt_w100_l015_single = $&leak_psvt_w100_l015_single"
echo "leak_psvt_w100_l015_stack = $&leak_psvt_w100_l015_stack"
echo "leak_psvt_w100_l015_single_gate = $&leak_psvt_w100_l015_single_gate"
echo "leak_psvt_w100_l015_single_body = $&leak_psvt_w100_l015_single_body"

let leak_psvt_w100_l025_single = i(vd_psvt_w100_l025_single)[last]*1e9
let leak_psvt_w100_l025_stack = i(vd_psvt_w100_l025_stack)[last]*1e9
let leak_psvt_w100_l025_single_gate = abs(i(vg_psvt_w100_l025_single)[last])*1e9
let leak_psvt_w100_l025_single_body = abs(i(vb_psvt_w100_l025_single)[last])*1e9
echo "leak_psvt_w100_l025_single = $&leak_psvt_w100_l025_single"
echo "leak_psvt_w100_l025_stack = $&leak_psvt_w100_l025_stack"
echo "leak_psvt_w100_l025_single_gate = $&leak_psvt_w100_l025_single_gate"
echo "leak_psvt_w100_l025_single_body = $&leak_psvt_w100_l025_single_body"

let leak_psvt_w1000_l015_single = i(vd_psvt_w1000_l015_single)[last]*1e9
let leak_psvt_w1000_l015_stack = i(vd_psvt_w1000_l015_stack)[last]*1e9
let leak_psvt_w1000_l015_single_gate = abs(i(vg_psvt_w1000_l015_single)[last])*1e9
let leak_psvt_w1000_l015_single_body = abs(i(vb_psvt_w1000_l015_single)[last])*1e9
echo "leak_psvt_w1000_l015_single = $&leak_psvt_w1000_l015_single"
echo "leak_psvt_w1000_l015_stack = $&leak_psvt_w1000_l015_stack"
echo "leak_psvt_w1000_l015_single_gate = $&leak_psvt_w1000_l015_single_gate"
echo "leak_psvt_w1000_l015_single_body = $&leak_psvt_w1000_l015_single_body"

let leak_psvt_w1000_l025_single = i(vd_psvt_w1000_l025_single)[last]*1e9
let leak_psvt_w1000_l025_stack = i(vd_psvt_w1000_l025_stack)[last]*1e9
let leak_psvt_w1000_l025_single_gate = abs(i(vg_psvt_w1000_l025_single)[last])*1e9
let leak_psvt_w1000_l025_single_body = abs(i(vb_psvt_w1000_l025_single)[last])*1e9
echo "leak_psvt_w1000_l025_single = $&leak_psvt_w1000_l025_single"
echo "leak_psvt_w1000_l025_stack = $&leak_psvt_w1000_l025_stack"
echo "leak_psvt_w1000_l025_single_gate = $&leak_psvt_w1000_l025_single_gate"
echo "leak_psvt_w1000_l025_single_body = $&leak_psvt_w1000_l025_single_body"
.endc
.end

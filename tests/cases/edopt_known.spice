* diereg_slice, a synthetic extraction: eight 1 um stacks on lbla, 3.5 fF of
* wiring (2 fF to vss, 1 fF to lblb, 0.5 fF to a word line)
.subckt diereg_slice lbla lblb rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 vss
X0 lbla rwla0 s0 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.1 ps=1.21 w=1 l=0.15
X1 lbla rwla1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.1 ps=1.21 w=1 l=0.15
X2 s2 rwla2 lbla vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.21 as=0.29 ps=2.58 w=1 l=0.15
X3 lbla rwla3 s3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.1 ps=1.21 w=1 l=0.15
X4 lbla rwla4 s4 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.1 ps=1.21 w=1 l=0.15
X5 lbla rwla5 s5 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.1 ps=1.21 w=1 l=0.15
X6 lbla rwla6 s6 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.1 ps=1.21 w=1 l=0.15
X7 lbla rwla7 s7
+ vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.1 ps=1.21 w=1 l=0.15
X8 s0 q0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.21 as=0.29 ps=2.58 w=1 l=0.15
C0 lbla vss 1.5f
C1 vss lbla 0.5e-15
C2 lbla lblb 1f
C3 rwla0 lbla 500a
C4 lblb vss 9f
.ends

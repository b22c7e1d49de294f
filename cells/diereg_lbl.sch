v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_lbl.sch : local bit line precharge, keeper, inverter, footer} -400 -620 0 0 0.4 0.4 {}
T {Junction areas and perimeters (ad, as, pd, ps) are those of the slice layout, with shared regions split.} -400 -590 0 0 0.2 0.2 {}
T {The precharge pfet is standard vt, because it is on in standby, and restores the line within the low phase at ss.} 40 -480 0 0 0.2 0.2 {}
T {The keeper has a long channel. It carries under a tenth of one stack's current and still holds the line against leakage at fs.} 240 -480 0 0 0.2 0.2 {}
T {The inverter pull-down has a long channel, which lifts its threshold to within 22 to 27 mV of the NAND2 single-input threshold at ss and sf.} 440 -300 0 0 0.2 0.2 {}
T {The footer is twice the stack width. Only one stack conducts at a time, so it adds little delay.} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 ad=0.1207 as=0.2226 pd=1.165 ps=2.21 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=lbl}
C {lab_pin.sym} -20 -420 0 0 {name=l2 lab=pch_b}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MKP W=0.42 L=1 nf=1 mult=1 ad=0.1207 as=0.1134 pd=1.165 ps=0.96 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l5 lab=lbl}
C {lab_pin.sym} 180 -420 0 0 {name=l6 lab=lbln}
C {lab_pin.sym} 220 -450 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -420 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -420 0 0 {name=MIP W=0.42 L=0.15 nf=1 mult=1 ad=0.1113 as=0.1134 pd=1.37 ps=0.96 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l9 lab=lbln}
C {lab_pin.sym} 380 -420 0 0 {name=l10 lab=lbl}
C {lab_pin.sym} 420 -450 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -420 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=MIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l13 lab=lbln}
C {lab_pin.sym} 380 -240 0 0 {name=l14 lab=lbl}
C {lab_pin.sym} 420 -210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MF W=3.60 L=0.15 nf=1 mult=1 ad="'W*0.265'" as="'W*0.265'" pd="'2*(W+0.265)'" ps="'2*(W+0.265)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l17 lab=vg}
C {lab_pin.sym} -20 -60 0 0 {name=l18 lab=ftr}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l20 lab=vss}
C {iopin.sym} -400 -560 0 1 {name=p1 lab=lbl}
C {iopin.sym} -400 -530 0 1 {name=p2 lab=vg}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=pch_b}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=ftr}
C {iopin.sym} -400 -440 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -410 0 1 {name=p6 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_wldrv.sch : read word line driver, two stages at ratio 1.5} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M1P W=10.72 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=yb}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {The stage 1 pull-up is standard vt, because it is on in standby.} 50 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M1N W=7.66 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l5 lab=yb}
C {lab_pin.sym} -20 -320 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=M2P W=9.19 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l9 lab=wl}
C {lab_pin.sym} 280 -500 0 0 {name=l10 lab=yb}
C {lab_pin.sym} 320 -530 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l12 lab=vdd}
T {The stage 2 pull-up is hvt with a long channel, because it is off in standby.} 350 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M2N W=13.78 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l13 lab=wl}
C {lab_pin.sym} 280 -320 0 0 {name=l14 lab=yb}
C {lab_pin.sym} 320 -290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -320 0 1 {name=l16 lab=vss}
C {ipin.sym} -400 -610 0 0 {name=p1 lab=a}
C {opin.sym} -400 -580 0 1 {name=p2 lab=wl}
C {iopin.sym} -400 -550 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 -520 0 1 {name=p4 lab=vss}

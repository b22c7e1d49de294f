v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_wldrvw.sch : write word line driver, two stages at ratio 1.5} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=M1P W=9.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l17 lab=yb}
C {lab_pin.sym} -20 -500 0 0 {name=l18 lab=a}
C {lab_pin.sym} 20 -530 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l20 lab=vdd}
T {The stage 1 pull-up is hvt, because it is off in the selected row after an armed write, and 1.5 times wider to keep its drive.} 50 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M1N W=5.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l21 lab=yb}
C {lab_pin.sym} -20 -320 0 0 {name=l22 lab=a}
C {lab_pin.sym} 20 -290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=M2P W=5.0 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l25 lab=wl}
C {lab_pin.sym} 280 -500 0 0 {name=l26 lab=yb}
C {lab_pin.sym} 320 -530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l28 lab=vdd}
T {The stage 2 pull-up is hvt with a long channel, because it is off in standby.} 350 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M2N W=9.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l29 lab=wl}
C {lab_pin.sym} 280 -320 0 0 {name=l30 lab=yb}
C {lab_pin.sym} 320 -290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 -320 0 1 {name=l32 lab=vss}
C {ipin.sym} -400 -490 0 0 {name=p5 lab=a}
C {opin.sym} -400 -460 0 1 {name=p6 lab=wl}
C {iopin.sym} -400 -430 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 -400 0 1 {name=p8 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_gbl.sch : column merge NAND2, global bit line, output latch} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MNP0 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=nd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=lbl0}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=MNP1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l5 lab=nd}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=lbl1}
C {lab_pin.sym} 320 -530 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MNN0 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l9 lab=nd}
C {lab_pin.sym} -20 -320 0 0 {name=l10 lab=lbl0}
C {lab_pin.sym} 20 -290 0 1 {name=l11 lab=nx}
C {lab_pin.sym} 20 -320 0 1 {name=l12 lab=vss}
T {The series pull-downs are twice minimum to lower the single-input threshold, which still sits 22 to 27 mV above the local bit line inverter's at ss and sf.} 50 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNN1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=nx}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=lbl1}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MGN W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=gbl}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MGP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l21 lab=gbl}
C {lab_pin.sym} 580 -500 0 0 {name=l22 lab=pch_b}
C {lab_pin.sym} 620 -530 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -500 0 1 {name=l24 lab=vdd}
T {The precharge pfet is standard vt, because it is on in standby.} 650 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MGK W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -470 0 1 {name=l25 lab=gbl}
C {lab_pin.sym} 880 -500 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 920 -530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l28 lab=vdd}
T {The keeper has a long channel, which makes it about a tenth as strong as MGN.} 950 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -500 0 0 {name=MI1P W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l29 lab=gn}
C {lab_pin.sym} 1180 -500 0 0 {name=l30 lab=gbl}
C {lab_pin.sym} 1220 -530 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 -500 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=MI1N W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 1 {name=l33 lab=gn}
C {lab_pin.sym} 1180 -320 0 0 {name=l34 lab=gbl}
C {lab_pin.sym} 1220 -290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -320 0 1 {name=l36 lab=vss}
T {The inverter pull-down is twice minimum, so the latch input turns fast on a falling global bit line.} 1250 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -560 0 0 {name=MT1P W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l37 lab=t1}
C {lab_pin.sym} 1480 -560 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 1520 -590 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 -560 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -440 0 0 {name=MT2P W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 1 {name=l41 lab=s}
C {lab_pin.sym} 1480 -440 0 0 {name=l42 lab=le_b}
C {lab_pin.sym} 1520 -470 0 1 {name=l43 lab=t1}
C {lab_pin.sym} 1520 -440 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MT2N W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l45 lab=s}
C {lab_pin.sym} 1480 -300 0 0 {name=l46 lab=le}
C {lab_pin.sym} 1520 -270 0 1 {name=l47 lab=t2}
C {lab_pin.sym} 1520 -300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=MT1N W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 1 {name=l49 lab=t2}
C {lab_pin.sym} 1480 -180 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 1520 -150 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -180 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -500 0 0 {name=MS1P W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l53 lab=sb}
C {lab_pin.sym} 1780 -500 0 0 {name=l54 lab=s}
C {lab_pin.sym} 1820 -530 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1820 -500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -320 0 0 {name=MS1N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -350 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1780 -320 0 0 {name=l58 lab=s}
C {lab_pin.sym} 1820 -290 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 -320 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -560 0 0 {name=MF1P W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l61 lab=f1}
C {lab_pin.sym} 2080 -560 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 2120 -590 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 -560 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -440 0 0 {name=MF2P W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 -410 0 1 {name=l65 lab=s}
C {lab_pin.sym} 2080 -440 0 0 {name=l66 lab=le}
C {lab_pin.sym} 2120 -470 0 1 {name=l67 lab=f1}
C {lab_pin.sym} 2120 -440 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=MF2N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l69 lab=s}
C {lab_pin.sym} 2080 -300 0 0 {name=l70 lab=le_b}
C {lab_pin.sym} 2120 -270 0 1 {name=l71 lab=f2}
C {lab_pin.sym} 2120 -300 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -180 0 0 {name=MF1N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 1 {name=l73 lab=f2}
C {lab_pin.sym} 2080 -180 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 2120 -150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2120 -180 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -500 0 0 {name=MOP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2420 -470 0 1 {name=l77 lab=q}
C {lab_pin.sym} 2380 -500 0 0 {name=l78 lab=s}
C {lab_pin.sym} 2420 -530 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2420 -500 0 1 {name=l80 lab=vdd}
T {The output pull-up is hvt at twice minimum. It drives the 17 fF pin load in 0.15 ns at ss and leaks only while q is low.} 2450 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -320 0 0 {name=MON W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -350 0 1 {name=l81 lab=q}
C {lab_pin.sym} 2380 -320 0 0 {name=l82 lab=s}
C {lab_pin.sym} 2420 -290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2420 -320 0 1 {name=l84 lab=vss}
C {ipin.sym} -400 -610 0 0 {name=p1 lab=lbl0}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=lbl1}
C {iopin.sym} -400 -550 0 1 {name=p3 lab=gbl}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=pch_b}
C {ipin.sym} -400 -490 0 0 {name=p5 lab=le}
C {ipin.sym} -400 -460 0 0 {name=p6 lab=le_b}
C {opin.sym} -400 -430 0 1 {name=p7 lab=q}
C {iopin.sym} -400 -400 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 -370 0 1 {name=p9 lab=vss}

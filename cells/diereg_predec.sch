v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_predec.sch : static 2:4 address predecoder} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MA0P W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=a0n}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=a0}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MA0N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l5 lab=a0n}
C {lab_pin.sym} -20 -320 0 0 {name=l6 lab=a0}
C {lab_pin.sym} 20 -290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=MA1P W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l9 lab=a1n}
C {lab_pin.sym} 280 -500 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 320 -530 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=MA1N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l13 lab=a1n}
C {lab_pin.sym} 280 -320 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 320 -290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -560 0 0 {name=MP0A W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l17 lab=m0}
C {lab_pin.sym} 580 -560 0 0 {name=l18 lab=a0}
C {lab_pin.sym} 620 -590 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -560 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -440 0 0 {name=MP0B W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l21 lab=p0}
C {lab_pin.sym} 580 -440 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 620 -470 0 1 {name=l23 lab=m0}
C {lab_pin.sym} 620 -440 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN0A W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=p0}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=a0}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 -300 0 0 {name=MN0B W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 1 {name=l29 lab=p0}
C {lab_pin.sym} 740 -300 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 780 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 780 -300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -560 0 0 {name=MP1A W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l33 lab=m1}
C {lab_pin.sym} 980 -560 0 0 {name=l34 lab=a0n}
C {lab_pin.sym} 1020 -590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 -560 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -440 0 0 {name=MP1B W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l37 lab=p1}
C {lab_pin.sym} 980 -440 0 0 {name=l38 lab=a1}
C {lab_pin.sym} 1020 -470 0 1 {name=l39 lab=m1}
C {lab_pin.sym} 1020 -440 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MN1A W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l41 lab=p1}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=a0n}
C {lab_pin.sym} 1020 -270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -300 0 0 {name=MN1B W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 1 {name=l45 lab=p1}
C {lab_pin.sym} 1140 -300 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 1180 -270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1180 -300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -560 0 0 {name=MP2A W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l49 lab=m2}
C {lab_pin.sym} 1380 -560 0 0 {name=l50 lab=a0}
C {lab_pin.sym} 1420 -590 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 -560 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -440 0 0 {name=MP2B W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 1 {name=l53 lab=p2}
C {lab_pin.sym} 1380 -440 0 0 {name=l54 lab=a1n}
C {lab_pin.sym} 1420 -470 0 1 {name=l55 lab=m2}
C {lab_pin.sym} 1420 -440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MN2A W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l57 lab=p2}
C {lab_pin.sym} 1380 -300 0 0 {name=l58 lab=a0}
C {lab_pin.sym} 1420 -270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -300 0 0 {name=MN2B W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l61 lab=p2}
C {lab_pin.sym} 1540 -300 0 0 {name=l62 lab=a1n}
C {lab_pin.sym} 1580 -270 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 -300 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -560 0 0 {name=MP3A W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l65 lab=m3}
C {lab_pin.sym} 1780 -560 0 0 {name=l66 lab=a0n}
C {lab_pin.sym} 1820 -590 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 -560 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -440 0 0 {name=MP3B W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 -410 0 1 {name=l69 lab=p3}
C {lab_pin.sym} 1780 -440 0 0 {name=l70 lab=a1n}
C {lab_pin.sym} 1820 -470 0 1 {name=l71 lab=m3}
C {lab_pin.sym} 1820 -440 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MN3A W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l73 lab=p3}
C {lab_pin.sym} 1780 -300 0 0 {name=l74 lab=a0n}
C {lab_pin.sym} 1820 -270 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -300 0 0 {name=MN3B W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -330 0 1 {name=l77 lab=p3}
C {lab_pin.sym} 1940 -300 0 0 {name=l78 lab=a1n}
C {lab_pin.sym} 1980 -270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1980 -300 0 1 {name=l80 lab=vss}
C {ipin.sym} -400 -610 0 0 {name=p1 lab=a0}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=a1}
C {opin.sym} -400 -550 0 1 {name=p3 lab=p0}
C {opin.sym} -400 -520 0 1 {name=p4 lab=p1}
C {opin.sym} -400 -490 0 1 {name=p5 lab=p2}
C {opin.sym} -400 -460 0 1 {name=p6 lab=p3}
C {iopin.sym} -400 -430 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 -400 0 1 {name=p8 lab=vss}

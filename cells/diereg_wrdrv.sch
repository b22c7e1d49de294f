v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_wrdrv.sch : differential write driver, floating when idle} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MIP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l85 lab=wdn}
C {lab_pin.sym} -20 -500 0 0 {name=l86 lab=wd}
C {lab_pin.sym} 20 -530 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l89 lab=wdn}
C {lab_pin.sym} -20 -320 0 0 {name=l90 lab=wd}
C {lab_pin.sym} 20 -290 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -560 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l93 lab=x1}
C {lab_pin.sym} 280 -560 0 0 {name=l94 lab=wdn}
C {lab_pin.sym} 320 -590 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 320 -560 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -440 0 0 {name=MP2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l97 lab=bl}
C {lab_pin.sym} 280 -440 0 0 {name=l98 lab=wen_b}
C {lab_pin.sym} 320 -470 0 1 {name=l99 lab=x1}
C {lab_pin.sym} 320 -440 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l101 lab=bl}
C {lab_pin.sym} 280 -300 0 0 {name=l102 lab=wen}
C {lab_pin.sym} 320 -270 0 1 {name=l103 lab=y1}
C {lab_pin.sym} 320 -300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l105 lab=y1}
C {lab_pin.sym} 280 -180 0 0 {name=l106 lab=wdn}
C {lab_pin.sym} 320 -150 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 320 -180 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -560 0 0 {name=MQ1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l109 lab=x2}
C {lab_pin.sym} 580 -560 0 0 {name=l110 lab=wd}
C {lab_pin.sym} 620 -590 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 620 -560 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -440 0 0 {name=MQ2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l113 lab=blb}
C {lab_pin.sym} 580 -440 0 0 {name=l114 lab=wen_b}
C {lab_pin.sym} 620 -470 0 1 {name=l115 lab=x2}
C {lab_pin.sym} 620 -440 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MR2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l117 lab=blb}
C {lab_pin.sym} 580 -300 0 0 {name=l118 lab=wen}
C {lab_pin.sym} 620 -270 0 1 {name=l119 lab=y2}
C {lab_pin.sym} 620 -300 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MR1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l121 lab=y2}
C {lab_pin.sym} 580 -180 0 0 {name=l122 lab=wd}
C {lab_pin.sym} 620 -150 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 620 -180 0 1 {name=l124 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=wd}
C {ipin.sym} -400 -310 0 0 {name=p11 lab=wen}
C {ipin.sym} -400 -280 0 0 {name=p12 lab=wen_b}
C {iopin.sym} -400 -250 0 1 {name=p13 lab=bl}
C {iopin.sym} -400 -220 0 1 {name=p14 lab=blb}
C {iopin.sym} -400 -190 0 1 {name=p15 lab=vdd}
C {iopin.sym} -400 -160 0 1 {name=p16 lab=vss}

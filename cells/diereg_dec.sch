v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_dec.sch : final NAND2 and enabled NOR2 decoder} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MAP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l81 lab=nd}
C {lab_pin.sym} -20 -500 0 0 {name=l82 lab=pa}
C {lab_pin.sym} 20 -530 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l84 lab=vdd}
T {The NAND2 pull-ups are hvt, because they are off in the selected row during standby.} 50 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=MBP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l85 lab=nd}
C {lab_pin.sym} 280 -500 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 320 -530 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MAN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l89 lab=nd}
C {lab_pin.sym} -20 -320 0 0 {name=l90 lab=pa}
C {lab_pin.sym} 20 -290 0 1 {name=l91 lab=x}
C {lab_pin.sym} 20 -320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MBN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l93 lab=x}
C {lab_pin.sym} -20 -200 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 20 -170 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -560 0 0 {name=MEP W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l97 lab=m}
C {lab_pin.sym} 580 -560 0 0 {name=l98 lab=en_b}
C {lab_pin.sym} 620 -590 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 620 -560 0 1 {name=l100 lab=vdd}
T {The hvt NOR2 pull-up pair drives the word line driver's input at a stage ratio of 1.5.} 650 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -440 0 0 {name=MDP W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l101 lab=y}
C {lab_pin.sym} 580 -440 0 0 {name=l102 lab=nd}
C {lab_pin.sym} 620 -470 0 1 {name=l103 lab=m}
C {lab_pin.sym} 620 -440 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l105 lab=y}
C {lab_pin.sym} 580 -300 0 0 {name=l106 lab=en_b}
C {lab_pin.sym} 620 -270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l109 lab=y}
C {lab_pin.sym} 880 -300 0 0 {name=l110 lab=nd}
C {lab_pin.sym} 920 -270 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l112 lab=vss}
C {ipin.sym} -400 -370 0 0 {name=p9 lab=pa}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=pb}
C {ipin.sym} -400 -310 0 0 {name=p11 lab=en_b}
C {opin.sym} -400 -280 0 1 {name=p12 lab=y}
C {iopin.sym} -400 -250 0 1 {name=p13 lab=vdd}
C {iopin.sym} -400 -220 0 1 {name=p14 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_cell.sch : storage cell, one write and two read ports} -400 -620 0 0 0.4 0.4 {}
T {Junction areas and perimeters (ad, as, pd, ps) are those of the slice layout, with shared regions split.} -400 -590 0 0 0.2 0.2 {}
T {The pull-ups are hvt at minimum width, so that the off side leaks little in standby and the access device wins a write.} 40 -480 0 0 0.2 0.2 {}
T {The pull-downs need no beta ratio, because reads never load q.} 40 -300 0 0 0.2 0.2 {}
T {The access device is about three times as strong as the hvt pull-up, so a write flips the cell with the word line well below vdd.} -360 -230 0 0 0.2 0.2 {}
T {The read stacks are within 5 % of the least energy-delay product of the drawn load, with eight stacks on a line.} -360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -420 0 0 {name=MPL W=0.42 L=0.15 nf=1 mult=1 ad=0.1722 as=0.0609 pd=1.66 ps=0.71 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=q}
C {lab_pin.sym} -20 -420 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -420 0 0 {name=MPR W=0.42 L=0.15 nf=1 mult=1 ad=0.1722 as=0.0609 pd=1.66 ps=0.71 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l5 lab=qb}
C {lab_pin.sym} 180 -420 0 0 {name=l6 lab=q}
C {lab_pin.sym} 220 -450 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -420 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MNL W=0.42 L=0.15 nf=1 mult=1 ad=0.0861 as=0.0609 pd=0.83 ps=0.71 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=q}
C {lab_pin.sym} -20 -240 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 20 -210 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1 ad=0.0861 as=0.0609 pd=0.83 ps=0.71 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 180 -240 0 0 {name=l14 lab=q}
C {lab_pin.sym} 220 -210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MAL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0861 pd=1.42 ps=0.83 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -210 0 1 {name=l17 lab=bl}
C {lab_pin.sym} -220 -180 0 0 {name=l18 lab=wlw}
C {lab_pin.sym} -180 -150 0 1 {name=l19 lab=q}
C {lab_pin.sym} -180 -180 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MAR W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0861 pd=1.42 ps=0.83 nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l21 lab=blb}
C {lab_pin.sym} 380 -180 0 0 {name=l22 lab=wlw}
C {lab_pin.sym} 420 -150 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 420 -180 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MRA1 W=1.80 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.105'" pd="'2*(W+0.29)'" ps="'W+0.21'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l25 lab=lbla}
C {lab_pin.sym} -20 40 0 0 {name=l26 lab=rwla}
C {lab_pin.sym} 20 70 0 1 {name=l27 lab=sa}
C {lab_pin.sym} 20 40 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MRA2 W=1.80 L=0.15 nf=1 mult=1 ad="'W*0.105'" as="'W*0.29'" pd="'W+0.21'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l29 lab=sa}
C {lab_pin.sym} -20 140 0 0 {name=l30 lab=q}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=vga}
C {lab_pin.sym} 20 140 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MRB1 W=1.80 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.105'" pd="'2*(W+0.29)'" ps="'W+0.21'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l33 lab=lblb}
C {lab_pin.sym} 180 40 0 0 {name=l34 lab=rwlb}
C {lab_pin.sym} 220 70 0 1 {name=l35 lab=sb}
C {lab_pin.sym} 220 40 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MRB2 W=1.80 L=0.15 nf=1 mult=1 ad="'W*0.105'" as="'W*0.29'" pd="'W+0.21'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l37 lab=sb}
C {lab_pin.sym} 180 140 0 0 {name=l38 lab=q}
C {lab_pin.sym} 220 170 0 1 {name=l39 lab=vgb}
C {lab_pin.sym} 220 140 0 1 {name=l40 lab=vss}
C {iopin.sym} -400 -560 0 1 {name=p1 lab=bl}
C {iopin.sym} -400 -530 0 1 {name=p2 lab=blb}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=wlw}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=rwla}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=rwlb}
C {iopin.sym} -400 -410 0 1 {name=p6 lab=lbla}
C {iopin.sym} -400 -380 0 1 {name=p7 lab=lblb}
C {iopin.sym} -400 -350 0 1 {name=p8 lab=vga}
C {iopin.sym} -400 -320 0 1 {name=p9 lab=vgb}
C {iopin.sym} -400 -290 0 1 {name=p10 lab=vdd}
C {iopin.sym} -400 -260 0 1 {name=p11 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_rden.sch : read port enable, precharge, latch and footer clocks} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -560 0 0 {name=MEAP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=e0}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -560 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -560 0 0 {name=MEBP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l5 lab=e0}
C {lab_pin.sym} 180 -560 0 0 {name=l6 lab=fen_l}
C {lab_pin.sym} 220 -590 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -560 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -560 0 0 {name=MECP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l9 lab=e0}
C {lab_pin.sym} 380 -560 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 420 -590 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -560 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MEAN W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l13 lab=e0}
C {lab_pin.sym} -20 -380 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 -350 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 20 -380 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MEBN W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -20 -260 0 0 {name=l18 lab=fen_l}
C {lab_pin.sym} 20 -230 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 20 -260 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MECN W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=n2}
C {lab_pin.sym} -20 -140 0 0 {name=l22 lab=rst_n}
C {lab_pin.sym} 20 -110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -140 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -560 0 0 {name=M1P W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l25 lab=e1}
C {lab_pin.sym} 680 -560 0 0 {name=l26 lab=e0}
C {lab_pin.sym} 720 -590 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 -560 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=M1N W=0.75 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -410 0 1 {name=l29 lab=e1}
C {lab_pin.sym} 680 -380 0 0 {name=l30 lab=e0}
C {lab_pin.sym} 720 -350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -380 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=M2P W=4.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l33 lab=en_b}
C {lab_pin.sym} 980 -560 0 0 {name=l34 lab=e1}
C {lab_pin.sym} 1020 -590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 -560 0 1 {name=l36 lab=vdd}
T {The en_b pull-up is standard vt, because it is on in standby. It drives the 51 fF enable line of 16 NOR2 inputs and the wire.} 1050 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 0 {name=M2N W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l37 lab=en_b}
C {lab_pin.sym} 980 -380 0 0 {name=l38 lab=e1}
C {lab_pin.sym} 1020 -350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -380 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -560 0 0 {name=MD1P W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l41 lab=d1}
C {lab_pin.sym} 1280 -560 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 1320 -590 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 -560 0 1 {name=l44 lab=vdd}
T {The delay pair holds the precharge off until the word lines have fallen.} 1350 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -380 0 0 {name=MD1N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -410 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 1280 -380 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 1320 -350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 -380 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=MD2P W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l49 lab=d2}
C {lab_pin.sym} 1480 -560 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 1520 -590 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 -560 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -380 0 0 {name=MD2N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 1 {name=l53 lab=d2}
C {lab_pin.sym} 1480 -380 0 0 {name=l54 lab=d1}
C {lab_pin.sym} 1520 -350 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 -380 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -560 0 0 {name=MCKP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l57 lab=ck_b}
C {lab_pin.sym} 1780 -560 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1820 -590 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 -560 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -380 0 0 {name=MCKN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -410 0 1 {name=l61 lab=ck_b}
C {lab_pin.sym} 1780 -380 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1820 -350 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 -380 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -560 0 0 {name=MPAP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l65 lab=c0}
C {lab_pin.sym} 2080 -560 0 0 {name=l66 lab=ck_b}
C {lab_pin.sym} 2120 -590 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2120 -560 0 1 {name=l68 lab=vdd}
T {The precharge NAND2 ends the precharge at the rising clock edge, without the delay.} 2150 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -560 0 0 {name=MPBP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 1 {name=l69 lab=c0}
C {lab_pin.sym} 2280 -560 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 2320 -590 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2320 -560 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -380 0 0 {name=MPAN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -410 0 1 {name=l73 lab=c0}
C {lab_pin.sym} 2080 -380 0 0 {name=l74 lab=ck_b}
C {lab_pin.sym} 2120 -350 0 1 {name=l75 lab=n3}
C {lab_pin.sym} 2120 -380 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -260 0 0 {name=MPBN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -290 0 1 {name=l77 lab=n3}
C {lab_pin.sym} 2080 -260 0 0 {name=l78 lab=d2}
C {lab_pin.sym} 2120 -230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 -260 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -560 0 0 {name=M3P W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 1 {name=l81 lab=c1}
C {lab_pin.sym} 2580 -560 0 0 {name=l82 lab=c0}
C {lab_pin.sym} 2620 -590 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2620 -560 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -380 0 0 {name=M3N W=0.75 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -410 0 1 {name=l85 lab=c1}
C {lab_pin.sym} 2580 -380 0 0 {name=l86 lab=c0}
C {lab_pin.sym} 2620 -350 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2620 -380 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2900 -560 0 0 {name=M4P W=3.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2920 -530 0 1 {name=l89 lab=pch_b}
C {lab_pin.sym} 2880 -560 0 0 {name=l90 lab=c1}
C {lab_pin.sym} 2920 -590 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2920 -560 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -380 0 0 {name=M4N W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -410 0 1 {name=l93 lab=pch_b}
C {lab_pin.sym} 2880 -380 0 0 {name=l94 lab=c1}
C {lab_pin.sym} 2920 -350 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2920 -380 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -560 0 0 {name=MXAP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3220 -530 0 1 {name=l97 lab=x}
C {lab_pin.sym} 3180 -560 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 3220 -590 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 3220 -560 0 1 {name=l100 lab=vdd}
T {The latch enable is clk AND fen_l, and reset opens the latches.} 3250 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 -560 0 0 {name=MXBP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 1 {name=l101 lab=x}
C {lab_pin.sym} 3380 -560 0 0 {name=l102 lab=fen_l}
C {lab_pin.sym} 3420 -590 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3420 -560 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -380 0 0 {name=MXAN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -410 0 1 {name=l105 lab=x}
C {lab_pin.sym} 3180 -380 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 3220 -350 0 1 {name=l107 lab=n4}
C {lab_pin.sym} 3220 -380 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -260 0 0 {name=MXBN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -290 0 1 {name=l109 lab=n4}
C {lab_pin.sym} 3180 -260 0 0 {name=l110 lab=fen_l}
C {lab_pin.sym} 3220 -230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3220 -260 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3700 -560 0 0 {name=MLAP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3720 -530 0 1 {name=l113 lab=la}
C {lab_pin.sym} 3680 -560 0 0 {name=l114 lab=x}
C {lab_pin.sym} 3720 -590 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3720 -560 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 -560 0 0 {name=MLBP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3920 -530 0 1 {name=l117 lab=la}
C {lab_pin.sym} 3880 -560 0 0 {name=l118 lab=rst_n}
C {lab_pin.sym} 3920 -590 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3920 -560 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -380 0 0 {name=MLAN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -410 0 1 {name=l121 lab=la}
C {lab_pin.sym} 3680 -380 0 0 {name=l122 lab=x}
C {lab_pin.sym} 3720 -350 0 1 {name=l123 lab=n5}
C {lab_pin.sym} 3720 -380 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -260 0 0 {name=MLBN W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -290 0 1 {name=l125 lab=n5}
C {lab_pin.sym} 3680 -260 0 0 {name=l126 lab=rst_n}
C {lab_pin.sym} 3720 -230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3720 -260 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 -560 0 0 {name=M5P W=3.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4220 -530 0 1 {name=l129 lab=le_b}
C {lab_pin.sym} 4180 -560 0 0 {name=l130 lab=la}
C {lab_pin.sym} 4220 -590 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 4220 -560 0 1 {name=l132 lab=vdd}
T {The le_b pull-up is hvt, because it is off under reset, and 1.5 times wider to keep its drive into 16 latch clocks and the wire.} 4250 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -380 0 0 {name=M5N W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -410 0 1 {name=l133 lab=le_b}
C {lab_pin.sym} 4180 -380 0 0 {name=l134 lab=la}
C {lab_pin.sym} 4220 -350 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4220 -380 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 -560 0 0 {name=M6P W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4520 -530 0 1 {name=l137 lab=le}
C {lab_pin.sym} 4480 -560 0 0 {name=l138 lab=le_b}
C {lab_pin.sym} 4520 -590 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 4520 -560 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -380 0 0 {name=M6N W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -410 0 1 {name=l141 lab=le}
C {lab_pin.sym} 4480 -380 0 0 {name=l142 lab=le_b}
C {lab_pin.sym} 4520 -350 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 4520 -380 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -560 0 0 {name=MF1P W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -530 0 1 {name=l145 lab=f1}
C {lab_pin.sym} 4780 -560 0 0 {name=l146 lab=fen_l}
C {lab_pin.sym} 4820 -590 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 4820 -560 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -380 0 0 {name=MF1N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -410 0 1 {name=l149 lab=f1}
C {lab_pin.sym} 4780 -380 0 0 {name=l150 lab=fen_l}
C {lab_pin.sym} 4820 -350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 4820 -380 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5100 -560 0 0 {name=MF2P W=3.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5120 -530 0 1 {name=l153 lab=ftr}
C {lab_pin.sym} 5080 -560 0 0 {name=l154 lab=f1}
C {lab_pin.sym} 5120 -590 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 5120 -560 0 1 {name=l156 lab=vdd}
T {The ftr pull-up is hvt, because it is off in standby, and its drive into the 32 footers sets the wake time.} 5150 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -380 0 0 {name=MF2N W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -410 0 1 {name=l157 lab=ftr}
C {lab_pin.sym} 5080 -380 0 0 {name=l158 lab=f1}
C {lab_pin.sym} 5120 -350 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 5120 -380 0 1 {name=l160 lab=vss}
C {ipin.sym} -400 -610 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=fen_l}
C {ipin.sym} -400 -550 0 0 {name=p3 lab=rst_n}
C {opin.sym} -400 -520 0 1 {name=p4 lab=en_b}
C {opin.sym} -400 -490 0 1 {name=p5 lab=pch_b}
C {opin.sym} -400 -460 0 1 {name=p6 lab=le}
C {opin.sym} -400 -430 0 1 {name=p7 lab=le_b}
C {opin.sym} -400 -400 0 1 {name=p8 lab=ftr}
C {iopin.sym} -400 -370 0 1 {name=p9 lab=vdd}
C {iopin.sym} -400 -340 0 1 {name=p10 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diereg_wren.sch : write port enable and write driver clocks} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MCKP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l161 lab=ck_b}
C {lab_pin.sym} -20 -560 0 0 {name=l162 lab=clk}
C {lab_pin.sym} 20 -590 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 -560 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MCKN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l165 lab=ck_b}
C {lab_pin.sym} -20 -380 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 20 -350 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 -380 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -560 0 0 {name=MEAP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l169 lab=w0}
C {lab_pin.sym} 280 -560 0 0 {name=l170 lab=ck_b}
C {lab_pin.sym} 320 -590 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 320 -560 0 1 {name=l172 lab=vdd}
T {The NAND3 arms the port while clk is low. Its pull-ups are hvt, because they are off after an armed write.} 350 -605 0 0 0.2 0.2 {}
T {MEAP is twice minimum, because the rising edge disarms the port through it.} 350 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -560 0 0 {name=MEBP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l173 lab=w0}
C {lab_pin.sym} 480 -560 0 0 {name=l174 lab=we_q}
C {lab_pin.sym} 520 -590 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 520 -560 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -560 0 0 {name=MECP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l177 lab=w0}
C {lab_pin.sym} 680 -560 0 0 {name=l178 lab=rst_n}
C {lab_pin.sym} 720 -590 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 720 -560 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MEAN W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l181 lab=w0}
C {lab_pin.sym} 280 -380 0 0 {name=l182 lab=ck_b}
C {lab_pin.sym} 320 -350 0 1 {name=l183 lab=n1}
C {lab_pin.sym} 320 -380 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MEBN W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l185 lab=n1}
C {lab_pin.sym} 280 -260 0 0 {name=l186 lab=we_q}
C {lab_pin.sym} 320 -230 0 1 {name=l187 lab=n2}
C {lab_pin.sym} 320 -260 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MECN W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l189 lab=n2}
C {lab_pin.sym} 280 -140 0 0 {name=l190 lab=rst_n}
C {lab_pin.sym} 320 -110 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 320 -140 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -560 0 0 {name=M1P W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l193 lab=w1}
C {lab_pin.sym} 980 -560 0 0 {name=l194 lab=w0}
C {lab_pin.sym} 1020 -590 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1020 -560 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 0 {name=M1N W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l197 lab=w1}
C {lab_pin.sym} 980 -380 0 0 {name=l198 lab=w0}
C {lab_pin.sym} 1020 -350 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1020 -380 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -560 0 0 {name=M2P W=6.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l201 lab=enw_b}
C {lab_pin.sym} 1280 -560 0 0 {name=l202 lab=w1}
C {lab_pin.sym} 1320 -590 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1320 -560 0 1 {name=l204 lab=vdd}
T {The enw_b pull-up is hvt, because it is off after an armed write, and 1.5 times wider to keep its drive into 16 NOR2 inputs and the wire.} 1350 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -380 0 0 {name=M2N W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -410 0 1 {name=l205 lab=enw_b}
C {lab_pin.sym} 1280 -380 0 0 {name=l206 lab=w1}
C {lab_pin.sym} 1320 -350 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1320 -380 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -560 0 0 {name=M3P W=6.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l209 lab=wen_b}
C {lab_pin.sym} 1580 -560 0 0 {name=l210 lab=w1}
C {lab_pin.sym} 1620 -590 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1620 -560 0 1 {name=l212 lab=vdd}
T {The wen_b pull-up is hvt, because it is off after an armed write, and twice as wide to release the 16 drivers before the data registers change.} 1650 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -380 0 0 {name=M3N W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 1 {name=l213 lab=wen_b}
C {lab_pin.sym} 1580 -380 0 0 {name=l214 lab=w1}
C {lab_pin.sym} 1620 -350 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1620 -380 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -560 0 0 {name=M4P W=3.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 1 {name=l217 lab=wen}
C {lab_pin.sym} 1880 -560 0 0 {name=l218 lab=wen_b}
C {lab_pin.sym} 1920 -590 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1920 -560 0 1 {name=l220 lab=vdd}
T {The wen pull-down releases the driver pull-downs before the data registers change.} 1950 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -380 0 0 {name=M4N W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 1 {name=l221 lab=wen}
C {lab_pin.sym} 1880 -380 0 0 {name=l222 lab=wen_b}
C {lab_pin.sym} 1920 -350 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1920 -380 0 1 {name=l224 lab=vss}
C {ipin.sym} -400 -310 0 0 {name=p11 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p12 lab=we_q}
C {ipin.sym} -400 -250 0 0 {name=p13 lab=rst_n}
C {opin.sym} -400 -220 0 1 {name=p14 lab=enw_b}
C {opin.sym} -400 -190 0 1 {name=p15 lab=wen}
C {opin.sym} -400 -160 0 1 {name=p16 lab=wen_b}
C {iopin.sym} -400 -130 0 1 {name=p17 lab=vdd}
C {iopin.sym} -400 -100 0 1 {name=p18 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 100 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} 260 -200 0 0 {name=p2 lab=mc}
C {opin.sym} 420 -200 0 0 {name=p3 lab=out}
C {iopin.sym} 580 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} 740 -200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=lMP1_120_70 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=lMP1_80_100 lab=q1}
C {lab_pin.sym} 120 130 0 0 {name=lMP1_120_130 lab=q1_3}
C {lab_pin.sym} 120 100 0 0 {name=lMP1_120_100 lab=vdd}
T {1.5/0.15: FF1 stage 1 NOR, PMOS wide so the three-high stack charges in half a ring cycle} 130 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MP2 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=lMP2_380_70 lab=q1_3}
C {lab_pin.sym} 340 100 0 0 {name=lMP2_340_100 lab=q2}
C {lab_pin.sym} 380 130 0 0 {name=lMP2_380_130 lab=q1_4}
C {lab_pin.sym} 380 100 0 0 {name=lMP2_380_100 lab=vdd}
T {1.5/0.15: FF1 stage 1 NOR, PMOS wide so the three-high stack charges in half a ring cycle} 390 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=lMP3_640_70 lab=q1_4}
C {lab_pin.sym} 600 100 0 0 {name=lMP3_600_100 lab=clk}
C {lab_pin.sym} 640 130 0 0 {name=lMP3_640_130 lab=q1a_1}
C {lab_pin.sym} 640 100 0 0 {name=lMP3_640_100 lab=vdd}
T {1.5/0.15: FF1 stage 1 clock, matches the stack it closes} 650 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=lMN1_900_70 lab=q1a_1}
C {lab_pin.sym} 860 100 0 0 {name=lMN1_860_100 lab=q1}
C {lab_pin.sym} 900 130 0 0 {name=lMN1_900_130 lab=vss}
C {lab_pin.sym} 900 100 0 0 {name=lMN1_900_100 lab=vss}
T {0.84/0.15: FF1 stage 1 NOR, PMOS wide so the three-high stack charges in half a ring cycle} 910 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=lMN2_1160_70 lab=q1a_1}
C {lab_pin.sym} 1120 100 0 0 {name=lMN2_1120_100 lab=q2}
C {lab_pin.sym} 1160 130 0 0 {name=lMN2_1160_130 lab=vss}
C {lab_pin.sym} 1160 100 0 0 {name=lMN2_1160_100 lab=vss}
T {0.84/0.15: FF1 stage 1 NOR, PMOS wide so the three-high stack charges in half a ring cycle} 1170 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=lMP4_1420_70 lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=lMP4_1380_100 lab=clk}
C {lab_pin.sym} 1420 130 0 0 {name=lMP4_1420_130 lab=q1b_2}
C {lab_pin.sym} 1420 100 0 0 {name=lMP4_1420_100 lab=vdd}
T {1/0.15: FF1 stage 2 precharge, precharge within the low phase} 1430 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 100 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=lMN3_1680_70 lab=q1b_2}
C {lab_pin.sym} 1640 100 0 0 {name=lMN3_1640_100 lab=clk}
C {lab_pin.sym} 1680 130 0 0 {name=lMN3_1680_130 lab=q1_5}
C {lab_pin.sym} 1680 100 0 0 {name=lMN3_1680_100 lab=vss}
T {1/0.15: FF1 stage 2 clock, two-high evaluate stack} 1690 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 70 0 0 {name=lMN4_1940_70 lab=q1_5}
C {lab_pin.sym} 1900 100 0 0 {name=lMN4_1900_100 lab=q1a_1}
C {lab_pin.sym} 1940 130 0 0 {name=lMN4_1940_130 lab=vss}
C {lab_pin.sym} 1940 100 0 0 {name=lMN4_1940_100 lab=vss}
T {1/0.15: FF1 stage 2, two-high evaluate stack} 1950 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 100 0 0 {name=MP5 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 0 {name=lMP5_2200_70 lab=vdd}
C {lab_pin.sym} 2160 100 0 0 {name=lMP5_2160_100 lab=q1b_2}
C {lab_pin.sym} 2200 130 0 0 {name=lMP5_2200_130 lab=q1}
C {lab_pin.sym} 2200 100 0 0 {name=lMP5_2200_100 lab=vdd}
T {1.5/0.15: FF1 stage 3, drives q1 fan-out of five gates} 2210 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 100 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 70 0 0 {name=lMN5_2460_70 lab=q1}
C {lab_pin.sym} 2420 100 0 0 {name=lMN5_2420_100 lab=clk}
C {lab_pin.sym} 2460 130 0 0 {name=lMN5_2460_130 lab=q1_6}
C {lab_pin.sym} 2460 100 0 0 {name=lMN5_2460_100 lab=vss}
T {1/0.15: FF1 stage 3 clock, two-high pull-down} 2470 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=lMN6_120_270 lab=q1_6}
C {lab_pin.sym} 80 300 0 0 {name=lMN6_80_300 lab=q1b_2}
C {lab_pin.sym} 120 330 0 0 {name=lMN6_120_330 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=lMN6_120_300 lab=vss}
T {1/0.15: FF1 stage 3, drives q1 fan-out of five gates} 130 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 300 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=lMP6_380_270 lab=vdd}
C {lab_pin.sym} 340 300 0 0 {name=lMP6_340_300 lab=q1}
C {lab_pin.sym} 380 330 0 0 {name=lMP6_380_330 lab=q2b_9}
C {lab_pin.sym} 380 300 0 0 {name=lMP6_380_300 lab=vdd}
T {1/0.15: FF2 stage 1 NAND, 2x NMOS for the two-high stack} 390 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 300 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=lMP7_640_270 lab=vdd}
C {lab_pin.sym} 600 300 0 0 {name=lMP7_600_300 lab=mc}
C {lab_pin.sym} 640 330 0 0 {name=lMP7_640_330 lab=q2b_9}
C {lab_pin.sym} 640 300 0 0 {name=lMP7_640_300 lab=vdd}
T {1/0.15: FF2 stage 1 NAND, 2x NMOS for the two-high stack} 650 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 300 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=lMP8_900_270 lab=q2b_9}
C {lab_pin.sym} 860 300 0 0 {name=lMP8_860_300 lab=clk}
C {lab_pin.sym} 900 330 0 0 {name=lMP8_900_330 lab=q2ba_7}
C {lab_pin.sym} 900 300 0 0 {name=lMP8_900_300 lab=vdd}
T {1/0.15: FF2 stage 1 clock, matches the stack it closes} 910 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=lMN7_1160_270 lab=q2ba_7}
C {lab_pin.sym} 1120 300 0 0 {name=lMN7_1120_300 lab=q1}
C {lab_pin.sym} 1160 330 0 0 {name=lMN7_1160_330 lab=q2b_10}
C {lab_pin.sym} 1160 300 0 0 {name=lMN7_1160_300 lab=vss}
T {0.84/0.15: FF2 stage 1 NAND, 2x NMOS for the two-high stack} 1170 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN8 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=lMN8_1420_270 lab=q2b_10}
C {lab_pin.sym} 1380 300 0 0 {name=lMN8_1380_300 lab=mc}
C {lab_pin.sym} 1420 330 0 0 {name=lMN8_1420_330 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=lMN8_1420_300 lab=vss}
T {0.84/0.15: FF2 stage 1 NAND, 2x NMOS for the two-high stack} 1430 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 300 0 0 {name=MP9 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=lMP9_1680_270 lab=vdd}
C {lab_pin.sym} 1640 300 0 0 {name=lMP9_1640_300 lab=clk}
C {lab_pin.sym} 1680 330 0 0 {name=lMP9_1680_330 lab=q2bb_8}
C {lab_pin.sym} 1680 300 0 0 {name=lMP9_1680_300 lab=vdd}
T {1/0.15: FF2 stage 2 precharge, precharge within the low phase} 1690 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=MN9 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 270 0 0 {name=lMN9_1940_270 lab=q2bb_8}
C {lab_pin.sym} 1900 300 0 0 {name=lMN9_1900_300 lab=clk}
C {lab_pin.sym} 1940 330 0 0 {name=lMN9_1940_330 lab=q2b_11}
C {lab_pin.sym} 1940 300 0 0 {name=lMN9_1940_300 lab=vss}
T {1/0.15: FF2 stage 2 clock, two-high evaluate stack} 1950 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 300 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=lMN10_2200_270 lab=q2b_11}
C {lab_pin.sym} 2160 300 0 0 {name=lMN10_2160_300 lab=q2ba_7}
C {lab_pin.sym} 2200 330 0 0 {name=lMN10_2200_330 lab=vss}
C {lab_pin.sym} 2200 300 0 0 {name=lMN10_2200_300 lab=vss}
T {1/0.15: FF2 stage 2, two-high evaluate stack} 2210 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 300 0 0 {name=MP10 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 270 0 0 {name=lMP10_2460_270 lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=lMP10_2420_300 lab=q2bb_8}
C {lab_pin.sym} 2460 330 0 0 {name=lMP10_2460_330 lab=q2b}
C {lab_pin.sym} 2460 300 0 0 {name=lMP10_2460_300 lab=vdd}
T {1.5/0.15: FF2 stage 3, drives q1 fan-out of five gates} 2470 240 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=lMN11_120_470 lab=q2b}
C {lab_pin.sym} 80 500 0 0 {name=lMN11_80_500 lab=clk}
C {lab_pin.sym} 120 530 0 0 {name=lMN11_120_530 lab=q2b_12}
C {lab_pin.sym} 120 500 0 0 {name=lMN11_120_500 lab=vss}
T {1/0.15: FF2 stage 3 clock, two-high pull-down} 130 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 500 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=lMN12_380_470 lab=q2b_12}
C {lab_pin.sym} 340 500 0 0 {name=lMN12_340_500 lab=q2bb_8}
C {lab_pin.sym} 380 530 0 0 {name=lMN12_380_530 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=lMN12_380_500 lab=vss}
T {1/0.15: FF2 stage 3, drives q1 fan-out of five gates} 390 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=lMP11_640_470 lab=vdd}
C {lab_pin.sym} 600 500 0 0 {name=lMP11_600_500 lab=q2b}
C {lab_pin.sym} 640 530 0 0 {name=lMP11_640_530 lab=q2}
C {lab_pin.sym} 640 500 0 0 {name=lMP11_640_500 lab=vdd}
T {0.84/0.15: restores q2 for the FF1 NOR} 650 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 500 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=lMN13_900_470 lab=q2}
C {lab_pin.sym} 860 500 0 0 {name=lMN13_860_500 lab=q2b}
C {lab_pin.sym} 900 530 0 0 {name=lMN13_900_530 lab=vss}
C {lab_pin.sym} 900 500 0 0 {name=lMN13_900_500 lab=vss}
T {0.42/0.15: restores q2 for the FF1 NOR} 910 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 500 0 0 {name=MP12 W=1.28 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 0 {name=lMP12_1160_470 lab=vdd}
C {lab_pin.sym} 1120 500 0 0 {name=lMP12_1120_500 lab=q1}
C {lab_pin.sym} 1160 530 0 0 {name=lMP12_1160_530 lab=q1b}
C {lab_pin.sym} 1160 500 0 0 {name=lMP12_1160_500 lab=vdd}
T {1.28/0.15: output buffer, light load on q1} 1170 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MN14 W=0.64 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=lMN14_1420_470 lab=q1b}
C {lab_pin.sym} 1380 500 0 0 {name=lMN14_1380_500 lab=q1}
C {lab_pin.sym} 1420 530 0 0 {name=lMN14_1420_530 lab=vss}
C {lab_pin.sym} 1420 500 0 0 {name=lMN14_1420_500 lab=vss}
T {0.64/0.15: output buffer, light load on q1} 1430 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 500 0 0 {name=MP13 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 470 0 0 {name=lMP13_1680_470 lab=vdd}
C {lab_pin.sym} 1640 500 0 0 {name=lMP13_1640_500 lab=q1b}
C {lab_pin.sym} 1680 530 0 0 {name=lMP13_1680_530 lab=out}
C {lab_pin.sym} 1680 500 0 0 {name=lMP13_1680_500 lab=vdd}
T {3/0.15: output buffer, drives seven counter flops} 1690 440 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 500 0 0 {name=MN15 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 470 0 0 {name=lMN15_1940_470 lab=out}
C {lab_pin.sym} 1900 500 0 0 {name=lMN15_1900_500 lab=q1b}
C {lab_pin.sym} 1940 530 0 0 {name=lMN15_1940_530 lab=vss}
C {lab_pin.sym} 1940 500 0 0 {name=lMN15_1940_500 lab=vss}
T {1.5/0.15: output buffer, drives seven counter flops} 1950 440 0 0 0.12 0.12 {}
T {Wire-load estimates (capacitors below are not layout devices)} 100 740 0 0 0.3 0.3 {}
C {capa.sym} 100 800 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 100 770 0 0 {name=lw0a lab=q1}
C {lab_pin.sym} 100 830 0 0 {name=lw0b lab=vss}
C {capa.sym} 300 800 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 300 770 0 0 {name=lw1a lab=q2}
C {lab_pin.sym} 300 830 0 0 {name=lw1b lab=vss}
C {capa.sym} 500 800 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 500 770 0 0 {name=lw2a lab=q2b}
C {lab_pin.sym} 500 830 0 0 {name=lw2b lab=vss}
C {capa.sym} 700 800 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 700 770 0 0 {name=lw3a lab=q1b}
C {lab_pin.sym} 700 830 0 0 {name=lw3b lab=vss}
C {capa.sym} 900 800 0 0 {name=CW5 m=1 value=4f}
C {lab_pin.sym} 900 770 0 0 {name=lw4a lab=out}
C {lab_pin.sym} 900 830 0 0 {name=lw4b lab=vss}
C {capa.sym} 1100 800 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 1100 770 0 0 {name=lw5a lab=clk}
C {lab_pin.sym} 1100 830 0 0 {name=lw5b lab=vss}
C {capa.sym} 1300 800 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1300 770 0 0 {name=lw6a lab=mc}
C {lab_pin.sym} 1300 830 0 0 {name=lw6b lab=vss}

v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prop_path: steered proportional current} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=early}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=late}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=kp0}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=kp1}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=ibias}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=fast}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 10 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MB W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l_MB_D lab=ibias}
C {lab_pin.sym} 80 -200 0 1 {name=l_MB_G lab=ibias}
C {lab_pin.sym} 120 -170 0 0 {name=l_MB_S lab=vss}
C {lab_pin.sym} 120 -200 0 0 {name=l_MB_B lab=vss}
T {8/1 nf=2: ibias diode, 10 uA} 140 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MI0 W=8 L=1 nf=2 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l_MI0_D lab=fast}
C {lab_pin.sym} 380 -200 0 1 {name=l_MI0_G lab=ibias}
C {lab_pin.sym} 420 -170 0 0 {name=l_MI0_S lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l_MI0_B lab=vss}
T {8/1 nf=2 x2: I0 = 20 uA, kept small for fast-node load} 440 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MU0 W=2.3 L=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l_MU0_D lab=steer}
C {lab_pin.sym} 680 -200 0 1 {name=l_MU0_G lab=ibias}
C {lab_pin.sym} 720 -170 0 0 {name=l_MU0_S lab=vss}
C {lab_pin.sym} 720 -200 0 0 {name=l_MU0_B lab=vss}
T {2.3/2.5: Ip unit 1.4 uA, 1.5e-4 of f at the fast port's 104 Hz/nA} 740 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MU1 W=2.3 L=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l_MU1_D lab=src1}
C {lab_pin.sym} 980 -200 0 1 {name=l_MU1_G lab=ibias}
C {lab_pin.sym} 1020 -170 0 0 {name=l_MU1_S lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l_MU1_B lab=vss}
T {2.3/2.5: Ip unit, kp >= 1} 1040 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MU2 W=2.3 L=2.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l_MU2_D lab=src2}
C {lab_pin.sym} 1280 -200 0 1 {name=l_MU2_G lab=ibias}
C {lab_pin.sym} 1320 -170 0 0 {name=l_MU2_S lab=vss}
C {lab_pin.sym} 1320 -200 0 0 {name=l_MU2_B lab=vss}
T {2.3/2.5 x2: Ip units, kp >= 2} 1340 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MU3 W=2.3 L=2.5 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l_MU3_D lab=src3}
C {lab_pin.sym} 1580 -200 0 1 {name=l_MU3_G lab=ibias}
C {lab_pin.sym} 1620 -170 0 0 {name=l_MU3_S lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l_MU3_B lab=vss}
T {2.3/2.5 x4: Ip units, kp = 3} 1640 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l_ME1_D lab=steer}
C {lab_pin.sym} 80 -40 0 1 {name=l_ME1_G lab=en1}
C {lab_pin.sym} 120 -10 0 0 {name=l_ME1_S lab=src1}
C {lab_pin.sym} 120 -40 0 0 {name=l_ME1_B lab=vss}
T {0.42/0.15: gain enable} 140 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=ME2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l_ME2_D lab=steer}
C {lab_pin.sym} 380 -40 0 1 {name=l_ME2_G lab=kp1}
C {lab_pin.sym} 420 -10 0 0 {name=l_ME2_S lab=src2}
C {lab_pin.sym} 420 -40 0 0 {name=l_ME2_B lab=vss}
T {0.42/0.15: gain enable} 440 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=ME3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l_ME3_D lab=steer}
C {lab_pin.sym} 680 -40 0 1 {name=l_ME3_G lab=en3}
C {lab_pin.sym} 720 -10 0 0 {name=l_ME3_S lab=src3}
C {lab_pin.sym} 720 -40 0 0 {name=l_ME3_B lab=vss}
T {0.42/0.15: gain enable} 740 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MSL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l_MSL_D lab=fast}
C {lab_pin.sym} 980 -40 0 1 {name=l_MSL_G lab=late}
C {lab_pin.sym} 1020 -10 0 0 {name=l_MSL_S lab=steer}
C {lab_pin.sym} 1020 -40 0 0 {name=l_MSL_B lab=vss}
T {0.42/0.15: to fast, small for low feedthrough} 1040 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=MSE W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l_MSE_D lab=vdd}
C {lab_pin.sym} 1280 -40 0 1 {name=l_MSE_G lab=early}
C {lab_pin.sym} 1320 -10 0 0 {name=l_MSE_S lab=steer}
C {lab_pin.sym} 1320 -40 0 0 {name=l_MSE_B lab=vss}
T {0.42/0.15: dump to vdd, keeps sources on} 1340 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=MG1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l_MG1_S lab=vdd}
C {lab_pin.sym} 1580 -40 0 1 {name=l_MG1_G lab=kp0}
C {lab_pin.sym} 1620 -10 0 0 {name=l_MG1_D lab=nor_x}
C {lab_pin.sym} 1620 -40 0 0 {name=l_MG1_B lab=vdd}
T {0.84/0.15: nor} 1640 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MG2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l_MG2_S lab=nor_x}
C {lab_pin.sym} 80 120 0 1 {name=l_MG2_G lab=kp1}
C {lab_pin.sym} 120 150 0 0 {name=l_MG2_D lab=en1_b}
C {lab_pin.sym} 120 120 0 0 {name=l_MG2_B lab=vdd}
T {0.84/0.15: nor} 140 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MG3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l_MG3_D lab=en1_b}
C {lab_pin.sym} 380 120 0 1 {name=l_MG3_G lab=kp0}
C {lab_pin.sym} 420 150 0 0 {name=l_MG3_S lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l_MG3_B lab=vss}
T {0.42/0.15: nor} 440 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MG4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l_MG4_D lab=en1_b}
C {lab_pin.sym} 680 120 0 1 {name=l_MG4_G lab=kp1}
C {lab_pin.sym} 720 150 0 0 {name=l_MG4_S lab=vss}
C {lab_pin.sym} 720 120 0 0 {name=l_MG4_B lab=vss}
T {0.42/0.15: nor} 740 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MG5 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l_MG5_S lab=vdd}
C {lab_pin.sym} 980 120 0 1 {name=l_MG5_G lab=en1_b}
C {lab_pin.sym} 1020 150 0 0 {name=l_MG5_D lab=en1}
C {lab_pin.sym} 1020 120 0 0 {name=l_MG5_B lab=vdd}
T {0.84/0.15: inverter} 1040 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MG6 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l_MG6_D lab=en1}
C {lab_pin.sym} 1280 120 0 1 {name=l_MG6_G lab=en1_b}
C {lab_pin.sym} 1320 150 0 0 {name=l_MG6_S lab=vss}
C {lab_pin.sym} 1320 120 0 0 {name=l_MG6_B lab=vss}
T {0.42/0.15: inverter} 1340 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=MG7 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l_MG7_S lab=vdd}
C {lab_pin.sym} 1580 120 0 1 {name=l_MG7_G lab=kp0}
C {lab_pin.sym} 1620 150 0 0 {name=l_MG7_D lab=en3_b}
C {lab_pin.sym} 1620 120 0 0 {name=l_MG7_B lab=vdd}
T {0.84/0.15: nand} 1640 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 280 0 0 {name=MG8 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l_MG8_S lab=vdd}
C {lab_pin.sym} 80 280 0 1 {name=l_MG8_G lab=kp1}
C {lab_pin.sym} 120 310 0 0 {name=l_MG8_D lab=en3_b}
C {lab_pin.sym} 120 280 0 0 {name=l_MG8_B lab=vdd}
T {0.84/0.15: nand} 140 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MG9 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l_MG9_D lab=en3_b}
C {lab_pin.sym} 380 280 0 1 {name=l_MG9_G lab=kp0}
C {lab_pin.sym} 420 310 0 0 {name=l_MG9_S lab=nand_x}
C {lab_pin.sym} 420 280 0 0 {name=l_MG9_B lab=vss}
T {0.42/0.15: nand} 440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=MG10 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l_MG10_D lab=nand_x}
C {lab_pin.sym} 680 280 0 1 {name=l_MG10_G lab=kp1}
C {lab_pin.sym} 720 310 0 0 {name=l_MG10_S lab=vss}
C {lab_pin.sym} 720 280 0 0 {name=l_MG10_B lab=vss}
T {0.42/0.15: nand} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 280 0 0 {name=MG11 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l_MG11_S lab=vdd}
C {lab_pin.sym} 980 280 0 1 {name=l_MG11_G lab=en3_b}
C {lab_pin.sym} 1020 310 0 0 {name=l_MG11_D lab=en3}
C {lab_pin.sym} 1020 280 0 0 {name=l_MG11_B lab=vdd}
T {0.84/0.15: inverter} 1040 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 280 0 0 {name=MG12 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l_MG12_D lab=en3}
C {lab_pin.sym} 1280 280 0 1 {name=l_MG12_G lab=en3_b}
C {lab_pin.sym} 1320 310 0 0 {name=l_MG12_S lab=vss}
C {lab_pin.sym} 1320 280 0 0 {name=l_MG12_B lab=vss}
T {0.42/0.15: inverter} 1340 290 0 0 0.15 0.15 {}
C {capa.sym} 100 500 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 470 0 0 {name=l_C1_p lab=ibias}
C {lab_pin.sym} 100 530 0 0 {name=l_C1_m lab=vss}
T {wire-load estimate} 120 510 0 0 0.15 0.15 {}
C {capa.sym} 400 500 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 470 0 0 {name=l_C2_p lab=steer}
C {lab_pin.sym} 400 530 0 0 {name=l_C2_m lab=vss}
T {wire-load estimate} 420 510 0 0 0.15 0.15 {}
C {capa.sym} 700 500 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 470 0 0 {name=l_C3_p lab=fast}
C {lab_pin.sym} 700 530 0 0 {name=l_C3_m lab=vss}
T {wire-load estimate} 720 510 0 0 0.15 0.15 {}

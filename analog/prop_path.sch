v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prop_path: steered proportional current} -200 -260 0 0 0.4 0.4 {}
T {Step (5 + 2 kp0) x 2^kp[2:1] units: 5, 7, 10, 14, 20, 28, 40, 56. For kp up to 3, kp + 4 gives four times the step.} -200 -300 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=early}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=late}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=kp0}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=kp1}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=kp2}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=ibias}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=fast}
C {iopin.sym} -200 10 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p9 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MA5 W=2.12 L=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l_MA5_D lab=steer}
C {lab_pin.sym} 680 -200 0 1 {name=l_MA5_G lab=ibias}
C {lab_pin.sym} 720 -170 0 0 {name=l_MA5_S lab=vss}
C {lab_pin.sym} 720 -200 0 0 {name=l_MA5_B lab=vss}
T {2.12/4.1: kp = 0 step of five units, 0.99 uA or 2.1 ps at tt; wide, so it tracks the diode over the corners} 740 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MA2 W=0.98 L=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l_MA2_D lab=mant}
C {lab_pin.sym} 980 -200 0 1 {name=l_MA2_G lab=ibias}
C {lab_pin.sym} 1020 -170 0 0 {name=l_MA2_S lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l_MA2_B lab=vss}
T {0.98/4.1: two units, wider than 2/5 of MA5 because a narrow device carries less per um; added by kp0, so an odd code is 7/5 of the one below} 1040 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MB5 W=2.12 L=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l_MB5_D lab=src1}
C {lab_pin.sym} 1280 -200 0 1 {name=l_MB5_G lab=ibias}
C {lab_pin.sym} 1320 -170 0 0 {name=l_MB5_S lab=vss}
C {lab_pin.sym} 1320 -200 0 0 {name=l_MB5_B lab=vss}
T {2.12/4.1: doubles the step from kp = 2} 1340 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MB2 W=0.98 L=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l_MB2_D lab=mnt1}
C {lab_pin.sym} 80 -40 0 1 {name=l_MB2_G lab=ibias}
C {lab_pin.sym} 120 -10 0 0 {name=l_MB2_S lab=vss}
C {lab_pin.sym} 120 -40 0 0 {name=l_MB2_B lab=vss}
T {0.98/4.1: doubles the step from kp = 2} 140 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MC5 W=2.12 L=4.1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l_MC5_D lab=src2}
C {lab_pin.sym} 380 -40 0 1 {name=l_MC5_G lab=ibias}
C {lab_pin.sym} 420 -10 0 0 {name=l_MC5_S lab=vss}
C {lab_pin.sym} 420 -40 0 0 {name=l_MC5_B lab=vss}
T {2.12/4.1 x2: doubles it again from kp = 4} 440 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MC2 W=0.98 L=4.1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l_MC2_D lab=mnt2}
C {lab_pin.sym} 680 -40 0 1 {name=l_MC2_G lab=ibias}
C {lab_pin.sym} 720 -10 0 0 {name=l_MC2_S lab=vss}
C {lab_pin.sym} 720 -40 0 0 {name=l_MC2_B lab=vss}
T {0.98/4.1 x2: doubles it again from kp = 4} 740 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MD5 W=2.12 L=4.1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l_MD5_D lab=src3}
C {lab_pin.sym} 980 -40 0 1 {name=l_MD5_G lab=ibias}
C {lab_pin.sym} 1020 -10 0 0 {name=l_MD5_S lab=vss}
C {lab_pin.sym} 1020 -40 0 0 {name=l_MD5_B lab=vss}
T {2.12/4.1 x4: doubles it again from kp = 6} 1040 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=MD2 W=0.98 L=4.1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l_MD2_D lab=mnt3}
C {lab_pin.sym} 1280 -40 0 1 {name=l_MD2_G lab=ibias}
C {lab_pin.sym} 1320 -10 0 0 {name=l_MD2_S lab=vss}
C {lab_pin.sym} 1320 -40 0 0 {name=l_MD2_B lab=vss}
T {0.98/4.1 x4: doubles it again from kp = 6} 1340 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l_ME1_D lab=steer}
C {lab_pin.sym} 80 120 0 1 {name=l_ME1_G lab=en1}
C {lab_pin.sym} 120 150 0 0 {name=l_ME1_S lab=src1}
C {lab_pin.sym} 120 120 0 0 {name=l_ME1_B lab=vss}
T {0.42/0.15: gain enable} 140 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=ME2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l_ME2_D lab=steer}
C {lab_pin.sym} 380 120 0 1 {name=l_ME2_G lab=kp2}
C {lab_pin.sym} 420 150 0 0 {name=l_ME2_S lab=src2}
C {lab_pin.sym} 420 120 0 0 {name=l_ME2_B lab=vss}
T {0.42/0.15: gain enable} 440 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=ME3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l_ME3_D lab=steer}
C {lab_pin.sym} 680 120 0 1 {name=l_ME3_G lab=en3}
C {lab_pin.sym} 720 150 0 0 {name=l_ME3_S lab=src3}
C {lab_pin.sym} 720 120 0 0 {name=l_ME3_B lab=vss}
T {0.42/0.15: gain enable} 740 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MM1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l_MM1_D lab=mant}
C {lab_pin.sym} 980 120 0 1 {name=l_MM1_G lab=en1}
C {lab_pin.sym} 1020 150 0 0 {name=l_MM1_S lab=mnt1}
C {lab_pin.sym} 1020 120 0 0 {name=l_MM1_B lab=vss}
T {0.42/0.15: gain enable} 1040 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MM2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l_MM2_D lab=mant}
C {lab_pin.sym} 1280 120 0 1 {name=l_MM2_G lab=kp2}
C {lab_pin.sym} 1320 150 0 0 {name=l_MM2_S lab=mnt2}
C {lab_pin.sym} 1320 120 0 0 {name=l_MM2_B lab=vss}
T {0.42/0.15: gain enable} 1340 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=MM3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l_MM3_D lab=mant}
C {lab_pin.sym} 80 280 0 1 {name=l_MM3_G lab=en3}
C {lab_pin.sym} 120 310 0 0 {name=l_MM3_S lab=mnt3}
C {lab_pin.sym} 120 280 0 0 {name=l_MM3_B lab=vss}
T {0.42/0.15: gain enable} 140 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MK W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l_MK_D lab=steer}
C {lab_pin.sym} 380 280 0 1 {name=l_MK_G lab=kp0}
C {lab_pin.sym} 420 310 0 0 {name=l_MK_S lab=mant}
C {lab_pin.sym} 420 280 0 0 {name=l_MK_B lab=vss}
T {0.42/0.15: kp0 switch of the two-unit sources, 3 uA at most} 440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=MSL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l_MSL_D lab=fast}
C {lab_pin.sym} 680 280 0 1 {name=l_MSL_G lab=late}
C {lab_pin.sym} 720 310 0 0 {name=l_MSL_S lab=steer}
C {lab_pin.sym} 720 280 0 0 {name=l_MSL_B lab=vss}
T {0.42/0.15: to fast, small for low feedthrough} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=MSE W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l_MSE_D lab=vdd}
C {lab_pin.sym} 980 280 0 1 {name=l_MSE_G lab=early}
C {lab_pin.sym} 1020 310 0 0 {name=l_MSE_S lab=steer}
C {lab_pin.sym} 1020 280 0 0 {name=l_MSE_B lab=vss}
T {0.42/0.15: dump to vdd, keeps sources on} 1040 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 280 0 0 {name=MG1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l_MG1_S lab=vdd}
C {lab_pin.sym} 1280 280 0 1 {name=l_MG1_G lab=kp1}
C {lab_pin.sym} 1320 310 0 0 {name=l_MG1_D lab=nor_x}
C {lab_pin.sym} 1320 280 0 0 {name=l_MG1_B lab=vdd}
T {0.84/0.15: nor} 1340 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MG2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l_MG2_S lab=nor_x}
C {lab_pin.sym} 80 440 0 1 {name=l_MG2_G lab=kp2}
C {lab_pin.sym} 120 470 0 0 {name=l_MG2_D lab=en1_b}
C {lab_pin.sym} 120 440 0 0 {name=l_MG2_B lab=vdd}
T {0.84/0.15: nor} 140 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MG3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l_MG3_D lab=en1_b}
C {lab_pin.sym} 380 440 0 1 {name=l_MG3_G lab=kp1}
C {lab_pin.sym} 420 470 0 0 {name=l_MG3_S lab=vss}
C {lab_pin.sym} 420 440 0 0 {name=l_MG3_B lab=vss}
T {0.42/0.15: nor} 440 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MG4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=l_MG4_D lab=en1_b}
C {lab_pin.sym} 680 440 0 1 {name=l_MG4_G lab=kp2}
C {lab_pin.sym} 720 470 0 0 {name=l_MG4_S lab=vss}
C {lab_pin.sym} 720 440 0 0 {name=l_MG4_B lab=vss}
T {0.42/0.15: nor} 740 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 440 0 0 {name=MG5 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l_MG5_S lab=vdd}
C {lab_pin.sym} 980 440 0 1 {name=l_MG5_G lab=en1_b}
C {lab_pin.sym} 1020 470 0 0 {name=l_MG5_D lab=en1}
C {lab_pin.sym} 1020 440 0 0 {name=l_MG5_B lab=vdd}
T {0.84/0.15: inverter} 1040 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MG6 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l_MG6_D lab=en1}
C {lab_pin.sym} 1280 440 0 1 {name=l_MG6_G lab=en1_b}
C {lab_pin.sym} 1320 470 0 0 {name=l_MG6_S lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l_MG6_B lab=vss}
T {0.42/0.15: inverter} 1340 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MG7 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l_MG7_S lab=vdd}
C {lab_pin.sym} 80 600 0 1 {name=l_MG7_G lab=kp1}
C {lab_pin.sym} 120 630 0 0 {name=l_MG7_D lab=en3_b}
C {lab_pin.sym} 120 600 0 0 {name=l_MG7_B lab=vdd}
T {0.84/0.15: nand} 140 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MG8 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l_MG8_S lab=vdd}
C {lab_pin.sym} 380 600 0 1 {name=l_MG8_G lab=kp2}
C {lab_pin.sym} 420 630 0 0 {name=l_MG8_D lab=en3_b}
C {lab_pin.sym} 420 600 0 0 {name=l_MG8_B lab=vdd}
T {0.84/0.15: nand} 440 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MG9 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l_MG9_D lab=en3_b}
C {lab_pin.sym} 680 600 0 1 {name=l_MG9_G lab=kp1}
C {lab_pin.sym} 720 630 0 0 {name=l_MG9_S lab=nand_x}
C {lab_pin.sym} 720 600 0 0 {name=l_MG9_B lab=vss}
T {0.42/0.15: nand} 740 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MG10 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l_MG10_D lab=nand_x}
C {lab_pin.sym} 980 600 0 1 {name=l_MG10_G lab=kp2}
C {lab_pin.sym} 1020 630 0 0 {name=l_MG10_S lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l_MG10_B lab=vss}
T {0.42/0.15: nand} 1040 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MG11 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l_MG11_S lab=vdd}
C {lab_pin.sym} 1280 600 0 1 {name=l_MG11_G lab=en3_b}
C {lab_pin.sym} 1320 630 0 0 {name=l_MG11_D lab=en3}
C {lab_pin.sym} 1320 600 0 0 {name=l_MG11_B lab=vdd}
T {0.84/0.15: inverter} 1340 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MG12 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l_MG12_D lab=en3}
C {lab_pin.sym} 80 760 0 1 {name=l_MG12_G lab=en3_b}
C {lab_pin.sym} 120 790 0 0 {name=l_MG12_S lab=vss}
C {lab_pin.sym} 120 760 0 0 {name=l_MG12_B lab=vss}
T {0.42/0.15: inverter} 140 770 0 0 0.15 0.15 {}
C {capa.sym} 100 980 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 950 0 0 {name=l_C1_p lab=ibias}
C {lab_pin.sym} 100 1010 0 0 {name=l_C1_m lab=vss}
T {wire-load estimate} 120 990 0 0 0.15 0.15 {}
C {capa.sym} 400 980 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 950 0 0 {name=l_C2_p lab=steer}
C {lab_pin.sym} 400 1010 0 0 {name=l_C2_m lab=vss}
T {wire-load estimate} 420 990 0 0 0.15 0.15 {}
C {capa.sym} 700 980 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 950 0 0 {name=l_C3_p lab=fast}
C {lab_pin.sym} 700 1010 0 0 {name=l_C3_m lab=vss}
T {wire-load estimate} 720 990 0 0 0.15 0.15 {}
C {capa.sym} 1000 980 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 950 0 0 {name=l_C4_p lab=mant}
C {lab_pin.sym} 1000 1010 0 0 {name=l_C4_m lab=vss}
T {wire-load estimate} 1020 990 0 0 0.15 0.15 {}

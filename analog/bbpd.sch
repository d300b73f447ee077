v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bbpd: StrongARM flop and SR latch} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=d}
C {opin.sym} -200 -140 0 0 {name=p3 lab=early}
C {opin.sym} -200 -110 0 0 {name=p4 lab=late}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MCN1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l_MCN1_D lab=clk_b}
C {lab_pin.sym} 80 -200 0 1 {name=l_MCN1_G lab=clk}
C {lab_pin.sym} 120 -170 0 0 {name=l_MCN1_S lab=vss}
C {lab_pin.sym} 120 -200 0 0 {name=l_MCN1_B lab=vss}
T {0.5/0.15: clock buffer 1, sized for mismatch} 140 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MCP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l_MCP1_S lab=vdd}
C {lab_pin.sym} 380 -200 0 1 {name=l_MCP1_G lab=clk}
C {lab_pin.sym} 420 -170 0 0 {name=l_MCP1_D lab=clk_b}
C {lab_pin.sym} 420 -200 0 0 {name=l_MCP1_B lab=vdd}
T {1/0.15: clock buffer 1, 2x for balanced edges} 440 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MCN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l_MCN2_D lab=clk_sa}
C {lab_pin.sym} 680 -200 0 1 {name=l_MCN2_G lab=clk_b}
C {lab_pin.sym} 720 -170 0 0 {name=l_MCN2_S lab=vss}
C {lab_pin.sym} 720 -200 0 0 {name=l_MCN2_B lab=vss}
T {1/0.15: drives tail and precharge gates} 740 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MCP2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l_MCP2_S lab=vdd}
C {lab_pin.sym} 980 -200 0 1 {name=l_MCP2_G lab=clk_b}
C {lab_pin.sym} 1020 -170 0 0 {name=l_MCP2_D lab=clk_sa}
C {lab_pin.sym} 1020 -200 0 0 {name=l_MCP2_B lab=vdd}
T {2/0.15: drives tail and precharge gates} 1040 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MDN1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l_MDN1_D lab=d_b}
C {lab_pin.sym} 1280 -200 0 1 {name=l_MDN1_G lab=d}
C {lab_pin.sym} 1320 -170 0 0 {name=l_MDN1_S lab=vss}
C {lab_pin.sym} 1320 -200 0 0 {name=l_MDN1_B lab=vss}
T {0.5/0.15: copy of MCN1} 1340 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MDP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l_MDP1_S lab=vdd}
C {lab_pin.sym} 1580 -200 0 1 {name=l_MDP1_G lab=d}
C {lab_pin.sym} 1620 -170 0 0 {name=l_MDP1_D lab=d_b}
C {lab_pin.sym} 1620 -200 0 0 {name=l_MDP1_B lab=vdd}
T {1/0.15: copy of MCP1} 1640 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MDN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l_MDN2_D lab=d_buf}
C {lab_pin.sym} 80 -40 0 1 {name=l_MDN2_G lab=d_b}
C {lab_pin.sym} 120 -10 0 0 {name=l_MDN2_S lab=vss}
C {lab_pin.sym} 120 -40 0 0 {name=l_MDN2_B lab=vss}
T {1/0.15: copy of MCN2} 140 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MDP2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l_MDP2_S lab=vdd}
C {lab_pin.sym} 380 -40 0 1 {name=l_MDP2_G lab=d_b}
C {lab_pin.sym} 420 -10 0 0 {name=l_MDP2_D lab=d_buf}
C {lab_pin.sym} 420 -40 0 0 {name=l_MDP2_B lab=vdd}
T {2/0.15: copy of MCP2} 440 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MDN3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l_MDN3_D lab=d_bufb}
C {lab_pin.sym} 680 -40 0 1 {name=l_MDN3_G lab=d_buf}
C {lab_pin.sym} 720 -10 0 0 {name=l_MDN3_S lab=vss}
C {lab_pin.sym} 720 -40 0 0 {name=l_MDN3_B lab=vss}
T {2/0.15: complement, delay sets offset} 740 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MDP3 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l_MDP3_S lab=vdd}
C {lab_pin.sym} 980 -40 0 1 {name=l_MDP3_G lab=d_buf}
C {lab_pin.sym} 1020 -10 0 0 {name=l_MDP3_D lab=d_bufb}
C {lab_pin.sym} 1020 -40 0 0 {name=l_MDP3_B lab=vdd}
T {4/0.15: complement, delay sets offset} 1040 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=MXT W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l_MXT_D lab=vss}
C {lab_pin.sym} 1280 -40 0 1 {name=l_MXT_G lab=d_buf}
C {lab_pin.sym} 1320 -10 0 0 {name=l_MXT_S lab=vss}
C {lab_pin.sym} 1320 -40 0 0 {name=l_MXT_B lab=vss}
T {2/0.15: copy of tail gate load} 1340 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=MXP W=0.5 L=0.15 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l_MXP_S lab=vdd}
C {lab_pin.sym} 1580 -40 0 1 {name=l_MXP_G lab=d_buf}
C {lab_pin.sym} 1620 -10 0 0 {name=l_MXP_D lab=vdd}
C {lab_pin.sym} 1620 -40 0 0 {name=l_MXP_B lab=vdd}
T {0.5/0.15 x4: copy of precharge gate load} 1640 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MT W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l_MT_D lab=tail}
C {lab_pin.sym} 80 120 0 1 {name=l_MT_G lab=clk_sa}
C {lab_pin.sym} 120 150 0 0 {name=l_MT_S lab=vss}
C {lab_pin.sym} 120 120 0 0 {name=l_MT_B lab=vss}
T {2/0.15: tail, fast evaluation} 140 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l_M1_D lab=xm}
C {lab_pin.sym} 380 120 0 1 {name=l_M1_G lab=d_buf}
C {lab_pin.sym} 420 150 0 0 {name=l_M1_S lab=tail}
C {lab_pin.sym} 420 120 0 0 {name=l_M1_B lab=vss}
T {2/0.15: input pair, offset well below a ps} 440 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l_M2_D lab=xp}
C {lab_pin.sym} 680 120 0 1 {name=l_M2_G lab=d_bufb}
C {lab_pin.sym} 720 150 0 0 {name=l_M2_S lab=tail}
C {lab_pin.sym} 720 120 0 0 {name=l_M2_B lab=vss}
T {2/0.15: input pair, offset well below a ps} 740 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l_MS_D lab=xm}
C {lab_pin.sym} 980 120 0 1 {name=l_MS_G lab=vdd}
C {lab_pin.sym} 1020 150 0 0 {name=l_MS_S lab=xp}
C {lab_pin.sym} 1020 120 0 0 {name=l_MS_B lab=vss}
T {0.42/0.15: always-on short, lets the latch finish when d moves after the edge} 1040 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l_M3_D lab=outm}
C {lab_pin.sym} 1280 120 0 1 {name=l_M3_G lab=outp}
C {lab_pin.sym} 1320 150 0 0 {name=l_M3_S lab=xm}
C {lab_pin.sym} 1320 120 0 0 {name=l_M3_B lab=vss}
T {1/0.15: nmos latch} 1340 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l_M4_D lab=outp}
C {lab_pin.sym} 1580 120 0 1 {name=l_M4_G lab=outm}
C {lab_pin.sym} 1620 150 0 0 {name=l_M4_S lab=xp}
C {lab_pin.sym} 1620 120 0 0 {name=l_M4_B lab=vss}
T {1/0.15: nmos latch} 1640 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 280 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l_M5_S lab=vdd}
C {lab_pin.sym} 80 280 0 1 {name=l_M5_G lab=outp}
C {lab_pin.sym} 120 310 0 0 {name=l_M5_D lab=outm}
C {lab_pin.sym} 120 280 0 0 {name=l_M5_B lab=vdd}
T {1/0.15: pmos latch} 140 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l_M6_S lab=vdd}
C {lab_pin.sym} 380 280 0 1 {name=l_M6_G lab=outm}
C {lab_pin.sym} 420 310 0 0 {name=l_M6_D lab=outp}
C {lab_pin.sym} 420 280 0 0 {name=l_M6_B lab=vdd}
T {1/0.15: pmos latch} 440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 280 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l_MR1_S lab=vdd}
C {lab_pin.sym} 680 280 0 1 {name=l_MR1_G lab=clk_sa}
C {lab_pin.sym} 720 310 0 0 {name=l_MR1_D lab=outm}
C {lab_pin.sym} 720 280 0 0 {name=l_MR1_B lab=vdd}
T {0.5/0.15: precharge} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 280 0 0 {name=MR2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l_MR2_S lab=vdd}
C {lab_pin.sym} 980 280 0 1 {name=l_MR2_G lab=clk_sa}
C {lab_pin.sym} 1020 310 0 0 {name=l_MR2_D lab=outp}
C {lab_pin.sym} 1020 280 0 0 {name=l_MR2_B lab=vdd}
T {0.5/0.15: precharge} 1040 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 280 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l_MR3_S lab=vdd}
C {lab_pin.sym} 1280 280 0 1 {name=l_MR3_G lab=clk_sa}
C {lab_pin.sym} 1320 310 0 0 {name=l_MR3_D lab=xm}
C {lab_pin.sym} 1320 280 0 0 {name=l_MR3_B lab=vdd}
T {0.5/0.15: precharge, clears memory} 1340 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=MR4 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 250 0 0 {name=l_MR4_S lab=vdd}
C {lab_pin.sym} 1580 280 0 1 {name=l_MR4_G lab=clk_sa}
C {lab_pin.sym} 1620 310 0 0 {name=l_MR4_D lab=xp}
C {lab_pin.sym} 1620 280 0 0 {name=l_MR4_B lab=vdd}
T {0.5/0.15: precharge, clears memory} 1640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=MON1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l_MON1_D lab=outm_b}
C {lab_pin.sym} 80 440 0 1 {name=l_MON1_G lab=outm}
C {lab_pin.sym} 120 470 0 0 {name=l_MON1_S lab=vss}
C {lab_pin.sym} 120 440 0 0 {name=l_MON1_B lab=vss}
T {0.5/0.15: fixed load on outm, avoids latch-state hysteresis} 140 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=MOP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l_MOP1_S lab=vdd}
C {lab_pin.sym} 380 440 0 1 {name=l_MOP1_G lab=outm}
C {lab_pin.sym} 420 470 0 0 {name=l_MOP1_D lab=outm_b}
C {lab_pin.sym} 420 440 0 0 {name=l_MOP1_B lab=vdd}
T {1/0.15: fixed load on outm} 440 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MON2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=l_MON2_D lab=outp_b}
C {lab_pin.sym} 680 440 0 1 {name=l_MON2_G lab=outp}
C {lab_pin.sym} 720 470 0 0 {name=l_MON2_S lab=vss}
C {lab_pin.sym} 720 440 0 0 {name=l_MON2_B lab=vss}
T {0.5/0.15: fixed load on outp, avoids latch-state hysteresis} 740 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 440 0 0 {name=MOP2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l_MOP2_S lab=vdd}
C {lab_pin.sym} 980 440 0 1 {name=l_MOP2_G lab=outp}
C {lab_pin.sym} 1020 470 0 0 {name=l_MOP2_D lab=outp_b}
C {lab_pin.sym} 1020 440 0 0 {name=l_MOP2_B lab=vdd}
T {1/0.15: fixed load on outp} 1040 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MON3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l_MON3_D lab=set_b}
C {lab_pin.sym} 1280 440 0 1 {name=l_MON3_G lab=outm_b}
C {lab_pin.sym} 1320 470 0 0 {name=l_MON3_S lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l_MON3_B lab=vss}
T {0.5/0.15: restores polarity} 1340 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=MOP3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l_MOP3_S lab=vdd}
C {lab_pin.sym} 1580 440 0 1 {name=l_MOP3_G lab=outm_b}
C {lab_pin.sym} 1620 470 0 0 {name=l_MOP3_D lab=set_b}
C {lab_pin.sym} 1620 440 0 0 {name=l_MOP3_B lab=vdd}
T {1/0.15: restores polarity} 1640 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MON4 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l_MON4_D lab=reset_b}
C {lab_pin.sym} 80 600 0 1 {name=l_MON4_G lab=outp_b}
C {lab_pin.sym} 120 630 0 0 {name=l_MON4_S lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l_MON4_B lab=vss}
T {0.5/0.15: restores polarity} 140 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MOP4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l_MOP4_S lab=vdd}
C {lab_pin.sym} 380 600 0 1 {name=l_MOP4_G lab=outp_b}
C {lab_pin.sym} 420 630 0 0 {name=l_MOP4_D lab=reset_b}
C {lab_pin.sym} 420 600 0 0 {name=l_MOP4_B lab=vdd}
T {1/0.15: restores polarity} 440 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MLP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l_MLP1_S lab=vdd}
C {lab_pin.sym} 680 600 0 1 {name=l_MLP1_G lab=set_b}
C {lab_pin.sym} 720 630 0 0 {name=l_MLP1_D lab=early}
C {lab_pin.sym} 720 600 0 0 {name=l_MLP1_B lab=vdd}
T {1/0.15: nand, drives prop_path and buf_1} 740 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MLP2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l_MLP2_S lab=vdd}
C {lab_pin.sym} 980 600 0 1 {name=l_MLP2_G lab=late}
C {lab_pin.sym} 1020 630 0 0 {name=l_MLP2_D lab=early}
C {lab_pin.sym} 1020 600 0 0 {name=l_MLP2_B lab=vdd}
T {1/0.15: nand} 1040 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l_MLN1_D lab=early}
C {lab_pin.sym} 1280 600 0 1 {name=l_MLN1_G lab=set_b}
C {lab_pin.sym} 1320 630 0 0 {name=l_MLN1_S lab=early_x}
C {lab_pin.sym} 1320 600 0 0 {name=l_MLN1_B lab=vss}
T {1/0.15: nand} 1340 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l_MLN2_D lab=early_x}
C {lab_pin.sym} 1580 600 0 1 {name=l_MLN2_G lab=late}
C {lab_pin.sym} 1620 630 0 0 {name=l_MLN2_S lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l_MLN2_B lab=vss}
T {1/0.15: nand} 1640 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MLP3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l_MLP3_S lab=vdd}
C {lab_pin.sym} 80 760 0 1 {name=l_MLP3_G lab=reset_b}
C {lab_pin.sym} 120 790 0 0 {name=l_MLP3_D lab=late}
C {lab_pin.sym} 120 760 0 0 {name=l_MLP3_B lab=vdd}
T {1/0.15: nand, drives prop_path and buf_1} 140 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MLP4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l_MLP4_S lab=vdd}
C {lab_pin.sym} 380 760 0 1 {name=l_MLP4_G lab=early}
C {lab_pin.sym} 420 790 0 0 {name=l_MLP4_D lab=late}
C {lab_pin.sym} 420 760 0 0 {name=l_MLP4_B lab=vdd}
T {1/0.15: nand} 440 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=MLN3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l_MLN3_D lab=late}
C {lab_pin.sym} 680 760 0 1 {name=l_MLN3_G lab=reset_b}
C {lab_pin.sym} 720 790 0 0 {name=l_MLN3_S lab=late_x}
C {lab_pin.sym} 720 760 0 0 {name=l_MLN3_B lab=vss}
T {1/0.15: nand} 740 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=MLN4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l_MLN4_D lab=late_x}
C {lab_pin.sym} 980 760 0 1 {name=l_MLN4_G lab=early}
C {lab_pin.sym} 1020 790 0 0 {name=l_MLN4_S lab=vss}
C {lab_pin.sym} 1020 760 0 0 {name=l_MLN4_B lab=vss}
T {1/0.15: nand} 1040 770 0 0 0.15 0.15 {}
C {capa.sym} 100 980 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 950 0 0 {name=l_C1_p lab=clk_b}
C {lab_pin.sym} 100 1010 0 0 {name=l_C1_m lab=vss}
T {wire-load estimate} 120 990 0 0 0.15 0.15 {}
C {capa.sym} 400 980 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 950 0 0 {name=l_C2_p lab=clk_sa}
C {lab_pin.sym} 400 1010 0 0 {name=l_C2_m lab=vss}
T {wire-load estimate} 420 990 0 0 0.15 0.15 {}
C {capa.sym} 700 980 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 950 0 0 {name=l_C3_p lab=d_b}
C {lab_pin.sym} 700 1010 0 0 {name=l_C3_m lab=vss}
T {wire-load estimate} 720 990 0 0 0.15 0.15 {}
C {capa.sym} 1000 980 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 950 0 0 {name=l_C4_p lab=d_buf}
C {lab_pin.sym} 1000 1010 0 0 {name=l_C4_m lab=vss}
T {wire-load estimate} 1020 990 0 0 0.15 0.15 {}
C {capa.sym} 1300 980 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 950 0 0 {name=l_C5_p lab=d_bufb}
C {lab_pin.sym} 1300 1010 0 0 {name=l_C5_m lab=vss}
T {wire-load estimate} 1320 990 0 0 0.15 0.15 {}
C {capa.sym} 1600 980 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 950 0 0 {name=l_C6_p lab=tail}
C {lab_pin.sym} 1600 1010 0 0 {name=l_C6_m lab=vss}
T {wire-load estimate} 1620 990 0 0 0.15 0.15 {}
C {capa.sym} 100 1120 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1090 0 0 {name=l_C7_p lab=xm}
C {lab_pin.sym} 100 1150 0 0 {name=l_C7_m lab=vss}
T {wire-load estimate} 120 1130 0 0 0.15 0.15 {}
C {capa.sym} 400 1120 0 0 {name=C8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1090 0 0 {name=l_C8_p lab=xp}
C {lab_pin.sym} 400 1150 0 0 {name=l_C8_m lab=vss}
T {wire-load estimate} 420 1130 0 0 0.15 0.15 {}
C {capa.sym} 700 1120 0 0 {name=C9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1090 0 0 {name=l_C9_p lab=outm}
C {lab_pin.sym} 700 1150 0 0 {name=l_C9_m lab=vss}
T {wire-load estimate} 720 1130 0 0 0.15 0.15 {}
C {capa.sym} 1000 1120 0 0 {name=C10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1090 0 0 {name=l_C10_p lab=outp}
C {lab_pin.sym} 1000 1150 0 0 {name=l_C10_m lab=vss}
T {wire-load estimate} 1020 1130 0 0 0.15 0.15 {}
C {capa.sym} 1300 1120 0 0 {name=C11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1090 0 0 {name=l_C11_p lab=outm_b}
C {lab_pin.sym} 1300 1150 0 0 {name=l_C11_m lab=vss}
T {wire-load estimate} 1320 1130 0 0 0.15 0.15 {}
C {capa.sym} 1600 1120 0 0 {name=C12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1090 0 0 {name=l_C12_p lab=outp_b}
C {lab_pin.sym} 1600 1150 0 0 {name=l_C12_m lab=vss}
T {wire-load estimate} 1620 1130 0 0 0.15 0.15 {}
C {capa.sym} 100 1260 0 0 {name=C13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1230 0 0 {name=l_C13_p lab=set_b}
C {lab_pin.sym} 100 1290 0 0 {name=l_C13_m lab=vss}
T {wire-load estimate} 120 1270 0 0 0.15 0.15 {}
C {capa.sym} 400 1260 0 0 {name=C14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1230 0 0 {name=l_C14_p lab=reset_b}
C {lab_pin.sym} 400 1290 0 0 {name=l_C14_m lab=vss}
T {wire-load estimate} 420 1270 0 0 0.15 0.15 {}

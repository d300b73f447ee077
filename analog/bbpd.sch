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
C {ipin.sym} -200 -140 0 0 {name=p3 lab=stby}
C {opin.sym} -200 -110 0 0 {name=p4 lab=early}
C {opin.sym} -200 -80 0 0 {name=p5 lab=late}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=stby_b}
C {lab_pin.sym} 80 -200 0 1 {name=l2 lab=stby}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vss}
T {0.42/0.15: stby inverter, static in both modes} 140 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MSP W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -200 0 1 {name=l6 lab=stby}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=stby_b}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
T {0.84/0.15: stby inverter} 440 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MCN1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} 680 -200 0 1 {name=l10 lab=clk}
C {lab_pin.sym} 720 -170 0 0 {name=l11 lab=cg}
C {lab_pin.sym} 720 -200 0 0 {name=l12 lab=vss}
T {1/0.15: nand with stby_b, twice the 0.5 of a plain inverter for the two-device stack} 740 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MCG W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l13 lab=cg}
C {lab_pin.sym} 980 -200 0 1 {name=l14 lab=stby_b}
C {lab_pin.sym} 1020 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l16 lab=vss}
T {1/0.15: clock gate, at the bottom of the stack} 1040 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MCP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1280 -200 0 1 {name=l18 lab=clk}
C {lab_pin.sym} 1320 -170 0 0 {name=l19 lab=clk_b}
C {lab_pin.sym} 1320 -200 0 0 {name=l20 lab=vdd}
T {1/0.15: nand} 1340 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MCGP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 -200 0 1 {name=l22 lab=stby_b}
C {lab_pin.sym} 1620 -170 0 0 {name=l23 lab=clk_b}
C {lab_pin.sym} 1620 -200 0 0 {name=l24 lab=vdd}
T {1/0.15: holds clk_b high in standby, so the flop stays precharged} 1640 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MCN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l25 lab=clk_sa}
C {lab_pin.sym} 80 -40 0 1 {name=l26 lab=clk_b}
C {lab_pin.sym} 120 -10 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 -40 0 0 {name=l28 lab=vss}
T {1/0.15: drives tail and precharge gates} 140 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MCP2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -40 0 1 {name=l30 lab=clk_b}
C {lab_pin.sym} 420 -10 0 0 {name=l31 lab=clk_sa}
C {lab_pin.sym} 420 -40 0 0 {name=l32 lab=vdd}
T {2/0.15: drives tail and precharge gates} 440 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MDN1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l33 lab=d_b}
C {lab_pin.sym} 680 -40 0 1 {name=l34 lab=d}
C {lab_pin.sym} 720 -10 0 0 {name=l35 lab=dg}
C {lab_pin.sym} 720 -40 0 0 {name=l36 lab=vss}
T {copy of MCN1} 740 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MDG W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l37 lab=dg}
C {lab_pin.sym} 980 -40 0 1 {name=l38 lab=stby_b}
C {lab_pin.sym} 1020 -10 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -40 0 0 {name=l40 lab=vss}
T {copy of MCG, the matched gate} 1040 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -40 0 0 {name=MDP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 -40 0 1 {name=l42 lab=d}
C {lab_pin.sym} 1320 -10 0 0 {name=l43 lab=d_b}
C {lab_pin.sym} 1320 -40 0 0 {name=l44 lab=vdd}
T {copy of MCP1} 1340 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=MDGP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 -40 0 1 {name=l46 lab=stby_b}
C {lab_pin.sym} 1620 -10 0 0 {name=l47 lab=d_b}
C {lab_pin.sym} 1620 -40 0 0 {name=l48 lab=vdd}
T {copy of MCGP} 1640 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MDN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l49 lab=d_buf}
C {lab_pin.sym} 80 120 0 1 {name=l50 lab=d_b}
C {lab_pin.sym} 120 150 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 120 120 0 0 {name=l52 lab=vss}
T {1/0.15: copy of MCN2} 140 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MDP2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 120 0 1 {name=l54 lab=d_b}
C {lab_pin.sym} 420 150 0 0 {name=l55 lab=d_buf}
C {lab_pin.sym} 420 120 0 0 {name=l56 lab=vdd}
T {2/0.15: copy of MCP2} 440 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MDN3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l57 lab=d_bufb}
C {lab_pin.sym} 680 120 0 1 {name=l58 lab=d_buf}
C {lab_pin.sym} 720 150 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 720 120 0 0 {name=l60 lab=vss}
T {2/0.15: complement, delay sets offset} 740 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MDP3 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 120 0 1 {name=l62 lab=d_buf}
C {lab_pin.sym} 1020 150 0 0 {name=l63 lab=d_bufb}
C {lab_pin.sym} 1020 120 0 0 {name=l64 lab=vdd}
T {4/0.15: complement, delay sets offset} 1040 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MXT W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l66 lab=d_buf}
C {lab_pin.sym} 1320 150 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 120 0 0 {name=l68 lab=vss}
T {2/0.15: copy of tail gate load} 1340 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=MXP W=0.5 L=0.15 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 120 0 1 {name=l70 lab=d_buf}
C {lab_pin.sym} 1620 150 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 120 0 0 {name=l72 lab=vdd}
T {0.5/0.15 x4: copy of precharge gate load} 1640 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=MT W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 80 280 0 1 {name=l74 lab=clk_sa}
C {lab_pin.sym} 120 310 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 120 280 0 0 {name=l76 lab=vss}
T {2/0.15: tail, fast evaluation} 140 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l77 lab=xm}
C {lab_pin.sym} 380 280 0 1 {name=l78 lab=d_buf}
C {lab_pin.sym} 420 310 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 420 280 0 0 {name=l80 lab=vss}
T {2/0.15: input pair, offset well below a ps} 440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l81 lab=xp}
C {lab_pin.sym} 680 280 0 1 {name=l82 lab=d_bufb}
C {lab_pin.sym} 720 310 0 0 {name=l83 lab=tail}
C {lab_pin.sym} 720 280 0 0 {name=l84 lab=vss}
T {2/0.15: input pair, offset well below a ps} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=MS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l85 lab=xm}
C {lab_pin.sym} 980 280 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1020 310 0 0 {name=l87 lab=xp}
C {lab_pin.sym} 1020 280 0 0 {name=l88 lab=vss}
T {0.42/0.15: always-on short, lets the latch finish when d moves after the edge} 1040 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 280 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l89 lab=outm}
C {lab_pin.sym} 1280 280 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 1320 310 0 0 {name=l91 lab=xm}
C {lab_pin.sym} 1320 280 0 0 {name=l92 lab=vss}
T {1/0.15: nmos latch} 1340 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 280 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 250 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 1580 280 0 1 {name=l94 lab=outm}
C {lab_pin.sym} 1620 310 0 0 {name=l95 lab=xp}
C {lab_pin.sym} 1620 280 0 0 {name=l96 lab=vss}
T {1/0.15: nmos latch} 1640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 80 440 0 1 {name=l98 lab=outp}
C {lab_pin.sym} 120 470 0 0 {name=l99 lab=outm}
C {lab_pin.sym} 120 440 0 0 {name=l100 lab=vdd}
T {1/0.15: pmos latch} 140 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 380 440 0 1 {name=l102 lab=outm}
C {lab_pin.sym} 420 470 0 0 {name=l103 lab=outp}
C {lab_pin.sym} 420 440 0 0 {name=l104 lab=vdd}
T {1/0.15: pmos latch} 440 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 680 440 0 1 {name=l106 lab=clk_sa}
C {lab_pin.sym} 720 470 0 0 {name=l107 lab=outm}
C {lab_pin.sym} 720 440 0 0 {name=l108 lab=vdd}
T {0.5/0.15: precharge} 740 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 440 0 0 {name=MR2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 980 440 0 1 {name=l110 lab=clk_sa}
C {lab_pin.sym} 1020 470 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 1020 440 0 0 {name=l112 lab=vdd}
T {0.5/0.15: precharge} 1040 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1280 440 0 1 {name=l114 lab=clk_sa}
C {lab_pin.sym} 1320 470 0 0 {name=l115 lab=xm}
C {lab_pin.sym} 1320 440 0 0 {name=l116 lab=vdd}
T {0.5/0.15: precharge, clears memory} 1340 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=MR4 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1580 440 0 1 {name=l118 lab=clk_sa}
C {lab_pin.sym} 1620 470 0 0 {name=l119 lab=xp}
C {lab_pin.sym} 1620 440 0 0 {name=l120 lab=vdd}
T {0.5/0.15: precharge, clears memory} 1640 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MON1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l121 lab=outm_b}
C {lab_pin.sym} 80 600 0 1 {name=l122 lab=outm}
C {lab_pin.sym} 120 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l124 lab=vss}
T {0.5/0.15: fixed load on outm, avoids latch-state hysteresis} 140 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MOP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 380 600 0 1 {name=l126 lab=outm}
C {lab_pin.sym} 420 630 0 0 {name=l127 lab=outm_b}
C {lab_pin.sym} 420 600 0 0 {name=l128 lab=vdd}
T {1/0.15: fixed load on outm} 440 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MON2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l129 lab=outp_b}
C {lab_pin.sym} 680 600 0 1 {name=l130 lab=outp}
C {lab_pin.sym} 720 630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l132 lab=vss}
T {0.5/0.15: fixed load on outp, avoids latch-state hysteresis} 740 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MOP2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 980 600 0 1 {name=l134 lab=outp}
C {lab_pin.sym} 1020 630 0 0 {name=l135 lab=outp_b}
C {lab_pin.sym} 1020 600 0 0 {name=l136 lab=vdd}
T {1/0.15: fixed load on outp} 1040 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MON3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l137 lab=set_b}
C {lab_pin.sym} 1280 600 0 1 {name=l138 lab=outm_b}
C {lab_pin.sym} 1320 630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l140 lab=vss}
T {0.5/0.15: nor, restores polarity} 1340 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MON3S W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l141 lab=set_b}
C {lab_pin.sym} 1580 600 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1620 630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l144 lab=vss}
T {0.5/0.15: dummy of MON4S, always off} 1640 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MOP3S W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 80 760 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 120 790 0 0 {name=l147 lab=op3}
C {lab_pin.sym} 120 760 0 0 {name=l148 lab=vdd}
T {2/0.15: dummy of MOP4S, always on} 140 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MOP3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l149 lab=op3}
C {lab_pin.sym} 380 760 0 1 {name=l150 lab=outm_b}
C {lab_pin.sym} 420 790 0 0 {name=l151 lab=set_b}
C {lab_pin.sym} 420 760 0 0 {name=l152 lab=vdd}
T {2/0.15: nor, series pair as strong as the old 1/0.15} 440 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=MON4 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l153 lab=reset_b}
C {lab_pin.sym} 680 760 0 1 {name=l154 lab=outp_b}
C {lab_pin.sym} 720 790 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 720 760 0 0 {name=l156 lab=vss}
T {0.5/0.15: nor, restores polarity} 740 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=MON4S W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l157 lab=reset_b}
C {lab_pin.sym} 980 760 0 1 {name=l158 lab=stby}
C {lab_pin.sym} 1020 790 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1020 760 0 0 {name=l160 lab=vss}
T {0.5/0.15: pulls reset_b low in standby, early low and late high} 1040 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 760 0 0 {name=MOP4S W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 730 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1280 760 0 1 {name=l162 lab=stby}
C {lab_pin.sym} 1320 790 0 0 {name=l163 lab=op4}
C {lab_pin.sym} 1320 760 0 0 {name=l164 lab=vdd}
T {2/0.15: opens the pull-up in standby} 1340 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 760 0 0 {name=MOP4 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 0 {name=l165 lab=op4}
C {lab_pin.sym} 1580 760 0 1 {name=l166 lab=outp_b}
C {lab_pin.sym} 1620 790 0 0 {name=l167 lab=reset_b}
C {lab_pin.sym} 1620 760 0 0 {name=l168 lab=vdd}
T {2/0.15: nor} 1640 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 920 0 0 {name=MLP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 890 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 80 920 0 1 {name=l170 lab=set_b}
C {lab_pin.sym} 120 950 0 0 {name=l171 lab=early}
C {lab_pin.sym} 120 920 0 0 {name=l172 lab=vdd}
T {1/0.15: nand, drives prop_path and buf_1} 140 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 920 0 0 {name=MLP2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 380 920 0 1 {name=l174 lab=late}
C {lab_pin.sym} 420 950 0 0 {name=l175 lab=early}
C {lab_pin.sym} 420 920 0 0 {name=l176 lab=vdd}
T {1/0.15: nand} 440 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 920 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 890 0 0 {name=l177 lab=early}
C {lab_pin.sym} 680 920 0 1 {name=l178 lab=set_b}
C {lab_pin.sym} 720 950 0 0 {name=l179 lab=early_x}
C {lab_pin.sym} 720 920 0 0 {name=l180 lab=vss}
T {1/0.15: nand} 740 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 920 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 890 0 0 {name=l181 lab=early_x}
C {lab_pin.sym} 980 920 0 1 {name=l182 lab=late}
C {lab_pin.sym} 1020 950 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1020 920 0 0 {name=l184 lab=vss}
T {1/0.15: nand} 1040 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 920 0 0 {name=MLP3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 890 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1280 920 0 1 {name=l186 lab=reset_b}
C {lab_pin.sym} 1320 950 0 0 {name=l187 lab=late}
C {lab_pin.sym} 1320 920 0 0 {name=l188 lab=vdd}
T {1/0.15: nand, drives prop_path and buf_1} 1340 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 920 0 0 {name=MLP4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 890 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1580 920 0 1 {name=l190 lab=early}
C {lab_pin.sym} 1620 950 0 0 {name=l191 lab=late}
C {lab_pin.sym} 1620 920 0 0 {name=l192 lab=vdd}
T {1/0.15: nand} 1640 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=MLN3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1050 0 0 {name=l193 lab=late}
C {lab_pin.sym} 80 1080 0 1 {name=l194 lab=reset_b}
C {lab_pin.sym} 120 1110 0 0 {name=l195 lab=late_x}
C {lab_pin.sym} 120 1080 0 0 {name=l196 lab=vss}
T {1/0.15: nand} 140 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=MLN4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l197 lab=late_x}
C {lab_pin.sym} 380 1080 0 1 {name=l198 lab=early}
C {lab_pin.sym} 420 1110 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 1080 0 0 {name=l200 lab=vss}
T {1/0.15: nand} 440 1090 0 0 0.15 0.15 {}
C {capa.sym} 700 1080 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1050 0 0 {name=l201 lab=clk_b}
C {lab_pin.sym} 700 1110 0 0 {name=l202 lab=vss}
T {wire-load estimate} 740 1090 0 0 0.15 0.15 {}
C {capa.sym} 1000 1080 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1050 0 0 {name=l203 lab=clk_sa}
C {lab_pin.sym} 1000 1110 0 0 {name=l204 lab=vss}
T {wire-load estimate} 1040 1090 0 0 0.15 0.15 {}
C {capa.sym} 1300 1080 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1050 0 0 {name=l205 lab=d_b}
C {lab_pin.sym} 1300 1110 0 0 {name=l206 lab=vss}
T {wire-load estimate} 1340 1090 0 0 0.15 0.15 {}
C {capa.sym} 1600 1080 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1050 0 0 {name=l207 lab=d_buf}
C {lab_pin.sym} 1600 1110 0 0 {name=l208 lab=vss}
T {wire-load estimate} 1640 1090 0 0 0.15 0.15 {}
C {capa.sym} 100 1240 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1210 0 0 {name=l209 lab=d_bufb}
C {lab_pin.sym} 100 1270 0 0 {name=l210 lab=vss}
T {wire-load estimate} 140 1250 0 0 0.15 0.15 {}
C {capa.sym} 400 1240 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1210 0 0 {name=l211 lab=tail}
C {lab_pin.sym} 400 1270 0 0 {name=l212 lab=vss}
T {wire-load estimate} 440 1250 0 0 0.15 0.15 {}
C {capa.sym} 700 1240 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1210 0 0 {name=l213 lab=xm}
C {lab_pin.sym} 700 1270 0 0 {name=l214 lab=vss}
T {wire-load estimate} 740 1250 0 0 0.15 0.15 {}
C {capa.sym} 1000 1240 0 0 {name=C8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1210 0 0 {name=l215 lab=xp}
C {lab_pin.sym} 1000 1270 0 0 {name=l216 lab=vss}
T {wire-load estimate} 1040 1250 0 0 0.15 0.15 {}
C {capa.sym} 1300 1240 0 0 {name=C9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1210 0 0 {name=l217 lab=outm}
C {lab_pin.sym} 1300 1270 0 0 {name=l218 lab=vss}
T {wire-load estimate} 1340 1250 0 0 0.15 0.15 {}
C {capa.sym} 1600 1240 0 0 {name=C10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1210 0 0 {name=l219 lab=outp}
C {lab_pin.sym} 1600 1270 0 0 {name=l220 lab=vss}
T {wire-load estimate} 1640 1250 0 0 0.15 0.15 {}
C {capa.sym} 100 1400 0 0 {name=C11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1370 0 0 {name=l221 lab=outm_b}
C {lab_pin.sym} 100 1430 0 0 {name=l222 lab=vss}
T {wire-load estimate} 140 1410 0 0 0.15 0.15 {}
C {capa.sym} 400 1400 0 0 {name=C12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1370 0 0 {name=l223 lab=outp_b}
C {lab_pin.sym} 400 1430 0 0 {name=l224 lab=vss}
T {wire-load estimate} 440 1410 0 0 0.15 0.15 {}
C {capa.sym} 700 1400 0 0 {name=C13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1370 0 0 {name=l225 lab=set_b}
C {lab_pin.sym} 700 1430 0 0 {name=l226 lab=vss}
T {wire-load estimate} 740 1410 0 0 0.15 0.15 {}
C {capa.sym} 1000 1400 0 0 {name=C14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1370 0 0 {name=l227 lab=reset_b}
C {lab_pin.sym} 1000 1430 0 0 {name=l228 lab=vss}
T {wire-load estimate} 1040 1410 0 0 0.15 0.15 {}
C {capa.sym} 1300 1400 0 0 {name=C15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1370 0 0 {name=l229 lab=stby_b}
C {lab_pin.sym} 1300 1430 0 0 {name=l230 lab=vss}
T {wire-load estimate} 1340 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -40 0 0 {name=MCD W=1.26 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -70 0 0 {name=lMCD_1920_-70 lab=vss}
C {lab_pin.sym} 1880 -40 0 0 {name=lMCD_1880_-40 lab=clk_sa}
C {lab_pin.sym} 1920 -10 0 0 {name=lMCD_1920_-10 lab=vss}
C {lab_pin.sym} 1920 -40 0 0 {name=lMCD_1920_-40 lab=vss}
T {1.26/0.15: dummy gate on clk_sa, delays the tail clock against d_buf's heavier load so the detector switches at zero skew between equally driven pins (set by the bbpd bench to centre ss_hot and ff_cold)} 1930 -100 0 0 0.12 0.12 {}

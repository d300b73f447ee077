v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {d2s: ring swing to CMOS clock} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=run}
C {opin.sym} -200 -110 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=C1 W=3.0 L=3.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 100 -170 0 0 {name=l2 lab=inp}
T {3x3 MIM ~20 fF, bottom plate on the ring side} 140 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C2 W=3.0 L=3.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l3 lab=gn}
C {lab_pin.sym} 400 -170 0 0 {name=l4 lab=inn}
T {matches C1} 440 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 -200 0 0 {name=R1 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -230 0 0 {name=l5 lab=rp}
C {lab_pin.sym} 700 -170 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 680 -200 0 0 {name=l7 lab=vss}
T {0.35x17.5 xhigh_po ~100 kOhm: self-bias at the trip point, 2 ns with C1, so it settles within the ring's clamp delay} 740 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -200 0 0 {name=R2 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l8 lab=rn}
C {lab_pin.sym} 1000 -170 0 0 {name=l9 lab=gn}
C {lab_pin.sym} 980 -200 0 0 {name=l10 lab=vss}
T {matches R1} 1040 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MRN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l11 lab=run_b}
C {lab_pin.sym} 1280 -200 0 1 {name=l12 lab=run}
C {lab_pin.sym} 1320 -170 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1320 -200 0 0 {name=l14 lab=vss}
T {run inverter, static in both states} 1340 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MRP W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 -200 0 1 {name=l16 lab=run}
C {lab_pin.sym} 1620 -170 0 0 {name=l17 lab=run_b}
C {lab_pin.sym} 1620 -200 0 0 {name=l18 lab=vdd}
T {run inverter} 1640 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MT1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l19 lab=hp}
C {lab_pin.sym} 80 -40 0 1 {name=l20 lab=run}
C {lab_pin.sym} 120 -10 0 0 {name=l21 lab=rp}
C {lab_pin.sym} 120 -40 0 0 {name=l22 lab=vss}
T {0.42/0.15 pass gate: opens the self-bias while stopped} 140 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MT2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=rp}
C {lab_pin.sym} 380 -40 0 1 {name=l24 lab=run_b}
C {lab_pin.sym} 420 -10 0 0 {name=l25 lab=hp}
C {lab_pin.sym} 420 -40 0 0 {name=l26 lab=vdd}
T {0.42/0.15: pfet half of the pass gate, the nfet alone is weak at mid-rail} 440 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MT3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l27 lab=hn}
C {lab_pin.sym} 680 -40 0 1 {name=l28 lab=run}
C {lab_pin.sym} 720 -10 0 0 {name=l29 lab=rn}
C {lab_pin.sym} 720 -40 0 0 {name=l30 lab=vss}
T {matches MT1} 740 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MT4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l31 lab=rn}
C {lab_pin.sym} 980 -40 0 1 {name=l32 lab=run_b}
C {lab_pin.sym} 1020 -10 0 0 {name=l33 lab=hn}
C {lab_pin.sym} 1020 -40 0 0 {name=l34 lab=vdd}
T {matches MT2} 1040 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=MG1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l35 lab=gp}
C {lab_pin.sym} 1280 -40 0 1 {name=l36 lab=run_b}
C {lab_pin.sym} 1320 -10 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1320 -40 0 0 {name=l38 lab=vss}
T {0.42/0.15: gp to ground while stopped, so hp high and out low as with op2 below on2} 1340 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1580 -40 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1620 -10 0 0 {name=l41 lab=gp}
C {lab_pin.sym} 1620 -40 0 0 {name=l42 lab=vdd}
T {dummy of MG4, always off} 1640 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MG3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l43 lab=gn}
C {lab_pin.sym} 80 120 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 120 150 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 120 120 0 0 {name=l46 lab=vss}
T {dummy of MG1, always off} 140 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MG4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 380 120 0 1 {name=l48 lab=run}
C {lab_pin.sym} 420 150 0 0 {name=l49 lab=gn}
C {lab_pin.sym} 420 120 0 0 {name=l50 lab=vdd}
T {0.42/0.15: gn to vdd while stopped, hn low} 440 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 120 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l51 lab=hp}
C {lab_pin.sym} 680 120 0 1 {name=l52 lab=gp}
C {lab_pin.sym} 720 150 0 0 {name=l53 lab=sp1}
C {lab_pin.sym} 720 120 0 0 {name=l54 lab=vss}
T {0.42/0.15 lvt: gain at ss, 1.71 V, -40 C, where standard Vt has none at the trip point} 740 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 120 0 0 {name=M2 W=1.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l55 lab=tp1}
C {lab_pin.sym} 980 120 0 1 {name=l56 lab=gp}
C {lab_pin.sym} 1020 150 0 0 {name=l57 lab=hp}
C {lab_pin.sym} 1020 120 0 0 {name=l58 lab=vdd}
T {1.5/0.35 lvt (kit minimum L): trip near mid-rail} 1040 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l59 lab=sp1}
C {lab_pin.sym} 1280 120 0 1 {name=l60 lab=run}
C {lab_pin.sym} 1320 150 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1320 120 0 0 {name=l62 lab=vss}
T {0.84/0.15 std Vt: stacks M1 while stopped, without the stacks d2s drew 3 uA stopped at ff, 1.71 V, 125 C} 1340 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=MH1 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 120 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1620 150 0 0 {name=l65 lab=tp1}
C {lab_pin.sym} 1620 120 0 0 {name=l66 lab=vdd}
T {1.5/0.15: always on, matches MH2} 1640 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 280 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l67 lab=hn}
C {lab_pin.sym} 80 280 0 1 {name=l68 lab=gn}
C {lab_pin.sym} 120 310 0 0 {name=l69 lab=sn1}
C {lab_pin.sym} 120 280 0 0 {name=l70 lab=vss}
T {matches M1} 140 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 280 0 0 {name=M4 W=1.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l71 lab=tn1}
C {lab_pin.sym} 380 280 0 1 {name=l72 lab=gn}
C {lab_pin.sym} 420 310 0 0 {name=l73 lab=hn}
C {lab_pin.sym} 420 280 0 0 {name=l74 lab=vdd}
T {matches M2} 440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l75 lab=sn1}
C {lab_pin.sym} 680 280 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 720 310 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 720 280 0 0 {name=l78 lab=vss}
T {always on, matches MS1} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 280 0 0 {name=MH2 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 980 280 0 1 {name=l80 lab=run_b}
C {lab_pin.sym} 1020 310 0 0 {name=l81 lab=tn1}
C {lab_pin.sym} 1020 280 0 0 {name=l82 lab=vdd}
T {1.5/0.15 std Vt: stacks M4 while stopped} 1040 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 280 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l83 lab=kp}
C {lab_pin.sym} 1280 280 0 1 {name=l84 lab=hp}
C {lab_pin.sym} 1320 310 0 0 {name=l85 lab=sp2}
C {lab_pin.sym} 1320 280 0 0 {name=l86 lab=vss}
T {copy of M1, so its trip matches the self-bias} 1340 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 280 0 0 {name=M6 W=1.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 250 0 0 {name=l87 lab=tp2}
C {lab_pin.sym} 1580 280 0 1 {name=l88 lab=hp}
C {lab_pin.sym} 1620 310 0 0 {name=l89 lab=kp}
C {lab_pin.sym} 1620 280 0 0 {name=l90 lab=vdd}
T {copy of M2} 1640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l91 lab=sp2}
C {lab_pin.sym} 80 440 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 120 470 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 120 440 0 0 {name=l94 lab=vss}
T {always on, matches MS4} 140 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=MH3 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 380 440 0 1 {name=l96 lab=run_b}
C {lab_pin.sym} 420 470 0 0 {name=l97 lab=tp2}
C {lab_pin.sym} 420 440 0 0 {name=l98 lab=vdd}
T {stacks M6 while stopped} 440 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 440 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=l99 lab=kn}
C {lab_pin.sym} 680 440 0 1 {name=l100 lab=hn}
C {lab_pin.sym} 720 470 0 0 {name=l101 lab=sn2}
C {lab_pin.sym} 720 440 0 0 {name=l102 lab=vss}
T {matches M5} 740 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 440 0 0 {name=M8 W=1.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l103 lab=tn2}
C {lab_pin.sym} 980 440 0 1 {name=l104 lab=hn}
C {lab_pin.sym} 1020 470 0 0 {name=l105 lab=kn}
C {lab_pin.sym} 1020 440 0 0 {name=l106 lab=vdd}
T {matches M6} 1040 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MS4 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l107 lab=sn2}
C {lab_pin.sym} 1280 440 0 1 {name=l108 lab=run}
C {lab_pin.sym} 1320 470 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l110 lab=vss}
T {stacks M7 while stopped} 1340 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=MH4 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1580 440 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1620 470 0 0 {name=l113 lab=tn2}
C {lab_pin.sym} 1620 440 0 0 {name=l114 lab=vdd}
T {always on, matches MH3} 1640 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l115 lab=mp}
C {lab_pin.sym} 80 600 0 1 {name=l116 lab=kp}
C {lab_pin.sym} 120 630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l118 lab=vss}
T {0.84/0.15: third gain stage} 140 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M10 W=1.8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 380 600 0 1 {name=l120 lab=kp}
C {lab_pin.sym} 420 630 0 0 {name=l121 lab=mp}
C {lab_pin.sym} 420 600 0 0 {name=l122 lab=vdd}
T {1.8/0.15: third gain stage} 440 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l123 lab=mn}
C {lab_pin.sym} 680 600 0 1 {name=l124 lab=kn}
C {lab_pin.sym} 720 630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l126 lab=vss}
T {matches M9} 740 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M12 W=1.8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 980 600 0 1 {name=l128 lab=kn}
C {lab_pin.sym} 1020 630 0 0 {name=l129 lab=mn}
C {lab_pin.sym} 1020 600 0 0 {name=l130 lab=vdd}
T {matches M10} 1040 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MX1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l131 lab=mn}
C {lab_pin.sym} 1280 600 0 1 {name=l132 lab=mp}
C {lab_pin.sym} 1320 630 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l134 lab=vss}
T {0.42/0.15 cross pair: mp and mn switch together, which sets the duty} 1340 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MX2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l136 lab=mp}
C {lab_pin.sym} 1620 630 0 0 {name=l137 lab=mn}
C {lab_pin.sym} 1620 600 0 0 {name=l138 lab=vdd}
T {0.84/0.15 cross pair} 1640 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MX3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l139 lab=mp}
C {lab_pin.sym} 80 760 0 1 {name=l140 lab=mn}
C {lab_pin.sym} 120 790 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 120 760 0 0 {name=l142 lab=vss}
T {matches MX1} 140 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MX4 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 380 760 0 1 {name=l144 lab=mn}
C {lab_pin.sym} 420 790 0 0 {name=l145 lab=mp}
C {lab_pin.sym} 420 760 0 0 {name=l146 lab=vdd}
T {matches MX2} 440 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=M13 W=1.1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l147 lab=out}
C {lab_pin.sym} 680 760 0 1 {name=l148 lab=mp}
C {lab_pin.sym} 720 790 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 720 760 0 0 {name=l150 lab=vss}
T {1.1/0.15 driver: prescaler and 5 fF, narrowed to match the hvt pull-up} 740 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 760 0 0 {name=M14 W=4.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 980 760 0 1 {name=l152 lab=mp}
C {lab_pin.sym} 1020 790 0 0 {name=l153 lab=out}
C {lab_pin.sym} 1020 760 0 0 {name=l154 lab=vdd}
T {4.0/0.15 hvt: off while stopped, and with standard Vt the cell drew 0.70 uA stopped at ff, 1.71 V, 125 C} 1040 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 760 0 0 {name=M15 W=1.1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 730 0 0 {name=l155 lab=dummy}
C {lab_pin.sym} 1280 760 0 1 {name=l156 lab=mn}
C {lab_pin.sym} 1320 790 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1320 760 0 0 {name=l158 lab=vss}
T {dummy driver, matches M13 and loads mn like mp} 1340 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 760 0 0 {name=M16 W=4.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 730 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1580 760 0 1 {name=l160 lab=mn}
C {lab_pin.sym} 1620 790 0 0 {name=l161 lab=dummy}
C {lab_pin.sym} 1620 760 0 0 {name=l162 lab=vdd}
T {dummy driver, matches M14} 1640 770 0 0 0.15 0.15 {}
C {capa.sym} 100 920 0 0 {name=C3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 890 0 0 {name=l163 lab=gp}
C {lab_pin.sym} 100 950 0 0 {name=l164 lab=vss}
T {wire-load estimate} 140 930 0 0 0.15 0.15 {}
C {capa.sym} 400 920 0 0 {name=C4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 890 0 0 {name=l165 lab=gn}
C {lab_pin.sym} 400 950 0 0 {name=l166 lab=vss}
T {wire-load estimate} 440 930 0 0 0.15 0.15 {}
C {capa.sym} 700 920 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 890 0 0 {name=l167 lab=hp}
C {lab_pin.sym} 700 950 0 0 {name=l168 lab=vss}
T {wire-load estimate} 740 930 0 0 0.15 0.15 {}
C {capa.sym} 1000 920 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 890 0 0 {name=l169 lab=hn}
C {lab_pin.sym} 1000 950 0 0 {name=l170 lab=vss}
T {wire-load estimate} 1040 930 0 0 0.15 0.15 {}
C {capa.sym} 1300 920 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 890 0 0 {name=l171 lab=kp}
C {lab_pin.sym} 1300 950 0 0 {name=l172 lab=vss}
T {wire-load estimate} 1340 930 0 0 0.15 0.15 {}
C {capa.sym} 1600 920 0 0 {name=C8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 890 0 0 {name=l173 lab=kn}
C {lab_pin.sym} 1600 950 0 0 {name=l174 lab=vss}
T {wire-load estimate} 1640 930 0 0 0.15 0.15 {}
C {capa.sym} 100 1080 0 0 {name=C9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1050 0 0 {name=l175 lab=mp}
C {lab_pin.sym} 100 1110 0 0 {name=l176 lab=vss}
T {wire-load estimate} 140 1090 0 0 0.15 0.15 {}
C {capa.sym} 400 1080 0 0 {name=C10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1050 0 0 {name=l177 lab=mn}
C {lab_pin.sym} 400 1110 0 0 {name=l178 lab=vss}
T {wire-load estimate} 440 1090 0 0 0.15 0.15 {}
C {capa.sym} 700 1080 0 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1050 0 0 {name=l179 lab=dummy}
C {lab_pin.sym} 700 1110 0 0 {name=l180 lab=vss}
T {wire-load estimate, same as the out route} 740 1090 0 0 0.15 0.15 {}
C {capa.sym} 1000 1080 0 0 {name=C12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1050 0 0 {name=l181 lab=run_b}
C {lab_pin.sym} 1000 1110 0 0 {name=l182 lab=vss}
T {wire-load estimate} 1040 1090 0 0 0.15 0.15 {}

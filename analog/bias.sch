v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p1 lab=en}
C {ipin.sym} 40 120 0 0 {name=p2 lab=stby}
C {opin.sym} 40 140 0 0 {name=p3 lab=ibias_dac}
C {opin.sym} 40 160 0 0 {name=p4 lab=ibias_rep}
C {opin.sym} 40 180 0 0 {name=p5 lab=ibias_prop}
C {iopin.sym} 40 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPINVEN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 300 0 1 {name=l2 lab=en}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vdd}
T {min inverters, static logic only} 240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MNINVEN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 500 300 0 1 {name=l6 lab=en}
C {lab_pin.sym} 540 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MPINVSB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l10 lab=stby}
C {lab_pin.sym} 860 330 0 0 {name=l11 lab=stby_b}
C {lab_pin.sym} 860 300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=MNINVSB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l13 lab=stby_b}
C {lab_pin.sym} 1140 300 0 1 {name=l14 lab=stby}
C {lab_pin.sym} 1180 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 300 0 0 {name=MPNA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1460 300 0 1 {name=l18 lab=en}
C {lab_pin.sym} 1500 330 0 0 {name=l19 lab=out_off}
C {lab_pin.sym} 1500 300 0 0 {name=l20 lab=vdd}
T {NAND(en, stby_b) turns the outputs off} 1520 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPNB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1780 300 0 1 {name=l22 lab=stby_b}
C {lab_pin.sym} 1820 330 0 0 {name=l23 lab=out_off}
C {lab_pin.sym} 1820 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNNA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l25 lab=out_off}
C {lab_pin.sym} 180 520 0 1 {name=l26 lab=en}
C {lab_pin.sym} 220 550 0 0 {name=l27 lab=nand_mid}
C {lab_pin.sym} 220 520 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MNNB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l29 lab=nand_mid}
C {lab_pin.sym} 500 520 0 1 {name=l30 lab=stby_b}
C {lab_pin.sym} 540 550 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MN1 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 820 520 0 1 {name=l34 lab=vn}
C {lab_pin.sym} 860 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l36 lab=vss}
T {2/2: long L for matching and low CLM} 880 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 520 0 0 {name=MN2 W=2 L=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 490 0 0 {name=l37 lab=vp}
C {lab_pin.sym} 1140 520 0 1 {name=l38 lab=vn}
C {lab_pin.sym} 1180 550 0 0 {name=l39 lab=vr}
C {lab_pin.sym} 1180 520 0 0 {name=l40 lab=vss}
T {K = 4 against MN1} 1200 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 520 0 0 {name=RB L=6.55 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 490 0 0 {name=l41 lab=vr}
C {lab_pin.sym} 1480 550 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l43 lab=vss}
T {xhigh_po L=6.55: sets about 1.25 uA per core branch} 1510 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MP1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1780 520 0 1 {name=l45 lab=vp}
C {lab_pin.sym} 1820 550 0 0 {name=l46 lab=vn}
C {lab_pin.sym} 1820 520 0 0 {name=l47 lab=vdd}
T {1/1: same unit as the outputs} 1840 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=MP2 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 710 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 180 740 0 1 {name=l49 lab=vp}
C {lab_pin.sym} 220 770 0 0 {name=l50 lab=vp}
C {lab_pin.sym} 220 740 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 740 0 0 {name=MPOFF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 500 740 0 1 {name=l53 lab=en}
C {lab_pin.sym} 540 770 0 0 {name=l54 lab=vp}
C {lab_pin.sym} 540 740 0 0 {name=l55 lab=vdd}
T {en=0 pulls vp to vdd} 560 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 740 0 0 {name=MNOFF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 710 0 0 {name=l56 lab=vn}
C {lab_pin.sym} 820 740 0 1 {name=l57 lab=en_b}
C {lab_pin.sym} 860 770 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 860 740 0 0 {name=l59 lab=vss}
T {en=0 pulls vn to vss} 880 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 740 0 0 {name=MSPU1 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 710 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1140 740 0 1 {name=l61 lab=en_b}
C {lab_pin.sym} 1180 770 0 0 {name=l62 lab=start_mid}
C {lab_pin.sym} 1180 740 0 0 {name=l63 lab=vdd}
T {two 0.42/8 in series: weak pull-up, no kit bin at L=20 in ss} 1200 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 740 0 0 {name=MSPU2 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 710 0 0 {name=l64 lab=start_mid}
C {lab_pin.sym} 1460 740 0 1 {name=l65 lab=en_b}
C {lab_pin.sym} 1500 770 0 0 {name=l66 lab=start}
C {lab_pin.sym} 1500 740 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 740 0 0 {name=MSPD W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 710 0 0 {name=l68 lab=start}
C {lab_pin.sym} 1780 740 0 1 {name=l69 lab=vn}
C {lab_pin.sym} 1820 770 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1820 740 0 0 {name=l71 lab=vss}
T {overrides MSPU once the core runs} 1840 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MSOFF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l72 lab=start}
C {lab_pin.sym} 180 960 0 1 {name=l73 lab=en_b}
C {lab_pin.sym} 220 990 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 220 960 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MSINJ W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l76 lab=vp}
C {lab_pin.sym} 500 960 0 1 {name=l77 lab=start}
C {lab_pin.sym} 540 990 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l79 lab=vss}
T {pulls vp low until the core conducts} 560 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=MPO0 W=1 L=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 820 960 0 1 {name=l81 lab=vp}
C {lab_pin.sym} 860 990 0 0 {name=l82 lab=src0}
C {lab_pin.sym} 860 960 0 0 {name=l83 lab=vdd}
T {8 units of MP2 for 10 uA} 880 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 960 0 0 {name=MPS0 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 930 0 0 {name=l84 lab=src0}
C {lab_pin.sym} 1140 960 0 1 {name=l85 lab=out_off}
C {lab_pin.sym} 1180 990 0 0 {name=l86 lab=ibias_dac}
C {lab_pin.sym} 1180 960 0 0 {name=l87 lab=vdd}
T {series switch, keeps the core running in standby} 1200 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 960 0 0 {name=MPO1 W=1 L=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 930 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1460 960 0 1 {name=l89 lab=vp}
C {lab_pin.sym} 1500 990 0 0 {name=l90 lab=src1}
C {lab_pin.sym} 1500 960 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MPS1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l92 lab=src1}
C {lab_pin.sym} 1780 960 0 1 {name=l93 lab=out_off}
C {lab_pin.sym} 1820 990 0 0 {name=l94 lab=ibias_rep}
C {lab_pin.sym} 1820 960 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=MPO2 W=1 L=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 180 1180 0 1 {name=l97 lab=vp}
C {lab_pin.sym} 220 1210 0 0 {name=l98 lab=src2}
C {lab_pin.sym} 220 1180 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1180 0 0 {name=MPS2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1150 0 0 {name=l100 lab=src2}
C {lab_pin.sym} 500 1180 0 1 {name=l101 lab=out_off}
C {lab_pin.sym} 540 1210 0 0 {name=l102 lab=ibias_prop}
C {lab_pin.sym} 540 1180 0 0 {name=l103 lab=vdd}
C {capa.sym} 840 1180 0 0 {name=CW_vp m=1 value=5f}
C {lab_pin.sym} 840 1150 0 0 {name=l104 lab=vp}
C {lab_pin.sym} 840 1210 0 0 {name=l105 lab=vss}
T {wire-load estimate on vp} 870 1120 0 0 0.15 0.15 {}
C {capa.sym} 1160 1180 0 0 {name=CW_vn m=1 value=5f}
C {lab_pin.sym} 1160 1150 0 0 {name=l106 lab=vn}
C {lab_pin.sym} 1160 1210 0 0 {name=l107 lab=vss}
T {wire-load estimate on vn} 1190 1120 0 0 0.15 0.15 {}
C {capa.sym} 1480 1180 0 0 {name=CW_start m=1 value=5f}
C {lab_pin.sym} 1480 1150 0 0 {name=l108 lab=start}
C {lab_pin.sym} 1480 1210 0 0 {name=l109 lab=vss}
T {wire-load estimate on start} 1510 1120 0 0 0.15 0.15 {}
C {capa.sym} 1800 1180 0 0 {name=CW_out_off m=1 value=5f}
C {lab_pin.sym} 1800 1150 0 0 {name=l110 lab=out_off}
C {lab_pin.sym} 1800 1210 0 0 {name=l111 lab=vss}
T {wire-load estimate on out_off} 1830 1120 0 0 0.15 0.15 {}

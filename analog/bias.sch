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
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=core}
C {lab_pin.sym} 180 300 0 1 {name=l2 lab=core_b}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vdd}
T {min inverters, static logic only} 240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MNINVEN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l5 lab=core}
C {lab_pin.sym} 500 300 0 1 {name=l6 lab=core_b}
C {lab_pin.sym} 540 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MPINVSB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l9 lab=stby_b}
C {lab_pin.sym} 820 300 0 1 {name=l10 lab=stby}
C {lab_pin.sym} 860 330 0 0 {name=l11 lab=vdd}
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
C {lab_pin.sym} 1500 270 0 0 {name=l17 lab=out_off}
C {lab_pin.sym} 1460 300 0 1 {name=l18 lab=en}
C {lab_pin.sym} 1500 330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 300 0 0 {name=l20 lab=vdd}
T {NAND(en, stby_b) turns the outputs off} 1520 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPNB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l21 lab=out_off}
C {lab_pin.sym} 1780 300 0 1 {name=l22 lab=stby_b}
C {lab_pin.sym} 1820 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 300 0 0 {name=MNNA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 270 0 0 {name=l25 lab=out_off}
C {lab_pin.sym} 2100 300 0 1 {name=l26 lab=en}
C {lab_pin.sym} 2140 330 0 0 {name=l27 lab=nand_mid}
C {lab_pin.sym} 2140 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 300 0 0 {name=MNNB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 270 0 0 {name=l29 lab=nand_mid}
C {lab_pin.sym} 2420 300 0 1 {name=l30 lab=stby_b}
C {lab_pin.sym} 2460 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2460 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MN1 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 180 520 0 1 {name=l34 lab=vn}
C {lab_pin.sym} 220 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l36 lab=vss}
T {core of 8 equal slices, 1.25 uA each; one stays on in standby} 240 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MN2 W=2 L=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l37 lab=vp}
C {lab_pin.sym} 500 520 0 1 {name=l38 lab=vn}
C {lab_pin.sym} 540 550 0 0 {name=l39 lab=vr}
C {lab_pin.sym} 540 520 0 0 {name=l40 lab=vss}
T {K = 4 against MN1} 560 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 520 0 0 {name=RB L=6.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 490 0 0 {name=l41 lab=vr}
C {lab_pin.sym} 840 550 0 0 {name=l42 lab=rbot}
C {lab_pin.sym} 820 520 0 1 {name=l43 lab=vss}
T {xhigh_po L=6.25: 1.25 uA per slice} 870 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 520 0 0 {name=MNRS W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 490 0 0 {name=l44 lab=rbot}
C {lab_pin.sym} 1140 520 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 550 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 520 0 0 {name=l47 lab=vss}
T {matches the drop of MNRSW} 1200 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 520 0 0 {name=MP1 W=2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l48 lab=vn}
C {lab_pin.sym} 1460 520 0 1 {name=l49 lab=vp}
C {lab_pin.sym} 1500 550 0 0 {name=l50 lab=cs1}
C {lab_pin.sym} 1500 520 0 0 {name=l51 lab=vdd}
T {2/4: large W*L for low flicker} 1520 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MP2 W=2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l52 lab=vp}
C {lab_pin.sym} 1780 520 0 1 {name=l53 lab=vp}
C {lab_pin.sym} 1820 550 0 0 {name=l54 lab=cs2}
C {lab_pin.sym} 1820 520 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 520 0 0 {name=MN1S W=2 L=2 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 490 0 0 {name=l56 lab=vn}
C {lab_pin.sym} 2100 520 0 1 {name=l57 lab=vn_sw}
C {lab_pin.sym} 2140 550 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2140 520 0 0 {name=l59 lab=vss}
T {standby grounds these gates, so the current drops 8 times at the same density} 2160 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 520 0 0 {name=MN2S W=2 L=2 nf=1 mult=28
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 490 0 0 {name=l60 lab=vp}
C {lab_pin.sym} 2420 520 0 1 {name=l61 lab=vn_sw}
C {lab_pin.sym} 2460 550 0 0 {name=l62 lab=vr}
C {lab_pin.sym} 2460 520 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 740 0 0 {name=RBS1 L=6.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 710 0 0 {name=l64 lab=vr}
C {lab_pin.sym} 200 770 0 0 {name=l65 lab=rsw}
C {lab_pin.sym} 180 740 0 1 {name=l66 lab=vss}
T {seven RB cut with their slices; separate instances because mult does not parallel this model} 230 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 740 0 0 {name=RBS2 L=6.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 710 0 0 {name=l67 lab=vr}
C {lab_pin.sym} 520 770 0 0 {name=l68 lab=rsw}
C {lab_pin.sym} 500 740 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 740 0 0 {name=RBS3 L=6.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 710 0 0 {name=l70 lab=vr}
C {lab_pin.sym} 840 770 0 0 {name=l71 lab=rsw}
C {lab_pin.sym} 820 740 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1160 740 0 0 {name=RBS4 L=6.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 710 0 0 {name=l73 lab=vr}
C {lab_pin.sym} 1160 770 0 0 {name=l74 lab=rsw}
C {lab_pin.sym} 1140 740 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 740 0 0 {name=RBS5 L=6.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 710 0 0 {name=l76 lab=vr}
C {lab_pin.sym} 1480 770 0 0 {name=l77 lab=rsw}
C {lab_pin.sym} 1460 740 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 740 0 0 {name=RBS6 L=6.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 710 0 0 {name=l79 lab=vr}
C {lab_pin.sym} 1800 770 0 0 {name=l80 lab=rsw}
C {lab_pin.sym} 1780 740 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 740 0 0 {name=RBS7 L=6.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2120 710 0 0 {name=l82 lab=vr}
C {lab_pin.sym} 2120 770 0 0 {name=l83 lab=rsw}
C {lab_pin.sym} 2100 740 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 740 0 0 {name=MNRSW W=2 L=0.15 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 710 0 0 {name=l85 lab=rsw}
C {lab_pin.sym} 2420 740 0 1 {name=l86 lab=stby_b}
C {lab_pin.sym} 2460 770 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2460 740 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MP1S W=2 L=4 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l89 lab=vn}
C {lab_pin.sym} 180 960 0 1 {name=l90 lab=vp_sw}
C {lab_pin.sym} 220 990 0 0 {name=l91 lab=cs1s}
C {lab_pin.sym} 220 960 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MP2S W=2 L=4 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l93 lab=vp}
C {lab_pin.sym} 500 960 0 1 {name=l94 lab=vp_sw}
C {lab_pin.sym} 540 990 0 0 {name=l95 lab=cs2s}
C {lab_pin.sym} 540 960 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MNPASS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l97 lab=vn_sw}
C {lab_pin.sym} 820 960 0 1 {name=l98 lab=stby_b}
C {lab_pin.sym} 860 990 0 0 {name=l99 lab=vn}
C {lab_pin.sym} 860 960 0 0 {name=l100 lab=vss}
T {gates carry no current, so min switches do} 880 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 960 0 0 {name=MNGND W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 930 0 0 {name=l101 lab=vn_sw}
C {lab_pin.sym} 1140 960 0 1 {name=l102 lab=stby}
C {lab_pin.sym} 1180 990 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1180 960 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 960 0 0 {name=MNPASSP W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 930 0 0 {name=l105 lab=vp_sw}
C {lab_pin.sym} 1460 960 0 1 {name=l106 lab=stby_b}
C {lab_pin.sym} 1500 990 0 0 {name=l107 lab=vp}
C {lab_pin.sym} 1500 960 0 0 {name=l108 lab=vss}
T {NMOS pass: vp sits too low for a PMOS one} 1520 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MPTOP W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l109 lab=vp_sw}
C {lab_pin.sym} 1780 960 0 1 {name=l110 lab=stby_b}
C {lab_pin.sym} 1820 990 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 960 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 960 0 0 {name=MPOFF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 930 0 0 {name=l113 lab=vp}
C {lab_pin.sym} 2100 960 0 1 {name=l114 lab=core}
C {lab_pin.sym} 2140 990 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2140 960 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 960 0 0 {name=MNOFF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 930 0 0 {name=l117 lab=vn}
C {lab_pin.sym} 2420 960 0 1 {name=l118 lab=core_b}
C {lab_pin.sym} 2460 990 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2460 960 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=MSPU1 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 0 0 {name=l121 lab=start_mid}
C {lab_pin.sym} 180 1180 0 1 {name=l122 lab=core_b}
C {lab_pin.sym} 220 1210 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 220 1180 0 0 {name=l124 lab=vdd}
T {weak start-up pull-up, 2 x L=8} 240 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1180 0 0 {name=MSPU2 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1150 0 0 {name=l125 lab=start}
C {lab_pin.sym} 500 1180 0 1 {name=l126 lab=core_b}
C {lab_pin.sym} 540 1210 0 0 {name=l127 lab=start_mid}
C {lab_pin.sym} 540 1180 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1180 0 0 {name=MSPD W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1150 0 0 {name=l129 lab=start}
C {lab_pin.sym} 820 1180 0 1 {name=l130 lab=vn}
C {lab_pin.sym} 860 1210 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 860 1180 0 0 {name=l132 lab=vss}
T {8/0.5: holds start low once vn is up, so MSINJ leaves the core alone} 880 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1180 0 0 {name=MSOFF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1150 0 0 {name=l133 lab=start}
C {lab_pin.sym} 1140 1180 0 1 {name=l134 lab=core_b}
C {lab_pin.sym} 1180 1210 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1180 1180 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1180 0 0 {name=MSINJ W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1150 0 0 {name=l137 lab=vp}
C {lab_pin.sym} 1460 1180 0 1 {name=l138 lab=start}
C {lab_pin.sym} 1500 1210 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1500 1180 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1180 0 0 {name=RP L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1150 0 0 {name=l141 lab=rpin}
C {lab_pin.sym} 1800 1210 0 0 {name=l142 lab=vpf}
C {lab_pin.sym} 1780 1180 0 1 {name=l143 lab=vss}
T {xhigh_po L=350: about 2 MOhm} 1830 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1180 0 0 {name=CP W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 1150 0 0 {name=l144 lab=vpf}
C {lab_pin.sym} 2120 1210 0 0 {name=l145 lab=vdd}
T {50x50 MIM, 5 pF to vdd: 16 kHz with RP, the gates add 1 pF} 2150 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1180 0 0 {name=MPO0 W=2 L=4 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1150 0 0 {name=l146 lab=src0}
C {lab_pin.sym} 2420 1180 0 1 {name=l147 lab=vpf}
C {lab_pin.sym} 2460 1210 0 0 {name=l148 lab=os0}
C {lab_pin.sym} 2460 1180 0 0 {name=l149 lab=vdd}
T {7 fingers of MP2 for the DAC, 8 for the replica and the proportional path, 1:1 with the active core} 2480 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPS0 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l150 lab=ibias_dac}
C {lab_pin.sym} 180 1400 0 1 {name=l151 lab=out_off}
C {lab_pin.sym} 220 1430 0 0 {name=l152 lab=src0}
C {lab_pin.sym} 220 1400 0 0 {name=l153 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MPO1 W=2 L=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l154 lab=src1}
C {lab_pin.sym} 500 1400 0 1 {name=l155 lab=vpf}
C {lab_pin.sym} 540 1430 0 0 {name=l156 lab=os1}
C {lab_pin.sym} 540 1400 0 0 {name=l157 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=MPS1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l158 lab=ibias_rep}
C {lab_pin.sym} 820 1400 0 1 {name=l159 lab=out_off}
C {lab_pin.sym} 860 1430 0 0 {name=l160 lab=src1}
C {lab_pin.sym} 860 1400 0 0 {name=l161 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1400 0 0 {name=MPO2 W=2 L=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 0 {name=l162 lab=src2}
C {lab_pin.sym} 1140 1400 0 1 {name=l163 lab=vpf}
C {lab_pin.sym} 1180 1430 0 0 {name=l164 lab=os2}
C {lab_pin.sym} 1180 1400 0 0 {name=l165 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1400 0 0 {name=MPS2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l166 lab=ibias_prop}
C {lab_pin.sym} 1460 1400 0 1 {name=l167 lab=out_off}
C {lab_pin.sym} 1500 1430 0 0 {name=l168 lab=src2}
C {lab_pin.sym} 1500 1400 0 0 {name=l169 lab=vdd}
C {capa.sym} 1800 1400 0 0 {name=CW_vp m=1 value=5f}
C {lab_pin.sym} 1800 1370 0 0 {name=l170 lab=vp}
C {lab_pin.sym} 1800 1430 0 0 {name=l171 lab=vss}
T {wire-load estimate on vp} 1830 1340 0 0 0.15 0.15 {}
C {capa.sym} 2120 1400 0 0 {name=CW_vn m=1 value=5f}
C {lab_pin.sym} 2120 1370 0 0 {name=l172 lab=vn}
C {lab_pin.sym} 2120 1430 0 0 {name=l173 lab=vss}
T {wire-load estimate on vn} 2150 1340 0 0 0.15 0.15 {}
C {capa.sym} 2440 1400 0 0 {name=CW_vpf m=1 value=5f}
C {lab_pin.sym} 2440 1370 0 0 {name=l174 lab=vpf}
C {lab_pin.sym} 2440 1430 0 0 {name=l175 lab=vss}
T {wire-load estimate on vpf} 2470 1340 0 0 0.15 0.15 {}
C {capa.sym} 200 1620 0 0 {name=CW_start m=1 value=5f}
C {lab_pin.sym} 200 1590 0 0 {name=l176 lab=start}
C {lab_pin.sym} 200 1650 0 0 {name=l177 lab=vss}
T {wire-load estimate on start} 230 1560 0 0 0.15 0.15 {}
C {capa.sym} 520 1620 0 0 {name=CW_out_off m=1 value=5f}
C {lab_pin.sym} 520 1590 0 0 {name=l178 lab=out_off}
C {lab_pin.sym} 520 1650 0 0 {name=l179 lab=vss}
T {wire-load estimate on out_off} 550 1560 0 0 0.15 0.15 {}
C {capa.sym} 840 1620 0 0 {name=CW_vn_sw m=1 value=5f}
C {lab_pin.sym} 840 1590 0 0 {name=l180 lab=vn_sw}
C {lab_pin.sym} 840 1650 0 0 {name=l181 lab=vss}
T {wire-load estimate on vn_sw} 870 1560 0 0 0.15 0.15 {}
C {capa.sym} 1160 1620 0 0 {name=CW_vp_sw m=1 value=5f}
C {lab_pin.sym} 1160 1590 0 0 {name=l182 lab=vp_sw}
C {lab_pin.sym} 1160 1650 0 0 {name=l183 lab=vss}
T {wire-load estimate on vp_sw} 1190 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1840 0 0 {name=MPNR1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1810 0 0 {name=l185 lab=nor_mid}
C {lab_pin.sym} 180 1840 0 1 {name=l186 lab=en}
C {lab_pin.sym} 220 1870 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 220 1840 0 0 {name=l188 lab=vdd}
T {NOR(en, stby) keeps the core on in standby} 240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1840 0 0 {name=MPNR2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1810 0 0 {name=l189 lab=core_b}
C {lab_pin.sym} 500 1840 0 1 {name=l190 lab=stby}
C {lab_pin.sym} 540 1870 0 0 {name=l191 lab=nor_mid}
C {lab_pin.sym} 540 1840 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1840 0 0 {name=MNNR1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1810 0 0 {name=l193 lab=core_b}
C {lab_pin.sym} 820 1840 0 1 {name=l194 lab=en}
C {lab_pin.sym} 860 1870 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 860 1840 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1840 0 0 {name=MNNR2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1810 0 0 {name=l197 lab=core_b}
C {lab_pin.sym} 1140 1840 0 1 {name=l198 lab=stby}
C {lab_pin.sym} 1180 1870 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1180 1840 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1840 0 0 {name=MPINVO W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1810 0 0 {name=l201 lab=out_on}
C {lab_pin.sym} 1460 1840 0 1 {name=l202 lab=out_off}
C {lab_pin.sym} 1500 1870 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1500 1840 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1840 0 0 {name=MNINVO W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1810 0 0 {name=l205 lab=out_on}
C {lab_pin.sym} 1780 1840 0 1 {name=l206 lab=out_off}
C {lab_pin.sym} 1820 1870 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1820 1840 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1840 0 0 {name=MPC1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1810 0 0 {name=l209 lab=cs1}
C {lab_pin.sym} 2100 1840 0 1 {name=l210 lab=core_b}
C {lab_pin.sym} 2140 1870 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2140 1840 0 0 {name=l212 lab=vdd}
T {core source switches, on whenever the core runs} 2160 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1840 0 0 {name=MPC2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1810 0 0 {name=l213 lab=cs2}
C {lab_pin.sym} 2420 1840 0 1 {name=l214 lab=core_b}
C {lab_pin.sym} 2460 1870 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2460 1840 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2060 0 0 {name=MPC1S W=0.42 L=0.15 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l217 lab=cs1s}
C {lab_pin.sym} 180 2060 0 1 {name=l218 lab=core_b}
C {lab_pin.sym} 220 2090 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 220 2060 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 2060 0 0 {name=MPC2S W=0.42 L=0.15 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2030 0 0 {name=l221 lab=cs2s}
C {lab_pin.sym} 500 2060 0 1 {name=l222 lab=core_b}
C {lab_pin.sym} 540 2090 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 540 2060 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 2060 0 0 {name=MPSS0 W=0.42 L=0.15 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2030 0 0 {name=l225 lab=os0}
C {lab_pin.sym} 820 2060 0 1 {name=l226 lab=out_off}
C {lab_pin.sym} 860 2090 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 860 2060 0 0 {name=l228 lab=vdd}
T {output source switches: with MPS they cut each output at both ends, so its channel keeps its charge} 880 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2060 0 0 {name=MPSS1 W=0.42 L=0.15 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2030 0 0 {name=l229 lab=os1}
C {lab_pin.sym} 1140 2060 0 1 {name=l230 lab=out_off}
C {lab_pin.sym} 1180 2090 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1180 2060 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2060 0 0 {name=MPSS2 W=0.42 L=0.15 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2030 0 0 {name=l233 lab=os2}
C {lab_pin.sym} 1460 2060 0 1 {name=l234 lab=out_off}
C {lab_pin.sym} 1500 2090 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1500 2060 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2060 0 0 {name=MPOH W=2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 0 {name=l237 lab=hd}
C {lab_pin.sym} 1780 2060 0 1 {name=l238 lab=vpf}
C {lab_pin.sym} 1820 2090 0 0 {name=l239 lab=osh}
C {lab_pin.sym} 1820 2060 0 0 {name=l240 lab=vdd}
T {eighth DAC finger, on in standby: 1.25 uA holds the DAC's input leg 0} 1840 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2060 0 0 {name=MPSSH W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 2030 0 0 {name=l241 lab=osh}
C {lab_pin.sym} 2100 2060 0 1 {name=l242 lab=core_b}
C {lab_pin.sym} 2140 2090 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2140 2060 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2060 0 0 {name=MPSH W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2030 0 0 {name=l245 lab=ibias_dac}
C {lab_pin.sym} 2420 2060 0 1 {name=l246 lab=core_b}
C {lab_pin.sym} 2460 2090 0 0 {name=l247 lab=hd}
C {lab_pin.sym} 2460 2060 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2280 0 0 {name=MPSSD0 W=0.42 L=0.15 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 0 {name=l249 lab=os0}
C {lab_pin.sym} 180 2280 0 1 {name=l250 lab=out_on}
C {lab_pin.sym} 220 2310 0 0 {name=l251 lab=os0}
C {lab_pin.sym} 220 2280 0 0 {name=l252 lab=vdd}
T {dummies take back the charge of the source switches} 240 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2280 0 0 {name=MPSSD1 W=0.42 L=0.15 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2250 0 0 {name=l253 lab=os1}
C {lab_pin.sym} 500 2280 0 1 {name=l254 lab=out_on}
C {lab_pin.sym} 540 2310 0 0 {name=l255 lab=os1}
C {lab_pin.sym} 540 2280 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 2280 0 0 {name=MPSSD2 W=0.42 L=0.15 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2250 0 0 {name=l257 lab=os2}
C {lab_pin.sym} 820 2280 0 1 {name=l258 lab=out_on}
C {lab_pin.sym} 860 2310 0 0 {name=l259 lab=os2}
C {lab_pin.sym} 860 2280 0 0 {name=l260 lab=vdd}
C {capa.sym} 1160 2280 0 0 {name=CW_core_b m=1 value=5f}
C {lab_pin.sym} 1160 2250 0 0 {name=l261 lab=core_b}
C {lab_pin.sym} 1160 2310 0 0 {name=l262 lab=vss}
T {wire-load estimate on core_b} 1190 2220 0 0 0.15 0.15 {}
C {capa.sym} 1480 2280 0 0 {name=CW_out_on m=1 value=5f}
C {lab_pin.sym} 1480 2250 0 0 {name=l263 lab=out_on}
C {lab_pin.sym} 1480 2310 0 0 {name=l264 lab=vss}
T {wire-load estimate on out_on} 1510 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=MNRPI W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l266 lab=vp}
C {lab_pin.sym} 180 2800 0 1 {name=l267 lab=stby_b}
C {lab_pin.sym} 220 2830 0 0 {name=l268 lab=rpin}
C {lab_pin.sym} 220 2800 0 0 {name=l269 lab=vss}
T {opens RP in standby, so vpf keeps its charge while the outputs are cut} 240 2740 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=itail}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=en}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {opin.sym} -200 -340 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=vss}
T {replica_bias: 1/4 replica half stage, amplifier holds its low level at 2/3 VDD} 100 -500 0 0 0.2 0.2 {}
T {Replica tail} 100 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MRM W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 sig_type=std_logic lab=rref}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=itail}
C {lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2/0.5: 1/12 of the itail diode} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MRD W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=rref}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=rref}
C {lab_pin.sym} 480 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2/0.5: one tail unit, diode} 490 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MRT W=2 L=0.5 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l9 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=rref}
C {lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {5 units: 1/4 of one stage tail} 750 140 0 0 0.15 0.15 {}
C {capa.sym} 980 200 0 0 {name=CWRREF m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 980 170 0 0 {name=l13 sig_type=std_logic lab=rref}
C {lab_pin.sym} 980 230 0 0 {name=l14 sig_type=std_logic lab=vss}
T {wire-load estimate} 990 140 0 0 0.15 0.15 {}
T {Replica half stage} 100 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MRI W=15 L=0.3 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l15 sig_type=std_logic lab=rout}
C {lab_pin.sym} 180 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 430 0 0 {name=l17 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 220 400 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1/4 of the pair device, fully on} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=MRLD W=5 L=0.35 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 430 0 0 {name=l19 sig_type=std_logic lab=rout}
C {lab_pin.sym} 440 400 0 0 {name=l20 sig_type=std_logic lab=rout}
C {lab_pin.sym} 480 370 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {1/4 of the diode load} 490 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=MRLB W=2.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l23 sig_type=std_logic lab=rout}
C {lab_pin.sym} 700 400 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {1/4 of the biased load, one finger} 750 340 0 0 0.15 0.15 {}
C {capa.sym} 980 400 0 0 {name=CWROUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 980 370 0 0 {name=l27 sig_type=std_logic lab=rout}
C {lab_pin.sym} 980 430 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire-load estimate} 990 340 0 0 0.15 0.15 {}
T {Reference 2/3 VDD} 100 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 600 0 0 {name=R1 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 630 0 0 {name=l30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 180 600 0 0 {name=l31 sig_type=std_logic lab=vss}
T {xhigh_po unit, 147 k} 210 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 600 0 0 {name=R2 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 570 0 0 {name=l32 sig_type=std_logic lab=vref}
C {lab_pin.sym} 460 630 0 0 {name=l33 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 440 600 0 0 {name=l34 sig_type=std_logic lab=vss}
T {two units below set 2/3 VDD} 470 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 600 0 0 {name=R3 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 0 {name=l35 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 720 630 0 0 {name=l36 sig_type=std_logic lab=rfoot}
C {lab_pin.sym} 700 600 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MREN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l38 sig_type=std_logic lab=rfoot}
C {lab_pin.sym} 960 600 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 630 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 600 0 0 {name=l41 sig_type=std_logic lab=vss}
T {divider off when en=0} 1010 540 0 0 0.15 0.15 {}
C {capa.sym} 1240 600 0 0 {name=CWVREF m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 570 0 0 {name=l42 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1240 630 0 0 {name=l43 sig_type=std_logic lab=vss}
T {wire-load estimate} 1250 540 0 0 0.15 0.15 {}
T {Amplifier} 100 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MBD W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 800 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 830 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l47 sig_type=std_logic lab=vss}
T {2/1: ibias diode, 10 uA} 230 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=MAT W=2 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l48 sig_type=std_logic lab=atail}
C {lab_pin.sym} 440 800 0 0 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 830 0 0 {name=l50 sig_type=std_logic lab=aen}
C {lab_pin.sym} 480 800 0 0 {name=l51 sig_type=std_logic lab=vss}
T {tail units of the ibias diode} 490 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MAEN W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l52 sig_type=std_logic lab=aen}
C {lab_pin.sym} 700 800 0 0 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 830 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 800 0 0 {name=l55 sig_type=std_logic lab=vss}
T {amplifier off when en=0} 750 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MA1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l56 sig_type=std_logic lab=amir}
C {lab_pin.sym} 960 800 0 0 {name=l57 sig_type=std_logic lab=rout}
C {lab_pin.sym} 1000 830 0 0 {name=l58 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1000 800 0 0 {name=l59 sig_type=std_logic lab=vss}
T {standard Vt keeps atail low for vbp headroom} 1010 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MA2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 800 0 0 {name=l61 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1260 830 0 0 {name=l62 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1260 800 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MA3 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l64 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1480 800 0 0 {name=l65 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1520 770 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {mirror load} 1530 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 800 0 0 {name=MA4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 830 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1740 800 0 0 {name=l69 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1780 770 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 800 0 0 {name=MPU W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 830 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2000 800 0 0 {name=l73 sig_type=std_logic lab=en}
C {lab_pin.sym} 2040 770 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 800 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {en=0 pulls vbp to vdd} 2050 740 0 0 0.15 0.15 {}
C {capa.sym} 200 1000 0 0 {name=CWAMIR m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 970 0 0 {name=l76 sig_type=std_logic lab=amir}
C {lab_pin.sym} 200 1030 0 0 {name=l77 sig_type=std_logic lab=vss}
T {wire-load estimate} 210 940 0 0 0.15 0.15 {}
C {capa.sym} 460 1000 0 0 {name=CWVBP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 970 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 1030 0 0 {name=l79 sig_type=std_logic lab=vss}
T {wire-load estimate, vbp runs to six loads} 470 940 0 0 0.15 0.15 {}

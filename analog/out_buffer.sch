v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tile clock driver} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=oe}
C {ipin.sym} -300 40 0 0 {name=p6 lab=run}
C {opin.sym} -300 -80 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {min size, light load on in} 230 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {min size} 490 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {min size} 750 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1000 30 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {min size} 1010 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1260 30 0 0 {name=l19 sig_type=std_logic lab=oe}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {master pass gate} 1270 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=oe}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {master pass gate} 1530 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l25 sig_type=std_logic lab=m2}
C {lab_pin.sym} 180 220 0 0 {name=l26 sig_type=std_logic lab=m1}
C {lab_pin.sym} 220 250 0 0 {name=l27 sig_type=std_logic lab=mstack}
C {lab_pin.sym} 220 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {master NAND with run, which holds m2 high in reset} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 220 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 220 0 0 {name=l30 sig_type=std_logic lab=m1}
C {lab_pin.sym} 480 250 0 0 {name=l31 sig_type=std_logic lab=m2}
C {lab_pin.sym} 480 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {master NAND} 490 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M9 W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l33 sig_type=std_logic lab=m3}
C {lab_pin.sym} 700 220 0 0 {name=l34 sig_type=std_logic lab=m2}
C {lab_pin.sym} 740 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {weak keeper, long L} 750 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 220 0 0 {name=M10 W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 220 0 0 {name=l38 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1000 250 0 0 {name=l39 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1000 220 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {weak keeper, long L} 1010 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 220 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1220 220 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1260 250 0 0 {name=l43 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1260 220 0 0 {name=l44 sig_type=std_logic lab=vss}
T {keeper gate, closed while in is low} 1270 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l45 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1480 220 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 250 0 0 {name=l47 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 220 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {keeper gate} 1530 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l49 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 440 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 470 0 0 {name=l51 sig_type=std_logic lab=m2}
C {lab_pin.sym} 220 440 0 0 {name=l52 sig_type=std_logic lab=vss}
T {slave pass gate} 230 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 440 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 440 440 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 470 0 0 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 480 440 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {slave pass gate} 490 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 440 0 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 740 470 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l60 sig_type=std_logic lab=vss}
T {slave inverter} 750 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 410 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 440 0 0 {name=l62 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 470 0 0 {name=l63 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 440 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {slave inverter} 1010 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 440 0 0 {name=M17 W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 410 0 0 {name=l65 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 440 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 470 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 440 0 0 {name=l68 sig_type=std_logic lab=vss}
T {weak keeper, long L} 1270 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=M18 W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 440 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 470 0 0 {name=l71 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1520 440 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {weak keeper, long L} 1530 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 660 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 690 0 0 {name=l75 sig_type=std_logic lab=s3}
C {lab_pin.sym} 220 660 0 0 {name=l76 sig_type=std_logic lab=vss}
T {keeper gate, closed while in is high} 230 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 660 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l77 sig_type=std_logic lab=s3}
C {lab_pin.sym} 440 660 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 480 690 0 0 {name=l79 sig_type=std_logic lab=s1}
C {lab_pin.sym} 480 660 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {keeper gate} 490 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l81 sig_type=std_logic lab=gate}
C {lab_pin.sym} 700 660 0 0 {name=l82 sig_type=std_logic lab=in}
C {lab_pin.sym} 740 690 0 0 {name=l83 sig_type=std_logic lab=nandmid}
C {lab_pin.sym} 740 660 0 0 {name=l84 sig_type=std_logic lab=vss}
T {NAND, in on the top device} 750 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 660 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 630 0 0 {name=l85 sig_type=std_logic lab=nandmid}
C {lab_pin.sym} 960 660 0 0 {name=l86 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 690 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 660 0 0 {name=l88 sig_type=std_logic lab=vss}
T {NAND} 1010 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 660 0 0 {name=M23 W=1.26 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 660 0 0 {name=l90 sig_type=std_logic lab=in}
C {lab_pin.sym} 1260 690 0 0 {name=l91 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1260 660 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {NAND} 1270 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 660 0 0 {name=M24 W=1.26 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 660 0 0 {name=l94 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 690 0 0 {name=l95 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 660 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {NAND} 1530 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=M25 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l97 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 180 880 0 0 {name=l98 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 910 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 880 0 0 {name=l100 sig_type=std_logic lab=vss}
T {taper x3} 230 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 880 0 0 {name=M26 W=3.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 880 0 0 {name=l102 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 910 0 0 {name=l103 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 480 880 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {taper x3} 490 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=M27 W=5.0 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l105 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 700 880 0 0 {name=l106 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 740 910 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 880 0 0 {name=l108 sig_type=std_logic lab=vss}
T {taper x3} 750 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 880 0 0 {name=M28 W=10.0 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 850 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 880 0 0 {name=l110 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1000 910 0 0 {name=l111 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1000 880 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {taper x3} 1010 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 880 0 0 {name=M29 W=15.0 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 850 0 0 {name=l113 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 880 0 0 {name=l114 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1260 910 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 880 0 0 {name=l116 sig_type=std_logic lab=vss}
T {final stage, fan-out ~3 into 150 fF} 1270 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=M30 W=30.0 L=0.15 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 880 0 0 {name=l118 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1520 910 0 0 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 880 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {final stage} 1530 800 0 0 0.15 0.15 {}
C {capa.sym} 200 1100 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1070 0 0 {name=l121 sig_type=std_logic lab=clk}
C {lab_pin.sym} 200 1130 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire-load estimate} 230 1020 0 0 0.15 0.15 {}
C {capa.sym} 460 1100 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1070 0 0 {name=l123 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 460 1130 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wire-load estimate} 490 1020 0 0 0.15 0.15 {}
C {capa.sym} 720 1100 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1070 0 0 {name=l125 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 1130 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire-load estimate} 750 1020 0 0 0.15 0.15 {}
C {capa.sym} 980 1100 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 980 1070 0 0 {name=l127 sig_type=std_logic lab=gate}
C {lab_pin.sym} 980 1130 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire-load estimate} 1010 1020 0 0 0.15 0.15 {}
C {capa.sym} 1240 1100 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 1070 0 0 {name=l129 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1240 1130 0 0 {name=l130 sig_type=std_logic lab=vss}
T {wire-load estimate} 1270 1020 0 0 0.15 0.15 {}
C {capa.sym} 1500 1100 0 0 {name=C6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1070 0 0 {name=l131 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1500 1130 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire-load estimate} 1530 1020 0 0 0.15 0.15 {}
C {capa.sym} 1760 1100 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1760 1070 0 0 {name=l145 sig_type=std_logic lab=run}
C {lab_pin.sym} 1760 1130 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire-load estimate} 1790 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l133 sig_type=std_logic lab=mstack}
C {lab_pin.sym} 180 1320 0 0 {name=l134 sig_type=std_logic lab=run}
C {lab_pin.sym} 220 1350 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1320 0 0 {name=l136 sig_type=std_logic lab=vss}
T {master NAND stack, min size since m2 drives only the slave and a keeper} 230 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1320 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1290 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1320 0 0 {name=l138 sig_type=std_logic lab=run}
C {lab_pin.sym} 480 1350 0 0 {name=l139 sig_type=std_logic lab=m2}
C {lab_pin.sym} 480 1320 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {master NAND, min size} 490 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1320 0 0 {name=l142 sig_type=std_logic lab=run}
C {lab_pin.sym} 740 1350 0 0 {name=l143 sig_type=std_logic lab=s1}
C {lab_pin.sym} 740 1320 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {slave reset, 0.84/0.15 to outdrive the long-L keeper, so en is low with clk at either level} 750 1240 0 0 0.15 0.15 {}

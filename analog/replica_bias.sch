v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=short}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=range0}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=range1}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=ibias}
C {opin.sym} -200 -300 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=vss}
T {replica_bias: quarter-size replica half stage at a fixed current, low level held a PMOS drop below VDD, vbp filtered to the loads} 100 110 0 0 0.3 0.3 {}
T {Replica tail} 100 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MRT W=2.75 L=0.5 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l3109 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 180 200 0 0 {name=l3110 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 230 0 0 {name=l3111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l3112 sig_type=std_logic lab=vss}
T {2.75/0.5 x5: 5 quarter units of 13.8 uA; the ranges give 5, 10, 12 and 16 as in the ring} 210 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MRTA W=2.75 L=0.5 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l3113 sig_type=std_logic lab=rra}
C {lab_pin.sym} 440 200 0 0 {name=l3114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 230 0 0 {name=l3115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l3116 sig_type=std_logic lab=vss}
T {5 units on from range 1} 470 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MRTB W=2.75 L=0.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l3117 sig_type=std_logic lab=rrb}
C {lab_pin.sym} 700 200 0 0 {name=l3118 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 230 0 0 {name=l3119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l3120 sig_type=std_logic lab=vss}
T {2 units on from range 2} 730 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MRTC W=2.75 L=0.5 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l3121 sig_type=std_logic lab=rrc}
C {lab_pin.sym} 960 200 0 0 {name=l3122 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 230 0 0 {name=l3123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 0 {name=l3124 sig_type=std_logic lab=vss}
T {4 units on in range 3} 990 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=MRSAL W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l3125 sig_type=std_logic lab=rra}
C {lab_pin.sym} 1220 200 0 0 {name=l3126 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1260 230 0 0 {name=l3127 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1260 200 0 0 {name=l3128 sig_type=std_logic lab=vss}
T {switches as in the ring, drains cut when off} 1250 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MRSAH W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l3129 sig_type=std_logic lab=rra}
C {lab_pin.sym} 1480 200 0 0 {name=l3130 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1520 230 0 0 {name=l3131 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1520 200 0 0 {name=l3132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 200 0 0 {name=MRSB W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l3133 sig_type=std_logic lab=rrb}
C {lab_pin.sym} 1740 200 0 0 {name=l3134 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1780 230 0 0 {name=l3135 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1780 200 0 0 {name=l3136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 200 0 0 {name=MRSCL W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=l3137 sig_type=std_logic lab=rrc}
C {lab_pin.sym} 2260 200 0 0 {name=l3138 sig_type=std_logic lab=r0}
C {lab_pin.sym} 2300 230 0 0 {name=l3139 sig_type=std_logic lab=rrm}
C {lab_pin.sym} 2300 200 0 0 {name=l3140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 200 0 0 {name=MRSCH W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 170 0 0 {name=l3141 sig_type=std_logic lab=rrm}
C {lab_pin.sym} 2520 200 0 0 {name=l3142 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2560 230 0 0 {name=l3143 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 2560 200 0 0 {name=l3144 sig_type=std_logic lab=vss}
C {capa.sym} 2020 200 0 0 {name=CWRTAIL m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2020 170 0 0 {name=l29 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 2020 230 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire-load estimate} 2030 140 0 0 0.15 0.15 {}
T {Replica half stage} 100 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MRI W=10.0 L=0.3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l31 sig_type=std_logic lab=rout}
C {lab_pin.sym} 180 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 220 400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {1/4 of the pair device, fully on} 210 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 400 0 0 {name=MRRUN W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l35 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 440 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 430 0 0 {name=l37 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 480 400 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1/4 of the run switch} 470 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=MRLD W=3.125 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l40 sig_type=std_logic lab=rout}
C {lab_pin.sym} 740 430 0 0 {name=l41 sig_type=std_logic lab=rout}
C {lab_pin.sym} 740 400 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {1/4 of the diode part that is always on} 730 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 400 0 0 {name=MRLB W=2.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 400 0 0 {name=l44 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 1000 430 0 0 {name=l45 sig_type=std_logic lab=rout}
C {lab_pin.sym} 1000 400 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {1/4 of the biased load} 990 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=MRLX W=2.0 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 430 0 0 {name=l49 sig_type=std_logic lab=rout}
C {lab_pin.sym} 1260 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {1/4 of the cross-coupled load, off as on the low side} 1250 340 0 0 0.15 0.15 {}
C {capa.sym} 1500 400 0 0 {name=CWROUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 370 0 0 {name=l51 sig_type=std_logic lab=rout}
C {lab_pin.sym} 1500 430 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire-load estimate} 1510 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 400 0 0 {name=MRLS W=1.875 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 370 0 0 {name=l4065 sig_type=std_logic lab=rls}
C {lab_pin.sym} 1740 400 0 0 {name=l4066 sig_type=std_logic lab=rout}
C {lab_pin.sym} 1780 430 0 0 {name=l4067 sig_type=std_logic lab=rout}
C {lab_pin.sym} 1780 400 0 0 {name=l4068 sig_type=std_logic lab=vdd}
T {1/4 of the switched part of the diode load} 1770 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 400 0 0 {name=MRPL W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 370 0 0 {name=l4069 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 400 0 0 {name=l4070 sig_type=std_logic lab=rz}
C {lab_pin.sym} 2040 430 0 0 {name=l4071 sig_type=std_logic lab=rls}
C {lab_pin.sym} 2040 400 0 0 {name=l4072 sig_type=std_logic lab=vdd}
T {1/4 of its switch} 2030 340 0 0 0.15 0.15 {}
T {Swing reference} 100 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MRVEN W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 630 0 0 {name=l55 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 220 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {4/0.15 switch, a 5 mV drop: en=0 opens the diode so vref can rest at vss} 210 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 600 0 0 {name=MRV W=4.0 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l57 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 440 600 0 0 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 630 0 0 {name=l59 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {lvt 4/1 diode at 10 uA: a drop of about 0.75 V that tracks the loads, not VDD} 470 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MRVS W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l61 sig_type=std_logic lab=vref}
C {lab_pin.sym} 700 600 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {one ibias diode, 10 uA} 730 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MRVOFF W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l65 sig_type=std_logic lab=vref}
C {lab_pin.sym} 960 600 0 0 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 630 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {en=0 holds vref at vss, so MA2 is off and no current runs from MA4 or the pair into MPD} 990 540 0 0 0.15 0.15 {}
C {capa.sym} 1240 600 0 0 {name=CWVREF m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 570 0 0 {name=l69 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1240 630 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire-load estimate} 1250 540 0 0 0.15 0.15 {}
T {Amplifier} 100 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MBD W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 800 0 0 {name=l72 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 830 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l74 sig_type=std_logic lab=vss}
T {2/0.5: ibias diode, 10 uA; the replica tail and MRVS mirror it} 210 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=MAT W=2 L=0.5 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l75 sig_type=std_logic lab=aen}
C {lab_pin.sym} 440 800 0 0 {name=l76 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 830 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l78 sig_type=std_logic lab=vss}
T {12 units of the ibias diode, 120 uA; L=0.5 lowers Vdsat, atail is near 0.1 V at ss and 1.71 V} 470 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MAEN W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l79 sig_type=std_logic lab=atail}
C {lab_pin.sym} 700 800 0 0 {name=l80 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 830 0 0 {name=l81 sig_type=std_logic lab=aen}
C {lab_pin.sym} 740 800 0 0 {name=l82 sig_type=std_logic lab=vss}
T {amplifier off when en=0; above MAT, so the enable does not kick ibias through MAT's gate-source capacitance} 730 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 800 0 0 {name=MA1 W=30.0 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l83 sig_type=std_logic lab=amir}
C {lab_pin.sym} 960 800 0 0 {name=l84 sig_type=std_logic lab=rout}
C {lab_pin.sym} 1000 830 0 0 {name=l85 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1000 800 0 0 {name=l86 sig_type=std_logic lab=vss}
T {lvt 30/0.5 near weak inversion for the most gm at its current} 990 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 800 0 0 {name=MA2 W=30.0 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l87 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 1220 800 0 0 {name=l88 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1260 830 0 0 {name=l89 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1260 800 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MA3 W=6 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l92 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1520 830 0 0 {name=l93 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1520 800 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {6/0.5 mirror load, its pole near 4 GHz} 1510 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 800 0 0 {name=MA4 W=6 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 770 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 800 0 0 {name=l96 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1780 830 0 0 {name=l97 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 1780 800 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=MPD W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 770 0 0 {name=l99 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 2000 800 0 0 {name=l100 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2040 830 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 800 0 0 {name=l102 sig_type=std_logic lab=vss}
T {en=0 pulls vamp to vss; the tails carry no current then} 2030 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 800 0 0 {name=CCMP W=5.0 L=5.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2280 770 0 0 {name=l103 lab=vamp}
C {lab_pin.sym} 2280 830 0 0 {name=l104 lab=vdd}
T {5x5 MIM, 0.06 pF: with MRLB it damps the loop while the filter is open; more slows the enable} 2290 740 0 0 0.15 0.15 {}
C {capa.sym} 2540 800 0 0 {name=CWAMIR m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2540 770 0 0 {name=l105 sig_type=std_logic lab=amir}
C {lab_pin.sym} 2540 830 0 0 {name=l106 sig_type=std_logic lab=vss}
T {wire-load estimate} 2550 740 0 0 0.15 0.15 {}
C {capa.sym} 200 1000 0 0 {name=CWVAMP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 970 0 0 {name=l107 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 200 1030 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire-load estimate} 210 940 0 0 0.15 0.15 {}
T {Filter to the ring loads and its short} 100 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1200 0 0 {name=RF1 L=1050 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l109 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 200 1230 0 0 {name=l110 sig_type=std_logic lab=vf1}
C {lab_pin.sym} 180 1200 0 0 {name=l111 sig_type=std_logic lab=vss}
T {six 1050 um xhigh_po units, about 46 MOhm} 210 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 1200 0 0 {name=RF2 L=1050 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1170 0 0 {name=l112 sig_type=std_logic lab=vf1}
C {lab_pin.sym} 460 1230 0 0 {name=l113 sig_type=std_logic lab=vf2}
C {lab_pin.sym} 440 1200 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1200 0 0 {name=RF3 L=1050 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1170 0 0 {name=l115 sig_type=std_logic lab=vf2}
C {lab_pin.sym} 720 1230 0 0 {name=l116 sig_type=std_logic lab=vf3}
C {lab_pin.sym} 700 1200 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1200 0 0 {name=RF4 L=1050 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1170 0 0 {name=l118 sig_type=std_logic lab=vf3}
C {lab_pin.sym} 980 1230 0 0 {name=l119 sig_type=std_logic lab=vf4}
C {lab_pin.sym} 960 1200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 1200 0 0 {name=RF5 L=1050 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1170 0 0 {name=l121 sig_type=std_logic lab=vf4}
C {lab_pin.sym} 1240 1230 0 0 {name=l122 sig_type=std_logic lab=vf5}
C {lab_pin.sym} 1220 1200 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 1200 0 0 {name=RF6 L=1050 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l124 sig_type=std_logic lab=vf5}
C {lab_pin.sym} 1500 1230 0 0 {name=l125 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 1200 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1200 0 0 {name=CF W=17.0 L=17.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} 1760 1230 0 0 {name=l128 lab=vdd}
T {17x17 MIM to vdd, 0.6 pF: with the loads about 0.85 pF and 4 kHz; vdd side so the loads ride supply steps} 1770 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1200 0 0 {name=MSN W=4.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 0 {name=l129 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 2000 1200 0 0 {name=l130 sig_type=std_logic lab=short}
C {lab_pin.sym} 2040 1230 0 0 {name=l131 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2040 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
T {lvt pair, 4/0.15 and 8/0.35: short across the filter, closed at wake and range changes; regular devices barely turn on near 0.8 V} 2030 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 1200 0 0 {name=MSP W=8.0 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 1170 0 0 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2260 1200 0 0 {name=l134 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 2300 1230 0 0 {name=l135 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 2300 1200 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 1200 0 0 {name=MSND W=2.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 1170 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2520 1200 0 0 {name=l138 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 2560 1230 0 0 {name=l139 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2560 1200 0 0 {name=l140 sig_type=std_logic lab=vss}
T {half-size dummies take back the charge the switch leaves on vbp when it opens} 2550 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=MSPD W=4.0 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l141 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 1400 0 0 {name=l142 sig_type=std_logic lab=short}
C {lab_pin.sym} 220 1430 0 0 {name=l143 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 1400 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {capa.sym} 460 1400 0 0 {name=CWVBP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1370 0 0 {name=l145 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 1430 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire-load estimate, vbp runs to six loads} 470 1340 0 0 0.15 0.15 {}
T {Enable, short and range inverters} 100 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPEN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l148 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1630 0 0 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 1600 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {min inverters, static logic only} 210 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1600 0 0 {name=MNEN W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=l151 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 1600 0 0 {name=l152 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 1630 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1600 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=MPSH W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1600 0 0 {name=l156 sig_type=std_logic lab=short}
C {lab_pin.sym} 740 1630 0 0 {name=l157 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 740 1600 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=MNSH W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l159 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 960 1600 0 0 {name=l160 sig_type=std_logic lab=short}
C {lab_pin.sym} 1000 1630 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1600 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1600 0 0 {name=MPRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l164 sig_type=std_logic lab=range0}
C {lab_pin.sym} 1260 1630 0 0 {name=l165 sig_type=std_logic lab=r0n}
C {lab_pin.sym} 1260 1600 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MNRA W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l167 sig_type=std_logic lab=r0n}
C {lab_pin.sym} 1480 1600 0 0 {name=l168 sig_type=std_logic lab=range0}
C {lab_pin.sym} 1520 1630 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1600 0 0 {name=MPRAA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1570 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1600 0 0 {name=l172 sig_type=std_logic lab=r0n}
C {lab_pin.sym} 1780 1630 0 0 {name=l173 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1780 1600 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1600 0 0 {name=MNRAA W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1570 0 0 {name=l175 sig_type=std_logic lab=r0}
C {lab_pin.sym} 2000 1600 0 0 {name=l176 sig_type=std_logic lab=r0n}
C {lab_pin.sym} 2040 1630 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1600 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1600 0 0 {name=MPRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1570 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1600 0 0 {name=l180 sig_type=std_logic lab=range1}
C {lab_pin.sym} 2300 1630 0 0 {name=l181 sig_type=std_logic lab=r1n}
C {lab_pin.sym} 2300 1600 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1600 0 0 {name=MNRB W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1570 0 0 {name=l183 sig_type=std_logic lab=r1n}
C {lab_pin.sym} 2520 1600 0 0 {name=l184 sig_type=std_logic lab=range1}
C {lab_pin.sym} 2560 1630 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 1600 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPRBB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1800 0 0 {name=l188 sig_type=std_logic lab=r1n}
C {lab_pin.sym} 220 1830 0 0 {name=l189 sig_type=std_logic lab=r1}
C {lab_pin.sym} 220 1800 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1800 0 0 {name=MNRBB W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1770 0 0 {name=l191 sig_type=std_logic lab=r1}
C {lab_pin.sym} 440 1800 0 0 {name=l192 sig_type=std_logic lab=r1n}
C {lab_pin.sym} 480 1830 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1800 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=MPZA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l4073 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1800 0 0 {name=l4074 sig_type=std_logic lab=r0}
C {lab_pin.sym} 740 1830 0 0 {name=l4075 sig_type=std_logic lab=zm}
C {lab_pin.sym} 740 1800 0 0 {name=l4076 sig_type=std_logic lab=vdd}
T {rz = range0 nor range1, as in the ring} 730 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1800 0 0 {name=MPZB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l4077 sig_type=std_logic lab=zm}
C {lab_pin.sym} 960 1800 0 0 {name=l4078 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1000 1830 0 0 {name=l4079 sig_type=std_logic lab=rz}
C {lab_pin.sym} 1000 1800 0 0 {name=l4080 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=MNZA W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l4081 sig_type=std_logic lab=rz}
C {lab_pin.sym} 1220 1800 0 0 {name=l4082 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1260 1830 0 0 {name=l4083 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1800 0 0 {name=l4084 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MNZB W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l4085 sig_type=std_logic lab=rz}
C {lab_pin.sym} 1480 1800 0 0 {name=l4086 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1520 1830 0 0 {name=l4087 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l4088 sig_type=std_logic lab=vss}

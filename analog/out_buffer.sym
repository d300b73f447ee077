v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
T {@symname} -50 -95 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
T {in} -55 -47 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=oe dir=in}
T {oe} -55 -27 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=run dir=in}
T {run} -55 -7 0 0 0.2 0.2 {}
L 7 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
T {out} 55 -47 0 1 0.2 0.2 {}
L 7 -20 -90 -20 -70 {}
B 5 -22.5 -92.5 -17.5 -87.5 {name=vdd dir=inout}
T {vdd} -17 -68 0 0 0.2 0.2 {}
L 7 20 90 20 70 {}
B 5 17.5 87.5 22.5 92.5 {name=vss dir=inout}
T {vss} 23 54 0 0 0.2 0.2 {}

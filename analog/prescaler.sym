v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 80 -80 80 -80 -40 {}
T {@symname} -40 90 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.3 0.3 {}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 40 -80 40 {}
T {mc} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=mc dir=in}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 80 0 100 {}
T {vss} 5 62 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}

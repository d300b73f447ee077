v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=d dir=in}
L 4 -80 20 -60 20 {}
T {d} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=stby dir=in}
L 4 -80 40 -60 40 {}
T {stby} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=early dir=out}
L 4 80 0 60 0 {}
T {early} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=late dir=out}
L 4 80 20 60 20 {}
T {late} 55 14 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 4 -36 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 4 86 0 0 0.2 0.2 {}
T {@symname} -50 64 0 0 0.2 0.2 {}
T {@name} -50 -36 0 0 0.2 0.2 {}

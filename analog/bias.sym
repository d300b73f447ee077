v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
T {@symname} -40 20.0 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=stby dir=in}
L 4 -100 20 -80 20 {}
T {stby} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ibias_dac dir=out}
L 4 80 0 100 0 {}
T {ibias_dac} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ibias_rep dir=out}
L 4 80 20 100 20 {}
T {ibias_rep} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=ibias_prop dir=out}
L 4 80 40 100 40 {}
T {ibias_prop} 75 34 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 68 0 0 0.15 0.15 {}

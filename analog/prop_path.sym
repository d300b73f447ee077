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
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=early dir=in}
L 4 -80 0 -60 0 {}
T {early} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=late dir=in}
L 4 -80 20 -60 20 {}
T {late} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=kp0 dir=in}
L 4 -80 40 -60 40 {}
T {kp0} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=kp1 dir=in}
L 4 -80 60 -60 60 {}
T {kp1} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=kp2 dir=in}
L 4 -80 80 -60 80 {}
T {kp2} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ibias dir=in}
L 4 -80 100 -60 100 {}
T {ibias} -55 94 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=fast dir=inout}
L 4 80 0 60 0 {}
T {fast} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 4 -36 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 160 0 140 {}
T {vss} 4 146 0 0 0.2 0.2 {}
T {@symname} -50 124 0 0 0.2 0.2 {}
T {@name} -50 -36 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 280 -80 280 -80 -40 {}
T {@symname} -40 290 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.3 0.3 {}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 40 -80 40 {}
T {p0} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p0 dir=in}
L 4 -100 80 -80 80 {}
T {p1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p1 dir=in}
L 4 -100 120 -80 120 {}
T {p2} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p2 dir=in}
L 4 -100 160 -80 160 {}
T {p3} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=p3 dir=in}
L 4 -100 200 -80 200 {}
T {s} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=s dir=in}
L 4 -100 240 -80 240 {}
T {rst} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=rst dir=in}
L 4 80 0 100 0 {}
T {mc} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=mc dir=out}
L 4 80 40 100 40 {}
T {div} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=div dir=out}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 280 0 300 {}
T {vss} 5 262 0 0 0.2 0.2 {}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}

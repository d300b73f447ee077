v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
T {@symname} -40 120.0 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=code0 dir=in}
L 4 -100 0 -80 0 {}
T {code0} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=code1 dir=in}
L 4 -100 20 -80 20 {}
T {code1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code2 dir=in}
L 4 -100 40 -80 40 {}
T {code2} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code3 dir=in}
L 4 -100 60 -80 60 {}
T {code3} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code4 dir=in}
L 4 -100 80 -80 80 {}
T {code4} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code5 dir=in}
L 4 -100 100 -80 100 {}
T {code5} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code6 dir=in}
L 4 -100 120 -80 120 {}
T {code6} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=code7 dir=in}
L 4 -100 140 -80 140 {}
T {code7} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=code8 dir=in}
L 4 -100 160 -80 160 {}
T {code8} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=code9 dir=in}
L 4 -100 180 -80 180 {}
T {code9} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=en dir=in}
L 4 -100 200 -80 200 {}
T {en} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=wake dir=in}
L 4 -100 220 -80 220 {}
T {wake} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=ibias dir=in}
L 4 -100 240 -80 240 {}
T {ibias} -75 234 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=itail dir=inout}
L 4 80 0 100 0 {}
T {itail} 75 -6 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
L 4 0 280 0 300 {}
T {vss} 5 288 0 0 0.15 0.15 {}

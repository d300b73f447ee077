v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -120 -10 120 -10 {}
L 4 -120 90 120 90 {}
L 4 -120 -10 -120 90 {}
L 4 120 -10 120 90 {}
B 5 -142.5 7.5 -137.5 12.5 {name=short dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=en dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=range0 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=range1 dir=in}
B 5 137.5 7.5 142.5 12.5 {name=ibias dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=vbp dir=out}
B 5 137.5 47.5 142.5 52.5 {name=vdd dir=inout}
B 5 137.5 67.5 142.5 72.5 {name=vss dir=inout}
L 7 -140 10 -120 10 {}
T {short} -115 4 0 0 0.2 0.2 {}
L 7 -140 30 -120 30 {}
T {en} -115 24 0 0 0.2 0.2 {}
L 7 -140 50 -120 50 {}
T {range0} -115 44 0 0 0.2 0.2 {}
L 7 -140 70 -120 70 {}
T {range1} -115 64 0 0 0.2 0.2 {}
L 7 120 10 140 10 {}
T {ibias} 115 4 0 1 0.2 0.2 {}
L 7 120 30 140 30 {}
T {vbp} 115 24 0 1 0.2 0.2 {}
L 7 120 50 140 50 {}
T {vdd} 115 44 0 1 0.2 0.2 {}
L 7 120 70 140 70 {}
T {vss} 115 64 0 1 0.2 0.2 {}
T {@symname} -120 -30 0 0 0.25 0.25 {}
T {@name} -120 100 0 0 0.2 0.2 {}

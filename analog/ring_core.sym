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
L 4 -120 210 120 210 {}
L 4 -120 -10 -120 210 {}
L 4 120 -10 120 210 {}
B 5 137.5 7.5 142.5 12.5 {name=itail dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=fast dir=inout}
B 5 -142.5 7.5 -137.5 12.5 {name=vbp dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=band0 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=band1 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=band2 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=band3 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=band4 dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=range0 dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=range1 dir=in}
B 5 -142.5 167.5 -137.5 172.5 {name=run dir=in}
B 5 137.5 47.5 142.5 52.5 {name=op0 dir=out}
B 5 137.5 67.5 142.5 72.5 {name=op1 dir=out}
B 5 137.5 87.5 142.5 92.5 {name=op2 dir=out}
B 5 137.5 107.5 142.5 112.5 {name=on0 dir=out}
B 5 137.5 127.5 142.5 132.5 {name=on1 dir=out}
B 5 137.5 147.5 142.5 152.5 {name=on2 dir=out}
B 5 137.5 167.5 142.5 172.5 {name=vdd dir=inout}
B 5 137.5 187.5 142.5 192.5 {name=vss dir=inout}
L 7 120 10 140 10 {}
T {itail} 115 4 0 1 0.2 0.2 {}
L 7 120 30 140 30 {}
T {fast} 115 24 0 1 0.2 0.2 {}
L 7 -140 10 -120 10 {}
T {vbp} -115 4 0 0 0.2 0.2 {}
L 7 -140 30 -120 30 {}
T {band0} -115 24 0 0 0.2 0.2 {}
L 7 -140 50 -120 50 {}
T {band1} -115 44 0 0 0.2 0.2 {}
L 7 -140 70 -120 70 {}
T {band2} -115 64 0 0 0.2 0.2 {}
L 7 -140 90 -120 90 {}
T {band3} -115 84 0 0 0.2 0.2 {}
L 7 -140 110 -120 110 {}
T {band4} -115 104 0 0 0.2 0.2 {}
L 7 -140 130 -120 130 {}
T {range0} -115 124 0 0 0.2 0.2 {}
L 7 -140 150 -120 150 {}
T {range1} -115 144 0 0 0.2 0.2 {}
L 7 -140 170 -120 170 {}
T {run} -115 164 0 0 0.2 0.2 {}
L 7 120 50 140 50 {}
T {op0} 115 44 0 1 0.2 0.2 {}
L 7 120 70 140 70 {}
T {op1} 115 64 0 1 0.2 0.2 {}
L 7 120 90 140 90 {}
T {op2} 115 84 0 1 0.2 0.2 {}
L 7 120 110 140 110 {}
T {on0} 115 104 0 1 0.2 0.2 {}
L 7 120 130 140 130 {}
T {on1} 115 124 0 1 0.2 0.2 {}
L 7 120 150 140 150 {}
T {on2} 115 144 0 1 0.2 0.2 {}
L 7 120 170 140 170 {}
T {vdd} 115 164 0 1 0.2 0.2 {}
L 7 120 190 140 190 {}
T {vss} 115 184 0 1 0.2 0.2 {}
T {@symname} -120 -30 0 0 0.25 0.25 {}
T {@name} -120 220 0 0 0.2 0.2 {}

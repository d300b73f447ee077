v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 480 {}
T {@symname} -40 230.0 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=t0 dir=in}
L 4 -100 0 -80 0 {}
T {t0} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=t1 dir=in}
L 4 -100 20 -80 20 {}
T {t1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t2 dir=in}
L 4 -100 40 -80 40 {}
T {t2} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t3 dir=in}
L 4 -100 60 -80 60 {}
T {t3} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=t4 dir=in}
L 4 -100 80 -80 80 {}
T {t4} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=t5 dir=in}
L 4 -100 100 -80 100 {}
T {t5} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=t6 dir=in}
L 4 -100 120 -80 120 {}
T {t6} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=t7 dir=in}
L 4 -100 140 -80 140 {}
T {t7} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=t8 dir=in}
L 4 -100 160 -80 160 {}
T {t8} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=t9 dir=in}
L 4 -100 180 -80 180 {}
T {t9} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=t10 dir=in}
L 4 -100 200 -80 200 {}
T {t10} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=t11 dir=in}
L 4 -100 220 -80 220 {}
T {t11} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=t12 dir=in}
L 4 -100 240 -80 240 {}
T {t12} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=t13 dir=in}
L 4 -100 260 -80 260 {}
T {t13} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=t14 dir=in}
L 4 -100 280 -80 280 {}
T {t14} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=b0 dir=in}
L 4 -100 300 -80 300 {}
T {b0} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=b1 dir=in}
L 4 -100 320 -80 320 {}
T {b1} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=b2 dir=in}
L 4 -100 340 -80 340 {}
T {b2} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=b3 dir=in}
L 4 -100 360 -80 360 {}
T {b3} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=b4 dir=in}
L 4 -100 380 -80 380 {}
T {b4} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=b5 dir=in}
L 4 -100 400 -80 400 {}
T {b5} -75 394 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=en dir=in}
L 4 -100 420 -80 420 {}
T {en} -75 414 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=wake dir=in}
L 4 -100 440 -80 440 {}
T {wake} -75 434 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=ibias dir=in}
L 4 -100 460 -80 460 {}
T {ibias} -75 454 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=itail dir=inout}
L 4 80 0 100 0 {}
T {itail} 75 -6 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
B 5 -2.5 497.5 2.5 502.5 {name=vss dir=inout}
L 4 0 480 0 500 {}
T {vss} 5 488 0 0 0.15 0.15 {}

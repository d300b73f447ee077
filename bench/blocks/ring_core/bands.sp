ring_core band sweep at both DAC ends
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/ring_core.spice
.include ../../../build/netlist/replica_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Series MIM stacks leave nodes with no DC path, and without rshunt the
* operating point takes minutes of gmin stepping.
.option method=trap rshunt=1e9
.param supply=1.8 iref=290u ifast=20u band=16

* supplies and idac, prop_path and bias stand-ins
vdd vdd 0 {supply}
vss vss 0 0
iitail itail vss {iref}
ifast fast vss {ifast}
iibias vdd ibias 10u

* band code through 1 k
vb0 bs0 0 {supply*(floor(band/1)-2*floor(band/2))}
vb1 bs1 0 {supply*(floor(band/2)-2*floor(band/4))}
vb2 bs2 0 {supply*(floor(band/4)-2*floor(band/8))}
vb3 bs3 0 {supply*(floor(band/8)-2*floor(band/16))}
vb4 bs4 0 {supply*(floor(band/16)-2*floor(band/32))}
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k
rb3 bs3 band3 1k
rb4 bs4 band4 1k

* enable and run
ven ens 0 {supply}
ren ens en 1k
vrun runs 0 pulse(0 {supply} 1n 80p 80p 100n 200n)
xrunbuf runs vss vss vdd vdd run sky130_fd_sc_hd__buf_2

* device under test
xrep itail en vdd vss ibias vbp vdd vss replica_bias
xring itail fast vbp band0 band1 band2 band3 band4 vdd vss run op0 op1 op2 on0 on1 on2 vdd vss ring_core

* two d2s inputs and their route on stage 2
cd2sp op2 vss 16f
cd2sn on2 vss 16f
cwp op2 vss 5f
cwn on2 vss 5f

.control
set num_threads=1
echo "band itail freq" > bands.txt
foreach i 280u 309u
  alterparam iref=$i
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam band=$b
    reset
    tran 10p 34n 0 10p

    * count six periods after the ring has settled
    let diff = v(op2)-v(on2)
    meas tran ta when diff=0 rise=2 td=12n
    meas tran tb when diff=0 rise=8 td=12n
    let freq = 6/(tb-ta)
    echo "$b $i $&freq" >> bands.txt
    echo "band $b itail $i freq $&freq"
  end
end
.endc
.end

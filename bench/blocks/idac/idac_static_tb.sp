* idac codes, steps and supply current
.include ../../../build/netlist/idac.spice
.include ../../../build/netlist/bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vsup=1.8
.csparam vsup={vsup}
.temp 27
* trapezoidal rings on the ammeter currents, so gear is used
.option method=gear reltol=1e-5 abstol=1e-12 vntol=1e-6
* steer the operating point away from a false solution on the filter node seen at ss
.nodeset v(xdut.vfilt)=0.8 v(xdut.vbr)=0.8

vsup vdd 0 {vsup}

* reference from the bias cell
xref bias_en bias_stby ibias ibias_rep ibias_prop vdd 0 bias
xload_rep ibias_rep ibias_rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_prop ibias_prop ibias_prop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* code drivers
vc0 c0_in 0 pwl(0 0 2e-06 0 2.00005e-06 {vsup} 4e-06 {vsup} 4.00005e-06 0 6e-06 0 6.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf0 c0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
vc1 c1_in 0 pwl(0 0 4e-06 0 4.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf1 c1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
vc2 c2_in 0 pwl(0 0 6e-06 0 6.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf2 c2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
vc3 c3_in 0 pwl(0 0 6e-06 0 6.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf3 c3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
vc4 c4_in 0 pwl(0 0 6e-06 0 6.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf4 c4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
vc5 c5_in 0 pwl(0 0 6e-06 0 6.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf5 c5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
vc6 c6_in 0 pwl(0 0 6e-06 0 6.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf6 c6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
vc7 c7_in 0 pwl(0 0 6e-06 0 6.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf7 c7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_2
vc8 c8_in 0 pwl(0 0 6e-06 0 6.00005e-06 {vsup} 8e-06 {vsup} 8.00005e-06 0 1e-05 0 1.000005e-05 {vsup} 1.2e-05 {vsup} 1.200005e-05 0)
xbuf8 c8_in 0 0 vdd vdd code8 sky130_fd_sc_hd__buf_2
vc9 c9_in 0 pwl(0 0 8e-06 0 8.00005e-06 {vsup} 1.2e-05 {vsup} 1.200005e-05 0 1.4e-05 0 1.400005e-05 {vsup} 1.6e-05 {vsup} 1.600005e-05 0)
xbuf9 c9_in 0 0 vdd vdd code9 sky130_fd_sc_hd__buf_2
ven en_in 0 {vsup}
vwake wake_in 0 0
vbias_en bias_en 0 {vsup}
vbias_stby bias_stby 0 0
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_wake wake_in 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
vcell vdd vdd_dac 0
xdut code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 en wake ibias itail vdd_dac 0 idac

* ring_core input approximated by its PMOS diode
vm_tail tail_load itail 0
xload tail_load tail_load vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5

.control
set num_threads=1
echo "idac_static_tb: codes 0 1 2 511 512 1023 0 512 0, 2 us each"
tran 0.1n 1.8e-05 0 0.5n
meas tran i_seg0 avg i(vm_tail) from=1.8e-06 to=1.99e-06
meas tran i_seg1 avg i(vm_tail) from=3.8e-06 to=3.99e-06
meas tran i_seg2 avg i(vm_tail) from=5.8e-06 to=5.99e-06
meas tran i_seg3 avg i(vm_tail) from=7.8e-06 to=7.99e-06
meas tran i_seg4 avg i(vm_tail) from=9.8e-06 to=9.99e-06
meas tran i_seg5 avg i(vm_tail) from=1.18e-05 to=1.199e-05
meas tran i_seg6 avg i(vm_tail) from=1.38e-05 to=1.399e-05
meas tran i_seg7 avg i(vm_tail) from=1.58e-05 to=1.599e-05
meas tran i_seg8 avg i(vm_tail) from=1.78e-05 to=1.799e-05
meas tran i_supply avg i(vcell) from=7.8u to=7.99u

let p_dac = i_supply * vsup
let lsb = (i_seg2 - i_seg0) / 2
let dnl_carry = (i_seg4 - i_seg3) / lsb - 1
let span = i_seg5 - i_seg0
echo "idac_static_tb: results"
print i_seg0 i_seg1 i_seg2 i_seg3 i_seg4 i_seg5 lsb dnl_carry span i_supply p_dac
wrdata idac_static_tb.dat i(vm_tail)
.endc
.end

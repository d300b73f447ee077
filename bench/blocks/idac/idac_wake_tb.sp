* idac wake from standby
.include ../../../build/netlist/idac.spice
.include ../../../build/netlist/bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vsup=1.8 advance=0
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
vc0 c0_in 0 0
xbuf0 c0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
vc1 c1_in 0 0
xbuf1 c1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
vc2 c2_in 0 0
xbuf2 c2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
vc3 c3_in 0 0
xbuf3 c3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
vc4 c4_in 0 0
xbuf4 c4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
vc5 c5_in 0 0
xbuf5 c5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
vc6 c6_in 0 0
xbuf6 c6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
vc7 c7_in 0 0
xbuf7 c7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_2
vc8 c8_in 0 0
xbuf8 c8_in 0 0 vdd vdd code8 sky130_fd_sc_hd__buf_2
vc9 c9_in 0 {vsup}
xbuf9 c9_in 0 0 vdd vdd code9 sky130_fd_sc_hd__buf_2
ven en_in 0 pwl(0 0 1u 0 1.00005u {vsup})
vwake wake_in 0 pwl(0 0 1u 0 1.00005u {vsup} 2u {vsup} 2.00005u 0)
vbias_en bias_en 0 {vsup}
vbias_stby bias_stby_in 0 pwl(0 {vsup} {1u - advance} {vsup} {1.00005u - advance} 0)
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_wake wake_in 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbuf_stby bias_stby_in 0 0 vdd vdd bias_stby sky130_fd_sc_hd__buf_2
vcell vdd vdd_dac 0
xdut code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 en wake ibias itail vdd_dac 0 idac

* ring_core input approximated by its PMOS diode
vm_tail tail_load itail 0
xload tail_load tail_load vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5

.control
set num_threads=1
echo "idac_wake_tb: code 512, en and wake rise at 1 us, wake falls at 2 us"
echo "idac_wake_tb: run 1, bias leaves standby together with the DAC"
tran 0.1n 4u 0 0.5n
meas tran i_wake avg i(vm_tail) from=1.9u to=1.99u
meas tran i_final avg i(vm_tail) from=3.9u to=3.99u
meas tran i_standby avg i(vcell) from=0.5u to=0.9u
let shift_at_wake_fall = (i_final - i_wake) / i_final
print i_wake i_final shift_at_wake_fall i_standby
wrdata idac_wake_together.dat i(vm_tail)
echo "idac_wake_tb: run 2, bias left standby 0.9 us earlier"
alterparam advance=0.9u
reset
tran 0.1n 4u 0 0.5n
meas tran i_wake_lead avg i(vm_tail) from=1.9u to=1.99u
meas tran i_final_lead avg i(vm_tail) from=3.9u to=3.99u
let shift_lead = (i_final_lead - i_wake_lead) / i_final_lead
print i_wake_lead i_final_lead shift_lead
wrdata idac_wake_lead.dat i(vm_tail)
.endc
.end

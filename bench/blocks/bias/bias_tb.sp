* bias start-up, currents and standby
.include ../../../build/netlist/bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vsup={vdd}
.csparam vsup={vsup}
.option method=trap

* supply ramp from zero, then en low at 20 us, high at 25 us, standby from 60 us to 90 us
vsup vdd 0 pwl(0 0 2u {vsup})
ven en_in 0 pwl(0 0 0.1u 0 2u {vsup} 20u {vsup} 20.0001u 0 25u 0 25.0001u {vsup})
vstby stby_in 0 pwl(0 0 60u 0 60.0001u {vsup} 90u {vsup} 90.0001u 0)

* control drivers
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_stby stby_in 0 0 vdd vdd stby sky130_fd_sc_hd__buf_2
vcell vdd vdd_cell 0

xdut en stby ibias_dac ibias_rep ibias_prop vdd_cell 0 bias

* consumer diodes
vm_dac ibias_dac d_dac 0
vm_rep ibias_rep d_rep 0
vm_prop ibias_prop d_prop 0
xload_dac d_dac d_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_rep d_rep d_rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_prop d_prop d_prop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
set num_threads=1
echo "bias_tb: transient 0 to 110 us"
tran 5n 110u 0 20n
meas tran i_dac avg i(vm_dac) from=55u to=59u
meas tran i_rep avg i(vm_rep) from=55u to=59u
meas tran i_prop avg i(vm_prop) from=55u to=59u
meas tran i_dut_on avg i(vcell) from=55u to=59u
meas tran i_dut_off avg i(vcell) from=22u to=24u
meas tran i_dut_stby avg i(vcell) from=85u to=89u
meas tran i_dac_stby avg i(vm_dac) from=85u to=89u
meas tran i_dac_wake avg i(vm_dac) from=90.5u to=91u
meas tran i_dac_back avg i(vm_dac) from=105u to=109u
meas tran v_pin find v(ibias_dac) at=58u
meas tran vpf_on find v(xdut.vpf) at=59u
meas tran vpf_stby find v(xdut.vpf) at=89u
meas tran vp_on find v(xdut.vp) at=59u
meas tran vp_stby find v(xdut.vp) at=89u
meas tran vn_on find v(xdut.vn) at=59u
meas tran vn_stby find v(xdut.vn) at=89u
meas tran start_on find v(xdut.start) at=59u
meas tran vr_on find v(xdut.vr) at=59u
let p_on = i_dut_on * vsup
let p_stby = i_dut_stby * vsup
echo "bias_tb: results"
let vpf_shift = vpf_stby - vpf_on
let vp_shift = vp_stby - vp_on
let vn_shift = vn_stby - vn_on
print i_dac i_rep i_prop v_pin p_on p_stby i_dut_off i_dac_stby i_dac_wake i_dac_back vpf_shift vp_shift vn_shift start_on vr_on
wrdata bias_tb.dat i(vm_dac) v(vdd) v(en) v(stby)
.endc
.end

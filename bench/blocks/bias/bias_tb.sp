* bias start-up, currents and standby
.include ../../../build/netlist/bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vsup=1.8
.csparam vsup={vsup}
.temp 27
* trapezoidal rings on the ammeter currents, so gear is used
.option method=gear

* supply ramp from zero, then en low at 20 us, high at 25 us, standby from 35 us to 45 us
vsup vdd 0 pwl(0 0 2u {vsup})
ven en_in 0 pwl(0 0 0.1u 0 2u {vsup} 20u {vsup} 20.0001u 0 25u 0 25.0001u {vsup})
vstby stby_in 0 pwl(0 0 35u 0 35.0001u {vsup} 45u {vsup} 45.0001u 0)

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
echo "bias_tb: transient 0 to 55 us"
tran 5n 55u 0 20n
meas tran i_dac avg i(vm_dac) from=15u to=19u
meas tran i_rep avg i(vm_rep) from=15u to=19u
meas tran i_prop avg i(vm_prop) from=15u to=19u
meas tran i_dut_on avg i(vcell) from=15u to=19u
meas tran i_dut_off avg i(vcell) from=22u to=24u
meas tran i_dut_stby avg i(vcell) from=40u to=44u
meas tran i_dac_stby avg i(vm_dac) from=40u to=44u
meas tran i_dac_wake avg i(vm_dac) from=52u to=54u
meas tran v_pin find v(ibias_dac) at=18u
let p_on = i_dut_on * vsup
let p_stby = i_dut_stby * vsup
echo "bias_tb: results"
print i_dac i_rep i_prop v_pin p_on p_stby i_dut_off i_dac_stby i_dac_wake
wrdata bias_tb.dat i(vm_dac) v(vdd) v(en) v(stby)
.endc
.end

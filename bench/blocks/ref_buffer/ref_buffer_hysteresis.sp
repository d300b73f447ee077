* ref_buffer hysteresis testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/ref_buffer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply=1.8 standby=0
.temp 27
.option method=trap

* supplies
vdd vdd 0 {supply}
vlogic vlogic 0 {supply}
vss vss 0 0

* slow ramp up and down, 200 ns each way
vref src 0 pwl(0 0 10n 0 210n {supply} 220n {supply} 420n 0)
rsrc src in 50

* stby from a kit buffer
vstby stby_src 0 {standby * supply}
xstby stby_src vss vss vlogic vlogic stby sky130_fd_sc_hd__buf_2

x1 in stby out vdd vss ref_buffer
cbbpd out 0 10f
xload out vss vss vlogic vlogic load_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
foreach mode 0 1
  alterparam standby = $mode
  reset
  tran 100p 420n
  meas tran tup when v(out)=$&half rise=1
  meas tran tdown when v(out)=$&half fall=1
  meas tran vth_up find v(in) at=tup
  meas tran vth_down find v(in) at=tdown
  let hysteresis = (vth_up - vth_down) * 1000
  echo "RESULT stby=$mode vth_up=$&vth_up V vth_down=$&vth_down V hysteresis=$&hysteresis mV"
end
.endc
.end

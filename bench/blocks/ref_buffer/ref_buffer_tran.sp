* ref_buffer transient testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/ref_buffer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply=1.8
.temp 27
.option method=trap

* supplies, the block on its own source
vdd vdd 0 {supply}
vlogic vlogic 0 {supply}
vss vss 0 0

* 50 MHz reference, 500 ps edges, 50 Ohm source
vref src 0 pulse(0 {supply} 5n 500p 500p 9.5n 20n)
rsrc src in 50

* stby from a kit buffer, asserted at 100 ns
vstby stby_src 0 pwl(0 0 100n 0 100.1n {supply})
xstby stby_src vss vss vlogic vlogic stby sky130_fd_sc_hd__buf_2

x1 in stby out vdd vss ref_buffer

* bbpd clock buffer and a buf_2 input
cbbpd out 0 10f
xload out vss vss vlogic vlogic load_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
echo "ref_buffer: vdd = $&supply V"
tran 20p 200n 0 20p
foreach mode 0 1
  if $mode = 0
    let tfrom = 40n
    let tto = 100n
    echo "active mode"
  else
    let tfrom = 140n
    let tto = 200n
    echo "standby mode"
  end
  meas tran tin when v(in)=$&half rise=1 td=$&tfrom
  meas tran tout when v(out)=$&half rise=1 td=$&tin
  meas tran tinf when v(in)=$&half fall=1 td=$&tfrom
  meas tran toutf when v(out)=$&half fall=1 td=$&tinf
  meas tran tr10 when v(out)=$&low rise=1 td=$&tfrom
  meas tran tr90 when v(out)=$&high rise=1 td=$&tr10
  meas tran tf90 when v(out)=$&high fall=1 td=$&tfrom
  meas tran tf10 when v(out)=$&low fall=1 td=$&tf90
  meas tran iavg avg i(vdd) from=$&tfrom to=$&tto
  let delay_r = (tout - tin) * 1e12
  let delay_f = (toutf - tinf) * 1e12
  let rise = (tr90 - tr10) * 1e12
  let fall = (tf10 - tf90) * 1e12
  let power = -iavg * supply * 1e6
  echo "RESULT mode=$mode delay_rise=$&delay_r ps delay_fall=$&delay_f ps rise=$&rise ps fall=$&fall ps power=$&power uW"
end
.endc
.end

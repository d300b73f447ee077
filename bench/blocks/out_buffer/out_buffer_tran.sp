* out_buffer transient testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/out_buffer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply=1.8
.temp 27
.option method=trap

* supplies, the block on its own source
vdd vdd 0 {supply}
vlogic vlogic 0 {supply}
vss vss 0 0

* 1 GHz ring clock through a kit buffer
vclk clk_src 0 pulse(0 {supply} 0.5n 50p 50p 450p 1n)
xclk clk_src vss vss vlogic vlogic in sky130_fd_sc_hd__buf_2

* oe toggles every 3.083 ns, so its edges walk through the clock period in 1/12 steps
vpoe oe_src 0 pwl(0 0 6n 0
+ 6.00n 0 6.05n {supply} 9.08n {supply} 9.13n 0 12.17n 0 12.22n {supply}
+ 15.25n {supply} 15.30n 0 18.33n 0 18.38n {supply} 21.42n {supply} 21.47n 0
+ 24.50n 0 24.55n {supply} 27.58n {supply} 27.63n 0 30.67n 0 30.72n {supply}
+ 33.75n {supply} 33.80n 0 36.83n 0 36.88n {supply} 39.92n {supply} 39.97n 0
+ 43.00n 0 43.05n {supply} 46.08n {supply} 46.13n 0 49.17n 0 49.22n {supply}
+ 60n {supply})
xoe oe_src vss vss vlogic vlogic oe sky130_fd_sc_hd__buf_2

x1 in oe out vdd vss out_buffer

* tile clock root
cload out 0 150f

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
echo "out_buffer: vdd = $&supply V"
tran 10p 60n 0 10p

echo "checking output pulses"

* walk every pulse that crosses 20 % of VDD; a runt is narrow or peaks below 80 %
let pulses = 0
let narrowest = 1
let lowest_peak = supply
let tlast = 0
while pulses < 100
  meas tran tr when v(out)=$&low rise=1 td=$&tlast
  if tr <= tlast
    break
  end
  meas tran tf when v(out)=$&low fall=1 td=$&tr
  if tf <= tr
    break
  end
  meas tran peak max v(out) from=$&tr to=$&tf
  if tf - tr < narrowest
    let narrowest = tf - tr
  end
  if peak < lowest_peak
    let lowest_peak = peak
  end
  let pulses = pulses + 1
  let tlast = tf
end
let narrowest_ps = narrowest * 1e12
echo "RESULT pulses=$&pulses narrowest_at_20pct=$&narrowest_ps ps lowest_peak=$&lowest_peak V"
if (lowest_peak > high) & (narrowest > 0.4n)
  echo "RESULT glitch check PASS"
else
  echo "RESULT glitch check FAIL"
end

echo "measuring edges and power with oe high"
meas tran tr20 when v(out)=$&low rise=1 td=50n
meas tran tr80 when v(out)=$&high rise=1 td=tr20
meas tran tf80 when v(out)=$&high fall=1 td=50n
meas tran tf20 when v(out)=$&low fall=1 td=tf80
meas tran iavg avg i(vdd) from=51n to=59n
let rise = (tr80 - tr20) * 1e12
let fall = (tf20 - tf80) * 1e12
let power = -iavg * supply * 1e6
echo "RESULT rise_20_80=$&rise ps fall_80_20=$&fall ps power=$&power uW"
.endc
.end

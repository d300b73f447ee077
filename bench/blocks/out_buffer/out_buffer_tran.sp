* out_buffer transient testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/out_buffer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply={vdd}
.csparam supply={supply}
.option method=trap

* supplies, the block on its own source
vdd vdd 0 {supply}
vlogic vlogic 0 {supply}
vss vss 0 0

* 1 GHz ring clock through a kit buffer. It stops low at 66 ns, as the
* converters hold it while the ring is clamped, and restarts at 80.5 ns.
* Two pulses inside the clamp stand for converter edges before the release.
vclk clk_src clk_a pulse(0 {supply} 0.5n 50p 50p 450p 1n 66)
vclk_wake clk_a clk_b pulse(0 {supply} 80.5n 50p 50p 450p 1n)
vclk_early clk_b 0 pwl(0 0 76.00n 0 76.05n {supply} 76.20n {supply} 76.25n 0
+ 77.00n 0 77.05n {supply} 77.45n {supply} 77.50n 0)
xclk clk_src vss vss vlogic vlogic in sky130_fd_sc_hd__buf_2

* oe toggles every 3.083 ns, so its edges walk through the clock period in 1/12 steps,
* then drops ahead of the clamp at 61.2 ns and rises again at 75 ns, inside the clamp
vpoe oe_src 0 pwl(0 0 6n 0
+ 6.00n 0 6.05n {supply} 9.08n {supply} 9.13n 0 12.17n 0 12.22n {supply}
+ 15.25n {supply} 15.30n 0 18.33n 0 18.38n {supply} 21.42n {supply} 21.47n 0
+ 24.50n 0 24.55n {supply} 27.58n {supply} 27.63n 0 30.67n 0 30.72n {supply}
+ 33.75n {supply} 33.80n 0 36.83n 0 36.88n {supply} 39.92n {supply} 39.97n 0
+ 43.00n 0 43.05n {supply} 46.08n {supply} 46.13n 0 49.17n 0 49.22n {supply}
+ 61.20n {supply} 61.25n 0 75.00n 0 75.05n {supply})
xoe oe_src vss vss vlogic vlogic oe sky130_fd_sc_hd__buf_2

* ring clamp from 68 ns to 79 ns, through the assembly's last delay cell
vprun run_src 0 pwl(0 {supply} 68.00n {supply} 68.05n 0 79.00n 0 79.05n {supply})
xrun run_src vss vss vlogic vlogic run sky130_fd_sc_hd__clkdlybuf4s50_1

x1 in oe run out vdd vss out_buffer

* tile clock root
cload out 0 150f

.control
set num_threads=1
let low = 0.2 * supply
let high = 0.8 * supply
echo "out_buffer: transient to 95 ns"
tran 10p 95n 0 10p

* Read each clock cycle's window, from the rise of in to the next one. A
* pulse that crosses 20 % of VDD but peaks below 80 % or is under 0.4 ns wide
* is a runt.
echo "out_buffer: checking every clock cycle for a runt"
let cycle = 0
let full = 0
let runts = 0
let reset_pulses = 0
let first_after_wake = -1
let narrowest = 1
let lowest_peak = supply
while cycle < 94
  let start = (cycle + 0.5) * 1e-9
  let stop = start + 1e-9
  meas tran peak max v(out) from=$&start to=$&stop
  meas tran area integ v(out) from=$&start to=$&stop
  let width = area / supply
  if peak > low
    if (cycle >= 66) & (cycle < 80)
      let reset_pulses = reset_pulses + 1
    end
    if (peak < high) | (width < 0.4e-9)
      let runts = runts + 1
    else
      let full = full + 1
      if (cycle >= 80) & (first_after_wake < 0)
        let first_after_wake = cycle
      end
    end
    if width < narrowest
      let narrowest = width
    end
    if peak < lowest_peak
      let lowest_peak = peak
    end
  end
  let cycle = cycle + 1
end
let narrowest_ps = narrowest * 1e12
let wake_skipped = first_after_wake - 80
echo "full_pulses = $&full"
echo "runt_pulses = $&runts"
echo "reset_pulses = $&reset_pulses"
echo "wake_skipped_cycles = $&wake_skipped"
echo "narrowest_pulse_ps = $&narrowest_ps"
echo "lowest_peak_v = $&lowest_peak"

echo "out_buffer: edges and power with oe high"
meas tran tr20 when v(out)=$&low rise=1 td=50n
meas tran tr80 when v(out)=$&high rise=1 td=tr20
meas tran tf80 when v(out)=$&high fall=1 td=50n
meas tran tf20 when v(out)=$&low fall=1 td=tf80
meas tran iavg avg i(vdd) from=51n to=59n
let rise = (tr80 - tr20) * 1e12
let fall = (tf20 - tf80) * 1e12
let power = -iavg * supply * 1e6
echo "rise_20_80_ps = $&rise"
echo "fall_80_20_ps = $&fall"
echo "power_uw = $&power"
.endc
.end

* bbpd testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../../build/netlist/bbpd.spice
.include ../../../build/netlist/prop_path.spice

.param supply=1.8
.csparam supply={supply}
.temp 27
.option method=trap

* supplies
vvdd vdd 0 {supply}
vvss vss 0 0
vvdd_pd vdd_pd vdd 0

* reference clock, rising at 5, 25, 45 and 65 ns
vclk clk_src 0 pulse(0 {supply} 4.95n 100p 100p 9.9n 20n)
xbclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* divided clock, high at the 5 ns edge, low at 45 ns, rising near 25 and 65 ns
* skew is set from the control loop through alterparam, because an altered
* pwl vector would carry only six digits of absolute time
.param skew=0
vd d_src 0 pwl(0 0 1n 0 1.1n {supply} 15n {supply} 15.1n 0 {24.95n + skew} 0 {25.05n + skew} {supply}
+ 35n {supply} 35.1n 0 {64.95n + skew} 0 {65.05n + skew} {supply} 75n {supply} 75.1n 0)
xbd d_src vss vss vdd vdd d sky130_fd_sc_hd__buf_2

* stby held low
xdut clk d vss early late vdd_pd vss bbpd

* loads: prop_path switch gates and one buf_1 each
ibias vdd ibias 10u
xfast fast fast vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
xprop early late vss vss vss ibias fast vdd vss prop_path
xbe early vss vss vdd vdd early_next sky130_fd_sc_hd__buf_1
xbl late vss vss vdd vdd late_next sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let half = supply / 2
let step = 5p
let coarse = 21
let fine = 16
let lo2 = 0
let hi2 = 0
let lo4 = 0
let hi4 = 0
let index = 0
let found2 = 0
let found4 = 0

* run one skew and report the two test decisions
while index < coarse + fine
  if index < coarse
    let skew = -50p + index * step
  else
    if index < coarse + fine / 2
      let skew = (lo2 + hi2) / 2
    else
      let skew = (lo4 + hi4) / 2
    end
  end
  alterparam skew = $&skew
  reset
  * keep the time step off the 5 ps grid of the source corners, where a
  * step that lands on a corner stalls the run
  tran 4.7p 80n

  * measure skew at the pins and the decisions
  meas tran tc2 when v(clk)=half rise=1 from=20n
  meas tran td2 when v(d)=half rise=1 from=20n
  meas tran tc4 when v(clk)=half rise=1 from=60n
  meas tran early2 find v(early) at=34n
  meas tran early4 find v(early) at=74n
  let pin_skew = td2 - tc2

  * measure the last output crossing after each test edge
  let te2 = 0
  let tl2 = 0
  let te4 = 0
  let tl4 = 0
  meas tran te2 when v(early)=half cross=last from=24n to=34n
  meas tran tl2 when v(late)=half cross=last from=24n to=34n
  meas tran te4 when v(early)=half cross=last from=64n to=74n
  meas tran tl4 when v(late)=half cross=last from=64n to=74n
  let delay_late = max(te2, tl2) - tc2
  let delay_early = max(te4, tl4) - tc4
  if early2 > half
    let delay_late = 0
  end
  if early4 < half
    let delay_early = 0
  end

  * measure bbpd supply power over two reference cycles
  meas tran i_pd avg i(vvdd_pd) from=40n to=80n
  let power = -supply * i_pd

  let decision2 = early2 / supply
  let decision4 = early4 / supply
  echo "skew=$&pin_skew source_skew=$&skew early_after_early=$&decision2 early_after_late=$&decision4 clk_to_late=$&delay_late clk_to_early=$&delay_early power=$&power"

  * bracket each flip, then bisect both
  if index < coarse
    if decision2 < 0.5
      if found2 < 0.5
        let lo2 = skew - step
        let hi2 = skew
        let found2 = 1
      end
    end
    if decision4 < 0.5
      if found4 < 0.5
        let lo4 = skew - step
        let hi4 = skew
        let found4 = 1
      end
    end
    if index = coarse - 1
      echo "bbpd: flip brackets $&lo2 to $&hi2 and $&lo4 to $&hi4 s at the sources"
    end
  else
    if skew > lo2
      if skew < hi2
        if decision2 > 0.5
          let lo2 = skew
        else
          let hi2 = skew
        end
      end
    end
    if skew > lo4
      if skew < hi4
        if decision4 > 0.5
          let lo4 = skew
        else
          let hi4 = skew
        end
      end
    end
  end
  let index = index + 1
end
let skew_offset = pin_skew - skew
let flip2 = (lo2 + hi2) / 2 + skew_offset
let flip4 = (lo4 + hi4) / 2 + skew_offset
echo "bbpd: flip after an early decision at pin skew $&flip2 s"
echo "bbpd: flip after a late decision at pin skew $&flip4 s"
.endc
.end

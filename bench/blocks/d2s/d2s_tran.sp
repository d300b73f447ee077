* d2s transient testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/d2s.spice

.param supply=1.8 swing=0.3 freq=1e9
.temp 27
.option method=trap

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* ring outputs, 1 kOhm source impedance, low level at VDD-0.6 V
vp sp 0 sin({supply-swing} {swing} {freq} 0 0 0)
vn sn 0 sin({supply-swing} {-swing} {freq} 0 0 0)
rp sp inp 1k
rn sn inn 1k

* run held high
x1 inp inn vdd out vdd vss d2s

* prescaler clock input (TSPC gates)
cload out 0 10f

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
echo "d2s: vdd = $&supply V"
foreach freq 5e8 1e9 1.6e9
  alterparam freq = $freq
  reset
  let period = 1 / $freq
  let tstep = period / 100
  let tstop = 16 * period
  let tfrom = 10 * period
  tran $&tstep $&tstop 0 $&tstep
  let vdiff = v(inp) - v(inn)
  meas tran tin when vdiff=0 rise=1 td=$&tfrom
  meas tran tinf when vdiff=0 fall=1 td=$&tin
  meas tran trise when v(out)=$&half rise=1 td=$&tin
  meas tran tfall when v(out)=$&half fall=1 td=$&trise
  meas tran trise2 when v(out)=$&half rise=1 td=$&tfall
  meas tran tr10 when v(out)=$&low rise=1 td=$&tfrom
  meas tran tr90 when v(out)=$&high rise=1 td=$&tr10
  meas tran tf90 when v(out)=$&high fall=1 td=$&tfrom
  meas tran tf10 when v(out)=$&low fall=1 td=$&tf90
  meas tran iavg avg i(vdd) from=$&tfrom to=$&tstop
  let ipin = (v(sp) - v(inp)) / 1000
  let tlow = 10.75 * period
  let thigh = 11.25 * period
  meas tran qin integ ipin from=$&tlow to=$&thigh
  meas tran vlow find v(inp) at=$&tlow
  meas tran vhigh find v(inp) at=$&thigh
  let cin = 1e15 * qin / (vhigh - vlow)
  let per = trise2 - trise
  let hightime = tfall - trise
  let duty = 100 * hightime / per
  let delay_r = (trise - tin) * 1e12
  let delay_f = (tfall - tinf) * 1e12
  let rise = (tr90 - tr10) * 1e12
  let fall = (tf10 - tf90) * 1e12
  let power = -iavg * supply * 1e6
  echo "RESULT f=$freq duty=$&duty % delay_rise=$&delay_r ps delay_fall=$&delay_f ps rise=$&rise ps fall=$&fall ps power=$&power uW cin=$&cin fF"
end
.endc
.end

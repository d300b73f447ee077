* Divider reset and power at N = 20
.include ../../../build/netlist/prescaler.spice
.include ../../../build/netlist/counters.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* options
.option method=trap
.temp 27

* parameters
.param vsup=1.8
.param fin=1.0e9
.param tin={1/fin}
.param tfall1={10.3*tin}
.param trise={77.7*tin}
.param tfall2={95.1*tin}
.param tstop={150*tin}

* supplies, one per block so that power can be read apart
vpre vddp 0 {vsup}
vcnt vddc 0 {vsup}
vdig vddd 0 {vsup}

* ring clock, 60 ps edges through a kit buffer
vclk clk_src 0 pulse(0 {vsup} {0.5*tin} 60p 60p {0.5*tin-60p} {tin})
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4

* reset released, asserted again mid-count, released again
vrst rst_src 0 pwl(0 {vsup} {tfall1} {vsup} {tfall1+100p} 0 {trise} 0 {trise+100p} {vsup} {tfall2} {vsup} {tfall2+100p} 0)
xrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* ratio fixed at P = 10, S = 0
vhi hi_src 0 {vsup}
vlo lo_src 0 0
xp0 lo_src 0 0 vddd vddd p0 sky130_fd_sc_hd__buf_2
xp1 hi_src 0 0 vddd vddd p1 sky130_fd_sc_hd__buf_2
xp2 lo_src 0 0 vddd vddd p2 sky130_fd_sc_hd__buf_2
xp3 hi_src 0 0 vddd vddd p3 sky130_fd_sc_hd__buf_2
xs  lo_src 0 0 vddd vddd s  sky130_fd_sc_hd__buf_2

* device under test
xpre clk mc pclk vddp 0 prescaler
xcnt pclk p0 p1 p2 p3 s rst mc div vddc 0 counters

* div loads: buf_1 of the logic and the bbpd data input, estimated
xdivb div 0 0 vddd vddd div_buf sky130_fd_sc_hd__buf_1
cbbpd div 0 10f

* analysis, at least 50 points a ring cycle
.tran {tin/50} {tstop} 0 {tin/50}
.csparam fin={fin}
.csparam vsup={vsup}
.csparam half={vsup/2}

.control
set num_threads=1
echo "div_reset: transient at fin = $&fin"
run

* average power over two whole counts at N = 20
meas tran tstart when v(div)=half rise=2
meas tran tend when v(div)=half rise=4
meas tran ipre avg i(vpre) from=$&tstart to=$&tend
meas tran icnt avg i(vcnt) from=$&tstart to=$&tend
let ppre = -ipre*vsup
let pcnt = -icnt*vsup
echo "div_reset: power prescaler $&ppre W, counters $&pcnt W"
wrdata div_reset.txt v(clk) v(div) v(rst) v(pclk) v(mc)
echo "div_reset: waveforms written"
quit
.endc
.end

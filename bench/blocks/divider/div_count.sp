* Divider count check, prescaler and counters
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
.param hold={42*tin}
.param trel={12*tin}
.param tstop={trel + 9*hold + 22*tin}

* supplies, one per block so that power can be read apart
vpre vddp 0 {vsup}
vcnt vddc 0 {vsup}
vdig vddd 0 {vsup}

* ring clock, 60 ps edges through a kit buffer
vclk clk_src 0 pulse(0 {vsup} {0.5*tin} 60p 60p {0.5*tin-60p} {tin})
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4

* reset, released after trel
vrst rst_src 0 pulse(0 {vsup} 0.3n 100p 100p {trel-0.3n} 1)
xrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* staged ratio N = 12..20, each held for 42 ring cycles
vs  s_src  0 pulse(0 {vsup} {hold} 100p 100p {hold-100p} {2*hold})
vp0 p0_src 0 pulse(0 {vsup} {2*hold} 100p 100p {2*hold-100p} {4*hold})
vp1 p1_src 0 pulse({vsup} 0 {4*hold} 100p 100p {4*hold-100p} {8*hold})
vp2 p2_src 0 pulse({vsup} 0 {4*hold} 100p 100p 1 2)
vp3 p3_src 0 pulse(0 {vsup} {4*hold} 100p 100p 1 2)

* ratio registers, clocked by the buffered div and loaded once as reset rises
xdivb div 0 0 vddd vddd div_buf sky130_fd_sc_hd__buf_1
xrclk div_buf rst 0 0 vddd vddd reg_clk sky130_fd_sc_hd__or2_1
xrs  reg_clk s_src  0 0 vddd vddd s  sky130_fd_sc_hd__dfxtp_1
xrp0 reg_clk p0_src 0 0 vddd vddd p0 sky130_fd_sc_hd__dfxtp_1
xrp1 reg_clk p1_src 0 0 vddd vddd p1 sky130_fd_sc_hd__dfxtp_1
xrp2 reg_clk p2_src 0 0 vddd vddd p2 sky130_fd_sc_hd__dfxtp_1
xrp3 reg_clk p3_src 0 0 vddd vddd p3 sky130_fd_sc_hd__dfxtp_1

* device under test
xpre clk mc pclk vddp 0 prescaler
xcnt pclk p0 p1 p2 p3 s rst mc div vddc 0 counters

* bbpd data input, estimated
cbbpd div 0 10f

* analysis, at least 50 points a ring cycle
.tran {tin/50} {tstop} 0 {tin/50}
.csparam fin={fin}
.csparam vsup={vsup}
.csparam tstop={tstop}
.csparam tmeas={trel + 2*hold}

.control
set num_threads=1
echo "div_count: transient at fin = $&fin"
run
let t0 = tmeas
meas tran ipre avg i(vpre) from=$&t0 to=$&tstop
meas tran icnt avg i(vcnt) from=$&t0 to=$&tstop
let ppre = -ipre*vsup
let pcnt = -icnt*vsup
echo "div_count: power prescaler $&ppre W, counters $&pcnt W"
wrdata div_count.txt v(clk) v(div) v(p0) v(p1) v(p2) v(p3) v(s) v(rst) v(mc) v(pclk)
echo "div_count: waveforms written"
quit
.endc
.end

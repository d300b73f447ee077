* WANDL analog assembly

* Logic buffers, bias, DAC, replica, proportional path, reference and detector
.subckt wandl_control ref_clk clk_ref_l div_clk_l early_l
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14
+ fine0 fine1 fine2 fine3 fine4 fine5
+ band0 band1 band2 band3 band4 range0 range1 p0 p1 p2 p3 s kp0 kp1 kp2
+ bias_en analog_en stby wake run div_rst oe
+ itail fast vbp dband0 dband1 dband2 dband3 dband4 drange0 drange1 drun dp0 dp1 dp2 dp3 ds ddiv_rst doe
+ div_clk vdd vss

* logic outputs into the analog blocks, each through a kit cell
xlu0 unit0 vss vss vdd vdd dunit0 sky130_fd_sc_hd__buf_1
xlu1 unit1 vss vss vdd vdd dunit1 sky130_fd_sc_hd__buf_1
xlu2 unit2 vss vss vdd vdd dunit2 sky130_fd_sc_hd__buf_1
xlu3 unit3 vss vss vdd vdd dunit3 sky130_fd_sc_hd__buf_1
xlu4 unit4 vss vss vdd vdd dunit4 sky130_fd_sc_hd__buf_1
xlu5 unit5 vss vss vdd vdd dunit5 sky130_fd_sc_hd__buf_1
xlu6 unit6 vss vss vdd vdd dunit6 sky130_fd_sc_hd__buf_1
xlu7 unit7 vss vss vdd vdd dunit7 sky130_fd_sc_hd__buf_1
xlu8 unit8 vss vss vdd vdd dunit8 sky130_fd_sc_hd__buf_1
xlu9 unit9 vss vss vdd vdd dunit9 sky130_fd_sc_hd__buf_1
xlu10 unit10 vss vss vdd vdd dunit10 sky130_fd_sc_hd__buf_1
xlu11 unit11 vss vss vdd vdd dunit11 sky130_fd_sc_hd__buf_1
xlu12 unit12 vss vss vdd vdd dunit12 sky130_fd_sc_hd__buf_1
xlu13 unit13 vss vss vdd vdd dunit13 sky130_fd_sc_hd__buf_1
xlu14 unit14 vss vss vdd vdd dunit14 sky130_fd_sc_hd__buf_1
xlf0 fine0 vss vss vdd vdd dfine0 sky130_fd_sc_hd__buf_1
xlf1 fine1 vss vss vdd vdd dfine1 sky130_fd_sc_hd__buf_1
xlf2 fine2 vss vss vdd vdd dfine2 sky130_fd_sc_hd__buf_1
xlf3 fine3 vss vss vdd vdd dfine3 sky130_fd_sc_hd__buf_1
xlf4 fine4 vss vss vdd vdd dfine4 sky130_fd_sc_hd__buf_1
xlf5 fine5 vss vss vdd vdd dfine5 sky130_fd_sc_hd__buf_1
xlb0 band0 vss vss vdd vdd dband0 sky130_fd_sc_hd__buf_1
xlb1 band1 vss vss vdd vdd dband1 sky130_fd_sc_hd__buf_1
xlb2 band2 vss vss vdd vdd dband2 sky130_fd_sc_hd__buf_1
xlb3 band3 vss vss vdd vdd dband3 sky130_fd_sc_hd__buf_1
xlb4 band4 vss vss vdd vdd dband4 sky130_fd_sc_hd__buf_1
xlr0 range0 vss vss vdd vdd drange0 sky130_fd_sc_hd__buf_1
xlr1 range1 vss vss vdd vdd drange1 sky130_fd_sc_hd__buf_1
xlp0 p0 vss vss vdd vdd dp0 sky130_fd_sc_hd__buf_1
xlp1 p1 vss vss vdd vdd dp1 sky130_fd_sc_hd__buf_1
xlp2 p2 vss vss vdd vdd dp2 sky130_fd_sc_hd__buf_1
xlp3 p3 vss vss vdd vdd dp3 sky130_fd_sc_hd__buf_1
xls s vss vss vdd vdd ds sky130_fd_sc_hd__buf_1
xlk0 kp0 vss vss vdd vdd dkp0 sky130_fd_sc_hd__buf_1
xlk1 kp1 vss vss vdd vdd dkp1 sky130_fd_sc_hd__buf_1
xlk2 kp2 vss vss vdd vdd dkp2 sky130_fd_sc_hd__buf_1
xlbe bias_en vss vss vdd vdd dbias_en sky130_fd_sc_hd__buf_1
xlen analog_en vss vss vdd vdd den sky130_fd_sc_hd__buf_2
xlsb stby vss vss vdd vdd dstby sky130_fd_sc_hd__buf_1
xlwk wake vss vss vdd vdd dwake sky130_fd_sc_hd__buf_1
xlrn run vss vss vdd vdd drun sky130_fd_sc_hd__buf_1
xlrs div_rst vss vss vdd vdd ddiv_rst sky130_fd_sc_hd__buf_1
xloe oe vss vss vdd vdd doe sky130_fd_sc_hd__buf_1

* bias, DAC, replica and proportional path
xbias dbias_en dstby ibias_dac ibias_rep ibias_prop vdd vss bias
xdac dunit0 dunit1 dunit2 dunit3 dunit4 dunit5 dunit6 dunit7 dunit8 dunit9 dunit10 dunit11 dunit12 dunit13 dunit14
+ dfine0 dfine1 dfine2 dfine3 dfine4 dfine5 den dwake ibias_dac itail vdd vss idac
xrep dwake den drange0 drange1 ibias_rep vbp vdd vss replica_bias
xprop early late dkp0 dkp1 dkp2 ibias_prop fast vdd vss prop_path

* reference and detector
xref ref_clk dstby clk_ref vdd vss ref_buffer
xpd clk_ref div_clk dstby early late vdd vss bbpd

* detector and clock nets back to the logic
xlr clk_ref vss vss vdd vdd clk_ref_l sky130_fd_sc_hd__buf_2
xld div_clk vss vss vdd vdd div_clk_l sky130_fd_sc_hd__buf_2
xle early vss vss vdd vdd early_l sky130_fd_sc_hd__buf_1

* wire load estimates to the oscillator and from the divider
cw_itail itail vss 20f
cw_fast fast vss 10f
cw_vbp vbp vss 20f
cw_div div_clk vss 8f
cw_ref clk_ref vss 8f
cw_early early vss 5f
cw_late late vss 5f
.ends wandl_control

* Ring clamp release behind the converters' hold
* The converters' self-bias takes a few ns to reach its trip point, so the
* clamp follows drun through a copy of their self-bias resistor and input
* capacitor, then two kit delay cells. The RC tracks the converters' settling
* over the passives' corners and the cells track it over process and
* temperature.
.subckt clamp_delay drun ring_run vdd vss
xr drun rc vss sky130_fd_pr__res_xhigh_po_0p35 L=17.5 mult=1 m=1
xc rc vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
xd1 rc vss vss vdd vdd d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xd2 d1 vss vss vdd vdd ring_run sky130_fd_sc_hd__clkdlybuf4s50_1
cw_ring_run ring_run vss 5f
.ends clamp_delay

* Ring, converters, divider and output buffer
.subckt wandl_clock itail fast vbp dband0 dband1 dband2 dband3 dband4 drange0 drange1 drun
+ dp0 dp1 dp2 dp3 ds ddiv_rst doe div_clk clk_out vdd vss
xring itail fast vbp dband0 dband1 dband2 dband3 dband4 drange0 drange1 ring_run
+ op0 op1 op2 on0 on1 on2 vdd vss ring_core
xclamp drun ring_run vdd vss clamp_delay
xd2sdiv op2 on2 drun ckdiv vdd vss d2s
xd2sout op2 on2 drun ckout vdd vss d2s
xpre ckdiv mc prescaled vdd vss prescaler
xcnt prescaled dp0 dp1 dp2 dp3 ds ddiv_rst mc div_clk vdd vss counters
xout ckout doe ring_run clk_out vdd vss out_buffer
cw_ckdiv ckdiv vss 5f
cw_ckout ckout vss 5f
cw_out_run ring_run vss 5f
.ends wandl_clock

* Whole analog assembly
.subckt wandl_analog ref_clk clk_out clk_ref_l div_clk_l early_l
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14
+ fine0 fine1 fine2 fine3 fine4 fine5
+ band0 band1 band2 band3 band4 range0 range1 p0 p1 p2 p3 s kp0 kp1 kp2
+ bias_en analog_en stby wake run div_rst oe vdd vss
xcontrol ref_clk clk_ref_l div_clk_l early_l
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14
+ fine0 fine1 fine2 fine3 fine4 fine5
+ band0 band1 band2 band3 band4 range0 range1 p0 p1 p2 p3 s kp0 kp1 kp2
+ bias_en analog_en stby wake run div_rst oe
+ itail fast vbp dband0 dband1 dband2 dband3 dband4 drange0 drange1 drun dp0 dp1 dp2 dp3 ds ddiv_rst doe
+ div_clk vdd vss wandl_control
xclock itail fast vbp dband0 dband1 dband2 dband3 dband4 drange0 drange1 drun
+ dp0 dp1 dp2 dp3 ds ddiv_rst doe div_clk clk_out vdd vss wandl_clock
.ends wandl_analog

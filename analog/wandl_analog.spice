* WANDL analog assembly

* Logic buffers, bias, DAC, replica, proportional path, reference and detector
.subckt wandl_control ref_clk clk_ref_l div_clk_l early_l
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ band0 band1 band2 band3 band4 p0 p1 p2 p3 s kp0 kp1
+ analog_en stby wake run div_rst oe
+ itail fast vbp dband0 dband1 dband2 dband3 dband4 drun dp0 dp1 dp2 dp3 ds ddiv_rst doe
+ div_clk vdd vss

* logic outputs into the analog blocks, each through a kit cell
xlc0 code0 vss vss vdd vdd dcode0 sky130_fd_sc_hd__buf_1
xlc1 code1 vss vss vdd vdd dcode1 sky130_fd_sc_hd__buf_1
xlc2 code2 vss vss vdd vdd dcode2 sky130_fd_sc_hd__buf_1
xlc3 code3 vss vss vdd vdd dcode3 sky130_fd_sc_hd__buf_1
xlc4 code4 vss vss vdd vdd dcode4 sky130_fd_sc_hd__buf_1
xlc5 code5 vss vss vdd vdd dcode5 sky130_fd_sc_hd__buf_1
xlc6 code6 vss vss vdd vdd dcode6 sky130_fd_sc_hd__buf_1
xlc7 code7 vss vss vdd vdd dcode7 sky130_fd_sc_hd__buf_1
xlc8 code8 vss vss vdd vdd dcode8 sky130_fd_sc_hd__buf_1
xlc9 code9 vss vss vdd vdd dcode9 sky130_fd_sc_hd__buf_1
xlb0 band0 vss vss vdd vdd dband0 sky130_fd_sc_hd__buf_1
xlb1 band1 vss vss vdd vdd dband1 sky130_fd_sc_hd__buf_1
xlb2 band2 vss vss vdd vdd dband2 sky130_fd_sc_hd__buf_1
xlb3 band3 vss vss vdd vdd dband3 sky130_fd_sc_hd__buf_1
xlb4 band4 vss vss vdd vdd dband4 sky130_fd_sc_hd__buf_1
xlp0 p0 vss vss vdd vdd dp0 sky130_fd_sc_hd__buf_1
xlp1 p1 vss vss vdd vdd dp1 sky130_fd_sc_hd__buf_1
xlp2 p2 vss vss vdd vdd dp2 sky130_fd_sc_hd__buf_1
xlp3 p3 vss vss vdd vdd dp3 sky130_fd_sc_hd__buf_1
xls s vss vss vdd vdd ds sky130_fd_sc_hd__buf_1
xlk0 kp0 vss vss vdd vdd dkp0 sky130_fd_sc_hd__buf_1
xlk1 kp1 vss vss vdd vdd dkp1 sky130_fd_sc_hd__buf_1
xlen analog_en vss vss vdd vdd den sky130_fd_sc_hd__buf_2
xlsb stby vss vss vdd vdd dstby sky130_fd_sc_hd__buf_1
xlwk wake vss vss vdd vdd dwake sky130_fd_sc_hd__buf_1
xlrn run vss vss vdd vdd drun sky130_fd_sc_hd__buf_1
xlrs div_rst vss vss vdd vdd ddiv_rst sky130_fd_sc_hd__buf_1
xloe oe vss vss vdd vdd doe sky130_fd_sc_hd__buf_1

* bias, DAC, replica and proportional path
xbias den dstby ibias_dac ibias_rep ibias_prop vdd vss bias
xdac dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9
+ den dwake ibias_dac itail vdd vss idac
xrep itail den ibias_rep vbp vdd vss replica_bias
xprop early late dkp0 dkp1 ibias_prop fast vdd vss prop_path

* reference and detector
xref ref_clk dstby clk_ref vdd vss ref_buffer
xpd clk_ref div_clk early late vdd vss bbpd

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

* Ring, converters, divider and output buffer
.subckt wandl_clock itail fast vbp dband0 dband1 dband2 dband3 dband4 drun
+ dp0 dp1 dp2 dp3 ds ddiv_rst doe div_clk clk_out vdd vss
xring itail fast vbp dband0 dband1 dband2 dband3 dband4 drun
+ op0 op1 op2 on0 on1 on2 vdd vss ring_core
xd2sdiv op2 on2 ckdiv vdd vss d2s
xd2sout op2 on2 ckout vdd vss d2s
xpre ckdiv mc prescaled vdd vss prescaler
xcnt prescaled dp0 dp1 dp2 dp3 ds ddiv_rst mc div_clk vdd vss counters
xout ckout doe clk_out vdd vss out_buffer
cw_ckdiv ckdiv vss 5f
cw_ckout ckout vss 5f
.ends wandl_clock

* Whole analog assembly
.subckt wandl_analog ref_clk clk_out clk_ref_l div_clk_l early_l
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ band0 band1 band2 band3 band4 p0 p1 p2 p3 s kp0 kp1
+ analog_en stby wake run div_rst oe vdd vss
xcontrol ref_clk clk_ref_l div_clk_l early_l
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ band0 band1 band2 band3 band4 p0 p1 p2 p3 s kp0 kp1
+ analog_en stby wake run div_rst oe
+ itail fast vbp dband0 dband1 dband2 dband3 dband4 drun dp0 dp1 dp2 dp3 ds ddiv_rst doe
+ div_clk vdd vss wandl_control
xclock itail fast vbp dband0 dband1 dband2 dband3 dband4 drun
+ dp0 dp1 dp2 dp3 ds ddiv_rst doe div_clk clk_out vdd vss wandl_clock
.ends wandl_analog

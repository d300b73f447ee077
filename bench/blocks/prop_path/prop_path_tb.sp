* prop_path testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../../build/netlist/prop_path.spice

.param supply={vdd}
.csparam supply={supply}
.option method=trap

* supplies and bias
vvdd vdd 0 {supply}
vvss vss 0 0
vvdd_pp vdd_pp vdd 0
ibias vdd ibias 10u

* ring fast port stand-in with 0 V current probes at its supply end and at the pin
vdiode vdd load_s 0
xload load load load_s vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
vprobe load fast 0

* gain code through kit buffers
vkp0 kp0_src 0 0
vkp1 kp1_src 0 0
vkp2 kp2_src 0 0
xbk0 kp0_src vss vss vdd vdd kp0 sky130_fd_sc_hd__buf_2
xbk1 kp1_src vss vss vdd vdd kp1 sky130_fd_sc_hd__buf_2
xbk2 kp2_src vss vss vdd vdd kp2 sky130_fd_sc_hd__buf_2

* decision from a kit NAND latch, early from 2 ns, late from 32 ns and early again from 62 ns
vset set_src 0 pulse({supply} 0 32n 100p 100p 1n 60n)
vclr clr_src 0 pulse({supply} 0 2n 100p 100p 1n 60n)
xbs set_src vss vss vdd vdd set_n sky130_fd_sc_hd__buf_2
xbc clr_src vss vss vdd vdd clr_n sky130_fd_sc_hd__buf_2
xnl set_n early vss vss vdd vdd late sky130_fd_sc_hd__nand2_1
xne clr_n late vss vss vdd vdd early sky130_fd_sc_hd__nand2_1
xll late vss vss vdd vdd late_next sky130_fd_sc_hd__buf_1
xle early vss vss vdd vdd early_next sky130_fd_sc_hd__buf_1

xdut early late kp0 kp1 kp2 ibias fast vdd_pp vss prop_path

.control
set num_threads=1
save all @m.xdut.xmsl.msky130_fd_pr__nfet_01v8[id]
let kp = 0
let last_step = 0
while kp < 8
  echo "prop_path: kp = $&kp"
  let level0 = supply * (kp % 2)
  let level1 = supply * (floor(kp / 2) % 2)
  let level2 = supply * floor(kp / 4)
  alter vkp0 dc = level0
  alter vkp1 dc = level1
  alter vkp2 dc = level2
  tran 2p 92n

  * measure steady currents
  * Every decision kicks the shared bias gate, which settles over some 10 ns,
  * so each level is read in the last 10 ns of its 30 ns. The step is taken
  * from the early level after the late one, because the operating point
  * leaves the latch halfway and the first early level settles more slowly.
  let ifast = i(vprobe)
  let idiode = i(vdiode)
  meas tran i_early avg ifast from=22n to=31.5n
  meas tran i_late avg ifast from=52n to=61.5n
  meas tran i_early_end avg ifast from=82n to=91.5n
  meas tran v_fast avg v(fast) from=22n to=31.5n
  let step = i_late - i_early_end
  let on_norm = (ifast - i_early_end) / step

  * measure switching times from the 50 % point of the decision
  meas tran t_late when v(late)=0.9 rise=1 from=31n
  meas tran t_early when v(early)=0.9 rise=1 from=61n
  meas tran t_on when on_norm=0.9 rise=1 from=31.5n to=36n
  meas tran t_off when on_norm=0.1 fall=1 from=61.5n to=66n
  let diode_norm = (idiode - i_early_end) / step
  meas tran t_on_diode when diode_norm=0.9 rise=1 from=31.5n to=36n
  meas tran t_off_diode when diode_norm=0.1 fall=1 from=61.5n to=66n

  * measure the switch current alone, without the fast-node pole
  let iswitch = @m.xdut.xmsl.msky130_fd_pr__nfet_01v8[id]
  meas tran sw_early avg iswitch from=22n to=31.5n
  meas tran sw_late avg iswitch from=52n to=61.5n
  let sw_norm = (iswitch - sw_early) / (sw_late - sw_early)
  meas tran t_sw_on when sw_norm=0.9 rise=1 from=31.5n to=36n
  meas tran t_sw_off when sw_norm=0.1 fall=1 from=61.5n to=66n
  let switch_on = t_sw_on - t_late
  let switch_off = t_sw_off - t_early
  meas tran t_on50 when on_norm=0.5 rise=1 from=31.5n to=36n
  meas tran t_off50 when on_norm=0.5 fall=1 from=61.5n to=66n
  let pin_on50 = t_on50 - t_late
  let pin_off50 = t_off50 - t_early
  let delay_on = t_on - t_late
  let delay_off = t_off - t_early
  let diode_on = t_on_diode - t_late
  let diode_off = t_off_diode - t_early

  * measure glitch peak and charge against an ideal step
  let ideal = i_early_end + step * (time gt t_late) * (time lt t_early)
  let error = ifast - ideal
  meas tran err_on_max max error from=31.5n to=36n
  meas tran err_on_min min error from=31.5n to=36n
  meas tran err_off_max max error from=61.5n to=66n
  meas tran err_off_min min error from=61.5n to=66n
  meas tran q_on integ error from=31.5n to=51.5n
  meas tran q_off integ error from=61.5n to=81.5n

  * measure supply currents
  meas tran i_dump avg i(vvdd_pp) from=22n to=82n
  meas tran v_ibias avg v(ibias) from=22n to=31.5n
  let power = supply * (0 - i_dump + i_early_end / 2 + i_late / 2 + 10u)

  echo "kp=$&kp I_early=$&i_early I_late=$&i_late I_early_end=$&i_early_end step=$&step V(fast)=$&v_fast"
  echo "kp=$&kp switch I=$&sw_late A delay_on90=$&switch_on delay_off10=$&switch_off"
  echo "kp=$&kp pin delay_on50=$&pin_on50 delay_off50=$&pin_off50"
  echo "kp=$&kp pin delay_on90=$&delay_on delay_off10=$&delay_off"
  echo "kp=$&kp diode delay_on90=$&diode_on delay_off10=$&diode_off"
  echo "kp=$&kp glitch_on=$&err_on_min to $&err_on_max A glitch_off=$&err_off_min to $&err_off_max A"
  echo "kp=$&kp charge_on=$&q_on C charge_off=$&q_off C"
  echo "kp=$&kp vdd_pin=$&i_dump A V(ibias)=$&v_ibias power=$&power W"

  * print the step and its ratio to the one below
  let step_ua = step * 1e6
  echo "step_ua_kp$&kp = $&step_ua"
  if kp > 0
    let ratio = step / last_step
    echo "ratio_kp$&kp = $&ratio"
  end
  let last_step = step
  let kp = kp + 1
end
.endc
.end

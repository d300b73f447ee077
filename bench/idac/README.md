# Bias and DAC benches

The `bias` cell makes the reference current for the DAC, the replica bias and the proportional path. Its core is a beta multiplier built from eight equal slices of 1.25 uA each. In standby seven slices are turned off by their gates and by their share of the resistor, so the current drops eight times while every core node keeps its voltage. The three outputs are PMOS mirrors of eight core fingers each, so they run 1:1 with the active core (10 uA each). Their gate is filtered by RP and CP below 20 kHz.

The `idac` cell mirrors `ibias_dac` into a base current and 16 equal units of 64 LSB. The input diode is six pairs of 5.5/20 devices, and a unit is one such pair at 2.5 times the width, so every unit carries 2.5/6 of the bias current. The gate node `vnf` is filtered by RF and CF, and `wake` shorts RF. The upper code bits drive 15 thermometer units, and the lower six bits come from a 16th unit whose current is split by a row of 64 equal devices into binary groups, so the lower segment tracks a unit. Each unit or group is steered between `itail` and a dump node by a pair of switches. A cross-coupled NAND pair drives each pair so that both switches are on while the current moves.

The dump node is an lvt diode of half the ring's input diode XMPI (same L and finger width), fed by a mirror of 0.445 times the base current, so it meets the density of XMPI a few codes above mid code at every corner. The unit cascodes and the splitter have their own gates (`vsplit` and `vspl`), both mirrored off the dump diode. `vspl` sits 78 to 104 mV below `vsplit`, which puts the copy unit's drain `ncopy` within 13 mV of a unit's drain `tsrc` and keeps the splitter well inside saturation at ss_hot. A splitter near the edge of saturation has a large gate-to-drain capacitance (380 fF for bit 5 at ss_hot on the cascodes' gate), and every millivolt between `dump` and `itail` then moves that charge into `itail` when a group is switched.

## Ports

| Cell | Ports, in order |
| --- | --- |
| `bias` | `en stby ibias_dac ibias_rep ibias_prop vdd vss` |
| `idac` | `t0 ... t14 b0 ... b5 en wake ibias itail vdd vss` |

The logic decodes the code: `t<k>` is high when `code[9:6]` is greater than k, and `b<j>` is `code[j]` for j from 0 to 5. Every input must come from a flop through a `sky130_fd_sc_hd__buf_1`, so that all bits change together.

## Benches

Every bench runs through `signoff sim signoff/wandl.toml BENCH --corner C` on the schematic netlists. The DAC drives a copy of the ring's input as `ring_core` draws it: the lvt diode XMPI (W = 48 um in 8 fingers, L = 1 um), the tail mirror XMPIM into its NMOS diode, and 20 fF of wire. `ibias_dac` comes from the real `bias` cell.

| Bench | What it does | Figures |
| --- | --- | --- |
| `idac` | Operating points at code 0, 1023 and both sides of every thermometer carry and of the binary carries from 512 to 544, with Vds - Vdsat of the current sources and the drop of unit 0's switch at codes 0, 512 and 1023 | `base_ua`, `lsb_na`, `span_ua`, `mid_ua`, `dnl_lsb` (least DNL over the carries), `headroom_mv` (least Vds - Vdsat), `switch_drop_mv` |
| `idac_glitch` | Codes 511, 512, 511, 543, 544, 543 for 30 ns each, with the charge that each of the four carries moves into `itail` beyond an ideal step | `glitch_fc` (largest magnitude) |
| `idac_noise` | `.noise` of the current into the ring diode at code 512, with the default sparse solver | density at 10 kHz to 10 MHz, rms from 10 kHz to 25 MHz, and that rms relative to the current |
| `idac_standby` | Bias and DAC active, 50 us of standby with the DAC off, then 1 us of `wake` | change of each filtered gate and of `itail` in standby and after the wake |
| `bias` | Supply ramp, `en` low for 5 us, standby from 60 us to 90 us, into diode loads | output currents, power, and the change of `vp`, `vn` and `vpf` in standby |

`make idac-dnl` runs the `idac` bench with 20 fixed mismatch seeds at tt, ss_hot and ff_cold, and DNL must stay above -0.5 LSB in every sample. The `idac_glitch` row runs at every corner.

## Results

Figures are from the schematic netlists. The nominal rows come from `idac`, `idac_glitch` and `idac_noise` at each corner, and the sample rows from `idac --samples 20` (the range over the 20 samples).

| Figure | tt | ss_hot | ff_cold | Run |
| --- | --- | --- | --- | --- |
| Base current (uA) | 297.3 | 331.2 | 293.6 | `idac` |
| LSB (nA) | 67.59 | 74.06 | 67.39 | `idac` |
| Span (uA) | 69.14 | 75.77 | 68.94 | `idac` |
| DNL, least over the carries (LSB) | -0.015 | -0.028 | -0.013 | `idac` |
| Least Vds - Vdsat of the sources (mV) | 177.8 | 41.1 | 247.3 | `idac` |
| Largest drop of a switch (mV) | 10.8 | 16.8 | 7.7 | `idac` |
| Base current over 20 samples (uA) | 282.1 to 307.5 | 317.0 to 339.9 | 276.5 to 305.7 | `idac --samples 20` |
| Span over 20 samples (uA) | 65.4 to 71.7 | 72.3 to 77.9 | 64.7 to 71.9 | `idac --samples 20` |
| Least DNL over 20 samples (LSB) | -0.253 | -0.209 | -0.293 | `idac --samples 20` |
| Least Vds - Vdsat over 20 samples (mV) | 168.4 | 25.8 | 238.5 | `idac --samples 20` |
| Largest update charge (fC) | 0.46 | 0.61 | 0.49 | `idac_glitch` |
| Noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz (pA/rtHz) | 38.7, 11.0, 9.4, 9.1 | | | `idac_noise` |
| Noise from 10 kHz to 25 MHz | 45.7 nA rms, 138 ppm of 331.9 uA | | | `idac_noise` |
| Bias core power, active and standby (uW) | 93.3, 5.9 | | | `idac_standby` |

The least DNL of every corner is at the binary carry 543 to 544 (sample 10 at each corner). The least headroom is the cascode of unit 0 at code 0 at ss_hot, where the dump node carries the most current. The update charges at ss_hot are +0.31, -0.25, -0.61 and -0.59 fC for 511 to 512, 512 to 511, 543 to 544 and 544 to 543.

The update charge grows with the distance from mid code, because `dump` and `itail` then differ (by -70 mV at code 0 and +71 mV at code 1023 at tt). The `idac_glitch` deck with the codes 63, 64, 63, 959, 960, 959 gives +0.69, +8.14, -0.27 and -8.23 fC at tt. The charge comes from the binary groups' nodes, which must move by that difference when they enter `itail`. A dump node held at the `itail` voltage by an amplifier, rather than by a diode, is needed to meet 1 fC at every code.

In standby the filtered bias gates move by less than 1.3 mV (`vp` +0.10 mV, `vpf` +1.27 mV, `vn` -0.04 mV at tt). The DAC gate `vnf` is not held. It falls by 857 mV in standby, and a 1 us wake cannot recharge about 81 pF of gate and MIM from the 10 uA reference, so 49 us after the wake `vnf` is still 336 mV low and `itail` carries 5.0 uA instead of 331.9 uA. This must be fixed before the `wake` bench can pass.

After `en` rises, the bias outputs settle with RP and CP in about 60 us (time constant near 12 us).

## Capacitor area

CF is 55 um by 55 um (about 6 pF) and CP is 50 um by 50 um (about 5 pF), 5525 um2 of MIM in all. With the MIM alone the corners are 18 kHz (RF, about 1.4 MOhm) and 16 kHz (RP, about 2 MOhm). The gate load on `vnf` (about 75 pF, the sum of the devices' gate capacitance at code 512 at tt) lowers its corner to near 1.4 kHz.

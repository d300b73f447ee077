# Bias and DAC benches

The `bias` cell makes the reference current for the DAC, the replica bias and the proportional path. Its core is a beta multiplier built from eight equal slices of 1.25 uA each. In standby seven slices are turned off by their gates and by their share of the resistor, so the current drops eight times while every core node keeps its voltage. The three outputs are PMOS mirrors of eight core fingers each, so they run 1:1 with the active core (10 uA each). Their gate is filtered by RP and CP below 20 kHz.

The `idac` cell mirrors `ibias_dac` into a base current and 16 equal units of 64 LSB. The input diode is six units wide, so every unit carries one sixth of the bias current. The gate node `vnf` is filtered by RF and CF, and `wake` shorts RF so that the DAC settles in well under a microsecond. The upper code bits drive 15 thermometer units, and the lower six bits come from a 16th unit whose current is split by a row of 64 equal devices into binary groups, so the lower segment tracks a unit. Each unit or group is steered between `itail` and a dump node by a pair of switches. A cross-coupled NAND pair drives each pair so that both switches are on while the current moves. The dump node is a PMOS lvt diode, one of the same kind as the ring's input diode and run near its current density, so the switched node barely moves.

## Ports

| Cell | Ports, in order |
| --- | --- |
| `bias` | `en stby ibias_dac ibias_rep ibias_prop vdd vss` |
| `idac` | `t0 ... t14 b0 ... b5 en wake ibias itail vdd vss` |

The logic decodes the code: `t<k>` is high when `code[9:6]` is greater than k, and `b<j>` is `code[j]` for j from 0 to 5. Every input must come from a flop through a `sky130_fd_sc_hd__buf_1`, so that all bits change together.

## Benches

Every bench runs through `signoff sim signoff/wandl.toml BENCH --corner C` on the schematic netlists. The DAC drives a copy of the ring's input (the lvt diode XMPI at W = 24 um and L = 0.5 um, the replica's mirror XMRM and 20 fF of wire), and `ibias_dac` comes from the real `bias` cell.

| Bench | What it does | Figures |
| --- | --- | --- |
| `idac` | Operating points at code 0, 1023 and both sides of every thermometer carry and of the binary carries from 512 to 544 | `base_ua`, `lsb_na`, `span_ua`, `mid_ua`, `dnl_lsb` (least DNL over the carries) |
| `idac_glitch` | Codes 511, 512, 511, 543, 544, 543 for 30 ns each, with the charge that each of the four carries moves into `itail` beyond an ideal step | `glitch_fc` (largest magnitude) |
| `idac_noise` | `.noise` of the current into the ring diode at code 512, with the default sparse solver | density at 10 kHz to 10 MHz, rms from 10 kHz to 25 MHz, and that rms relative to the current |
| `idac_standby` | Bias and DAC active, 50 us of standby with the DAC off, then 1 us of `wake` | change of each filtered gate and of `itail` in standby and after the wake |
| `bias` | Supply ramp, `en` low for 5 us, standby from 60 us to 90 us, into diode loads | output currents, power, and the change of `vp`, `vn` and `vpf` in standby |

The `idac_dnl` row runs the `idac` bench with 20 fixed mismatch seeds at tt, ss_hot and ff_cold, and every sample must hold. The `idac_glitch` row runs at every corner.

## Results

Figures are from the schematic netlists. The DNL row is the least of 20 mismatch samples at each corner, and the other rows are nominal.

| Figure | tt | ss_hot | ff_cold | Bench |
| --- | --- | --- | --- | --- |
| Base current (uA) | 297.5 | 318.7 to 350.5 | 278.3 to 315.9 | `idac` |
| LSB (nA) | 26.37 | 27.6 to 30.5 | 24.9 to 28.5 | `idac` |
| Span (uA) | 26.98 | 28.2 to 31.2 | 25.5 to 29.2 | `idac` |
| Least DNL over 20 samples (LSB) | -0.426 | -0.505 (not met) | -0.503 (not met) | `idac` |
| Largest update charge (fC) | 0.28 | 0.38 | 0.42 | `idac_glitch` |
| Noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz (pA/rtHz) | 58.6, 11.1, 9.3, 8.6 | | | `idac_noise` |
| Noise from 10 kHz to 25 MHz | 43.5 nA rms, 140 ppm of 311 uA | | | `idac_noise` |
| Bias core power, active and standby (uW) | 93.3, 5.9 | | | `idac_standby` |

The tt values without a range are nominal. The two rows that miss are ss_hot sample 19 (carry 959 to 960) and ff_cold sample 10 (carry 543 to 544).

In standby the filtered bias gates move by less than 1.3 mV (`vp` +0.10 mV, `vpf` +1.26 mV, `vn` -0.04 mV at tt). The DAC gate `vnf` is not held. It falls by 857 mV in standby, and a 1 us wake cannot recharge about 36 pF of gate and MIM from the 10 uA reference, so 49 us after the wake `itail` carries 50.7 uA instead of 311 uA. This must be fixed before the `wake` bench can pass.

After `en` rises, the bias outputs settle with RP and CP in about 60 us (time constant near 12 us).

## Capacitor area

CF is 55 um by 55 um (about 6 pF) and CP is 50 um by 50 um (about 5 pF), 5525 um2 of MIM in all. With the MIM alone the corners are 18 kHz (RF, about 1.4 MOhm) and 16 kHz (RP, about 2 MOhm). The gate load on `vnf` (about 25 pF) lowers its corner to near 4 kHz.

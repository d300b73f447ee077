# Bias and DAC benches

The `bias` cell makes the reference current for the DAC, the replica bias and the proportional path. Its core is a beta multiplier built from eight equal slices of 1.25 uA each, and it runs while `en` or `stby` is high. In standby seven slices are turned off by their gates and by their share of the resistor, so the current drops eight times while every core node keeps its voltage. The outputs are PMOS mirrors of the core fingers that run 1:1 with the active core: eight fingers each for the replica and the proportional path (10 uA each), and eight for the DAC, of which one stays on in standby and holds the DAC's input at 1.25 uA. Their gate is filtered by RP and CP below 20 kHz. Every PMOS finger of the core and of the outputs has a 0.42/0.15 source switch of its own, so every finger drops the same and the mirror ratio stays 1:1.

The `idac` cell mirrors `ibias_dac` into a base current and 16 equal units of 64 LSB. The input diode is eight legs of two 4.23/20 devices in series, and a unit is one pair of 13.75/20 devices, so every unit carries 2.5/6 of the bias current. The legs are a little wider than a third of a unit because narrow devices carry less current at the same gate voltage, and 4.23 um gives the ratio of the six 5.5 um legs they replace. The gate node `vnf` is filtered by RF and CF, and `wake` shorts RF. The upper code bits drive 15 thermometer units, and the lower six bits come from a 16th unit whose current is split by a row of 64 equal devices into binary groups, so the lower segment tracks a unit. Each unit or group is steered between `itail` and a dump node by a pair of switches. A cross-coupled NAND pair drives each pair so that both switches are on while the current moves.

The dump node is an lvt diode of half the ring's input diode XMPI (same L and finger width), fed by a mirror of 0.445 times the base current, so it meets the density of XMPI a few codes above mid code at every corner. The unit cascodes and the splitter have their own gates (`vsplit` and `vspl`), both mirrored off the dump diode. `vspl` sits 78 to 104 mV below `vsplit`, which puts the copy unit's drain `ncopy` within 13 mV of a unit's drain `tsrc` and keeps the splitter well inside saturation at ss_hot. A splitter near the edge of saturation has a large gate-to-drain capacitance (380 fF for bit 5 at ss_hot on the cascodes' gate), and every millivolt between `dump` and `itail` then moves that charge into `itail` when a group is switched.

## Standby

While `en` is low the DAC draws no current and every gate keeps its charge. A branch that is cut at its drain alone falls to zero drain voltage, and its channel pulls charge from the gate; on a filtered gate that charge comes back only through the filter resistor. Each branch is therefore cut at both ends, so its channel charge stays where it was:

| Branch | Drain cut | Source cut |
| --- | --- | --- |
| Units and the copy unit | `MNT<k>`, `MNTC` between the unit and its cascode | `MNBOT` on `nbot`, common to every device on `vnf` |
| Base | `MNTB` | `MNBOT` |
| Dump feed | `MNTD` | `MNBOT` |
| Input legs 1 to 7 | `MNLT` | `MNLBA` to `MNLBD` |
| `vsplit` and `vspl` stacks | `MPVSW`, `MPVPW` | `MNVSW`, `MNVPW` |
| Bias outputs | `MPS0` to `MPS2` | `MPSS0` to `MPSS2` |

The legs' own source switches are sized to drop what `MNBOT` drops, so the mirror ratio does not change. Leg 0 stays on with its bias finger and holds `ibias` at its running voltage. `MNRFI` opens RF and `MNRPI` opens RP, so `vnf` and `vpf` are left on their own capacitance while the cut branches settle, and each returns to its running voltage when the branches come back. The cut nodes still swing, so `vnf` moves in standby (+31 mV at tt) and returns at the wake. Only the leakage of the held nodes is lost.

## Ports

| Cell | Ports, in order |
| --- | --- |
| `bias` | `en stby ibias_dac ibias_rep ibias_prop vdd vss` |
| `idac` | `t0 ... t14 b0 ... b5 en wake ibias itail vdd vss` |

The logic decodes the code: `t<k>` is high when `code[9:6]` is greater than k, and `b<j>` is `code[j]` for j from 0 to 5. Every input must come from a flop through a `sky130_fd_sc_hd__buf_1`, so that all bits change together.

## Benches

Every bench runs through `signoff sim signoff/wandl.toml BENCH --corner C` on the schematic netlists. Except in `idac_standby`, the DAC drives a copy of the ring's input as `ring_core` draws it: the lvt diode XMPI (W = 48 um in 8 fingers, L = 1 um), the tail mirror XMPIM into its NMOS diode, and 20 fF of wire. `ibias_dac` comes from the real `bias` cell.

| Bench | What it does | Figures |
| --- | --- | --- |
| `idac` | Operating points at code 0, 1023 and both sides of every thermometer carry and of the binary carries from 512 to 544, with Vds - Vdsat of the current sources and the drop of unit 0's switch at codes 0, 512 and 1023 | `base_ua`, `lsb_na`, `span_ua`, `mid_ua`, `dnl_lsb` (least DNL over the carries), `headroom_mv` (least Vds - Vdsat), `switch_drop_mv` |
| `idac_glitch` | Codes 511, 512, 511, 543, 544, 543 for 30 ns each, with the charge that each of the four carries moves into `itail` beyond an ideal step | `glitch_fc` (largest magnitude) |
| `idac_noise` | `.noise` of the current into the ring diode at code 512, with the default sparse solver | density at 10 kHz to 10 MHz, rms from 10 kHz to 25 MHz, and that rms relative to the current |
| `idac_standby` | Bias and DAC into `ring_core` with its replica and proportional path, standby of 50 us and of 1 ms as the logic drives it, then the wake, with the ring released two reference cycles after `stby` falls | `itail` 20 ns after the release against its level before standby, the change of each held gate, and the standby power of the bias and the DAC |
| `bias` | Supply ramp, `en` low for 5 us, standby from 60 us to 90 us, into diode loads | output currents, power, and the change of `vp`, `vn` and `vpf` in standby |

`make idac-dnl` runs the `idac` bench with 20 fixed mismatch seeds at tt, ss_hot and ff_cold, and DNL must stay above -0.5 LSB in every sample. The `idac_glitch` row runs at every corner.

## Results

Figures are from the schematic netlists. The nominal rows come from `idac`, `idac_glitch`, `idac_noise` and `idac_standby` at each corner, and the sample rows from `idac --samples 20` (the range over the 20 samples). The standby rows give `itail` 20 ns after the ring's release, two reference cycles after `stby` falls, against its level before standby; the bench has no divider, so this stands in for the first divided edge.

| Figure | tt | ss_hot | ff_cold | Run |
| --- | --- | --- | --- | --- |
| Base current (uA) | 296.9 | 329.9 | 293.6 | `idac` |
| LSB (nA) | 67.57 | 73.73 | 67.45 | `idac` |
| Span (uA) | 69.12 | 75.42 | 69.00 | `idac` |
| DNL, least over the carries (LSB) | -0.016 | -0.028 | -0.013 | `idac` |
| Least Vds - Vdsat of the sources (mV) | 166.4 | 40.8 | 239.6 | `idac` |
| Largest drop of a switch (mV) | 10.8 | 16.8 | 7.7 | `idac` |
| Base current over 20 samples (uA) | 284.9 to 310.3 | 318.0 to 342.1 | 280.6 to 308.9 | `idac --samples 20` |
| Span over 20 samples (uA) | 66.3 to 72.4 | 72.7 to 78.3 | 65.9 to 72.7 | `idac --samples 20` |
| Least DNL over 20 samples (LSB) | -0.247 | -0.207 | -0.306 | `idac --samples 20` |
| Least Vds - Vdsat over 20 samples (mV) | 160.9 | 24.6 | 235.1 | `idac --samples 20` |
| Largest update charge (fC) | 0.46 | 0.60 | 0.49 | `idac_glitch` |
| Noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz (pA/rtHz) | 39.9, 10.8, 9.2, 8.9 | | | `idac_noise` |
| Noise from 10 kHz to 25 MHz | 44.8 nA rms, 135 ppm of 331.5 uA | | | `idac_noise` |
| `itail` at code 512 before standby (uA) | 331.5 | 367.7 | 328.2 | `idac_standby` |
| Error of `itail` after 50 us of standby (uA) | -0.60 | -1.20 | -1.81 | `idac_standby` |
| Error of `itail` after 1 ms of standby (uA) | -0.80 | -4.50 | -1.99 | `idac_standby` |
| Change of `vnf` after the 1 ms wake (mV) | -0.18 | -6.07 | -0.74 | `idac_standby` |
| Change of `vpf` after the 1 ms wake (mV) | +0.55 | -0.49 | +0.40 | `idac_standby` |
| Bias core power, active and in standby (uW) | 93.2, 8.1 | 96.5, 7.9 | 98.6, 9.1 | `idac_standby` |
| DAC power in standby (uW) | 0.003 | 0.069 | 0.001 | `idac_standby` |
| CPU time of the two standby runs (s) | 205 | 167 | 176 | `idac_standby` |

The least nominal DNL is at the binary carry 543 to 544 at tt and ff_cold, and at the major carry 63 to 64 at ss_hot. Over the samples it is sample 19 at 543 to 544 at tt and ss_hot, and sample 12 at the major carry 511 to 512 at ff_cold. The least headroom is the cascode of unit 0 at code 0 at ss_hot, where the dump node carries the most current. The update charges at ss_hot are +0.29, -0.20, -0.60 and -0.57 fC for 511 to 512, 512 to 511, 543 to 544 and 544 to 543.

The update charge grows with the distance from mid code, because `dump` and `itail` then differ (by -70 mV at code 0 and +71 mV at code 1023 at tt). The `idac_glitch` deck with the codes 63, 64, 63, 959, 960, 959 gives +0.69, +8.14, -0.27 and -8.23 fC at tt. The charge comes from the binary groups' nodes, which must move by that difference when they enter `itail`. A dump node held at the `itail` voltage by an amplifier, rather than by a diode, is needed to meet 1 fC at every code.

An error of 7.7 uA in `itail` is 2% of the ring's frequency. The held gates move while the cut nodes settle (`vnf` by +31 mV at tt, `vsplit` and `vspl` by about 0.5 V) and come back at the wake, within 8 mV for `vsplit` and 44 mV for `vspl`, which only sets the splitter's drain. Charge that a held node leaks is not restored: at ss_hot `vnf` is 6.07 mV low after 1 ms of standby, against 0.86 mV after 50 us, so a standby of more than about 2 ms there would miss 7.7 uA. The standby decks keep one step control (at most 100 ns) through the whole run, so the static standby costs few steps and the running ring sets the step after the release. They raise `rshunt` to 1e15, because 1 TOhm to ground drains the held nodes faster than the junctions do.

After `en` rises from cold, the bias outputs settle with RP and CP in about 60 us (time constant near 12 us).

The `bias` bench enters standby 35 us after its enable, before RP and CP have settled (its DAC output is 7.19 uA of 10 uA then at tt), so the isolated `vpf` keeps that level through standby and settles on after it. Its standby power is 7.62 uW at tt.

## Capacitor area

CF is 55 um by 55 um (about 6 pF) and CP is 50 um by 50 um (about 5 pF), 5525 um2 of MIM in all. With the MIM alone the corners are 18 kHz (RF, about 1.4 MOhm) and 16 kHz (RP, about 2 MOhm). The gate load on `vnf` (about 75 pF, the sum of the devices' gate capacitance at code 512 at tt) lowers its corner to near 1.4 kHz.

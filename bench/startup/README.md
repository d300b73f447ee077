# Start-up from supply ramps

The `startup` bench powers up the bias, DAC, replica and ring from a supply ramp with no nodeset, and checks that they settle on the same operating point that an `op` with the loop decks' nodeset finds. The kit's `res_xhigh_po` model admits false operating points (the bias filter's `vpf` near 4e8 V with `vp` below ground), which only a nodeset keeps out of the other benches. The bench shows whether the circuit itself can reach such a state from power-up, or whether it is an artefact of the simulator's operating-point search.

The deck is built from the assembly in `analog/wandl_analog.spice`, so it follows any change of the cells' pins there. `wandl_control` and `wandl_clock` are placed as in the loop bench's fit decks, with `itail` and the fast port sensed between them. The code is 616, band 16 and range 1. `bias_en` and `analog_en` are high, `stby` low, the divider is held (`div_rst`) and the output buffer disabled (`oe` low). The ring is clamped (`run` low) and the DAC filter shorted (`wake` high) while the circuit settles, as the logic holds them before a release.

You run it at every corner with

    make startup

or at one corner with

    signoff sim signoff/wandl.toml startup --corner tt

## How the check is made

1. Ramps. The supply and every logic input that is high rise together from 0 V over 1 µs in one deck and over 100 µs in another. Both decks run 150 µs past the end of the ramp, because the bias filter settles from a fast ramp with a time constant of about 15 µs.
2. Detector. A single reference pulse 40 ns before the release sets the detector, because its latches hold no unique state without a clock edge. Both ramps and the nodeset run then carry the same decision, so the fast-port current can be compared.
3. Release. `run` rises, `wake` falls 20 ns later (the logic holds it 128 reference cycles from its enable, so the deck opens the filters early to read them in a short run), and the ring's frequency is measured over the whole periods from 24 ns to 32 ns after the release. From the release on, the `run` source has a vertex every 25 ps, so every deck resolves the ring's periods under the same step control.
4. Reference. A third deck applies the loop decks' nodeset (`nodesets()` in `bench/common/loopdeck.py`) to the steady supply, prints its `op`, and runs the same pulse and release from it.

The levels are read 1 ns before the release and compared with the nodeset run at the same point. The bench exits non-zero if any of them lies outside its tolerance.

| Quantity | Probe | Tolerance |
|---|---|---|
| `itail` | `i(vsense_itail)` | 2% |
| fast-port current | `i(vsense_fast)` | 2% |
| `vbp` | `v(vbp)` | 10 mV |
| `vpf` | `v(xcontrol.xbias.vpf)` | 10 mV |
| `vp` | `v(xcontrol.xbias.vp)` | 10 mV |
| ring frequency | `v(xclock.op0) - v(xclock.on0)` | 1% |

## Figures

Every figure is printed as `ramp_1us_*` and `ramp_100us_*` for the two ramps, `nodeset_*` for the nodeset run at the same point, and `op_*` for its operating point. `ramp_*_vpf_peak_v` is the largest magnitude of `vpf` before the release, which a false state would raise far above the supply. `startup_cpu_s` is the CPU time of the three ngspice runs. The bench has no row in the specification.

## Results

These levels come from `signoff sim signoff/wandl.toml startup` at each corner on the cells of commit b2a49c6 (schematic), with the proportional trim at the logic's reset value (kp 1). Both ramps settle on the operating point at every corner, so the circuit itself does not hold the false state that the resistor model admits. After the 1 µs ramp, `vpf` first follows the supply through the filter capacitor (to 1.77 V at tt) and then decays to its level.

| Corner | Run | `itail` (µA) | fast port (µA) | `vbp` (V) | `vpf` (V) | `vp` (V) | ring (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 1 µs ramp | 338.75 | 22.414 | 0.8888 | 0.5296 | 0.5296 | 825.18 |
| tt | 100 µs ramp | 338.94 | 22.426 | 0.8886 | 0.5296 | 0.5296 | 825.49 |
| tt | nodeset | 338.96 | 22.426 | 0.8886 | 0.5295 | 0.5296 | 825.52 |
| ss_hot | 1 µs ramp | 374.82 | 24.303 | 0.6497 | 0.5284 | 0.5279 | 828.95 |
| ss_hot | 100 µs ramp | 376.74 | 24.367 | 0.6484 | 0.5279 | 0.5279 | 830.88 |
| ss_hot | nodeset | 376.99 | 24.375 | 0.6482 | 0.5279 | 0.5279 | 831.12 |
| ff_cold | 1 µs ramp | 335.17 | 22.986 | 1.0944 | 0.5570 | 0.5570 | 920.48 |
| ff_cold | 100 µs ramp | 335.18 | 22.988 | 1.0944 | 0.5570 | 0.5570 | 920.52 |
| ff_cold | nodeset | 335.18 | 22.988 | 1.0944 | 0.5569 | 0.5570 | 920.50 |

The largest deviation is that of the 1 µs ramp at ss_hot (0.58% in `itail`, 0.26% in frequency), whose filter is still settling. The bench takes 456 to 570 CPU seconds a corner.

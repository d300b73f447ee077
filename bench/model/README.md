# Random-jitter estimate

The `model` bench estimates the random jitter of `clk_out` at 1000 MHz from 10 kHz to 25 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is built from simulated sensitivities and device noise on the schematic netlists, and never from the jitter of a noiseless run. You run it at one corner with

    signoff sim signoff/wandl.toml model --corner tt

It prints `rj_ps` and the share of every source, and at tt it writes `doc/phase_noise_tt.png`.

## How the estimate is made

The oscillator deck contains `bias`, `idac`, `ring_core`, `replica_bias` and `prop_path` wired as in the assembly, with its wire loads and both `d2s` copies on `op2`/`on2`. The `d2s` outputs drive kit buffers instead of the prescaler and `out_buffer`, because those do not load the ring and would cost 40% more CPU time. Logic levels come from sources through kit buffers.

Every deck carries the loop decks' nodeset (`nodesets()` in `bench/common/loopdeck.py`), because the kit model of the xhigh_po resistor admits false operating points. Its body resistance falls through zero at high voltage across it (2.7 kV for the 1000 squares of the bias filter) and turns negative beyond, so the resistor can carry a nearly constant current while one end sits at an absurd voltage. The nodeset starts the `gn` and `rn` nodes of each `d2s` at the supply, their level while the ring is stopped, the bias gates `vp` and `vpf` at 0.6 V, and every open band plate of the ring and its hold level `hb` at mid-supply (at ss_hot a plate otherwise settled at 188 V, see `doc/failures.rst`). The bias and both `d2s` copies are placed one level down, under the assembly's instance names `xcontrol` and `xclock`, so that the same node names reach them.

Two false points were seen without it. With only the `d2s` part, the tuning run at code 616 (band 25, early) settled at tt with `vpf` at 4.7e8 V and `vp` at -0.75 V. The bias filter resistor (1000 squares) then carried 0.94 mA, which left `vpf` through `rshunt`, and the ring ran at 2151 MHz with 1.59 mA in `itail`, 192 µA in the fast port and `vbp` at 0.136 V. Without any nodeset, `gn` of a `d2s` settled near 260 V, and that half stayed dead for the whole run, which slowed the ring by 1.5%. A ring run and the kicked run are rejected if `gn` of either copy, `vp` or `vpf` leaves the range from -0.5 V to 0.5 V above the supply. The `startup` bench shows that the circuit itself does not hold the state from a supply ramp.

1. Search. The ring's frequency at code 512 is measured in a few bands, and the band nearest 1000 MHz is chosen. One more run measures band 0 in range 0, whose ratio to range 1 scales the ring model's lower range for the Ns that range 1 does not reach inside the DAC (N = 12 at ff_cold).
2. Tuning gains. Three short runs give the DAC step (codes 32 either side of the guess), the gain in the `itail` current with the replica free, and the proportional step between early and late. Three more hold `vbp` by a source at its level in the upper-code run: as it is, 10 mV higher, which gives the gain in `vbp`, and with 5 µA pushed into the diode at `nref`, which gives the gain of the ring's tail mirror. `vbp` is held because the replica sees only `itail` and must not follow a change at `nref`, and because a current pulled from `vbp` meets the filter's 40 to 53 MΩ (5 µA drove it to -0.43 V at ff_cold). The proportional step β is half the frequency difference between late and early, as a phase step per reference cycle.
3. Impulse sensitivity. One transient at the chosen code receives 20 triangular kicks of 0.4 fC (20 ps wide), alternately on `op0` and `on0`, at phases spread over one period. The phase shift of each kick comes from the crossings of `op0 - on0` three periods before it and three periods after a two-period settling time. A Fourier series with three harmonics is fitted to each node. The bench stops if a kick exceeds 1% of the node charge (node capacitance from the kick's own voltage step, times the swing).
4. Ring device noise. The ring is frozen at 12 phases of the cycle from that run: its six outputs are held by voltage sources at the cycle's voltages, and `nref`, `fref` and `vbp` at their means, so that only the ring's own devices are seen. The noise current into `op0` and `on0` is sensed through the holding sources and split into white and flicker parts. The white part is weighted by the square of the sensitivity over the cycle, and the flicker part by the cycle mean of the sensitivity (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC 1998). The three stages count alike.
5. Tail chain. With the ring and `vbp` held, `.noise` refers the noise at `itail` to a current into that pin (bias, DAC and the ring's input diode), and the noise at `fref` to a current into `fast` (proportional path and fast mirror). With `itail` held, it gives the replica's own noise on `vbp` and refers the noise at `nref` to a current into its diode (the tail mirror). The kit's `res_xhigh_po` body is noiseless in ngspice's `.noise`, so the filter resistor's thermal noise is added as a fifth source, `vbp_filter`: the `vbp` run writes the output noise and the noise referred to a current into `vbp`, whose ratio is |Z|² there; a one-pole fit of its four lowest points gives the resistance R, and the density is 4kT|Z|²/R at the deck's temperature (`filter_thermal` in `tools/jitter.py`). Each is turned into frequency noise by its own measured gain (`vbp_filter` by the gain in `vbp`), and the five are added as independent sources.
6. Reference and detector. Slow ramps (200 ns each) find the last point before each input stage of `ref_buffer` and `bbpd` (clock and data) switches, and the stage's large-signal gain between 30% and 70% of its output swing. A DC sweep is not used, because the detector's latches hold no unique DC state and ngspice then needs gmin stepping at every point at ff_cold. `.noise` at that point gives the stage's output noise up to 0.35 over its input's 10 to 90% rise time. That voltage over the gain and over the input's slew is the stage's jitter. The stage outputs are node-set to their ramp levels, because the Schmitt trigger of `ref_buffer` is bistable there.
7. Loop. The detector gain is √(2/π)/σ. The loop has the proportional step and an integral path of 2⁻⁵ of the measured DAC step a cycle, one cycle late, at 50 MHz. σ, the rms phase error at the detector from every source and from the detector's own quantisation, is solved together with the gain. Of the proportional trims (×1, ×2, ×4, ×8) that hold a solution, the one whose bandwidth is nearest 2 MHz is used for the estimate. A trim holds no solution when σ grows past one ring period, because the detector's gain then falls faster than the error it must correct. When no trim holds one, the ×8 trim is held at the gain of a 2 MHz bandwidth and `loop_solved` is 0. The σ that this gives exceeds the σ that the gain implies (`sigma_gain_ps`), so `rj_ps` is then a lower bound.

The step and wake figures come from the logic closed around the fitted models in Icarus (`tb_logic.sv` with `+bench=model`), at every corner: the ring model takes range 1's curve from the search and the tuning runs, and range 0 scaled by the measured ratio. Every N is trained in the range that calibration picks for the part, as the `osc` bench has it: range 1 if it reaches every N from 12 to 20 inside the DAC, else the lowest range that does (range 0 at ff_cold); with no such range each N takes the lowest range that reaches it, and the bench stops if none does. The step runs from N = 16 to 20, and the wake at N = 12 and 20 over eight release phases.

Every `.noise` run uses ngspice's default sparse solver, because KLU gives wrong noise results.

## Figures

| Figure | Meaning |
|---|---|
| `rj_ps` | rms output jitter from 10 kHz to 25 MHz (estimate) |
| `rj_ring_thermal_ps`, `rj_ring_flicker_ps` | share of the ring's own devices |
| `rj_itail_ps` | share of the bias, the DAC and the ring's input diode, at `itail` |
| `rj_tail_mirror_ps` | share of the ring's tail mirror, at `nref` |
| `rj_fast_port_ps` | share of the proportional path and the fast mirror, at `fast` |
| `rj_vbp_ps` | share of the replica, on `vbp` |
| `rj_vbp_filter_ps`, `vbp_filter_mohm` | share of the filter resistor's thermal noise on `vbp`, and its fitted resistance |
| `rj_tail_chain_ps` | the five tail-chain shares together |
| `rj_reference_detector_ps` | share of `ref_buffer` and `bbpd` |
| `rj_quantisation_ps` | share of the detector's quantisation |
| `sigma_ps`, `bandwidth_mhz`, `kp` | solved phase error, bandwidth and proportional trim |
| `loop_solved`, `sigma_gain_ps` | 1 when σ and the gain agree, and the σ that the detector gain implies |
| `itail_noise_pa_1mhz`, `nref_noise_pa_1mhz` | noise current at the `itail` pin and into the `nref` diode at 1 MHz |
| `beta_ps`, `dac_lsb_khz`, `tuning_mhz_per_ua` | measured loop gains |
| `mirror_mhz_per_ua`, `vbp_mhz_per_v` | measured gains of the tail mirror and of `vbp` |
| `isf_rms`, `isf_dc` | impulse sensitivity of `op0`, normalised to its charge swing |
| `model_cpu_s` | CPU time of every ngspice run of the bench |

The squares of the eight shares, `rj_tail_chain_ps` apart, add up to the square of `rj_ps`.

## Limits of the estimate

The reference and detector share is a rough figure. Where the operating point of a bistable stage settles on the saturated branch, its output noise is low, and the share then reads low. The data path is referred through the kit buffer that stands in for the divider's output, and the sense amplifier's own input noise is left out.

The divider (`prescaler`, `counters`), `d2s` and `out_buffer` add no jitter of their own to the estimate. The four tail-chain sources share the bias core, but they are added as if independent. Ring flicker is treated as one slow process per node whose amplitude follows the cycle.

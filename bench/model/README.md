# Model bench

The `model` bench fits the real-number models in `model/` to short transistor runs at one corner, closes the logic around them in Icarus for the step and wake figures, and at tt estimates the random jitter of `clk_out` at 1000 MHz from 10 kHz to 25 MHz. You run it at one corner with

    signoff sim signoff/wandl.toml model --corner tt

Every transistor run goes through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` of that corner, on the schematic netlists. Nothing is cached, and no result is taken from another bench. The bench prints every fitted parameter, `step_error_pct`, `step_overshoot_pct`, `wake_lock_cycles` and `model_cpu_s`, the CPU time of all its ngspice and Icarus runs. At tt it goes on to print `rj_ps` and the share of every source, and writes `doc/phase_noise_tt.png`.

## Fitted models

The oscillator deck (below) runs with its logic levels from sources through kit buffers. A level that changes within a run steps 100 ps after its source's breakpoint.

1. Search. The ring's frequency at code 512 is measured in a few bands of range 1 (20 ps step), and the band nearest 1000 MHz is chosen. One more deck measures bands 0 and 31 in range 0. A smooth curve through the bands of each range, f = F / (1 + c (31 - band)), places the bands that are not measured.
2. Tuning gains. Short runs give the DAC step (codes 32 either side of the guess), the gain in `itail` and the proportional step β between early and late. At tt three more hold `vbp` for the noise estimate (step 5).
3. Tuning curves. For N = 12, 16, 19 and 20 the range (below) and the band nearest N x 50 MHz at code 512 are found on the smooth curve. That band and both neighbours are measured at codes 256, 512 and 768 in one run each, the code stepping at 20 and 32 ns and each frequency taken over whole periods from 4 ns after its step. Where the measured band nearest the target has a neighbour not yet measured, that band is run too. The points are moved from the early decision to the middle of early and late by 1 - β fref.
4. Table. The entry of each of these N is the measured band nearest N x 50 MHz at code 512, with the code at which its measured curve gives N x 50 MHz (linear between the measured codes). The model loop trains its table with these entries, so a model curve that differs from the transistor curve shows in `step_error_pct`.
5. Lags. Two runs at 10 ps, the loop decks' step, give each path's step response. The first steps the band from N = 16's entry to N = 20's at code 512. The second starts with the filter shorts closed (`wake` high), opens them at 18 ns, steps the code by 128 about N = 20's entry at 32 ns and turns the decision from early to late at 50 ns. The switch time is where the driving net crosses half the supply.

Each N is placed in range 1 where range 1 reaches it inside the DAC, else in the lowest range that does, so that the step between Ns that range 1 reaches keeps its range (the logic's table holds no range). At ff_cold this puts N = 12 in range 0. Range 0 is placed by its own bottom and top bands, because it does not follow range 1 scaled: at ff_cold its top band runs near 770 MHz, where range 1 scaled by band 0 would put it near 1000 MHz. The bench stops if an entry falls outside the DAC.

Each step response is fitted as the mean over every ring period of

    before + change (1 - a1 exp(-t / tau1) - a2 exp(-t / tau2))

from the switch on. The period that holds the switch counts with its part after the switch, so a lag shorter than one period still shows through the phase it costs. The band, the DAC code and the short's opening are fitted on the ring's frequency, and the proportional path on `fref`, the gate of the ring's fast mirror, because β moves the frequency by only about 0.03%. A second term is kept where the first leaves an rms error above 0.1% of the change and the second cuts the residual by a fifth, with each share at most 2. Time constants start at a tenth of a period. The fit stops the bench if the change is within ten times the scatter before the switch, or if the response has not settled by the end of the run. The short's opening can be smaller than that, and it is then taken as the mean step with no lag, with a note in the log.

The ring model (`model/wandl_ring_model.sv`) applies each path's step in log frequency at once and leaves each lag share of it behind as a deficit that decays with its time constant. A half period runs at the deficits' mean over the previous half period, so a lag of a fraction of a period costs the right phase. Opening the short moves the frequency by `ring_short_step` until it closes again. Every lag plusarg defaults to zero, and zero time constants or shares are a legal setting (no lag).

Besides the plusargs, the bench prints these figures of the fit:

| Figure | Meaning |
|---|---|
| `fit_worst_pct` | largest distance of a searched band from the smooth curve |
| `fit_<path>_step_pct` | step of each fitted response, relative to its level before the switch (`band`, `short`, `dac`, `itail`, `fast`, `fast_port`) |
| `fit_itail_tau_ns`, `fit_fast_port_tau_ns` | first time constant of `itail` after the DAC step and of the fast port's current after the decision |
| `step_error_pct`, `step_overshoot_pct` | largest frequency error from the 10th divided period after the step from N = 16 to 20, and its overshoot |
| `wake_lock_cycles` | worst wake over eight release phases at N = 12 and 20: reference cycles until the phase error stays within 50 ps |

## Using the fit in another bench

`fit_models(bench)` in `bench/model/run.py` runs steps 1 to 5 on a `Bench` made from the corner's environment and returns the parameters with the tuning gains. `model_plusargs(parameters)` turns the parameters into the model's plusargs (`fit_` figures stay out). Both are the whole interface, so a bench that compares the model with the transistors imports them rather than fitting again in its own way. The step-response and curve functions are in `bench/model/fits.py`.

| Plusarg | Meaning |
|---|---|
| `ring_f0`, `ring_f1`, `ring_band_cap`, `ring_dac_gain`, `ring_b<band>` | smooth curve from the search, for bands without a measured curve |
| `ring_r<range>_b<band>_c<code>` | measured curve point in MHz, at the middle of early and late |
| `prop_beta_ps` | proportional step at kp = 0 |
| `ring_<path>_tau_ns`, `ring_<path>_lag`, `ring_<path>_tau2_ns`, `ring_<path>_lag2` | time constants and lag shares of `band`, `dac`, `fast` and `short` |
| `ring_short_step` | relative frequency step when the filter shorts open |
| `table_range_<N>`, `table_band_<N>`, `table_code_<N>` | table entries from the transistor curves, N = 12, 16, 19 and 20 |

The model does not carry the slow return of `vbp` through the replica's filter after the short opens (a time constant of tens of microseconds), the replica's settling at a wake, the band switch's slow tail of under 1% of its step, or a band lag that depends on which band bits switch. The detector's offset and resolution time, the bias settling and ranges 2 and 3 keep typical values.

## Random-jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is built from simulated sensitivities and device noise on the schematic netlists, and never from the jitter of a noiseless run.

### How the estimate is made

The oscillator deck contains `bias`, `idac`, `ring_core`, `replica_bias` and `prop_path` wired as in the assembly, with its wire loads and both `d2s` copies on `op2`/`on2`. The `d2s` outputs drive kit buffers instead of the prescaler and `out_buffer`, because those do not load the ring and would cost 40% more CPU time. Logic levels come from sources through kit buffers.

Every deck carries the loop decks' nodeset (`nodesets()` in `bench/common/loopdeck.py`), because the kit model of the xhigh_po resistor admits false operating points. Its body resistance falls through zero at high voltage across it (2.7 kV for the 1000 squares of the bias filter) and turns negative beyond, so the resistor can carry a nearly constant current while one end sits at an absurd voltage. The nodeset starts the `gn` and `rn` nodes of each `d2s` at the supply, their level while the ring is stopped, the bias gates `vp` and `vpf` at 0.6 V, and every open band plate of the ring and its hold level `hb` at mid-supply (at ss_hot a plate otherwise settled at 188 V, see `doc/failures.rst`). The bias and both `d2s` copies are placed one level down, under the assembly's instance names `xcontrol` and `xclock`, so that the same node names reach them.

Two false points were seen without it. With only the `d2s` part, the tuning run at code 616 (band 25, early) settled at tt with `vpf` at 4.7e8 V and `vp` at -0.75 V. The bias filter resistor (1000 squares) then carried 0.94 mA, which left `vpf` through `rshunt`, and the ring ran at 2151 MHz with 1.59 mA in `itail`, 192 µA in the fast port and `vbp` at 0.136 V. Without any nodeset, `gn` of a `d2s` settled near 260 V, and that half stayed dead for the whole run, which slowed the ring by 1.5%. A ring run and the kicked run are rejected if `gn` of either copy, `vp` or `vpf` leaves the range from -0.5 V to 0.5 V above the supply. The `startup` bench shows that the circuit itself does not hold the state from a supply ramp.

1. Search. The band and code come from the search of the fit (above).
2. Tuning gains. The DAC step, the gain in the `itail` current with the replica free and the proportional step come from the tuning runs of the fit. Three more runs hold `vbp` by a source at its level in the upper-code run: as it is, 10 mV higher, which gives the gain in `vbp`, and with 5 µA pushed into the diode at `nref`, which gives the gain of the ring's tail mirror. `vbp` is held because the replica sees only `itail` and must not follow a change at `nref`, and because a current pulled from `vbp` meets the filter's 40 to 53 MΩ (5 µA drove it to -0.43 V at ff_cold). The proportional step β is half the frequency difference between late and early, as a phase step per reference cycle.
3. Impulse sensitivity. One transient at the chosen code receives 20 triangular kicks of 0.4 fC (20 ps wide), alternately on `op0` and `on0`, at phases spread over one period. The phase shift of each kick comes from the crossings of `op0 - on0` three periods before it and three periods after a two-period settling time. A Fourier series with three harmonics is fitted to each node. The bench stops if a kick exceeds 1% of the node charge (node capacitance from the kick's own voltage step, times the swing).
4. Ring device noise. The ring is frozen at 12 phases of the cycle from that run: its six outputs are held by voltage sources at the cycle's voltages, and `nref`, `fref` and `vbp` at their means, so that only the ring's own devices are seen. The noise current into `op0` and `on0` is sensed through the holding sources and split into white and flicker parts. The white part is weighted by the square of the sensitivity over the cycle, and the flicker part by the cycle mean of the sensitivity (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC 1998). The three stages count alike.
5. Tail chain. With the ring and `vbp` held, `.noise` refers the noise at `itail` to a current into that pin (bias, DAC and the ring's input diode), and the noise at `fref` to a current into `fast` (proportional path and fast mirror). With `itail` held, it gives the replica's own noise on `vbp` and refers the noise at `nref` to a current into its diode (the tail mirror). The kit's `res_xhigh_po` body is noiseless in ngspice's `.noise`, so the filter resistor's thermal noise is added as a fifth source, `vbp_filter`: the `vbp` run writes the output noise and the noise referred to a current into `vbp`, whose ratio is |Z|² there; a one-pole fit of its four lowest points gives the resistance R, and the density is 4kT|Z|²/R at the deck's temperature (`filter_thermal` in `tools/jitter.py`). Each is turned into frequency noise by its own measured gain (`vbp_filter` by the gain in `vbp`), and the five are added as independent sources.
6. Reference and detector. Slow ramps (200 ns each) find the last point before each input stage of `ref_buffer` and `bbpd` (clock and data) switches, and the stage's large-signal gain between 30% and 70% of its output swing. A DC sweep is not used, because the detector's latches hold no unique DC state and ngspice then needs gmin stepping at every point at ff_cold. `.noise` at that point gives the stage's output noise up to 0.35 over its input's 10 to 90% rise time. That voltage over the gain and over the input's slew is the stage's jitter. The stage outputs are node-set to their ramp levels, because the Schmitt trigger of `ref_buffer` is bistable there.
7. Loop. The detector gain is √(2/π)/σ. The loop has the proportional step and an integral path of 2⁻⁵ of the measured DAC step a cycle, one cycle late, at 50 MHz. σ, the rms phase error at the detector from every source and from the detector's own quantisation, is solved together with the gain. Of the proportional trims (×1, ×2, ×4, ×8) that hold a solution, the one whose bandwidth is nearest 2 MHz is used for the estimate. A trim holds no solution when σ grows past one ring period, because the detector's gain then falls faster than the error it must correct. When no trim holds one, the ×8 trim is held at the gain of a 2 MHz bandwidth and `loop_solved` is 0. The σ that this gives exceeds the σ that the gain implies (`sigma_gain_ps`), so `rj_ps` is then a lower bound.

The step and wake figures come from the logic closed around the fitted models in Icarus (`tb_logic.sv` with `+bench=model`), at every corner, with the table entries of the fit. The step runs from N = 16 to 20, and the wake at N = 12 and 20 over eight release phases.

Every `.noise` run uses ngspice's default sparse solver, because KLU gives wrong noise results.

### Figures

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
| `model_cpu_s` | CPU time of every ngspice and Icarus run of the bench |

The squares of the eight shares, `rj_tail_chain_ps` apart, add up to the square of `rj_ps`.

### Limits of the estimate

The reference and detector share is a rough figure. Where the operating point of a bistable stage settles on the saturated branch, its output noise is low, and the share then reads low. The data path is referred through the kit buffer that stands in for the divider's output, and the sense amplifier's own input noise is left out.

The divider (`prescaler`, `counters`), `d2s` and `out_buffer` add no jitter of their own to the estimate. The four tail-chain sources share the bias core, but they are added as if independent. Ring flicker is treated as one slow process per node whose amplitude follows the cycle.

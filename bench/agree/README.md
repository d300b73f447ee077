# Model agreement

The `agree` bench holds the real-number model of the loop against the whole transistor loop, cycle by cycle. It fits the block models at the corner with the model bench's own runs and fit, then runs the same two events on the model (the logic and the fitted block models in Icarus) and on the transistor loop (the assembly with the logic inside ngspice through `d_cosim`). The first event is a step of N from 20 to 19 with the table's entry. The second is a 150 ps phase step of the reference in lock at N = 20 (1000 MHz). The model is judged by the two rows below.

| Row | Figure | Limit |
|---|---|---|
| model_agreement | `step_error_pct`: largest model-to-transistor difference of the per-cycle frequency over the 40 reference cycles from the step, as a share of the 50 MHz step | 20% |
| model_agreement_phase | `phase_error_pct`: largest model-to-transistor difference of the detector phase error over the 40 reference cycles from the phase step, as a share of 150 ps | 20% |

You run it at one corner with

    signoff sim signoff/wandl.toml agree --corner tt --out build/agree_tt

## How the runs are made

1. Transistor preset and entry. The loop deck's band search (bands 16, 24 and 30 at mid-code, then the bands they point to and their neighbours) finds the bands nearest 1000 MHz and 950 MHz in shared rounds. Three fit runs in each band (two codes with the detector held early, one late) give the code for 1000 MHz, which is the preset at N = 20, and the code for 950 MHz, which is the entry of N = 19 as calibration would write it on this ring. Both loops take this entry, and the log says whether the step changes band at that corner (`step_changes_band`). Every transistor run of the bench keeps a maximum step of 20 ps (50 points a ring period), because the ring's simulated frequency moves with the step control.
2. Placement. A run of the preset shows where the divided edge lands at the first compared reference edge, and the reference is moved from that edge on so that the divided edge meets it, so the loop starts in lock.
3. Compared transistor runs. Both runs go side by side, one ngspice each, from the placed preset. The logic writes N = 19 within the third reference cycle from the first compared edge, the step's 40 compared cycles start at the edge that ends it, and the phase step delays the reference by 150 ps from the second edge after it. Both runs last 45 reference cycles from the first compared edge.
4. Model fit, while the compared runs go. `fit_models` of `bench/model/run.py` measures the bands near 1000 MHz, the tuning curves of the bands that the table uses, the DAC gain, the proportional step and the lags of band, DAC, fast path and filter short on transistor block runs, and `model_plusargs` turns them into the model's plusargs.
5. Model preset and runs. The model bench's block deck drives kit buffers where the loop deck has the prescaler and `out_buffer`, so its ring runs faster at the same setting (0.71% at band 24, code 597 at tt). Every fitted ring frequency of the model is scaled by the ratio of the two at the preset with the filters open, as they are from the second reference edge of every compared run (`model_scale`), and the model starts from the same band and code. `model_entry_mhz` is the scaled model's frequency at the entry of N = 19. The model's reference is moved from the same edge until its divided edge meets it, so both loops start in lock, and the model runs the same two events.

The per-cycle frequency is the ring's count of periods (with fractions) between two reference edges, from `clk_out` on transistors and the ring model's output in the model. The phase error is the divided edge less the reference edge at the detector's inputs. Cycles are aligned by the index of the reference edge that the deck placed, and a missing cycle fails the bench.

## Figures

| Figure | Meaning |
|---|---|
| `step_error_pct`, `phase_error_pct` | the two rows' figures |
| `entry_band`, `entry_code`, `step_changes_band` | the table's entry for N = 19 from the loop deck's fit, and whether it is in another band |
| `model_scale`, `model_entry_mhz` | the model's frequency scale, and its scaled frequency at the entry of N = 19 |
| `step_phase_model_ps`, `step_phase_transistor_ps` | largest phase error in the 40 cycles from the step, on each side |
| `step_phase_difference_ps` | largest difference of the two over those cycles |
| `compared_runs_cpu_s`, `ms_per_point` | CPU time of the two compared runs, and per time point |
| `model_fit_cpu_s`, `transistor_cpu_s`, `agree_cpu_s` | CPU time of the model fit, of every transistor run, and of the whole bench |

The cycle-by-cycle series are written to `agree_step.csv` and `agree_phase.csv` in the run folder.

## Short forms

`--only step` or `--only phase` runs one event alone with the same fit and preset, and `--cycles` shortens it. The benches `agree_step_check` and `agree_phase_check` run these at tt, and judge their figure against the row's limit in `signoff/wandl.limits.toml`. They serve the faults that plant a model with β four times too large and with the detector's decision reversed (`agree_phase_check` at tt), and one with its lags dropped (`agree_step_check` at ss_hot, because at tt the model without lags already met model_agreement).

## Results

These figures come from the `agree` bench in the `.ci/run` of 481a897 on a clean clone (schematic netlists, the model with its fitted curves and lags). That run shared the machine with up to 18 simulations and was stopped after the agree bench had ended at every corner, before the faults.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `step_error_pct` (model_agreement, at most 20%) | 11.285 | 88.900 (not met) | 5.729 |
| `phase_error_pct` (model_agreement_phase, at most 20%) | 18.331 | 4.720 | 9.863 |
| preset at N = 20 (band, code) | 24, 597 | 24, 528 | 20, 572 |
| entry of N = 19 (band, code) | 22, 559 | 22, 529 | 18, 508 |
| `model_scale` | 0.992950 | 0.990581 | 0.997539 |
| `model_entry_mhz` | 950.036 | 950.040 | 950.250 |
| `step_phase_transistor_ps` | 180.7 | 867.1 | 132.5 |
| `compared_runs_cpu_s` | 4833 | 4179 | 5378 |
| `model_fit_cpu_s` | 1849 | 1548 | 1712 |
| `agree_cpu_s` | 8436 | 7226 | 9276 |

Both loops step from 1000 MHz to within 0.03% of 950 MHz in the cycle after the one in which N changes, and from there on their per-cycle frequencies differ by less than 0.4 MHz at every corner. The largest difference falls in that transition cycle at every corner. At ss_hot the transistor ring averages 908.3 MHz over it, against 952.8 MHz in the model, so the transistor loop loses about 870 ps of phase at the band change from 24 to 22 and then slews it back at the proportional step. The fitted band lag of the model does not show that dip (`signoff/pending`). After the 150 ps phase step the model slews back at 2.7, 1.9 and 4.4 ps a cycle over the first nine cycles at tt, ss_hot and ff_cold, and the transistor loop at 3.4, 1.9 and 4.9 ps. The two differ by at most 27.5 ps over the 40 cycles (18.3% at tt).

On an idle machine the bench took 5775 CPU seconds at tt (block run of 0ca751d), 3598 of them in the two compared runs at 25.2 ms a time point. In the CI run above a time point cost 33 to 34 ms.

On copies of the project with the model before its fitted curves and lags, `signoff sim signoff/wandl.toml agree_phase_check --corner tt` printed `phase_error_pct` 47.112% over 10 cycles with the `agree_beta` patch and 30.765% with the `agree_sign` patch, and exited 1 (`model_agreement_phase missed`) each time, in 1911 and 1844 CPU seconds. The short form has not been run on a clean copy or on the present bench, and the `agree_lags` patch has not been run. The three patches are not `[[fault]]` entries of the sign-off yet, because each short form costs about 31 CPU minutes (`fault-agree-model` in `signoff/pending`).

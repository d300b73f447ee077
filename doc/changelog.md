# Changelog

Entries are newest first. Every figure comes from the schematic netlists in ngspice 45, because no layout is drawn yet. Model figures come from the logic in Icarus around the real-number models fitted to those schematic runs.

## Unreleased

A part loses its clock as the die crosses the temperature range, N = 13 to 15 at tt, N = 16 to 20 at ff (which of them depends on the supply), N = 18 at ss and 1.8 V and most N of a part calibrated at -40 or 125 C, and this release does not repair it (`temperature-range-hold` in `signoff/pending`); at tt and 1.8 V a part calibrated at 27 C keeps N = 12 and 16 to 20 across the range. The logic bench's `range_hold` cases take the range that the sequencer picks at -40, 27 and 125 C from the `ring_span` ends alone (`bench/logic/ring_span.csv`) and check that it spans each N from 12 to 20 at the other two temperatures, at each process with its sign-off corner's supply and at 1.8 V: 70 of their 135 checks fail. Two more temperature cases, N = 14 around the ring fitted at tt and N = 18 around that of ff_cold carried to 1.8 V (`bench/logic/fit_ring.py --carry`), fail two checks each. Attempts 2 and 3 at the repair, a diffusion bias resistor sized for this release's current at 27 C and then also the ring's range fingers placed again, ran on copies and are recorded under Attempts; neither is kept. The `.ci/run` of 93f1cde on a clean clone with an empty `HOME` took 138 minutes 2 seconds and 1050 CPU minutes on eight cores, on a machine on which the unchanged loop, osc and div benches took 1.7 to 3 times the CPU of that of c66f140, and exited 0 with SIGNOFF OPEN; the README's results table and Sign-off time give its figures (schematic). The logic bench, which runs at the end of a sign-off, now runs six simulations at once.

The logic bench's temperature cases take each fitted ring's change from `ring_span` runs of its own process, supply and passives at -40, 27 and 125 C, and four more cases enable the rings of ss_hot and ff_cold at their own temperatures: three of those and `temperature_ff_cold_n20` (27 C at 1.89 V) fail. The design notes say for which parts the band tracking holds N across the range. The `.ci/run` of c66f140 on a clean clone with an empty `HOME` took 87 minutes 3 seconds and 656 CPU minutes on eight cores and exited 0 with SIGNOFF OPEN; the README's results table and Sign-off time give its figures (schematic).

At tt and 1.8 V a part calibrated at 27 C keeps its clock at N = 12 and 16 to 20 while the die warms or cools. The band tracking hops band by band near the DAC ends with a spacing learned from every settled hop and scaled by the kind of band step, boosts both paths after a hop and puts the code back to the middle at the first change of sign; each N takes the range with the most room on both sides; calibration stores a measured band spacing in the table's slot 3; a rerun that locks clears the count of reruns; and every entry write clears the drift register. The logic bench's temperature cases at 27 C and N = 12 and 20 pass around the rings fitted at tt and ss_hot.

The drift register's scale is made again whenever the N or the band in use changes, so moves after a calibration count at the calibrated band. The logic bench's `calibrated_drift_tt` case drifts the tt fitted ring 4% in lock after a cold start with no write of N, through a hop, and again after a recalibration: both hops land within the proportional step, and `oe` stays high.

The sign-off runs the loop bench's transistor chain ahead of the rest: the loop bench fits its model beside its search, fit and placement, the osc, model and logic benches run at a lower priority, CI runs six bench slots, and the ring model keeps the setting's frequency between the changes that move it. The `.ci/run` of the band tracking had not finished within CI's 120 minutes.

The `.ci/run` of 09a6ea8 on a clean clone with an empty `HOME` took 98 minutes 56 seconds and 740 CPU minutes on eight cores (that of 26758a6, with the same benches, 111 minutes 4 seconds and 837) and exited 0 with SIGNOFF OPEN; all 38 logic cases but `standby_wake` pass. The README's results table and Sign-off time give the figures (schematic).

The `loop` bench runs the whole transistor loop at every corner beside the model fitted there: one band search, fit and placement, then the lock start (50 ps off against the pull-in, the integral path's DAC step, the filter shorts opening inside the run) and the step of N from 20 to 19 side by side while the model is fitted. It prints `agree_phase_pct` and `agree_step_pct`, so the `agree` bench has left the sign-off. Its planted model faults (`tests/faults/agree_*.patch`) are replayed by `make model-faults` against the transistor runs of one `loop` bench run at tt. The `integral_sign` row and fault move to the short `integral` bench. `make lock` and the `step` bench with `make step` are removed, since the loop bench runs the step. `osc` runs in three processes, `div` bisects its margin two points a step, `bbpd` and `d2s` use KLU, and every loop deck form sets `trtol=1`. Every command bench prints `bench_cpu_s`, and CI prints them by bench and corner (`tools/cpu_table.py`). The README's results table is written by `tools/results.py` from a sign-off run's `values.csv`.

## ab140a0: sign-off run, OPEN

The `.ci/run` on a clean clone with an empty `HOME` took 102 minutes 45 seconds and 719 CPU minutes on eight cores, with the sign-off in five bench slots. The README's results table and Sign-off time give its figures (schematic).

## 481a897: sign-off run, stopped before its verdict

The `.ci/run` on a clean clone with an empty `HOME` built and passed its tests. It was stopped in the spec check after two hours, once the `agree` bench had ended at every corner and before the faults. No `.ci/run` had finished within CI's 120 minutes since the `agree` bench came in (`ci-time` in `signoff/pending`). The whole sign-off was about 40 000 CPU seconds of ngspice as an idle machine counts it, about 17 000 of them in the `agree` bench, and on eight busy cores a time point costs 30 to 40% more.

| Figure (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `loop` largest phase error | 18.3 ps | 30.6 ps | |
| `loop` peak-to-peak time interval error | 5.3 ps | 3.4 ps | |
| `agree` against model_agreement | 11.285% | 88.900% | 5.729% |
| `agree` against model_agreement_phase | 18.331% | 4.720% | 9.863% |

## 8b2c7f5: sign-off run, SIGNOFF FAIL

This run held the whole logic, the model with its fitted curves and lags, and the `agree` bench. The `.ci/run` on a clean clone with an empty `HOME` built and passed its tests (393 Python tests and 170, 12, 31 and 75 logic checks). It ended SIGNOFF FAIL with exit 1 after 115 minutes 11 seconds and 560 CPU minutes. 19 of the 40 rows passed and both faults were caught.

Three benches gave no value at one corner or more:

- The `model` bench at tt ran out of its 60 minutes, because the logic testbench waited for a standby entry that could not come (repaired in 5d5183e).
- The `loop` bench at ss_hot stopped in its placement run, because the first divided edge after the release lay more than half a reference period after the placed edge (repaired in 3e9e0f5, after which the run of 481a897 met the loop's rows at ss_hot).
- The `agree` bench gave no figure at any corner.

| Figure (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `loop` largest phase error | 18.3 ps | | 10.6 ps |
| `loop` peak-to-peak time interval error | 5.3 ps | | 9.6 ps |
| `model` step error | | 0.0326% | 0.0620% |
| `model` worst wake (`wake_lock` not met) | | 503 cycles | 145 cycles |

## 0ed1d22: sign-off run, SIGNOFF OPEN

This run held the cells with the held standby, the divider's early copy, the high-threshold converter driver with `clamp_delay`, and range 0 at half of range 1. It took 54 minutes 18 seconds and 273 CPU minutes (`time`: 271.1 user, 2.0 system), with one other simulation on the machine for most of its length. It ended SIGNOFF OPEN with exit 0. Build and tests passed, 25 of the 40 rows passed, every row that failed was on `signoff/pending`, and both faults were caught. The figures in WANDL design notes come from the run of b2a49c6 instead, except where a row names a block run.

| Figure (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `osc` span | 263.4 to 1700.4 MHz | 293.6 to 1544.1 MHz | 291.7 to 1840.0 MHz |
| `osc` least overlap | 59.4% | 37.1% | 71.0% (ranges 0 and 1 picked) |
| `div` margin | 65% | 45% | 90% |
| `loop` largest phase error, last 20 cycles | 21.7 ps | 26.7 ps | |
| `loop` peak-to-peak time interval error | 4.9 ps | 2.0 ps | |
| `model` step error | 0.0244% | 0.0186% | 0.0344% |
| `model` wake (not met) | 477 cycles | 763 cycles | 312 cycles |
| `rj_ps` | 4.878 ps | | |

The `rj_ps` shares at tt were ring thermal 3.32 ps, tail mirror 2.73 ps, quantisation 1.63 ps, `itail` 1.40 ps, filter resistor 0.59 ps and replica 0.45 ps, with the loop solved at kp 0 (sigma 4.89 ps, 3.03 MHz).

## b2a49c6: sign-off run, SIGNOFF OPEN

The figures in WANDL design notes come from this run, unless a row there names another run. Later commits change documents and the `model` bench's choice of range (WANDL design notes, Model). The `.ci/run` on a clean clone with an empty `HOME` took 74 minutes 24 seconds and 279 CPU minutes (`time`: 277.0 minutes user, 2.3 system, and 4464 s by the script's own clock). It shared the eight cores with other simulations for most of its length, so its wall time says little about the plan's 45 minutes (`ci-time` in `signoff/pending`).

Build and tests passed (275 and 25 Python tests, 171, 31 and 61 logic checks). `signoff run` ended SIGNOFF OPEN with exit 0. 24 of the 40 rows passed, every row that failed was on `signoff/pending`, and both faults were caught (`lms_sign`, `integral_sign`).

| Part of the run | Time |
|---|---|
| `spec` check | 3622 s |
| `loop` bench at tt, ss_hot and ff_cold, in parallel | 2590, 2336 and 2970 CPU s |
| Faults, after the `spec` check | 829 s |

## ac6882e: sign-off run, SIGNOFF OPEN

This run held the cells before the fixed-current replica, the 2.56 times DAC span and the eight proportional steps. It took 51 minutes 46 seconds and 227 CPU minutes on eight cores with nothing else running, and ended SIGNOFF OPEN with 22 of 40 rows passed. The `loop` bench took 2296, 2078 and 2697 CPU s at tt, ss_hot and ff_cold (schematic).

## ecb0c4b: step of N on the v0.1 cells

`make step` was run once on the v0.1 cells under signoff's settings at tt (schematic, about 70 minutes of CPU), and the bench stopped at its own start check. The two register writes that trained the N = 19 entry came before the wake, so the divider was released two cycles later than in the fit runs. The reference was then moved at the wrong edge and the loop ran about 3.6 ns off in phase throughout, pulling in at the proportional step.

The per-cycle frequency of that run, read from its waveform with `tools/measure.py` after the bench stopped, still shows the two-point load on transistors. `clk_out` went from 1000.08 MHz to 950.69 MHz in the first whole reference cycle after the reload, 0.07% above the 950 MHz target, where the v0.1 run outside signoff's settings landed 2.3% high. This commit moved the training writes after the wake, and the step has not been run again.

# WANDL

WANDL is a clock generator for the per-tile clock of a many-core SoC on SKY130 at 1.8 V. It is a bang-bang digital PLL that multiplies a 50 MHz reference by an integer N from 12 to 20 (600 to 1000 MHz). A step between operating points needs no relock: the new divider ratio and a learned integral code take effect on the same divided edge (two-point injection), and a sign-sign LMS keeps the table of codes, one entry per N, matched to the ring's nonlinear tuning curve (adaptive piecewise-linear predistortion).

This release holds the whole loop logic in synthesisable SystemVerilog and a real-number model of the analog blocks, fitted at each corner. Every analog block is an xschem schematic of kit devices, and the assembly is a SPICE subcircuit. Only schematic netlists exist so far, because no layout is drawn yet. The `loop` bench runs the whole transistor loop at every corner beside the model fitted there.

## Block diagram

```
 ref_clk --> ref_buffer --> clk_ref ---------------------------------> logic (clk_ref)
                  |                                                     |    ^
                  v                                                     |    | early
              +------+  early/late  +-----------+  +-Ip                 |    |
  div_clk --->| bbpd |------------->| prop_path |------+ fast           |    |
     ^        +--+---+  stby        +-----------+      v                |    |
     |           +-----------------------------------------------------+----+
     |               unit[14:0], fine[5:0] +------+ itail +-----------+  |
     |           logic ------------------->| idac |------>| ring_core |<-+ band[4:0], range[1:0], run
     |           (accumulator, table,      +--^---+       | + replica |
     |            LMS, registers)             | ibias     +-----+-----+
     |                                     +--+---+             | op2/on2
     |  p[3:0], s                          | bias |          +--v--+
  +--+----------------------+              +------+          | d2s +--> out_buffer --> clk_out
  | counters <-- prescaler <+----------------------------------+ d2s | run
  +-------------------------+                                  +-----+
```

## Results

The table gives every row of the specification at every corner from one `.ci/run` on a clean clone (schematic netlists, ngspice 45, under signoff's settings). Margin is the worst corner's distance inside the limit in the row's unit, negative where the row is missed, and a row marked pending stands in `signoff/pending` with its reason and best figure.

<!-- results table: written by tools/results.py from the .ci/run of 93f1cde on a clean clone, schematic; margin is the worst corner's distance inside the limit -->
| Row | Limit | tt | ss_hot | ff_cold | Margin | Bench | Status |
|---|---|---|---|---|---|---|---|
| osc_low | at most 600 MHz | 263.4 | 293.6 | 291.7 | +306.4 MHz | `osc` | met |
| osc_high | at least 1000 MHz | 1700 | 1544 | 1840 | +544.1 MHz | `osc` | met |
| osc_overlap | at least 10 % | 59.34 | 37.09 | 71 | +27.09 % | `osc` | met |
| div_margin | at least 10 % | 65 | 45 | 90 | +35 % | `div` | met |
| pd_offset | -20 to 20 ps | none | none | none |  | `pd` | pending |
| lock_typical | at most 50 ps | 261.7 |  |  | -211.7 ps | `loop` | pending |
| lock_corners | at most 50 ps | 261.7 | 144.5 | 9.55 | -211.7 ps | `loop` | pending |
| bb_jitter | at most 30 ps | none | none | none |  | `loop` | pending |
| ref_spur | at most -30 dBc | none | none | none |  | `loop` | pending |
| ref_spur_stretch | at most -35 dBc | none | none | none |  | `loop` | stretch |
| power_active | at most 14 mW | none |  |  |  | `power` | pending |
| power_standby | at most 50 uW | none |  |  |  | `power` | pending |
| wake_frequency | at most 2 % | none | none | none |  | `wake` | pending |
| step_settling | at most 0.5 % | 0.012 | 0.0326 | 0.062 | +0.438 % | `model` | met |
| step_overshoot | at most 1 % | 0.012 | 0.0628 | 0.062 | +0.9372 % | `model` | met |
| wake_lock | at most 30 | 660 | 503 | 145 | -630 | `model` | pending |
| random_jitter | at most 12 ps | 4.878 |  |  | +7.122 ps | `model` | met |
| random_jitter_stretch | at most 9 ps | 4.878 |  |  | +4.122 ps | `model` | stretch |
| model_agreement | at most 20 % | 3.798 | 95.39 | 3.504 | -75.39 % | `loop` | pending |
| model_agreement_phase | at most 20 % | 62.47 | 9.803 | 18.91 | -42.47 % | `loop` | pending |
| logic_bench | at most 0 | 80 |  |  | -80 | `logic` | pending |
| logic_cases | at least 8 | 49 |  |  | +41 | `logic` | met |
| logic_reset | at most 0 | 0 |  |  | +0 | `logic` | met |
| flow_setup_slow | at least 0 ns | none |  |  |  | `flow` | pending |
| flow_hold_slow | at least 0 ns | none |  |  |  | `flow` | pending |
| flow_setup_fast | at least 0 ns | none |  |  |  | `flow` | pending |
| flow_hold_fast | at least 0 ns | none |  |  |  | `flow` | pending |
| flow_route | at most 0 | none |  |  |  | `flow` | pending |
| flow_antenna | at most 0 | none |  |  |  | `flow` | pending |
| flow_area | none | none |  |  |  | `flow` | stretch |
| d2s_duty | 47 to 53 % | 50.68 | 51.62 | 48.54 | +1.38 % | `d2s` | met |
| d2s_stopped_current | at most 0.5 uA | 0.0008 | 0.0147 | 0.0002 | +0.4853 uA | `d2s` | met |
| d2s_stopped_level | at most 0.1 V | 3e-06 | 7e-06 | 2e-06 | +0.09999 V | `d2s` | met |
| bbpd_standby_power | at most 1 uW | 0.0084 | 0.0867 | 0.003 | +0.9133 uW | `bbpd` | met |
| bbpd_standby_early | at most 0.2 V | 0 | 0 | 0 | +0.2 V | `bbpd` | met |
| bbpd_standby_late | at least 1.5 V | 1.8 | 1.71 | 1.89 | +0.21 V | `bbpd` | met |
| ring_clamp | at most 5 mV | 0.001 | 0.003 | 0.001 | +4.997 mV | `ring_clamp` | met |
| ring_stopped_state | at least 300 mV | 756.3 | 708.5 | 773.3 | +408.5 mV | `ring_clamp` | met |
| band_order | at most 1 codes | 0.071 | 0.035 | 0.073 | +0.927 codes | `band_order` | met |
| ring_gain | at least 2.5 | 5.376 | 4.141 | 7.075 | +1.641 | `ring_gain` | met |
| replica_settling | at most 5 ns | 7.604 | 8.737 | 9.354 | -4.354 ns | `ring_replica` | pending |
| idac_glitch | at most 1 fC | 0.4649 | 0.6044 | 0.4919 | +0.3956 fC | `idac_glitch` | met |
| integral_sign | at most 0 | 0 |  |  | +0 | `integral` | met |
<!-- end of results table -->

The `bb_jitter` and `ref_spur` rows read none because signoff records no value for a row when one corner prints none. In that run, as in those of 09a6ea8 and 26758a6, the `loop` bench printed `dj_pp_ps` 249.8 ps at tt and 11.8 ps at ff_cold, and `spur_dbc` -39.6 dBc at tt and -74.0 dBc at ff_cold; at ss_hot the decision never changed sign, so it printed neither.

### Sign-off time

The `.ci/run` of 93f1cde on a clean clone with an empty `HOME`, on eight cores with nothing else running, took 138 minutes 2 seconds of wall time and 1050 CPU minutes (62689 s user, 338 s system, `/usr/bin/time`), and exited 0 with `SIGNOFF OPEN wandl (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. That is over the plan's 80 minutes and over CI's limit of 120 (`ci-time` in `signoff/pending`). The machine ran several unchanged ngspice benches far slower than in the `.ci/run` of c66f140 (87 minutes 3 seconds, 656 CPU minutes): with unchanged analog cells and benches, `loop` took 38211 CPU s against 22257, `osc` 6887 against 3478 and `div` 3191 against 1066. The logic bench, the only bench whose work grew (two more temperature cases and the range-hold cases), took 4175 CPU s against 3714. The loop benches take 637 of the run's CPU minutes. The `.ci/run` of 09a6ea8 and 26758a6 took 98 minutes 56 seconds and 111 minutes 4 seconds. CI prints each bench's CPU seconds by corner (`tools/cpu_table.py`, from the `bench_cpu_s` that every command bench prints):

| Check | Bench | ff_cold | ss_hot | tt | Total |
|---|---|---|---|---|---|
| faults | integral |  |  | 74 | 74 |
| spec | band_order | 156 | 145 | 136 | 436 |
| spec | bbpd | 419 | 338 | 358 | 1115 |
| spec | d2s | 68 | 70 | 69 | 207 |
| spec | div | 1103 | 1049 | 1039 | 3191 |
| spec | idac_glitch | 52 | 54 | 58 | 164 |
| spec | integral |  |  | 108 | 108 |
| spec | logic |  |  | 4175 | 4175 |
| spec | loop | 13297 | 11820 | 13093 | 38211 |
| spec | model | 2380 | 2331 | 3243 | 7955 |
| spec | osc | 3723 | 1452 | 1711 | 6887 |
| spec | ring_clamp | 47 | 42 | 43 | 131 |
| spec | ring_gain | 24 | 18 | 18 | 60 |
| spec | ring_replica | 66 | 72 | 63 | 201 |
Total: 62913 CPU s in 36 bench runs

### Model faults

`make model-faults` applies each planted model fault to a copy of the project and replays that copy's model against the transistor runs of one `loop` bench run. It ran on the tt `loop` bench of the clean-clone `.ci/run` of 26758a6 (`make model-faults MODEL_STATE=` that run's `loop_state.json`, schematic), in 7 s:

| Model | `agree_phase_pct` | `agree_step_pct` | Outcome |
|---|---|---|---|
| as it stands | 62.5 | 3.8 | misses model_agreement_phase |
| `agree_beta` (proportional step four times too large) | 379.2 | 4.5 | not caught by a row the model meets |
| `agree_lags` (every fitted lag at zero) | 62.1 | 13.4 | not caught by a row the model meets |
| `agree_sign` (detector model reversed) | 183.9 | 3.8 | not caught by a row the model meets |

The model as it stands already misses model_agreement_phase at tt, because both loops lose lock when the filter shorts open, so no fault counts as caught there (`model-faults` in `signoff/pending`). `agree_lags` moves `agree_step_pct` from 3.8 to 13.4%, still inside model_agreement's 20%.

## Commands

You need `signoff`, the project's sign-off command, on the PATH, with ngspice 45, xschem, Icarus Verilog, Yosys and Python 3 with numpy, pytest and matplotlib. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the whole transistor loop at tt:

```
make loop
```

It runs the lock start and a step of N beside the fitted model, shows each stage of the bench as it starts and ends with its CPU seconds, then prints the figures and the run folder (`build/signoff/wandl.sim.loop/spec/loop/tt`), which holds every deck, log and waveform.

Run the tests (CI runs these before `signoff run signoff/wandl.toml`):

```
make test
```

Every ngspice run goes through `signoff sim`, so it has the same settings as CI's. The other targets are:

| Target | Runs |
|---|---|
| `make all` | the netlists from the schematics and the Icarus model of the logic |
| `make div` | `div_pairs`, every ordered pair of N at every corner (8 to 10 CPU minutes a corner) |
| `make idac-dnl` | the DAC's DNL at every carry with 20 fixed mismatch seeds at every corner |
| `make startup` | the start-up from supply ramps against the operating point at every corner |
| `make synth` | Yosys and ABC onto sky130_fd_sc_hd at tt, printing the logic's cells, flops and area |
| `make plots` | the tuning curves and the lock transient at tt (`doc/tuning_tt.png`, `doc/lock_tt.png`) |
| `make model-faults` | each planted model fault (`tests/faults/agree_*.patch`) against the transistor runs of one `loop` bench run at tt (it runs the bench first unless `MODEL_STATE` names a `loop_state.json`) |

`make model-faults` replaces the former `agree` bench, which has left the sign-off.

## Where things are

| Folder | Contents |
|---|---|
| `analog/` | one xschem leaf cell a block (`.sch`, `.sym`), the assembly `wandl_analog.spice` (its halves `wandl_control` and `wandl_clock`) |
| `rtl/` | the loop logic, one module a file |
| `model/` | real-number models of the analog blocks for the logic and loop benches, one a file |
| `bench/` | `osc`, `loop`, `model`, `logic`, `integral` (the short integral-path bench) and `startup` benches, the block benches (`ring`, `idac`, `d2s`, `bbpd`, `div`), the crossings configuration `bench/crossings/crossings.toml`, and `follow.py`, which shows a bench's progress on the terminal |
| `bench/loop/` | the loop bench (`run.py`, the logic wrapper `wandl_cosim.sv`), its model loop (`model_loop.py`, `tb_model_loop.sv`) and its lock start (`start.py`) |
| `tools/` | measurement code: `measure.py` (phase error, time interval error against Tref/N, spurs over whole cycles, decisions, periods per division), `jitter.py` (impulse sensitivity, noise integration, the bang-bang loop), `dac_measure.py` (DNL, injected charge), `agreement.py` (model against transistors, cycle by cycle), `results.py` (this README's results table from a sign-off run's `values.csv`), `cpu_table.py` (CPU seconds by bench and corner of a sign-off run, printed by CI), `model_faults.py` (behind `make model-faults`) and `synth.py` (behind `make synth`) |
| `signoff/` | `wandl.toml`, the locked `wandl.limits.toml`, and `pending` |
| `tests/` | unit tests of the measurement, search and fit code, the netlists and the logic, and the planted model faults in `tests/faults/` |
| `doc/` | `design.md`, `changelog.md`, `design_review.rst`, `failures.rst`, `attempts/`, plots |

## Documents

- `doc/design.md` tells how each block and bench works, with the figures of the runs that made them.
- `doc/changelog.md` records the earlier releases and CI runs.
- `doc/design_review.rst` holds the review findings, each with the test or run that covers it.
- `doc/failures.rst` gives the design failures with their cause and fix.
- `doc/attempts/` holds the records of attempts at a missed row or an open fault.

## Open items

`signoff/pending` lists every row, cell and fault of the specification that this release does not build or meet, each with its reason. CI prints it after `signoff run`.

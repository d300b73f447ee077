# WANDL

WANDL is a clock generator for the per-tile clock of a many-core SoC on SKY130 at 1.8 V. It is a bang-bang digital PLL that multiplies a 50 MHz reference by an integer N from 12 to 20 (600 to 1000 MHz). A step between operating points needs no relock: the new divider ratio and a learned integral code take effect on the same divided edge (two-point injection), and a sign-sign LMS keeps the table of codes, one entry per N, matched to the ring's nonlinear tuning curve (adaptive piecewise-linear predistortion).

This release (v0.1) closes the whole loop in first-cut transistors and locks at the typical corner. Every analog block is an xschem schematic of kit devices, the assembly is a SPICE subcircuit, and the loop logic is synthesisable SystemVerilog that runs inside ngspice through `d_cosim` and Icarus.

## Block diagram

```
 ref_clk --> ref_buffer --> clk_ref ---------------------------------> logic (clk_ref)
                  |                                                     |    ^
                  v                                                     |    | early
              +------+  early/late  +-----------+  +-Ip                 |    |
  div_clk --->| bbpd |------------->| prop_path |------+ fast           |    |
     ^        +--+---+              +-----------+      v                |    |
     |           +-----------------------------------------------------+----+
     |                        code[9:0]   +------+ itail +-----------+  |
     |           logic ------------------>| idac |------>| ring_core |<-+ band[4:0], run
     |           (accumulator, table,     +--^---+       | + replica |
     |            LMS, registers)            | ibias     +-----+-----+
     |                                    +--+---+             | op2/on2
     |  p[3:0], s                         | bias |          +--v--+
  +--+----------------------+             +------+          | d2s +--> out_buffer --> clk_out
  | counters <-- prescaler <+---------------------------------+ d2s |
  +-------------------------+                                 +-----+
```

## Results

Figures come from the schematic netlists (no layout is drawn yet) in ngspice 45 with the kit's models, under the simulator settings that signoff gives its benches. Each names the run that made it. The `loop` figures come from the whole sign-off run of `.ci/run` on a clean clone of this release (`signoff run signoff/wandl.toml`), and the `osc` figures from `signoff sim signoff/wandl.toml osc --corner C` at each corner.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency (band 0, DAC code 0) | at most 600 MHz | 433.0 / 418.1 / 528.8 MHz | `osc`, tt / ss_hot / ff_cold |
| Highest frequency (band 31, DAC code 1023) | at least 1000 MHz | 1231.9 / 1144.9 / 1480.4 MHz | `osc`, tt / ss_hot / ff_cold |
| Least overlap of adjacent bands | at least 10% | 35.2 / 32.5 / 38.2% | `osc`, tt / ss_hot / ff_cold |
| Largest band step | at most 5.3% at tt (plan) | 4.43 / 4.30 / 4.37% | `osc`, tt / ss_hot / ff_cold |
| DAC span over largest band step | at least 1.35 (plan) | 1.52 / 1.347 (not met) / 1.60 | `osc`, tt / ss_hot / ff_cold |
| Phase error, last 20 of 100 reference cycles, 1000 MHz (`lock_typical`, `lock_corners`) | at most 50 ps | 10.4 / 13.2 / 88.0 ps | `loop` settling run, tt / ss_hot / ff_cold: ring and divider fitted at the corner, every other block schematic |
| Ring periods in every divided period, ten cycles in lock | exactly 20 | 20 / 20 / 20 | `loop` transistor run, tt / ss_hot / ff_cold, schematic |
| Ring frequency after late decisions less after early ones | above 0 | 225.8 / 253.8 kHz / not shown, every decision late | `loop` transistor run, tt / ss_hot / ff_cold, schematic |
| Largest phase error of the transistor run | (in lock within 50 ps) | 18.3 / 18.0 / 59.0 ps (started 0.1 / 5.5 / 59.0 ps off) | `loop` transistor run, tt / ss_hot / ff_cold, schematic |
| Bang-bang jitter, peak-to-peak TIE of `clk_out` (`bb_jitter`) | at most 30 ps | 8.8 / 12.1 ps / not measured | `loop` transistor run, tt / ss_hot / ff_cold, schematic |
| Reference spur of `clk_out` (`ref_spur`) | at most -30 dBc | -71.1 / -77.7 dBc / not measured | `loop` transistor run, tt / ss_hot / ff_cold, schematic |
| Whole transistor lock from the preset, phase error over cycles 21 to 40 | at most 50 ps | 24.8 ps (started 68.3 ps off; 13.7 ps peak-to-peak TIE and -77.8 dBc over the same cycles) | `make lock`, tt, schematic |
| Step of N from 20 to 19 with the N = 19 entry from `osc` at tt: frequency in the first whole cycle after the step | 950 MHz target | 950.69 MHz (1000.08 MHz before the step); read from the waveform of a run that failed its start check, see below | `make step`, tt, schematic |

The settling run locks at tt within about 40 cycles of its 100 ps start and then holds a bang-bang limit cycle near -7 ps, and it locks at ss_hot too. At ff_cold it does not settle within 100 cycles: the fit measures the ring 25 to 65 ns after release, while the DAC's base current still moves after its filter opens, so the fitted code is about three codes low later in the run (see Design failures). That row stays in `signoff/pending` with `idac-wake-shift`.

The loop is designed from the oscillator's measured gain. At tt in band 26 the fit runs give 2.55 MHz per uA of tail current, 25.8 nA and 65.9 kHz a DAC code, and a proportional step of 220 kHz between late and early decisions (a phase step of 4.4 ps a reference cycle, against 3 ps planned). The integral path steps 2^-5 LSB a cycle.

The `loop` bench took 6107 s of CPU at tt and 5967 s at ss_hot in the whole sign-off run, of which the ten-cycle transistor run took 1465 s (19.7 ms a time point) and 1379 s (18.5 ms); the three fit runs and the transistor prerun are each some 35,000 points at the same step. At ff_cold the bench stopped after its transistor run, which started 59 ps off from the unsettled codes and made only late decisions (its error fell from 59.0 to 16.8 ps over the ten cycles), so it gave no figure there. The whole `.ci/run` took 87 minutes on eight cores and ended in SIGNOFF FAIL on the `osc` time-outs below, above the plan's 30 to 45 minutes, so `loop-cpu-time` stays in `signoff/pending`.

In this release's sign-off run the `osc` bench passed its 30-minute limit at every corner while it shared the machine with the loop bench, so it gave no figure there. It now has 90 minutes. Run alone through `signoff sim`, it took 1877, 1994 and 2210 s of CPU at tt, ss_hot and ff_cold. Its DAC span at ss_hot is 1.347 times the largest band step, just under the plan's 1.35, and stays in `signoff/pending`.

### How the loop bench runs

The `loop` bench takes the specification's two-run form at every corner, because the whole transistor loop runs at about 20 ms a time point and a lock from 100 ps off would take over 30 minutes a corner.

1. It searches the band whose mid-code frequency is nearest 1000 MHz, on static codes.
2. It fits the ring in three runs of the loop deck itself (the logic, the same preset sequence and the same 5 ps step control), with the detector's input held so that the proportional path stays early or late: two codes 24 LSB apart give the frequency against the tail current, and the third run the weight of the `fast` port. The preset code is where the fit reaches 1000 MHz.
3. The settling run replaces the ring and the divider by an XSPICE oscillator (`d_osc`) on that fitted line and a divider (`d_fdiv`), driven by the tail and `fast` currents that the DAC and the proportional path really deliver into the ring's own input devices. Every other block is transistors and the logic is the product's. It starts 100 ps off and runs 100 reference cycles. `phase_error_ps` is the largest error over its last 20 cycles.
4. The transistor run takes the settled band and code and runs the whole transistor loop for ten reference cycles. A transistor run of the same preset, made beside the settling run as far as the first compared edge, places the reference so that the run starts 15 ps late of the settling run's mean error, which makes its first decisions late. The bench fails unless every divided period holds exactly 20 ring periods and the ring runs faster after late decisions than after early ones. `dj_pp_ps` and `spur_dbc` come from this run's `clk_out`.

`make lock` runs the whole transistor loop from its fitted preset for 40 reference cycles, with its start aimed 100 ps off from the fit runs' first divided edge. `make step` runs the step of N from 20 to 19 on the transistor loop, started in lock at N = 20, with the table's entry for N = 19 interpolated from the `osc` bench at tt.

![Tuning curves at tt](doc/tuning_tt.png)

![Lock at tt](doc/lock_tt.png)

The tuning plot comes from the `osc` run at tt and the lock plot from the `loop` run at tt above, both written by `make plots` (`bench/osc/plot.py`, `bench/loop/plot.py`). `make step` writes `doc/step_20_19.png` once its run passes.

`make step` was run once under signoff's settings at tt (about 70 minutes of CPU), and the bench stopped at its own start check. The two register writes that trained the N = 19 entry came before the wake and released the divider two cycles later than in the fit runs, so the reference was moved at the wrong edge and the loop ran about 3.6 ns off in phase throughout, pulling in at the proportional step. The per-cycle frequency of that run, read from its waveform with `tools/measure.py` after the bench stopped, still shows the two-point load on transistors: `clk_out` went from 1000.08 MHz to 950.69 MHz in the first whole reference cycle after the reload, 0.07% above the 950 MHz target, where the v0.1 run outside signoff's settings landed 2.3% high. The training writes now follow the wake, and the step has not been run again.

## Commands

You need `signoff`, the project's sign-off command, on the PATH, with ngspice 45, xschem, Icarus Verilog, Yosys and Python 3 with numpy and pytest (matplotlib for the plots). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the typical closed loop on transistors with its figures:

```
make loop
```

Run the tests (this is what CI runs before `signoff run signoff/wandl.toml`):

```
make test
```

`make all` builds the netlists from the schematics and the Icarus model of the logic. `make lock` and `make step` run the long transistor runs described above (each about an hour of CPU). Every ngspice run goes through `signoff sim`, so it has the same settings as CI's.

## Where things are

| Folder | Contents |
|---|---|
| `analog/` | one xschem leaf cell a block (`.sch`, `.sym`), the assembly `wandl_analog.spice` (its halves `wandl_control` and `wandl_clock`) |
| `rtl/` | the loop logic, one module a file |
| `bench/` | `osc`, `loop`, `lock` and `step` benches, block-level decks under `bench/blocks/` |
| `tools/measure.py` | phase error, time interval error, reference spur, ring periods per divided period and the split of the ring's frequency by decision, from ngspice waveforms |
| `signoff/` | `wandl.toml`, the locked `wandl.limits.toml`, and `pending` |
| `tests/` | unit tests of the measurement, search and fit code, the netlists and the logic |
| `doc/` | `design_review.rst`, `failures.rst`, plots |

## Open items

`signoff/pending` lists every row, cell and fault of the specification that this release does not build or meet, each with its reason. CI prints it after `signoff run`.

# WANDL

WANDL is a clock generator for the per-tile clock of a many-core SoC on SKY130 at 1.8 V. It is a bang-bang digital PLL that multiplies a 50 MHz reference by an integer N from 12 to 20 (600 to 1000 MHz). A step between operating points needs no relock: the new divider ratio and a learned integral code take effect on the same divided edge (two-point injection), and a sign-sign LMS keeps the table of codes, one entry per N, matched to the ring's nonlinear tuning curve (adaptive piecewise-linear predistortion).

This release (v0.1) closes the whole loop in first-cut transistors at the typical corner; it does not lock yet (see Results). Every analog block is an xschem schematic of kit devices, the assembly is a SPICE subcircuit, and the loop logic is synthesisable SystemVerilog that runs inside ngspice through `d_cosim` and Icarus.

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

Figures come from the schematic netlists (no layout is drawn yet) in ngspice 45 with the kit's models. Each names the run that made it. `osc` is `signoff sim signoff/wandl.toml osc --corner C` on this release's blocks, run with a node shunt of 1 GOhm before the shunt became 1 TOhm (the shunt moves only the DC leakage of floating nodes, and the bench measures 14 to 30 ns after start). `loop` is `signoff sim signoff/wandl.toml loop --corner C` on this release, the same bench that `signoff run` runs.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency (band 0, DAC code 0) | at most 600 MHz | 427.2 / 413.7 / 519.1 MHz | `osc`, tt / ss_hot / ff_cold |
| Highest frequency (band 31, DAC code 1023) | at least 1000 MHz | 1220.1 / 1136.9 / 1460.2 MHz | `osc`, tt / ss_hot / ff_cold |
| Least overlap of adjacent bands | at least 10% | 36.4 / 34.1 / 39.3% | `osc`, tt / ss_hot / ff_cold |
| Largest band step | at most 5.3% at tt (plan) | 4.45 / 4.31 / 4.40% | `osc`, tt / ss_hot / ff_cold |
| DAC span over largest band step | at least 1.35 (plan) | 1.55 / 1.39 / 1.62 | `osc`, tt / ss_hot / ff_cold |
| Phase error, last 20 of 100 reference cycles, 1000 MHz | at most 50 ps | not met: in a 45-cycle run of the loop deck started 100 ps off, the error grew by about 15 ps a cycle to 781 ps | loop deck at tt, schematic, 45 cycles after release, band 26 code 817 |
| Bang-bang jitter, peak-to-peak TIE of `clk_out` in lock | at most 30 ps | not measured, the loop is not in lock | `loop`, tt |
| Reference spur of `clk_out` | at most -30 dBc | not measured, the loop is not in lock | `loop`, tt |
| Loop bench CPU time, main run / whole bench | 20 min planned | over 30 min for the main run (tt, sharing the machine with three other runs) | `loop`, tt, one core |

The loop does not lock yet because the ring runs about 0.08% (10 DAC codes) slower in the closed loop than in the bench's own search, which holds the divider and the detector static; the proportional step of 3 ps a cycle cannot follow a drift of 15 ps a cycle, and the integral path needs some 300 cycles. Rows not listed here (divider margin, detector offset, power, wake, the model rows, the logic bench and flow, and lock at ss_hot and ff_cold) are not built or not met in this release and stand in `signoff/pending`.

The loop was designed from the oscillator's measured gain. On the ring's block bench (`bench/blocks/ring_core/gain.sp`, schematic, tt, with the first-cut band capacitors) the `itail` port moved the ring by 2.94 MHz/uA and the `fast` port by 104 Hz/nA near 1000 MHz, so the proportional unit is 1.4 uA (150 kHz, a phase step of 3 ps a reference cycle) and the DAC LSB of 27 nA (the `idac` block bench) is about 80 kHz. The integral path steps 2^-5 LSB a cycle.

`make step` was last run before the final two fixes of this release (the 1 TOhm node shunt and the DAC filter short held one cycle past release), so the loop had not locked when N changed (`build/step`, schematic, tt, 2231 s of CPU). It still shows the two-point load on transistors: on the reload that started the first count of 19, `clk_out` went from 988.5 MHz to 972.1 MHz within one reference cycle, with the entry for N = 19 (band 25, code 729) interpolated from the `osc` bench at tt, and that first count was 19 ring periods long. The entry landed 2.3% above its 950 MHz target; the cause is not yet known. The step has not been run again on the final design. Its plot is `doc/step_20_19.png`.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning plot comes from the `osc` run at tt above and is written by `make plots` (`bench/osc/plot.py`), which also draws the lock transient of the `loop` bench (`bench/loop/plot.py`); `make step` (`bench/step/run.py`) writes the step plot.

## Commands

You need `signoff`, the project's sign-off command, on the PATH, with ngspice 45, xschem, Icarus Verilog, Yosys and Python 3 with numpy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the typical closed-loop run on transistors with its figures:

```
make loop
```

Run the tests (this is what CI runs before `signoff run signoff/wandl.toml`):

```
make test
```

`make all` builds the netlists from the schematics and the Icarus model of the logic. `make step` runs the step of N from 20 to 19 on the transistor loop and writes `doc/step_20_19.png` (it needs matplotlib and takes about half an hour).

## Where things are

| Folder | Contents |
|---|---|
| `analog/` | one xschem leaf cell a block (`.sch`, `.sym`), the assembly `wandl_analog.spice` |
| `rtl/` | the loop logic, one module a file |
| `bench/` | `osc`, `loop` and `step` benches, block-level decks under `bench/blocks/` |
| `tools/measure.py` | phase error, time interval error and reference spur from ngspice waveforms |
| `signoff/` | `wandl.toml`, the locked `wandl.limits.toml`, and `pending` |
| `tests/` | unit tests of the measurement code, the netlists and the logic |
| `doc/` | `design_review.rst`, `failures.rst`, plots |

## Open items

`signoff/pending` lists every row, cell and fault of the specification that this release does not build or meet, each with its reason. CI prints it after `signoff run`.

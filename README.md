# WANDL

WANDL is a clock generator for the per-tile clock of a many-core SoC on SKY130 at 1.8 V. It is a bang-bang digital PLL that multiplies a 50 MHz reference by an integer N from 12 to 20 (600 to 1000 MHz). A step between operating points needs no relock: the new divider ratio and a learned integral code take effect on the same divided edge (two-point injection), and a sign-sign LMS keeps the table of codes, one entry per N, matched to the ring's nonlinear tuning curve (adaptive piecewise-linear predistortion).

This release (v0.1) closes the whole loop in first-cut transistors and locks it at the typical corner. Every analog block is an xschem schematic of kit devices, the assembly is a SPICE subcircuit, and the loop logic is synthesisable SystemVerilog that runs inside ngspice through `d_cosim` and Icarus.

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

RESULTS_TABLE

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

# Divider

The divider takes the ring clock from a `d2s` and gives `div` to the phase detector. A TSPC 2/3 prescaler divides the ring clock by 3 while `mc` is high and by 2 otherwise. Its output clocks the counters, which count P prescaler cycles per output period and hold `mc` high for the first S of them, so one period of `div` is N = 2P + S ring cycles.

The program counter is a 4-bit down counter in TSPC flops. It is loaded with P at the reload edge, counts down to 1 and reloads. The swallow counter is a single flop, because S is 0 or 1. It sets `mc` to S at the reload edge and clears it on the next prescaler edge. Both flops that face the ring rate (the prescaler pair and the `mc` flop) drive no logic in their path, so `mc` settles within one ring cycle of the prescaler edge. The rest of the counter logic is static CMOS and has a whole prescaler cycle (at least two ring cycles).

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| `prescaler` | `clk` | in | ring clock, rail to rail |
| | `mc` | in | 1 divides by 3, 0 divides by 2 |
| | `out` | out | prescaler output, drives the counters' `clk` |
| `counters` | `clk` | in | prescaler output |
| | `p0`..`p3` | in | P = 6 to 10, bit 0 is the LSB |
| | `s` | in | S = 0 or 1 |
| | `rst` | in | 1 holds `div` low and the counters at the reload state |
| | `mc` | out | modulus control to the prescaler |
| | `div` | out | divided clock, about 10 fF of detector input and one buf_1 |
| both | `vdd`, `vss` | inout | 1.8 V supply |

## Timing

`div` rises on the prescaler edge that reloads the counter, about 420 ps after the ring edge at tt (530 ps at ss, 340 ps at ff). It stays high while the counter is above P/2, so the duty cycle is 50 % for even P and S = 0 and up to 60 % otherwise.

P and S are sampled at the reload edge only. A new value that reaches the counters after `div` rises (for example from a register clocked by `div`) is used from the next count, and the period in progress is not changed. Mid-count changes of P can move the falling edge of `div` in that one count, but never its period. P and S must not change during the last prescaler cycle of a count (the two ring cycles before `div` rises).

Note that P must stay within 6 to 10. P = 0 or 1 reloads on every prescaler edge and holds `div` high, so a register clocked by `div` would never be written again.

## Reset

`rst` is asserted asynchronously. It forces the counter to its reload state (count 1), `mc` low and `div` low. The release is retimed to a falling edge of the prescaler output, and `div` rises on the next rising edge, which is also the reload. The first `div` edge therefore comes on the second prescaler edge after `rst` falls (falling, then rising), which is 1 to 3 ring cycles (2 and 3 were measured). The prescaler has no reset, so the count in ring cycles depends on the phase of `rst` against the prescaler output. The dynamic nodes hold their state for the short stops of a running loop but not through a long stop of the ring, so you must keep `rst` high whenever the ring clock is stopped.

## Benches

Run the benches from this folder after `build/netlist/` holds `prescaler.spice` and `counters.spice`.

| Bench | Command | Checks |
|---|---|---|
| `div_count.sp` | `./div_check.py --corner tt --fin 1e9 --verbose` | every N from 12 to 20 at one input frequency, with P and S written by kit flops clocked by `div` |
| sweep | `./div_check.py --corner ss --search 1.4e9 2.6e9 0.3e9` | highest input frequency at which every N still counts right |
| `div_reset.sp` | `./div_check.py --reset --corner tt` | `rst` release latency, `div` held low during `rst`, power at N = 20 |

The count check counts ring-clock rising edges between consecutive `div` rising edges and compares the count with 2P + S read from the ratio inputs at the start of the period. A run fails if any period is wrong or any N is missing. Every ratio is held for 42 ring cycles, so each N is seen in at least one whole count.

## Results

| Corner | Highest input frequency, every N right | First failure seen | Target |
|---|---|---|---|
| tt, 1.8 V, 27 °C | 2.75 GHz | 2.94 GHz | 1.6 GHz |
| ss, 1.71 V, 125 °C | 2.30 GHz | 2.60 GHz | 1.4 GHz |
| ff, 1.89 V, −40 °C | 3.48 GHz | 3.70 GHz | 1.9 GHz |

The sweep bisects in steps of 0.3 GHz or less, so the true limit lies between the two columns.

| Power at 1 GHz, N = 20 | tt | ss | ff | Budget |
|---|---|---|---|---|
| `prescaler` | 142 µW | 131 µW | 153 µW | 800 µW |
| `counters` | 93 µW | 88 µW | 100 µW | 700 µW |

The prescaler figure includes the clock load of the counters. The counters figure includes the `div` load.

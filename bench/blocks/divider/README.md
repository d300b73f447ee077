# Divider

The divider takes the ring clock from a `d2s` and gives `div` to the phase detector. A TSPC 2/3 prescaler divides the ring clock by 3 while `mc` is high and by 2 otherwise. Its output clocks the counters, which count P prescaler cycles per output period and hold `mc` high for S of them, so one period of `div` is N = 2P + S ring cycles.

The program counter is a 4-bit down counter in TSPC flops. It is loaded with P at the reload edge, counts down to 1 and reloads. The swallow counter is a single flop, because S is 0 or 1. It takes S at the reload edge (`mcr`), and a second flop on the falling prescaler edge passes it on as `mc` half a prescaler cycle later. `mc` is therefore high for the second prescaler cycle of a count with S = 1, and it moves about one ring cycle away from the ring edges at which the prescaler samples it, on both sides. The rest of the counter logic is static CMOS and has a whole prescaler cycle (at least two ring cycles).

P and S reach the counter logic only through a copy of five static latches. The copy is transparent in the low halves of the prescaler output while the counter is at 3 or 2, and while `rst` is high. It shuts on the rising edge that brings the counter to 1, one prescaler cycle before the reload, so the load of the program counter, the swallow flop and the duty comparator read a copy that has settled for a whole prescaler cycle. The state decode can glitch only while the prescaler output is high, when the copy is shut anyway. The duty comparator does not depend on the copy at 3 or 2, so the count in progress never sees a new ratio.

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

`div` rises on the prescaler edge that reloads the counter, about 520 ps after the ring edge at tt (660 ps at ss, 420 ps at ff; `div_reset.sp` of the current cells). Its output stage is a copy of `ref_buffer`'s output stage (the mid inverter, the small always-on driver and the NAND/NOR-driven big driver, with the enable tied on), so that `div_clk` reaches the detector through the same stages as `clk_ref` and with the same edge; that stage added about 100 ps to the delay (420, 530 and 340 ps before). It stays high while the counter is above P/2, so the duty cycle is 50 % for even P and S = 0 and up to 60 % otherwise.

A new P and S takes effect at the next count if it has settled before the copy shuts, two ring cycles before the reload edge. A later write is taken one count later. The logic moves P and S from its crossing just after a divided rise, together with the bundle that the DAC and band registers take at the next reload, so at every N the write lies at least N − 4 ring cycles ahead of that edge.

Note that P must stay within 6 to 10. P = 0 or 1 reloads on every prescaler edge and holds `div` high, so a register clocked by `div` would never be written again.

## Reset

`rst` is asserted asynchronously. It forces the counter to its reload state (count 1), `mc` low and `div` low. `div` falls below 10 % of VDD within 420 ps of `rst` at tt and 580 ps at ss (320 and 440 ps before the copied output stage). The copy follows P and S on every low half of the prescaler output while `rst` is high, so the first count after the release uses the ratio present at that time. The release is retimed to a falling edge of the prescaler output, and `div` rises on the next rising edge, which is also the reload. The first `div` edge therefore comes on the second prescaler edge after `rst` falls (falling, then rising), which is 1 to 3 ring cycles (2 and 3 were measured). The prescaler has no reset, so the count in ring cycles depends on the phase of `rst` against the prescaler output. The dynamic nodes hold their state for the short stops of a running loop but not through a long stop of the ring, so you must keep `rst` high whenever the ring clock is stopped.

## Benches

The command bench `div` finds how far above the ring's highest frequency the divider still counts every N right. It first measures that frequency at the corner with one short run of the oscillator bench's deck (range 3, band 31, code 1023, read at the ring's last stage), so it runs at any corner or crossing. It then drives the `d2s`, the prescaler and the counters, with the detector and a buf_2 of the logic on `div`, from a pair of sine sources 0.6 V below VDD through 1 kOhm each, at a multiple of that frequency:

    signoff sim signoff/wandl.toml div --corner ss_hot

Each point runs 11 counts that hold every N from 12 to 20 and a new N at every count, with the steps from 20 to 12 and from 20 to 14 (Review of the first release, V9). P and S come from kit flops (dfxtp_1), loaded once while `rst` is high and then clocked by `div` delayed by four ring cycles in an event-driven shift register, so with the staging delay they move four to five ring cycles after a divided rise, near the middle of the shortest count. The search starts at 1.10 times the top frequency, the row's own point, and then runs two points side by side in each step, one ngspice process each. While every point passes, a step takes the next of 2.0, 2.5 and 3.0 times the top frequency and the middle below it. Once a point fails, a step splits the bracket between the highest pass and the lowest failure in three (in two when it is 0.10 wide or less), until the two lie 0.05 apart. A miscount at 1.10 ends the search and fails the bench, which then prints `fail_mhz` and `fail_pct` but no `margin_pct`. The bench also fails if the divider still counts right at 3.0 times, or if eight steps leave no bracket of 0.05. A margin between 45 and 90% takes four steps and seven points. The check counts ring rising edges between consecutive `div` rises and compares each count with the N read from the flops at its start. The margin assumes that every frequency below a passing point also passes. Every point is printed.

| Figure | Meaning |
|---|---|
| `top_mhz` | ring's highest frequency at the corner |
| `errors_XXXX` | wrong counts, runt rises of `div` and missing counts at XXXX/1000 times `top_mhz` |
| `margin_pct` | highest passing point below the first failure, in % above `top_mhz` (row `div_margin`) |
| `fail_mhz`, `fail_pct` | first failing point |
| `write_min_cycles`, `write_max_cycles` | first move of a ratio bit after a divided rise, in ring cycles |
| `div_cpu_s` | CPU time of the ring run and every transient |

The bench `div_pairs` (`make div`, no row) runs the same deck at 1000 MHz through an Eulerian sequence of N from 12 to 20 (82 counts), which holds every ordered pair of N once, repeats included. Its writes land six ring cycles after a divided rise, where the falling reference edge falls in lock at N = 12. It prints `count_errors`, `pairs` (ordered pairs counted right in two consecutive periods), `counts`, `write_min_ns` and `write_max_ns`.

The bench `div_speed` (no row) clocks the prescaler rail to rail from a kit buffer (buf_4) at 1.10 times the ring's measured top frequency and runs a 13-count sequence of large steps (20 to 12 and back), with the writes three ring cycles after each divided rise. It tests the counters without the converter. You can set another frequency in MHz with `DIV_SPEED_MHZ`, and then the ring is not run.

    DIV_SPEED_MHZ=2000 signoff sim signoff/wandl.toml div_speed --corner ss_hot

The decks in this folder run bare ngspice, without signoff's settings, and drive the prescaler from a kit buffer instead of a `d2s`. Their speed figures below were measured before the copy was added.

| Bench | Command | Checks |
|---|---|---|
| `div_count.sp` | `./div_check.py --corner tt --fin 1e9 --verbose` | every N from 12 to 20 at one input frequency, with P and S written by kit flops clocked by `div` |
| sweep | `./div_check.py --corner ss --search 1.4e9 2.6e9 0.3e9` | highest input frequency at which every N still counts right |
| `div_reset.sp` | `./div_check.py --reset --corner tt` | `rst` release latency, `div` held low during `rst`, power at N = 20 |

## Results

The `div` bench on the present cells (schematic, `signoff sim signoff/wandl.toml div --corner tt`), with the ring's top frequency read at trtol=1 (the `osc` deck now keeps ngspice's default, which reads it about 0.13% lower):

| Corner | Ring's top frequency | Highest passing point | First failure | `margin_pct` | Points | CPU time |
|---|---|---|---|---|---|---|
| tt | 1702.60 MHz | 2809.3 MHz (1.65) | 2894.4 MHz (1.70) | 65.0 | 7 in 4 steps | 433 s |

The run took 278 s of wall time while a run of the loop bench shared the machine. P and S moved 4.03 to 4.78 ring cycles after a divided rise. The points at 1.10, 1.55, 1.60 and 1.65 counted every N right, 1.70 and 1.85 gave 4 and 9 wrong counts, and at 2.00 (3405 MHz) the converter gave no divided edge. The margin is that of the sign-off run of 0ed1d22 at tt (65%).

The runs below swept one point a run, up from 1.10 in steps of 0.20 and then halving the bracket, with the ring before range 0 was halved (schematic, `signoff sim signoff/wandl.toml div --corner C`). They count every N right well above 1.1 times the ring's top frequency at every corner:

| Corner | Ring's top frequency | Highest passing point | First failure | `margin_pct` | Points | CPU time |
|---|---|---|---|---|---|---|
| tt | 1730.35 MHz | 2768.6 MHz (1.60) | 2855.1 MHz (1.65) | 60.0 | 6 | 388 s |
| ss_hot | 1567.26 MHz | 2272.5 MHz (1.45) | 2350.9 MHz (1.50) | 45.0 | 5 | 288 s |
| ff_cold | 1882.71 MHz | 3483.0 MHz (1.85) | 3577.1 MHz (1.90) | 85.0 | 7 | 447 s |

At the four crossings (`signoff sim bench/crossings/crossings.toml div --corner C`, same cells, schematic):

| Crossing | Ring's top frequency | Highest passing point | First failure | `margin_pct` | Points | CPU time |
|---|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C, passives high | 1143.25 MHz | 1829.2 MHz (1.60) | 1886.4 MHz (1.65) | 60.0 | 6 | 424 s |
| ff, 1.71 V, 125 °C, passives low | 2129.64 MHz | 3300.9 MHz (1.55) | 3407.4 MHz (1.60) | 55.0 | 6 | 388 s |
| tt, passives high | 1532.14 MHz | 2834.5 MHz (1.85) | 2911.1 MHz (1.90) | 85.0 | 7 | 469 s |
| tt, passives low | 1971.15 MHz | 2759.6 MHz (1.40) | 2858.2 MHz (1.45) | 40.0 | 5 | 337 s |

P and S moved 3.9 to 5.0 ring cycles after a divided rise in these runs. At 1.70 times the top frequency at ff, 1.71 V, 125 °C (3620 MHz) the converter gave no divided edge at all, which the sweep counts as a failing point. At the first failing point the count right after the release runs two ring cycles long (14 counted as 16) everywhere but at ss, 1.71 V, −40 °C, and at ss_hot, ff_cold and three of the crossings later counts split in two (a count of 16 as 6 and 10, for example). The one-point sweep took 5 to 7 points a corner at about 55 to 65 s each. The paired search takes seven points at 50 to 70 s of CPU each, so it needs about 7 CPU minutes a corner but only four steps of wall time.

On the present cells `div_speed` counts every N right at 1.1 times the measured top frequency at tt (1903 MHz, 93 s of CPU), ss_hot (1724 MHz, 75 s) and ff_cold (2071 MHz, 93 s), at 2300 MHz at ss_hot (`DIV_SPEED_MHZ=2300`, 81 s), and at the crossing ss, 1.71 V, −40 °C at 1258 MHz (108 s), where the bench once stopped for want of a frequency.

The `div_pairs` bench on the present cells (`signoff sim signoff/wandl.toml div_pairs --corner C`, schematic, writes six ring cycles after a divided rise):

| Corner | `count_errors` | `pairs` | `counts` | Writes after a divided rise | CPU time |
|---|---|---|---|---|---|
| tt | 0 | 81 | 82 | 5.43 to 5.46 ns | 479 s |
| ss_hot | 0 | 81 | 82 | 6.27 to 6.31 ns | 487 s |
| ff_cold | 0 | 81 | 82 | 5.56 to 5.59 ns | 573 s |

The earlier cells and benches below are kept for reference. The `div_pairs` bench (then named `div`) at 1000 MHz, with the copy shut at the reload edge and the writes ten ring cycles after a divided rise:

| Corner | `count_errors` | `pairs` | `counts` | Writes after a divided rise | CPU time |
|---|---|---|---|---|---|
| tt | 0 | 81 | 82 | 9.54 to 9.59 ns | 1318 s |
| ss_hot | 0 | 81 | 82 | 10.42 to 10.48 ns | 1164 s |
| ff_cold | 0 | 81 | 82 | 9.65 to 9.69 ns | 1509 s |

The counters without the copy fail the same bench at ss_hot with 8 count errors and 73 pairs. Every count of 20 that is followed by 12, 13, 14 or 15 splits into 12 and 8 ring cycles, because the duty comparator reads the new P while the old count is still running (Review of the first release, V9).

The `div_speed` bench at ss_hot (then at fixed frequencies) showed that the copy shut at the reload edge cost speed:

| Input frequency | Counters | `speed_errors` |
|---|---|---|
| 2300 MHz | without the copy | 8 |
| 2300 MHz | with the copy | 12 |
| 2000 MHz | with the copy | 11 |
| 1600 MHz | with the copy | 8 |

With that copy, the first error at every frequency was a ratio taken one count late. The copy opened on the falling prescaler edge, and its path to the load (enable, latch, next-state gate, first flop stage) had to settle within half a prescaler cycle, one ring cycle. At ss_hot this path was slower than 625 ps. Without the copy, 2300 MHz fails by the extra rises of V9 in the same sequence. With the copy shut one prescaler cycle before the reload, the same bench counted every N right at 2300 MHz at ss_hot (no errors, before the swallow retime).

The figures below come from the bare decks in this folder, before the copy was added.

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

With the copied output stage, `div_count.sp` at 1 GHz counts every N right at tt, ss and ff (25 periods, none wrong) and gives 100, 94 and 108 µW for the counters.

The prescaler figure includes the clock load of the counters. The counters figure includes the `div` load.

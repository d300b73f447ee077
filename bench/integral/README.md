# Integral path bench

The `integral` bench checks the sign of the integral path on transistors in one to two CPU minutes, where the `loop` bench needs some 40. The detector's pins are driven from sources through 50 ohm with 200 ps edges: the reference, and a divided clock that rises 100 ps before or after each reference edge. The logic runs in Icarus through `d_cosim`, from the same `build/logic/wandl_cosim.vvp` as the loop decks (`make logic`), and the bias and the DAC are transistors. The DAC drives a copy of the ring's input as `ring_core` draws it (the lvt diode XMPI, the tail mirror XMPIM into its NMOS diode, and 20 fF of wire) through a 0 V source that senses `itail`.

The reference buffer, the detector, the logic's kit buffers and the wire loads are placed as in `wandl_control`. The divided pin is driven through a second reference buffer, so both detector inputs have the same edges. The proportional path loads `early` and `late` and drives a diode on the fast port, as in the `bbpd` bench, and the replica's bias current goes into a diode, as in the `idac` bench. The ring, the converters and the divider are not in the deck, so the logic's band, range and divider outputs stay digital.

The logic is preset in lock at N = 20, band 16 and code 512, with ki 0, so that every decision moves the accumulator by exactly one DAC code.

You run it at the typical corner with

    signoff sim signoff/wandl.toml integral --corner tt

## Sign of the integral path

An early decision means that the divided edge came before the reference edge, so the ring runs fast. The accumulator then moves down by one code, the DAC lowers `itail` by one LSB, and the ring, which speeds up with its tail current, slows down. After a late decision `itail` rises by one LSB. The accumulator check of the loop bench (`IntegralCheck` in `bench/common/loopdeck.py`) expects the same sign.

## How the check is made

1. Decisions. 50 reference edges are written in four runs: 14 early, 10 late, 10 early and 16 late. The logic holds the integral path for the first four edges after the release. The crossing hands the DAC a new code every fifth reference cycle, so each run contains at least one code change of one sign. The last run is long enough for its decisions to reach the DAC.
2. Log. The logic reports its accumulator and the decision it takes at every falling reference edge. Every decision must be the one written for its edge, and the accumulator reports are checked by `IntegralCheck`, which here counts its wrong moves rather than stopping the run.
3. Waveform. In every reference cycle the DAC code is read from the DAC's inputs, which must be a thermometer code at logic levels, and `itail` is averaged over time from 11 to 19 ns after the reference edge. Trapezoidal integration rings on `itail` from one time point to the next after a code change, by several uA, until the breakpoint of the reference's falling edge 10 ns later, so the window starts 1 ns after that edge. `itail` must not differ by more than 0.25 LSB between the two halves of the window.
4. LSB. The LSB is the sum of the changes of `itail` at the code changes over the sum of the code changes.
5. Judgement. Each code change carries the decisions taken since the previous change, up to the one that left the new code in the accumulator. Where they all have one sign, `itail` must move by one LSB for each of them, down for early and up for late, to the nearest LSB. Every LSB that is missing or in excess counts as one wrong move, up to the number of decisions carried. A change that carries both signs is left unjudged.

The bench exits non-zero if a decision differs from the written one, if fewer than 8 decisions (or no early or no late one) are judged, or if `itail` shows wrong moves and the accumulator reports none, or the reverse.

## Figures

| Figure | Meaning |
| --- | --- |
| `integral_wrong_moves` | Wrong moves of `itail`, judged as above (row `integral_sign`, at most 0 at tt) |
| `decisions_judged`, `early_judged`, `late_judged` | Decisions judged, in all and by sign |
| `acc_wrong_moves` | Accumulator moves against their decision, over every decision of the run |
| `lsb_na` | LSB of `itail` over the run's code changes |
| `settle_na` | Largest change of `itail` between the halves of a reading window |
| `cpu_s` | CPU time of the ngspice run |

## Results

At tt (schematic) the bench printed `integral_wrong_moves = 0`, with 26 decisions judged (11 early, 15 late), 3 code changes of both signs left unjudged, no wrong accumulator move, an LSB of 66.98 nA, a settling of 2.33 nA, in 69 CPU seconds (137 s on a machine busy with other simulations). The LSB is within 1% of the `idac` bench's 67.57 nA at code 512.

| Reference edge | Code change | Decisions carried | Change of `itail` |
| --- | --- | --- | --- |
| 145 ns | 512 to 511 | 1 early | -1.02 LSB |
| 245 ns | 511 to 506 | 5 early | -4.99 LSB |
| 345 ns | 506 to 503 | 4 early, 1 late | unjudged |
| 445 ns | 503 to 508 | 5 late | +5.00 LSB |
| 545 ns | 508 to 511 | 4 late, 1 early | unjudged |
| 645 ns | 511 to 506 | 5 early | -4.98 LSB |
| 745 ns | 506 to 503 | 4 early, 1 late | unjudged |
| 845 ns | 503 to 508 | 5 late | +5.00 LSB |
| 945 ns | 508 to 513 | 5 late | +5.03 LSB |

With the `integral_sign` fault (the accumulator moves up after an early decision and down after a late one), the bench printed `integral_wrong_moves = 26` of 26 judged decisions and `acc_wrong_moves = 45`, so the row fails.

# WANDL design notes

A cold enable calibrates every N by a band search, a counter-based frequency loop and the bang-bang loop, with lock and loss-of-lock detect, bounded recalibration and a relock after a wake or a step. A step carries the drift that the loop has built up since the table was learned, a hop to a neighbouring band keeps the code off the DAC's ends, and the LMS learns only from a step whose own error it can see. The settings cross into the divided clock as one bundle with a toggle handshake, and standby passes through a clock gate at the root of the logic and drops `clk_out` before the ring is clamped. The ring model carries each band's measured tuning curve and the fitted lags of the band switch, the DAC, the proportional path and the filter shorts, and the `loop` bench runs it beside the whole transistor loop. The analog blocks are those of the repaired second release: the replica is fed from a fixed current behind a filter near 4 kHz, the proportional path has eight steps about 1.4 times apart, and both detector inputs are driven through matched stages. Every analog block is an xschem schematic of kit devices, the assembly is a SPICE subcircuit, and the loop logic is synthesisable SystemVerilog that runs inside ngspice through `d_cosim` and Icarus. The ring's tail current has a two-bit coarse range, the DAC has fifteen thermometer units and a binary split of a copy of the unit, and the bias chain runs at 1:1 behind filters of 20 kHz or lower.

Figures come from the schematic netlists (no layout is drawn yet) in ngspice 45 with the kit's models, under the simulator settings that signoff gives its benches, and each names the run that made it. A block run is `signoff sim signoff/wandl.toml BENCH --corner C` of this release's cells. A sign-off run is the whole `signoff run signoff/wandl.toml` of `.ci/run` on a clean clone, whose log holds every figure by corner. Sign-off figures come from the run of commit b2a49c6 (Changelog, b2a49c6) unless a row names another run.

## Oscillator

The coarse range scales the tail current by 0.5, 1.0, 1.2 and 1.6 (range 0 to 3, tail fingers of 5, 5, 2 and 4 units whose unused drains are cut), and calibration keeps the default range 1 where it spans 600 to 1000 MHz, else the lowest range that does. The `osc` bench measures the lowest and highest setting of every range, then every band at both DAC ends in the range that calibration picks.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Lowest frequency (range 0, band 0, code 0) | at most 600 MHz | 384.1 | 339.1 | 512.7 MHz |
| Highest frequency (range 3, band 31, code 1023) | at least 1000 MHz | 1730.3 | 1567.3 | 1882.7 MHz |
| Range 0 | | 384 to 914 | 339 to 819 | 513 to 1130 MHz |
| Range 1 | | 554 to 1204 | 575 to 1203 | 602 to 1314 MHz |
| Range 2 | | 678 to 1395 | 682 to 1368 | 724 to 1505 MHz |
| Range 3 | | 917 to 1730 | 827 to 1567 | 1006 to 1883 MHz |
| Range picked by calibration | | 1 | 1 | 0 |
| Least overlap of adjacent bands in that range | at least 10% | 62.9 | 42.2 | 75.7% |
| Largest band step in that range | at most 5.3% at tt (plan) | 2.92 | 3.08 | 2.96% |
| DAC span over largest band step | at least 1.35 (plan) | 2.44 | 1.58 | 3.77 |
| Largest drift of a reading within its window | | 0.037 | 0.034 | 0.095% |
| Supply sensitivity in range 1, 1.71 to 1.89 V, worst of top and middle | | +24.7 | +28.5 | +21.1 %/V |
| CPU time of the bench | at most 15 min (plan) | 815 | 696 | 1105 s |

Every figure comes from the `osc` bench of the sign-off run of commit b2a49c6 (schematic), 70 settings a corner in one process, none stopped. Each setting is read at the ring's last stage (`op2` against `on2`), two periods on both edges, 8 ns after the release (12 ns for the extremes of each range), with the converters, the prescaler and the output buffer as its loads. The converter is judged by its own bench (`d2s`, below), because its AC-coupled input needs about 12 ns to settle. A reading that moves by more than 0.1% from the first half of its window to the second is run again with twice the settling. At ff_cold range 1 starts at 601.8 MHz, just above N = 12, so calibration picks range 0 for the part there. The swing's low level is a PMOS lvt diode drop below VDD, so the ring speeds up with the supply by 21 to 29 %/V in range 1 (the 0.6 VDD reference before it lost 12.6% from 1.71 to 1.89 V at ss, -40 C). The band capacitors' switched-off plates are pulled up to their band bit through poly resistors, which makes the bands binary at every corner (the first repair held them to ground and missed the overlap at ff_cold, see Design failures). Every deck starts those plates at mid-supply, because the resistor model otherwise lets the operating point hold one near 190 V at ss_hot.

The ring's span at the crossings, from one `ring_span` block run (schematic) a crossing of the cells of commit 03fecd3, with range 0 at half of range 1 (`signoff sim bench/crossings/crossings.toml ring_span --corner C`, band 0 at code 0 to band 31 at code 1023):

| Crossing | Lowest setting | Highest setting | Range 1 | `ring_gain` |
|---|---|---|---|---|
| ss, 1.71 V, -40 C, passives high | 150.68 MHz | 1128.48 MHz | 285.67 to 764.14 MHz | 7.90 |
| ff, 1.71 V, 125 C, passives low | 539.59 MHz | 2111.54 MHz | 979.24 to 1736.80 MHz | 3.50 |
| tt, passives high | 209.87 MHz | 1505.40 MHz | 446.83 to 1054.20 MHz | 5.73 |
| tt, passives low | 343.03 MHz | 1941.40 MHz | 716.32 to 1393.50 MHz | 5.02 |

The `osc` bench at the crossings, one block run (schematic) a crossing of the same cells (`signoff sim bench/crossings/crossings.toml osc --corner C`):

| Crossing | Lowest, highest frequency | Range picked | Least overlap | Largest band step | DAC span over largest step | CPU |
|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, passives high | 148.99, 1131.31 MHz | 3 | -75.2% (not met) | 2.98% | 0.50 | 770 s |
| ff, 1.71 V, 125 C, passives low | 538.96, 2103.00 MHz | 0 | 49.8% | | 1.86 | 621 s |
| tt, passives high | 208.72, 1505.03 MHz | 1 | 60.5% | 3.23% | 2.26 | 716 s |
| tt, passives low | 341.75, 1936.85 MHz | 0 and 1 | 57.4% | 3.30% | 1.62 | 1337 s |

At ss, 1.71 V, -40 C range 1 ends at 771 MHz (1070 MHz on the cells before the fixed-current replica), so only range 3 spans 600 to 1000 MHz there, and in range 3 the DAC moves the ring by only 1.5%, half a band step, so adjacent bands leave gaps and osc_overlap is missed at that crossing (`crossing-ss-cold-overlap` in `signoff/pending`). At tt with passives low no single range spans 600 to 1000 MHz, so calibration picks the range for each N there.

## Blocks

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Ring swing left 10 ns after kicks while stopped (`ring_clamp`) | at most 5 mV | 0.002 | 0.003 | 0.002 mV | sign-off run |
| Stopped differential state (`ring_stopped_state`) | at least 300 mV | 753 | 714 | 758 mV | sign-off run |
| Band set before and after the operating point (`band_order`) | within 1 code | 0.170 | 0.218 | 0.038 codes | sign-off run |
| Least stage gain, every range, band 31, code 1023 (`ring_gain`) | at least 2.5 | 5.33 | 4.14 | 5.08 | sign-off run |
| Replica settling from enable, worst of ranges 1 and 3 (`replica_settling`) | at most 5 ns | 7.69 (not met) | 9.08 (not met) | 8.90 ns (not met) | sign-off run |
| Worst DAC DNL at any carry, 20 mismatch seeds (`make idac-dnl`) | above -0.5 LSB (plan) | -0.253 | -0.209 | -0.293 LSB | `idac` block runs (bench guide Bias and DAC benches) |
| Charge into `itail` at a major and a minor carry, both ways (`idac_glitch`) | at most 1 fC | 0.46 | 0.61 | 0.49 fC | sign-off run |
| DAC LSB, span and base current | | 67.6 nA, 69.1 uA, 297.3 uA | 74.1 nA, 75.8 uA, 331.2 uA | 67.4 nA, 68.9 uA, 293.6 uA | `idac` block runs (bench guide Bias and DAC benches) |
| Noise of the DAC output with the bias and the ring's diode, 1 MHz | | 9.4 pA/rtHz (262 in v0.1) | | | `idac_noise` block run |
| d2s duty at 1000 MHz, 0.15 and 0.6 V swing (`d2s_duty`) | 47 to 53% | 50.68 / 50.33 | 51.62 / 50.65 | 49.22 / 48.54% | `d2s` block run |
| d2s current while stopped (`d2s_stopped_current`) | at most 0.5 uA | 0.0008 | 0.0147 | 0.0002 uA | `d2s` block run |
| Ring edges lost by the converter after a wake (`d2s`, behavioural ring) | same at every corner (plan) | 0 | 0 | 0 | `d2s` block run |
| DAC `itail` 20 ns after the release, against its held value, after 50 us and 1 ms of standby (`idac_standby`) | within 7.7 uA (plan) | -0.61, -0.84 | -1.20, -4.49 | -1.81, -1.99 uA | `idac_standby` block runs (ff_cold before the ring's range change) |
| Divider margin above the ring's top frequency, every N (`div_margin`) | at least 10% | 60 | 45 | 85% | `div` block run |
| Detector power in standby with `clk_ref` running (`bbpd_standby_power`) | at most 1 uW | 0.0083 | 0.087 | 0.0031 uW | sign-off run |
| Detector switching skew on the loop's own drivers, no mismatch | within 5 ps (plan) | -0.35 | +4.58 | -2.97 ps | sign-off run (-14.19, -13.01 and -14.07 ps on the old drivers, `bbpd` block runs) |
| Divided periods that miss their count, every ordered pair of N (`div_pairs`, `make div`) | none | 0 | 0 | 0 | `div_pairs` block run (479 to 573 s of CPU a corner) |

The ring, DAC-glitch and detector rows above come from the sign-off run of commit b2a49c6. The converter, standby and divider rows come from block runs (`signoff sim signoff/wandl.toml BENCH --corner C`, schematic) of the cells that followed it: the converter's output driver is a high-threshold PMOS and the ring's clamp is released through `clamp_delay` 2.1 to 4.6 ns after the converters' hold, the DAC and the bias cut their branches at both ends and open their filter resistors in standby, and the counters copy P and S one prescaler cycle before the reload. The `div` bench drives the divider from a converter at every N, with the steps from 20 to 12 and 14, and sweeps its clock up from 1.1 times the ring's top frequency measured at the corner; it also meets the row at the four crossings (40 to 85%). A write of P and S must now come at least two ring cycles before the reload, which the logic's crossing, writing just after a divided rise, always does. The replica now settles in 7.3 to 9.1 ns, because its short must charge the filter's 0.6 pF and the loads through the amplifier (`replica_settling` in `signoff/pending`); before the fixed-current replica it settled in 2.47 to 3.26 ns. The `d2s` bench also ran at the four crossings, where the duty at 0.15 V stays within 47.56 to 50.73%, the stopped current within 0.356 uA and no ring edge is lost after a wake. Block runs at the four crossings (`bench/crossings/crossings.toml`; the ring, bias and detector benches on the final cells) meet `replica_settling` (2.45 to 4.47 ns), `ring_gain` (3.44 to 5.52), `ring_clamp` and `ring_stopped_state` at every one, but `band_order` misses at ss, 1.71 V, -40 C (14.2 codes) and at tt with passives high (1.41 codes), where band switching settles slowly, and `bbpd_standby_power` misses at ff, 1.71 V, 125 C (1.98 uW of leakage, on the detector before its dummy gate and behind kit buffers, not rerun since), see Design failures. The v0.1 counters fail the `div_pairs` bench at ss_hot (8 miscounted periods). The `div_pairs` and 20-seed `idac` runs take some 8 to 10 CPU minutes a corner each, so they are make targets outside CI (`make div`, `make idac-dnl`); the `div` bench of the `div_margin` row runs in CI.

## Closed loop

The `loop` bench runs the whole transistor loop, with the logic in Icarus, beside the real-number model fitted at the same corner (see How the loop bench runs). The lock start begins 50 ps off against the pull-in with the filter shorts closed, and they open in its 14th cycle. The step of N from 20 to 19 starts in lock with the shorts closed and loads the table's entry of N = 19.

The figures below come from the `loop` bench at tt in the clean-clone `.ci/run` of 26758a6 (schematic, transistor runs of 853 and 917 ns). The README's results table gives every corner from the same run.

| Figure | Limit | tt |
|---|---|---|
| Preset: band, code, exact fitted code | | 24, 599, 599.186 |
| Start side against the pull-in, error at the first compared edge | | late, 49.8 ps |
| Correction of the fit runs at one code, late less early | positive | +278.6 kHz |
| DAC step of the integral path: cycle, ring step, fitted step | within 20% of the fit | 6, +68.24 kHz, +67.17 kHz (1.016) |
| Error before the shorts' opening (cycle 14) | | 4.7 ps |
| Change of the error's slope at the opening | | -7.1 ps a cycle |
| Largest detector phase error, last 20 of 40 cycles (`lock_typical`, `lock_corners`) | at most 50 ps | 261.7 ps (not met) |
| Peak-to-peak time interval error from the first change of sign (`bb_jitter`) | at most 30 ps | 249.8 ps (not met) |
| Spur at fref (`ref_spur`), fref/2, fref/4 | at most -30 dBc | -39.6, -33.6, -27.6 dBc |
| Model against transistors over the lock start's first 40 cycles (`model_agreement_phase`) | at most 20% of 50 ps | 62.5% (not met) |
| Model against transistors over the step's 40 cycles (`model_agreement`) | at most 20% of 50 MHz | 3.8% |
| Step's largest phase error: model, transistors, difference | | 129.9, 183.1, 59.3 ps |
| Entry of N = 19: band, code; last cycle of the step | | 22, 563; 949.869 MHz |
| Every accumulator move its decision's way, lock start and step | | 37 and 39 moves |
| CPU: search and fit, placement, compared runs, model fit, bench | at most 115 min a corner, 40 a run (plan) | 1697, 313, 6729, 1602, 10347 s (not met) |

The loop pulled the start in at about 2.5 ps a cycle, with the DAC's step in the sixth cycle. When the shorts opened, the error grew by about 11 ps a cycle, against a proportional step of about 2 ps and an integral path of 1/32 code a decision, so every later decision was early and the lock was lost. This is the opening step of the replica's short (`replica-short-kick` in `signoff/pending`), whose repair is circuit work. The model follows the transistors within 1.0 ps up to the opening, and its step there is about 12% larger, so the difference grows with the lost lock. In the step the transistor loop lost 184 ps at the reload, in the cycle of the band switch, where the model lost 128 ps.

![Lock start at tt](lock_tt.png)

`doc/lock_tt.png` shows the lock start of the tt run above, both loops, drawn by `bench/loop/plot.py` from the run's `agree_lock.csv` (`make plots`).

## Logic

The logic's settings cross into the divided clock as one bundle with a toggle handshake. On the falling edge of `clk_ref` the logic stages P, S, band, range, the DAC code and its thermometer units in one register and toggles a request, and holds that bundle until the acknowledge has come back through two flops. The divided side follows the request through two flops and takes the bundle at its next edge, three reloads after the falling edge, and the counters copy P and S from the same bundle one prescaler cycle before that reload. A bundle crosses every five reference cycles in lock, so a code change that comes while one is in flight waits for the acknowledge (`crossing-latency` in `signoff/pending`). While the divider is held the writer takes every change and the divided side shows the newest bundle, which it takes at its first edge after the release, so writes made in standby apply from the first reload. The accumulator and the LMS take the detector's decision on the falling edge of `clk_ref`, half a period after the detector fires. A write of N outside 12 to 20 over the whole 16-bit word sets `err_n` and changes nothing, and so does a write of an N whose main entry is not valid.

The table holds three entries for each N: the band that calibration chose (slot 0), the next slower band (slot 1) and the next faster band (slot 2). A step loads the accumulator with the entry's code plus the drift that the loop has built up since the entries were learned. The drift register counts the accumulator's moves, divided by N and by the band's weight w = 1 + 0.0331 (31 - band), which is the inverse of the DAC's gain in Hz per LSB for the band capacitors of the typical ring. A step to N and band b adds drift x N x w to the entry, which is the present offset times (G_old / G_new) x (N_new / N_old), and leaves the register unchanged. The register's scale, 2^26 / (N w), is made again whenever the N or the band in use changes, at a step, a hop, a write of BAND or a band that the sequencer sets, so the moves after a calibration count at the band that it chose. After a step the register holds until 256 cycles have passed with no run of 16 decisions of one sign, so the loop's correction of the entry's own error never counts as drift. The pull-in after a release counts in full, because it returns to the held code unless the part drifted while stopped, but a release that follows a step taken while stopped holds as a step does. An LMS update does not touch the register, and a write to TABLE clears it. A step whose carried code would land in the top or bottom 32 codes takes the neighbour entry on that side instead, if it is valid and one band away.

While the loop runs with no step settling, the band tracking (`wandl_track`) hops one band when the code enters the top or bottom 32 codes, and keeps hopping band by band as long as the ring drifts, up to band 0 or 31. This is how a calibrated part keeps its clock while the die warms or cools, inside the range that calibration picked: the ring at held codes moves by 0.1 to 0.4% a degree, several band steps over the temperature range. It keeps N only where that range spans N x 50 MHz at both ends of the temperature range. For a part calibrated at 27 C the `range_hold` cases below, worked from the `ring_span` ends, find it so at tt and 1.8 V for N = 12 and 16 to 20, at ss for every N at 1.71 V and every N but 18 at 1.8 V, and at ff for N = 12 to 16 at 1.89 V and N = 12 to 15 and 20 at 1.8 V; for a part calibrated at -40 or 125 C only for some N at each process (at tt, N = 18 after -40 C and N = 12 and 17 to 20 after 125 C). Everywhere else the part loses lock as the die crosses the range, with `oe` low while N is calibrated again, as the logic bench's temperature cases show for N = 14 at tt, N = 18 at ff and 1.8 V, N = 20 at ff and 1.89 V and the rings of ss_hot and ff_cold enabled at their own end of the range. A hop loads the code one band spacing away, held at least 64 codes inside the DAC. The band capacitors are binary, so the spacing of the step from band b to b + 1 grows with the number of low bits of b that are set, by 1.12, 1.24, 1.32 and 1.41 times the step that sets bit 0 alone (within 12% in the osc runs at every corner and at 125 and -40 C). The logic keeps one base spacing at mid code and scales it by those ratios, by 1 + (c - 512) / 2^14 for the code c that the hop leaves, and by 1 + spacing / 2^14 for a step down. At every step and lock the base is taken from the entries of the N in use, from a valid neighbour entry or else from the spacing that calibration measured (slot 3), and after every hop it is learned again from the distance between the code that the hop left and the code at which the loop has settled (the drift register's hold released). A learned spacing under half or over twice the one used is dropped. From a hop until a run of four decisions of one sign has shown and the sign has changed, the proportional step is raised four steps and the integral path moves one code a cycle. At that change of sign the code goes back to the middle of the landing and the code reached, because with a constant slew the sign changes when the code has gone twice as far as the landing's error, so the landing's error is removed in one move. A landing that shows no such run within 64 cycles ends the boost unchanged. The drift register is cleared whenever an entry is written, by the host or by the sequencer, because the new entries already hold the drift.

The ring at a fixed setting moves with temperature as below: each range's lowest setting (band 0, code 0) to its highest (band 31, code 1023) in MHz, from `ring_span` block runs at each process with its corner passives, at 1.8 V and at the supply of its sign-off corner (`bench/logic/temperature.toml`, schematic; run again on the cells of this commit, the same to within 0.05 MHz), written into `bench/logic/ring_span.csv` by `bench/logic/fit_ring.py --table` from those runs. The logic bench's temperature cases take each fitted ring's change from the runs of its own process, supply and passives. Its `range_hold` cases take from these ends alone, with no simulation, the range that the sequencer picks at -40, 27 and 125 C for each N from 12 to 20, at each process with its sign-off corner's supply and at 1.8 V, and check that the range spans N x 50 MHz at the other two temperatures. No range spans 648 to 769 MHz at tt from -40 to 125 C (range 0 ends at 647.5 MHz at -40 C and range 1 starts at 769.6 MHz at 125 C), nor 793 to 997 MHz at ff and 1.8 V, nor 808 to 1012 MHz at ff and 1.89 V. At ss every N has a range that spans it at both ends, but the range picked at an end of the temperature range is not always that range: at 1.71 V and 125 C, N = 20 takes range 2, which ends at 872.3 MHz at -40 C.

| Process, supply, passives | Temperature | Range 0 | Range 1 | Range 2 | Range 3 |
|---|---|---|---|---|---|
| tt, 1.8 V | -40 C | 206.6 to 647.5 | 420.8 to 1003.5 | 516.9 to 1127.9 | 746.8 to 1438.4 |
| tt, 1.8 V | 27 C | 263.4 to 708.8 | 565.4 to 1206.9 | 699.2 to 1379.7 | 935.1 to 1705.9 |
| tt, 1.8 V | 125 C | 406.5 to 903.4 | 769.6 to 1478.1 | 897.0 to 1648.7 | 1049.8 to 1854.0 |
| ss, 1.8 V, passives high | -40 C | 151.7 to 536.6 | 299.0 to 799.1 | 369.1 to 899.1 | 563.5 to 1166.6 |
| ss, 1.8 V, passives high | 27 C | 187.0 to 570.9 | 410.8 to 972.9 | 523.4 to 1122.0 | 730.0 to 1412.8 |
| ss, 1.8 V, passives high | 125 C | 299.1 to 736.4 | 594.0 to 1231.5 | 707.0 to 1387.8 | 848.9 to 1586.1 |
| ss, 1.71 V, passives high | -40 C | 148.9 to 522.7 | 291.4 to 774.7 | 358.9 to 872.3 | 549.0 to 1133.9 |
| ss, 1.71 V, passives high | 27 C | 183.0 to 557.6 | 401.8 to 948.4 | 512.5 to 1095.0 | 716.7 to 1381.6 |
| ss, 1.71 V, passives high | 125 C | 293.8 to 721.2 | 583.9 to 1204.0 | 695.2 to 1356.9 | 834.2 to 1547.9 |
| ff, 1.8 V, passives low | -40 C | 285.6 to 792.4 | 594.8 to 1281.0 | 730.6 to 1445.4 | 1008.9 to 1808.7 |
| ff, 1.8 V, passives low | 27 C | 377.4 to 895.9 | 777.0 to 1510.4 | 936.7 to 1712.1 | 1207.3 to 2075.6 |
| ff, 1.8 V, passives low | 125 C | 551.0 to 1110.7 | 997.6 to 1775.2 | 1133.0 to 1949.9 | 1300.0 to 2166.0 |
| ff, 1.89 V, passives low | -40 C | 291.6 to 807.7 | 608.2 to 1310.2 | 747.4 to 1478.6 | 1030.4 to 1847.9 |
| ff, 1.89 V, passives low | 27 C | 384.5 to 912.7 | 790.8 to 1538.4 | 952.8 to 1743.1 | 1227.1 to 2111.8 |
| ff, 1.89 V, passives low | 125 C | 559.1 to 1129.6 | 1012.1 to 1806.2 | 1149.8 to 1985.2 | 1319.8 to 2209.4 |

The LMS window opens with the step's first decision and latches the entry's index there. When the step lands within 32 cycles of a run of eight decisions of one sign, the loop is still correcting the previous step's error, and that window's update is dropped.

Standby passes through a two-flop synchroniser of the standby bit. The standby machine then drops `oe` and freezes the accumulator, raises `stby` a cycle later, clamps the ring and turns the analog blocks off two cycles after `oe`, and stops the logic clock at one clock gate at its root (the kit's `sky130_fd_sc_hd__dlclkp` in synthesis). A register write opens the gate for its own cycle. A wake drops `stby` on the first edge after the synchroniser, enables the analog blocks on the next and releases the clamp and the divider together one cycle later. The bias core has an enable of its own, `bias_en`, which stays high while the IP is enabled, so it runs through standby and the wake. While the ring is clamped, `out_buffer` holds its retiming flop in reset, so `clk_out` starts with a whole pulse at the second ring cycle after the release. CODE and BAND read back the crossing's copy of the bundle in use, kept in `clk_ref`.

A cold enable starts the sequencer, which calibrates every N before the loop locks. It waits 4096 reference cycles (82 us) for the bias filter to settle, then counts divided edges against the reference over 256 cycles at N = 16 with each range at its lowest and highest setting (band 0 at code 0, band 31 at code 1023). Each N takes, among the ranges that reach it, the one with the most room on both sides: the smaller of highest / target and target / lowest is largest. That room is what the band tracking can follow as the part warms or cools, and it holds N over the whole temperature range only for the parts that the band tracking above names. In the logic bench's temperature cases N = 12, 14 and 20 took ranges 0, 1 and 2 around the ring fitted at tt, N = 18 range 1 around that of ff_cold carried to 1.8 V, 1 and 3 around that of ss_hot carried to 27 C and 0 and 2 at its own 125 C, and 0 and 1 around that of ff_cold carried to 27 C and 0 and 2 at its own -40 C. A step applies that N's range with its entry. For each N from 12 to 20 the sequencer then searches the band by successive approximation at mid-code over windows of 512 cycles, and keeps the nearer of the last band below the target and the one above it. A counter-based frequency loop moves the code from mid-code, over 512-cycle windows and then 2048-cycle windows, until the count is within one edge in 2048 (under 0.1%). The bang-bang loop then takes over with the proportional gain at x4 until the decision first changes sign, and once the phase is locked the code is written into the table with its valid bit set. The two neighbouring bands get the frequency loop alone, and their entries go into the table's slots 1 and 2. Before the bang-bang loop takes over, the main band is counted once more over 2048 cycles 512 codes toward mid-code, and the difference of the two bands that the search measured at mid-code, over that count, gives their spacing in codes, which goes into slot 3 for the band tracking of an N whose neighbour entries are not valid. An N fails, and `cal_fail` is set, when no range reaches it, when its frequency loop ends at either DAC end, or when it does not lock within 4096 cycles after each of three frequency-loop passes. The loop then locks at the N in NDIV, and STATUS shows `cal_done` and `locked`. A cold start takes about 270 000 reference cycles (5.4 ms) in the logic bench with its typical block models. The count depends on the frequency-loop windows that each N needs, so it varies with the part and the corner: around the rings fitted at ss_hot, tt and ff_cold it took about 315 000, 269 000 and 222 000 cycles (6.3, 5.4 and 4.4 ms; the logic bench's temperature cases, model figures).

The loop counts as locked after 128 decisions in a row with no run of one sign longer than 16. `oe` follows `locked`, so `clk_out` runs only in lock and never during a calibration. In lock the divided edges are counted over 512-cycle windows, and a count six or more edges off (1.2%) or the code at either DAC end is a loss of lock. Then `lol` is set, `oe` drops and the calibration of that N runs again. A rerun that locks clears the count of reruns, and so do a cold enable and every accepted write of N. After three reruns in a row that end without lock, the code is held with `lol` set until you write another N. A write of an N whose calibration failed is refused with `err_n` and changes nothing. After a wake or a step the loop must lock within 512 cycles, otherwise the frequency loop runs again from the present code with `oe` low and the entry of that N is rewritten once the phase locks. A wake also sets the proportional gain to x4 until the decision first changes sign.

While the sequencer calibrates, writes of BAND, CODE and TABLE are refused and change nothing. A write of N is checked as always (`err_n`), kept in NDIV and applied when the calibration ends. Standby stops a calibration, and the wake starts it again.

If you write TABLE, BAND or CODE between reset (or a disable) and the cold enable, you run the loop by hand. The enable then skips the calibration and goes straight to the bang-bang loop with the x4 gain. `locked`, `oe` and `lol` work as above, but no recalibration or relock is started. The logic bench's cases that train their entries through the register port, and the model bench, run this way, and the loop bench's wrapper presets the sequencer in lock under host control.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 standby, 2 lms_en |
| 1 | NDIV | 4:0 N, 12 to 20 over the whole word and with a valid main entry, else `err_n` and no change |
| 2 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 lol, 4 err_n |
| 3 | GAIN | 2:0 kp, 5:3 ki_shift |
| 4 | BAND | 4:0 band, 6:5 range |
| 5 | CODE | 9:0 integral code |
| 6 | INDEX | 3:0 entry (N - 12), 5:4 slot of that N: 0 the band calibration chose, 1 the next slower band, 2 the next faster band, 3 the band spacing that calibration measured |
| 7 | TABLE | slots 0 to 2: 15 valid, 14:10 band, 9:0 code of the entry that INDEX selects; slot 3: 15 valid, 14 the pair measured starts at the main band, 13:0 its spacing at mid code in sixteenths of a code; a write clears the drift register |

`make synth` maps the logic onto sky130_fd_sc_hd at tt with Yosys and ABC and prints its cell count, flops and area. The first row comes from the same script on commit 01a34a8, before the handshake, the third from the logic of commit d94ad80, and the last from the whole logic of this release:

| Logic | Cells | Flops | Area |
|---|---|---|---|
| Eight-bank crossing, no standby machine | 2817 | 588 | 30262 um2 |
| Handshake crossing and standby machine | 1769 | 347 | 17661 um2 |
| Sequencer, table of three bands per N and drift register, before the band tracking | 9795 | 1204 | 83012 um2 |
| Whole logic: the above with the band tracking, the measured spacing of slot 3 and a range per N | 20694 | 1521 | 159339 um2 |

The logic bench (`bench/logic/run.py`, a `signoff` bench with no corners) closes the logic around the block models in `model/` (ring with its ranges, bands and DAC, divider, detector with its offset and resolution time, proportional path and bias), each written as its equation reads. The logic bench uses typical parameters typed in from the sign-off run before the replica's repair: range 1 at 1159 MHz in band 31 and code 512, one band adding 3.31% of band 31's capacitance, 71 kHz a code at 1000 MHz, a proportional step of 3.22 ps, and the other ranges from their measured spans. The `model` bench fits range 1, the band capacitance, the DAC gain and the proportional step at each corner from its own ring runs and runs the same step and wakes on that fit (below). The logic bench in the final sign-off run (Icarus, logic RTL around the block models with typical parameters, so model figures) gave:

| Case | Checks | Result |
|---|---|---|
| `lock_n20`, `lock_n16`, `lock_n12` | lock from an entry one code off, within 50 ps over cycles 700 to 800 | 3.2, 3.7, 3.8 ps |
| `step_up`, `step_down` | 800 to 1000 MHz and back with the table trained: frequency within 0.5% from the 10th cycle, overshoot under 1%, phase within 50 ps | 0.023% and 0.026%, 4.2 and 3.6 ps |
| `lms_learns` | an entry six codes high, ten round trips of 16 to 20 with the LMS on | 592 against the model's 591 |
| `one_reload` | a step from 16 to 20 with the divided edge across the staging edge in 50 ps steps over +-1 ns | ratio, band and code on one reload at all 41 offsets |
| `crossing_sweep` | the code moving every cycle with the divided edge drifting through every phase, the ring unable to reach its target | no capture of a bundle that moved within 150 ps, every applied bundle staged whole, 68 bundles in 600 cycles at a 51.9 ns divided period |
| `slow_divided_mix` | a copy of the crossing with its divided clock at 51.2 ns and a new random bundle in two of three cycles for 2000 cycles, every synchroniser flop whose input moved within 2 ns of its edge resolving to the old value | 43 such flops, no mixed bundle in 219 captures, the ratio offered before each reload applied at it, a planted mix seen |
| `standby_writes` | eight writes of N in standby ending at 16, then a wake | N = 16's ratio, band and code from the first reload |
| `decision_timing` | the detector resolving 1.1 ns after its clock | every falling edge moves the accumulator by that cycle's decision |
| `release_keeps_codes` | DAC code and band from the enable to six reloads after the release | unchanged |
| `bad_writes` | N = 21, 44, 0x114, 11 and 0xFFFF in lock | `err_n` set, N, ratio and lock kept |
| `standby_wake` | `oe` two cycles before the clamp, no accumulator move after `oe` drops, CODE and BAND stable in standby, phase within 50 ps by cycle 30 after the wake | fails: the clamp comes 40 ns after `oe` and the codes and read-back hold, but the phase error stays over 50 ps until cycle 50 with the x4 gain (no divider preload yet) |
| `cold_start_n12`, `cold_start_n16`, `cold_start_n20` | cold enable at each N with nothing written to the table: the range with the most room at N and the band of the model, every entry valid within four codes of the model, the neighbouring bands valid where the DAC reaches N, `oe` low until lock | locked 271 518, 269 886 and 270 027 cycles after the enable in band 21 of range 0, band 17 of range 1 and band 21 of range 2, 3.5, 3.7 and 3.6 ps |
| `relock_after_step` | a step onto an entry 40 codes high, continuing from `cold_start_n20` | relock 513 cycles after the step, locked 7236 cycles later with `oe` low and no `lol`, entry at the model's 654, the step back to 20 in lock |
| `loss_of_lock_relock` | tail current 10% up in lock at N = 20, ring 5.9% fast | `lol` and `oe` low after 445 cycles, one rerun, locked 33 781 cycles after the loss in band 18 (the model's), count of reruns cleared, 3.8 ps |
| `relock_after_wake` | ring 0.5% fast after a standby, no loss of lock | relock 514 cycles after the release, locked 10 032 cycles later, entry at the model's |
| `writes_while_calibrating` | BAND, CODE and TABLE written during calibration, then N = 16 and N = 21 | writes of BAND, CODE and TABLE refused, N = 16 kept without `err_n` and locked at the end in band 17, N = 21 refused with `err_n` |
| `unreachable_target` | model ring scaled to top out at 990 MHz, N = 20 written before the enable | N = 20 fails with `cal_fail`, calibrated once and rerun three times, held 20 000 cycles with `lol` and `oe` low, N = 12 to 19 each in the range with the most room, 20 refused with `err_n`, N = 19 locked in range 3 with `oe` only within 1% of 950 MHz |
| `temperature_tt_n12`, `temperature_tt_n20`, `temperature_ss_hot_n12`, `temperature_ss_hot_n20`, `temperature_ff_cold_n12`, `temperature_ff_cold_n20` | the ring fitted at each corner (`tests/cases/ring_<corner>.args`, from `bench/logic/fit_ring.py` on osc block runs, schematic), carried to 27 C, a cold enable there with the LMS on, then 27 to 125 C and on to -40 C at 1 C every 5000 cycles, each setting moving by its share of its range's change in the `ring_span` runs of the corner's process, supply and passives at -40, 27 and 125 C (the table above), linear in temperature between them, and waiting while `oe` is low: locked with `lol` low at both ends, `oe` never low, divided frequency within 0.1% and phase within 50 ps at both ends | tt and ss_hot pass in ranges 0 and 2, and 1 and 3, with 5 to 16 band changes on the way up and 13 to 22 on the way down, no cycle with `oe` low and phase errors of 2.7 to 3.7 ps; ff_cold passes at N = 12 in range 0; at N = 20 (range 1) the code reached 0 in band 0 at 120.1 C, `oe` was low for 31 229 cycles while N was calibrated again into range 0, and on the way down the code reached 1023 in band 31 at 67.4 C, with `oe` low for 28 303 cycles before lock in range 1 (2 failed checks) |
| `temperature_ss_hot_n12_enabled_hot`, `temperature_ss_hot_n20_enabled_hot`, `temperature_ff_cold_n12_enabled_cold`, `temperature_ff_cold_n20_enabled_cold` | as above, with the cold enable at the ring's own temperature (125 C at ss_hot, -40 C at ff_cold) and one leg to the other end | `temperature_ff_cold_n12_enabled_cold` passes in range 0 (19 band changes, 4.7 ps); the other three fail one check each: at ss_hot N = 12 (range 0) and N = 20 (range 2) the code reached 1023 in band 31 at 53.8 and -1.0 C, and `oe` was low for 32 542 and 37 603 cycles before lock in ranges 1 and 3; at ff_cold N = 20 (range 2) the code reached 0 in band 0 at 95.9 C, and `oe` was low for 30 264 cycles before lock in range 0 |
| `temperature_tt_n14`, `temperature_ff_18_n18` | as the 27 C cases above, at N = 14 around the ring fitted at tt and N = 18 around that of ff_cold carried to 1.8 V (`tests/cases/ring_ff_18.args`, `bench/logic/fit_ring.py --carry` from the `ring_span` ends) | both fail two checks: N = 14 (range 1, band 8, code 635) reached code 0 in band 0 at 92.0 C, with `oe` low for 32 722 cycles before lock in range 0, and code 1023 in band 31 at 20.0 C on the way down, 35 125 cycles before lock in range 1; N = 18 (range 1, band 5, code 585) at 82.1 C, 24 162 cycles, and at 29.7 C, 23 616 cycles (one run with the ring carried from the generated ends table, after the .ci/run of 93f1cde, which gave 30 582 and 25 953 cycles from the typed-in one) |
| `range_hold_tt_180`, `range_hold_ss_171`, `range_hold_ss_180`, `range_hold_ff_189`, `range_hold_ff_180` | `bench/logic/range_hold.py` on the `ring_span` ends of each process at its sign-off supply and at 1.8 V (the table above; no simulation): for N = 12 to 20 and a calibration at -40, 27 and 125 C, the sequencer's pick of range from its counts spans N x 50 MHz at the other two temperatures, one check each | all five fail, 70 of 135 checks: 15 at tt, 11 at ss and 1.71 V, 13 at ss and 1.8 V, 15 at ff and 1.89 V and 16 at ff and 1.8 V (the band tracking above gives the N that hold) |
| `calibrated_drift_tt` | the ring fitted at tt, a cold enable at the reset N of 20 with the LMS on and no write of N; 4% at held codes over 50 000 cycles toward the nearer DAC end, a jump of 6% that loses lock and the recalibration of N = 20, then 4% more the same way: each hop's landing (the ring at the applied setting without the proportional path) within the proportional step in use, locked with `lol` low, `oe` never low and `clk_out` within 0.1% over every window of 256 cycles through each drift | passes: one hop a drift, landing 0.023% and 0.014% off against a step of 0.059%, relocked 30 855 cycles after the loss |

The rows above come from runs of the bench's Icarus image on the whole logic of this release (typical block models and fitted rings, so model figures; 49 cases, 80 failed checks): the 31 cases on the typical models in one run (396 CPU s), the ten temperature cases at N = 12 and 20 each in its own (`python3 bench/logic/run.py --temperature CORNER N [CELSIUS]` or the same image's plusargs, 202 to 359 CPU s, up to six at once beside osc block runs), the cases at N = 14 and 18 in theirs (539 and 583 CPU s, two at once beside `ring_span` block runs), the range-hold cases in Python from the ends table, and the drift after a calibration in its own (`python3 bench/logic/run.py --calibrated tt`, 99 CPU s); the typical cases and the drift after a calibration ran with two to four simulations sharing the machine. The cases of the steps (`bench/logic/cases_steps.svh`) gave the figures below in a run of the steps' logic alone, and pass on the whole logic. The `lms_learns` case starts its round trips from lock, because a window that opens during the pull-in is dropped.

The reset test (`bench/logic/tb_reset.sv`) powers the logic up with unknown inputs and finds no unknown output bit at any register address after reset. The `[[fault]]` `lms_sign` reverses the LMS's update in a copy, and the bench's `lms_learns` case then fails. The logic tests `tb_two_point` and `tb_crossing` (`make test`) check the same timing cycle by cycle with hand-worked values. The logic test `tb_drift` checks the drift carry of a step each way against hand-worked values within 4 units and 0.1% of the offset, and the band tracking within 4 units: the base spacing from a slower and a faster entry, a hop up and a hop down with their boost, the move back to the middle at the change of sign, the spacing learned from a settled hop, and no hop past band 31.

| Case | Checks | Result |
|---|---|---|
| `drift_carry_p1`, `drift_carry_m1`, `drift_carry_p3`, `drift_carry_m3` | locked at N = 20 with the LMS on, the frequency at a fixed code drifts +1%, -1%, +3% and -3% over 40 000 cycles, then steps from 20 to 16, 16 to 20 and 20 to 12: within 0.5% from the 10th cycle and within 50 ps 300 cycles later | 0.019 to 0.042%, 1.9 to 3.6 ps; the -3% case hops to band 27 during the drift |
| `invalid_entry` | only N = 16 trained, then a write of 20 | `err_n` set, N, ratio, band, code, `oe` and lock kept |
| `entry_error_carry` | entry 20 six codes high, locked at 20 through a release and through a step, then a step to the right entry 16 | code 654 loaded both times, the entry's own code |
| `lms_window_return` | entry 20 six codes high, back to the right entry 16 after 1 to 120 cycles | no return moves entry 16 (110 of 120 on the logic of commit 01a34a8) |
| `lms_window_isolated` | from lock, a step into entry 20 off by 2, 4, 6 and 8 codes either way | each entry moves one code toward the model's |
| `band_hop` | N = 20 learned one band fast (code 189), the tail ramped 3% over 1 ms in lock | one hop at code 31 to band 26, drift register the same within the one move counted on the hop's edge, phase within 11.9 ps through the hop's boost, `oe` high throughout (3.9 ps before the band tracking) |

The table with its neighbour entries and the drift register with its carry are the largest parts of the logic (`logic-size` in `signoff/pending`).

## Model

The `model` bench fits the ring model at each corner from its own ring runs on the schematic netlists: range 1's bands from a search, range 0's end bands, the tuning curves (codes 256, 512 and 768) of the bands of N = 12, 16, 19 and 20 and their neighbours, the DAC gain, the proportional step, and the step responses of the band switch, the DAC code, the proportional path and the opening of the filter shorts (up to three time constants each, fitted to the phase). The table's entries come from the transistor curves, not from the model's own code. It then runs the logic around the fitted models in Icarus, as the logic bench does, and prints the step and wake figures with every fitted parameter. The bench guide Model bench gives the fits and their limits. The table below is from the sign-off run of b2a49c6, before the curves and lags; the sign-off run of 8b2c7f5 gave 0.0326 and 0.0620% and wakes of 503 and 145 cycles at ss_hot and ff_cold (Changelog, 8b2c7f5).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Largest frequency error from the 10th cycle after an 800 to 1000 MHz step, table trained (`step_settling`) | at most 0.5% | 0.0302% | 0.0202% | 0.0360% |
| Overshoot of that step (`step_overshoot`) | under 1% | 0.0302% | 0.0202% | 0.0360% |
| Cycles from a wake until the phase error stays within 50 ps, worst of eight release phases at N = 12 and 20 (`wake_lock`) | at most 30 | 449 (not met) | 665 (not met) | 291 (not met) |
| Range trained | | 1 | 1 | 0 |
| Fitted band 31 (range 1, code 512), range 0 over range 1 at band 0, DAC gain, proportional step | | 1240.7 MHz, 0.716, 7.31e-5 a code, 2.14 ps | 1244.2 MHz, 0.606, 5.13e-5 a code, 1.45 ps | 1357.0 MHz, 0.852, 1.09e-4 a code, 3.45 ps |
| CPU of the bench | 15 min (plan) | 1076 s | 646 s | 495 s |

The tt and ss_hot figures come from the `model` bench of the sign-off run of commit b2a49c6 (schematic, model loop in Icarus). At ff_cold range 1 does not reach 600 MHz inside the DAC (band 0 runs at 643 MHz at mid-code), so calibration picks range 0 for the part there, as the `osc` bench does; the ff_cold column comes from a block run of the `model` bench that trains every N in range 0 (the sign-off run trained N = 12 alone in range 0, with 0.0364% and 291 cycles). The wake misses by far because the divider preload and the x4 gain until the first change of sign are not built: the first divided edge after a wake lands up to a ring period early, and the smallest proportional step slews it at 1.5 to 3.5 ps a cycle.

## Random jitter

The `model` bench estimates random jitter at 1000 MHz from simulated sensitivities and device noise: the ring's impulse sensitivity from 20 charge kicks in one transient, `.noise` of every block at the cycle's bias points, the filter resistor's thermal noise on `vbp` added from 4kT|Z|²/R (the kit's xhigh_po body is noiseless in ngspice's `.noise`), and the bang-bang loop with the detector's sigma and the bandwidth solved together, the integral path applied four cycles after its decision as the crossing gives it. It is an estimate, not a measurement of a noisy transient. The `model` bench at tt in the sign-off run of commit b2a49c6 (schematic) gives 4.951 ps against the 12 ps row (and the 9 ps stretch goal), as a block run on the cells of commit 8a0ddf2 did:

| Source | Share of rj_ps at tt |
|---|---|
| Ring, thermal | 3.223 ps |
| Ring, flicker | 0.359 ps |
| Bias, DAC and the ring's input diode, at `itail` | 1.526 ps |
| Ring tail mirror, at `nref` | 2.867 ps |
| Proportional path and fast mirror, at `fast` | 0.338 ps |
| Replica, on `vbp` | 0.363 ps |
| Replica filter resistor, on `vbp` | 0.467 ps |
| Reference and detector | 0.013 ps |
| Bang-bang quantisation | 1.727 ps |
| Total (root sum square) | 4.951 ps |

The loop solves at the smallest proportional step, kp 0 (2.14 ps at band 24, code 589): sigma 4.96 ps and a bandwidth of 3.33 MHz, above the plan's 1.5 to 2.7 MHz (`review-q2-kp-steps` in `signoff/pending`); kp 1 gives 7.48 MHz and the larger steps no half-power point below 25 MHz. The tuning runs give 72.64 kHz a code, 1.075 MHz/uA at `itail`, 1.096 MHz/uA at the tail mirror's diode and -726 MHz/V at `vbp`, and the fitted filter resistance is 46.41 MOhm. `doc/phase_noise_tt.png` shows the phase noise by source from that run, written by the `model` bench at tt.

![Phase noise at tt](phase_noise_tt.png)

This is the third recorded attempt at the row; the records of all three are in `doc/attempts/`. The first two, on copies of the earlier cells, gave 30.3 ps (a larger tail mirror) and 51.8 ps (a quieter replica mirror, with proportional trims a factor of two apart that put the bandwidth far from 2 MHz). The third fed the replica from a fixed current behind a filter near 4 kHz, so that `vbp` carries no tuning and its noise stays out of the loop's band, and gave the proportional path eight steps about 1.4 times apart.

## How the loop bench runs

The `loop` bench runs the whole transistor loop, with the logic in Icarus through `d_cosim`, and beside it the real-number model fitted at the same corner. One run of the bench at a corner searches, fits and places once while the model is fitted beside it in one process, then runs two whole transistor loops side by side: the lock start and the step of N from 20 to 19. All of it runs at normal priority, while the osc, model and logic benches run as side runs at a lower one (`SIDE_NICE` in `bench/common/spice.py`), because the loop bench's chain sets the length of the sign-off.

1. It searches the band whose mid-code frequency is nearest 1000 MHz, and the one nearest 950 MHz for N = 19, on static codes. Three bands spread over the upper half point to the target's band, and a second round measures it and its neighbour on the target's side. Each deck runs its bands one after another.
2. It fits the ring in three runs of the loop deck itself, with the detector's input held so that the proportional path stays early or late: two codes 96 LSB apart give the frequency against the tail current, and the third run the weight of the `fast` port. The fitted code is where the line reaches 1000 MHz halfway between the two decisions. One more early run in the band of N = 19 carries the fit there, with the gain in Hz/uA scaled by the ring's frequency, and gives the table's entry for the step.
3. Every transistor run starts from a preset of the logic. The wrapper (`bench/loop/wandl_cosim.sv`) loads N, band, range, gains and the accumulator into the logic's registers at time zero, in the state one edge after a wake. Each logic output crosses into the deck as its change from the preset level, through an inverted bridge where the preset level is high, so the operating point at time zero already holds the preset codes with the filter shorts closed and the ring clamped. The first reference edge releases the clamp and the divider together. The fit runs hold the shorts closed throughout, because a deck that starts with them open runs the ring about 0.7% faster than one whose shorts have just opened.
4. A short run of each preset goes as far as the first compared reference edge and shows where the divided edge lands there, and the reference is moved from that edge on to place the start. The fit runs cannot tell this, because the ring's start from the clamp can take one ring period more at one code than at another. Every transistor run of the bench, fit, placement and compared runs alike, holds one 10 ps step control from time zero, 100 points a ring period at 1000 MHz.
5. The lock start begins 50 ps off, on the side against the pull-in that the preset's rounding of the fitted code gives: a code below the fitted one runs the ring slow, so the divided edge starts late, and a code above it starts early. The accumulator's fraction starts three units from the code boundary that the start's decisions will cross, so the integral path steps the DAC at its second decision. The filter shorts stay closed until the 14th compared cycle and open inside the run, as they do 128 cycles after a wake. The run goes 42 cycles.
6. The step run starts in lock at N = 20 with the shorts closed and writes N = 19 with the table's entry in its second compared cycle, then runs 40 cycles.
7. The model loop (`bench/loop/model_loop.py` and `tb_model_loop.sv`) runs both events from the same preset and placement, with its ring scaled to the transistor preset's frequency.

The bench fails unless every divided period holds exactly 20 ring periods, the ring runs faster after late decisions than after early ones, every accumulator move of both runs follows its decision (the run stops at the first wrong move), and the DAC steps during the lock start with a ring step within 20% of the fitted one. The step is read over whole cycles before and after the code change in which the detector gave the same decision, so the proportional path holds one state.

| Figure | Meaning |
|---|---|
| `phase_error_ps` | largest detector phase error over the last 20 cycles of the lock start (`lock_typical`, `lock_corners`) |
| `first_change`, `locked_cycles` | cycle of the first change of decision sign, and the cycles after it |
| `dj_pp_ps` | peak-to-peak time interval error of `clk_out` against Tref/N from the first change of sign (`bb_jitter`) |
| `spur_dbc`, `spur_half_dbc`, `spur_quarter_dbc` | spurs at fref, fref/2 and fref/4 over whole cycles of each tone (`ref_spur`) |
| `dac_step_khz`, `dac_step_fitted_khz`, `dac_step_ratio` | ring step at the integral path's first DAC step, the fitted step, and their ratio |
| `open_cycle`, `open_error_before_ps`, `open_error_ps` | compared cycle of the shorts' opening, the error there, and the largest error after it |
| `agree_phase_pct` | largest difference of the detector phase error between model and transistors over the first 40 cycles of the lock start, as a share of its 50 ps (`model_agreement_phase`) |
| `agree_step_pct` | largest difference of the per-cycle frequency over the 40 cycles of the step, as a share of the 50 MHz step (`model_agreement`) |
| `step_phase_difference_ps` | largest difference of the detector phase error over the step |

![Tuning curves at tt](tuning_tt.png)

The tuning plot comes from the v0.1 cells' `osc` run at tt, written by `make plots` (`bench/osc/plot.py`).


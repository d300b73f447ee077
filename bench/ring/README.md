# Ring core benches

These benches run `ring_core` with the real `bias`, `idac`, `replica_bias` and `prop_path` cells, and with both `d2s` copies on `op2` and `on2`. Band, range and code bits come from kit buffers. The DAC is driven with its present ports, `code0` to `code9`, at codes 0, 512 and 1023 only. Each bench is one mode of `bench/ring/run.py` and is registered in `signoff/wandl.toml`.

You run a bench at a corner of the sign-off with

```
signoff sim signoff/wandl.toml ring_span --corner tt
```

at a crossing with

```
signoff sim bench/crossings/crossings.toml ring_span --corner ss_cold
```

and at each process at -40, 27 and 125 C with

```
signoff sim bench/logic/temperature.toml ring_span --corner ss_cold_171,ss_27_171,ss_hot -j 3
```

The corners of `bench/logic/temperature.toml` are `tt_cold` and `tt_hot` at 1.8 V beside `tt`; `ss_cold_171` and `ss_27_171` at 1.71 V beside `ss_hot`, and `ff_27_189` and `ff_hot_189` at 1.89 V beside `ff_cold`, each with its process's corner passives; and `ss_cold_18`, `ss_27`, `ss_hot_18`, `ff_cold_18`, `ff_27` and `ff_hot_18` at 1.8 V. `bench/logic/fit_ring.py` takes each fitted ring's change from the three runs of its own process, supply and passives for the logic bench's temperature cases:

```
python3 bench/logic/fit_ring.py --corner ss_hot=OSC_FOLDER,125 --span ss_hot=SS_COLD_171_FOLDER,SS_27_171_FOLDER,SS_HOT_FOLDER
```

`bench/logic/fit_ring.py --table RUNS` writes each range's ends from those 15 runs (`RUNS/<corner>`, one `signoff sim ... --out RUNS/<corner>` folder a corner) into `bench/logic/ring_span.csv`. The logic bench's range-hold cases (`bench/logic/range_hold.py`) read it with no simulation, and a fitted ring is carried from it to another supply of its process (the ring of ff_cold to 1.8 V for the logic bench's `ff_18` ring):

```
python3 bench/logic/fit_ring.py --carry ff_18=ff_cold,1.8
```

## Benches

| Bench | What it runs | Main figures |
|---|---|---|
| `ring_span` | each range at band 0, code 0 and band 31, code 1023, and bands 15, 16, 30 and 31 at both DAC ends in range 1 | `fmin_rN_mhz`, `fmax_rN_mhz`, `swing_top_rN_v`, `band_step_max_pct`, `overlap_min_pct`, `itail_code0_ua` |
| `ring_gain` | operating point with a 2 uA differential current into stage 0, band 31, code 1023, every range | `gain_rN`, `gain_min` |
| `ring_clamp` | run low, a 5 fC kick into every node against its stopped level, ranges 0 and 3 | `swing_left_mv`, `stopped_diff_mv` |
| `band_order` | band 21 set before the operating point, and band 21 switched in from band 10 at 3 ns | `band_order_codes` |
| `ring_replica` | the replica enabled on its own with the ring clamped, ranges 1 and 3 | `replica_settle_ns`, `vbp_rN_v` |
| `ring_range` | range 1 to 2 at 16 ns and back at 28 ns while running, beside a run that stays in range 1 | `nref_move_mv`, `itail_move_ppm`, `range_return_codes` |

Each `ring_span` setting is first run for five periods of a slow estimate from its band. A setting that turns out slower is run again, sized from its own measured period, so a slow crossing is measured rather than failed. The time step of each setting keeps at least 60 points in a period at the fastest corner, and the bench fails if a measured period holds fewer than 50.

The stage gain is the ratio of the differential voltages of stages 1 and 0 (and of 2 and 1, whichever is smaller) at the balanced operating point. A DAC code is taken as 7e-5 of the frequency.

## Rows

| Row | Figure | Limit |
|---|---|---|
| `ring_clamp` | `ring_clamp.swing_left_mv` | at most 5 mV |
| `ring_stopped_state` | `ring_clamp.stopped_diff_mv` | at least 300 mV |
| `band_order` | `band_order.band_order_codes` | at most 1 code |
| `ring_gain` | `ring_gain.gain_min` | at least 2.5 |
| `replica_settling` | `ring_replica.replica_settle_ns` | at most 5 ns |

`ring_span` and `ring_range` have no row, so CI does not run them. The coverage rows stay with the `osc` bench.

The waveform figures come from `bench/ring/waves.py`, whose tests are in `tests/test_ring_waves.py`.

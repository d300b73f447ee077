"""Range choice, overlap, coverage and supply sensitivity of the osc bench."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from common.spice import BenchError  # noqa: E402
from osc.coverage import (calibration_ranges, covered_span, overlaps, ring_frequency,  # noqa: E402
                          supply_sensitivity, worst_sensitivity)

TARGETS = [50.0 * n for n in range(12, 21)]


def test_one_range_spans_every_target():
    spans = {0: (330, 590), 1: (430, 1230), 2: (540, 1540), 3: (650, 1850)}
    assert calibration_ranges(spans, TARGETS) == [1]


def test_default_range_is_kept_when_it_spans_every_target():
    spans = {0: (330, 1176), 1: (370, 1304), 2: (434, 1485), 3: (514, 1668)}
    assert calibration_ranges(spans, TARGETS) == [1]


def test_lowest_range_that_spans_every_target_when_the_default_does_not():
    spans = {0: (500, 1100), 1: (650, 1300), 2: (550, 1470), 3: (660, 1630)}
    assert calibration_ranges(spans, TARGETS) == [0]
    assert calibration_ranges(spans, TARGETS, default=2) == [2]


def test_lowest_range_that_spans_each_target():
    spans = {0: (560, 880), 1: (700, 1100), 2: (900, 1400), 3: (1000, 1700)}
    assert calibration_ranges(spans, TARGETS) == [0, 1]


def test_order_of_spans_does_not_matter():
    spans = {3: (1000, 1700), 1: (700, 1100), 0: (560, 880), 2: (900, 1400)}
    assert calibration_ranges(spans, TARGETS) == [0, 1]


def test_unreachable_target_takes_the_nearest_range():
    spans = {0: (300, 990), 1: (350, 995), 2: (400, 980), 3: (450, 970)}
    assert calibration_ranges(spans, TARGETS) == [0, 1]


def test_no_range_fails():
    with pytest.raises(BenchError):
        calibration_ranges({}, TARGETS)


def test_overlap_of_known_bands():
    table = {0: (100.0, 200.0), 1: (150.0, 260.0), 2: (240.0, 300.0)}
    pairs = overlaps(table)
    assert pairs[0] == (0, 1, pytest.approx(50.0))
    assert pairs[1] == (1, 2, pytest.approx(100.0 * 20 / 60))


def test_overlap_sorts_by_frequency_not_band():
    table = {5: (240.0, 300.0), 0: (100.0, 200.0), 3: (150.0, 260.0)}
    assert [(a, b) for a, b, _ in overlaps(table)] == [(0, 3), (3, 5)]


def test_gap_gives_a_negative_overlap():
    table = {0: (100.0, 200.0), 1: (220.0, 300.0)}
    assert overlaps(table)[0][2] == pytest.approx(-25.0)


def test_band_that_tunes_down_fails():
    with pytest.raises(BenchError):
        overlaps({0: (200.0, 100.0), 1: (150.0, 260.0)})


def test_stopped_band_is_left_out():
    table = {0: (100.0, 200.0), 1: (0.0, 0.0), 2: (150.0, 260.0)}
    assert [(a, b) for a, b, _ in overlaps(table)] == [(0, 2)]


def test_covered_span_takes_the_longest_run():
    tables = {0: {0: (100.0, 200.0), 1: (190.0, 300.0), 2: (400.0, 450.0)}}
    assert covered_span(tables) == (100.0, 300.0)


def test_covered_span_joins_ranges():
    tables = {0: {0: (500.0, 700.0)}, 1: {0: (650.0, 1100.0)}}
    assert covered_span(tables) == (500.0, 1100.0)


def test_covered_span_of_nothing_fails():
    with pytest.raises(BenchError):
        covered_span({0: {0: (0.0, 0.0)}})


def test_table_round_trip(tmp_path):
    from osc.coverage import Setting, read_table, write_table
    freq = {Setting(1, 3, 0): 700.0, Setting(1, 3, 1023): 750.5, Setting(2, 0, 0): 800.0}
    write_table(tmp_path / "t.txt", freq)
    assert read_table(tmp_path / "t.txt") == {1: {3: (700.0, 750.5)}}


def test_table_missing_or_garbled_fails(tmp_path):
    from osc.coverage import read_table
    with pytest.raises(BenchError):
        read_table(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("range band code mhz\n1 3 zero 700\n")
    with pytest.raises(BenchError):
        read_table(tmp_path / "bad.txt")
    (tmp_path / "head.txt").write_text("1 3 0 700\n")
    with pytest.raises(BenchError):
        read_table(tmp_path / "head.txt")


def ring(frequency, stop, points=35, offset=0.0, distortion=0.0, chirp=0.0, seed=1):
    """Differential ring output on an uneven time grid, with a known phase."""
    rng = np.random.default_rng(seed)
    steps = (1 + 0.4 * rng.uniform(-1, 1, int(2 * stop * frequency * points))) / (frequency * points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    phase = 2 * np.pi * (frequency * time + 0.5 * chirp * time ** 2)
    wave = 0.2 * (np.sin(phase) + distortion * np.sin(2 * phase)) + 0.5 * offset
    return time, 0.9 + wave, 0.9 - wave


def test_ring_frequency_of_a_known_wave():
    time, positive, negative = ring(1e9, 12e-9, offset=0.03, distortion=0.2)
    reading = ring_frequency(time, positive, negative, 2e-9, 4)
    assert reading.frequency == pytest.approx(1e9, rel=1e-4)
    assert reading.period == pytest.approx(1e-9, rel=1e-4)
    assert abs(reading.drift) < 0.01


def test_swapped_outputs_read_the_same():
    time, positive, negative = ring(620e6, 20e-9, distortion=0.3)
    straight = ring_frequency(time, positive, negative, 3e-9, 4)
    swapped = ring_frequency(time, negative, positive, 3e-9, 4)
    assert straight.frequency == pytest.approx(620e6, rel=1e-4)
    assert swapped.frequency == pytest.approx(620e6, rel=1e-4)


def test_edges_before_the_start_are_left_out():
    fast = ring(2e9, 5e-9)
    slow = ring(800e6, 20e-9)
    keep = slow[0] > 5e-9
    time = np.concatenate([fast[0], slow[0][keep]])
    positive = np.concatenate([fast[1], slow[1][keep]])
    negative = np.concatenate([fast[2], slow[2][keep]])
    assert ring_frequency(time, positive, negative, 6e-9, 4).frequency == pytest.approx(800e6, rel=1e-3)


def test_drift_of_a_rising_frequency():
    # Rising by 1 MHz a ns from 1 GHz, the crossings used span 1 to 5 ns
    # rising and 0.5 to 4.5 ns falling, so the mean is taken at 2.75 ns
    time, positive, negative = ring(1e9, 12e-9, chirp=1e6 / 1e-9)
    reading = ring_frequency(time, positive, negative, 0.0, 4)
    assert reading.drift == pytest.approx(0.2, rel=0.05)
    assert reading.frequency == pytest.approx(1.00275e9, rel=1e-5)


def test_glitch_at_a_crossing_counts_once():
    time, positive, negative = ring(900e6, 15e-9, points=200)
    glitch = 0.03 * np.exp(-((np.mod(time * 900e6, 1.0) - 0.51) / 0.004) ** 2)
    reading = ring_frequency(time, positive + glitch, negative, 1e-9, 4)
    assert reading.frequency == pytest.approx(900e6, rel=1e-3)


def test_short_window_gives_the_period_seen():
    time, positive, negative = ring(1e9, 4.2e-9)
    reading = ring_frequency(time, positive, negative, 0.0, 4)
    assert reading.frequency is None
    assert reading.period == pytest.approx(1e-9, rel=1e-3)


def test_stopped_ring_gives_nothing():
    time = np.linspace(0, 20e-9, 2001)
    noise = 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert ring_frequency(time, 1.2 + noise, 0.8 - noise, 2e-9, 4) == (None, None, None)


def test_garbled_ring_input_fails():
    time, positive, negative = ring(1e9, 10e-9)
    with pytest.raises(BenchError):
        ring_frequency(time, positive[:-1], negative, 0.0, 4)
    bad = positive.copy()
    bad[10] = np.nan
    with pytest.raises(BenchError):
        ring_frequency(time, bad, negative, 0.0, 4)
    with pytest.raises(BenchError):
        ring_frequency(time[::-1], positive, negative, 0.0, 4)
    with pytest.raises(BenchError):
        ring_frequency(time, positive, negative, 0.0, 1)


def test_run_points_splits_the_running_totals(tmp_path):
    from osc.run import run_points
    log = tmp_path / "osc.log"
    log.write_text("No. of Data Rows : 700\nosc_run r1_b00_c0000\nTransient timepoints = 684\n\n"
                   "osc_run r1_b00_c1023\nTransient timepoints = 1445\n")
    print("run points: running totals of 684 and 1445 give 684 and 761")
    assert run_points(log) == {"r1_b00_c0000": 684, "r1_b00_c1023": 761}


def test_run_points_that_fall_fail(tmp_path):
    from osc.run import run_points
    log = tmp_path / "osc.log"
    log.write_text("osc_run a\nTransient timepoints = 900\nosc_run b\nTransient timepoints = 600\n")
    with pytest.raises(BenchError):
        run_points(log)


def test_split_of_known_costs_is_even():
    from osc.run import split_settings
    costs = {name: cost for name, cost in zip("abcdef", (6, 5, 4, 3, 2, 1))}
    shares = split_settings(costs, 3)
    print("split: costs 6 to 1 in three decks of 7 each")
    assert shares == [["a", "f"], ["b", "e"], ["c", "d"]]


def test_split_takes_every_setting_once_in_sizes_within_one():
    from osc.coverage import Setting
    from osc.run import split_settings
    costs = {Setting(r, band, code): 300.0 + 15 * band + (40 if code else 0) + 100 * (band % 7 == 0)
             for r in (0, 1) for band in range(32) for code in (0, 1023)}
    del costs[Setting(1, 5, 0)]
    shares = split_settings(costs, 3)
    flat = [setting for share in shares for setting in share]
    sums = [sum(costs[setting] for setting in share) for share in shares]
    print(f"split: {len(costs)} settings in decks of {[len(share) for share in shares]}, costs {sums}")
    assert sorted(flat) == sorted(costs) and len(flat) == len(set(flat))
    assert max(map(len, shares)) - min(map(len, shares)) <= 1
    assert max(sums) - min(sums) <= max(costs.values())
    assert all(share == sorted(share) for share in shares)


def test_split_of_few_settings_and_bad_counts():
    from osc.run import split_settings
    assert split_settings({"a": 2.0, "b": 1.0}, 3) == [["a"], ["b"]]
    assert split_settings({"a": 2.0, "b": 1.0}, 1) == [["a", "b"]]
    assert split_settings({}, 3) == []
    with pytest.raises(BenchError):
        split_settings({"a": 1.0}, 0)


def test_stat_cpu_reads_user_and_system_ticks():
    from osc.run import stat_cpu
    fields = ["R", "1", "2", "3", "0", "-1", "4194304", "10", "0", "0", "0", "250", "70", "900", "800"]
    text = "4321 (ngspice (b) x) " + " ".join(fields) + " 20 0 1 0 55 1000\n"
    print("stat: 250 user and 70 system ticks at 100 a second are 3.2 s, children left out")
    assert stat_cpu(text, 100) == pytest.approx(3.2)
    assert stat_cpu(text, 50) == pytest.approx(6.4)


def test_stat_cpu_of_garbled_status_fails():
    from osc.run import stat_cpu
    for text in ("", "4321 ngspice R 1 2 3", "4321 (ngspice) R 1 2 3", "4321 (ngspice) R " + "x " * 20):
        with pytest.raises(BenchError):
            stat_cpu(text, 100)


FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
import time
for line in open(sys.argv[2]).read().splitlines():
    if line.startswith("wrdata "):
        end = time.process_time() + {burn}
        while time.process_time() < end:
            pass
        open(line.split()[1], "w").write("0 0\\n")
        time.sleep(0.4)
    elif line.startswith("exit "):
        sys.exit(int(line.split()[1]))
"""


def fake_decks(tmp_path, monkeypatch, decks, burn=0.3):
    """Decks of wrdata lines for a stand-in ngspice on PATH; return run_decks' jobs and wave files."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE_NGSPICE.format(burn=burn))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    jobs, waves = [], {}
    for number, lines in enumerate(decks):
        deck = tmp_path / f"osc_{number}.sp"
        text = []
        for line in lines:
            if line.startswith("exit "):
                text.append(line)
                continue
            waves[line] = tmp_path / f"osc_{line}.txt"
            text.append(f"wrdata {waves[line]}")
        deck.write_text("\n".join(text) + "\n")
        jobs.append((deck, deck.with_suffix(".log"), [line for line in lines if not line.startswith("exit ")]))
    return jobs, waves


def test_run_decks_gives_each_run_its_own_cpu(tmp_path, monkeypatch):
    from osc.run import run_decks
    jobs, waves = fake_decks(tmp_path, monkeypatch, [["a", "b"], ["c"]])
    print("run decks: runs of 0.3 s CPU each, read per run and per deck")
    cpu, used = run_decks(jobs, waves)
    print(f"  decks {cpu}, runs {used}")
    assert sorted(used) == ["a", "b", "c"]
    assert 0.25 < used["b"] < 0.4
    assert 0.25 < used["a"] < 0.6 and 0.25 < used["c"] < 0.6
    assert cpu[0] == pytest.approx(used["a"] + used["b"])
    assert cpu[1] == pytest.approx(used["c"])


def test_run_decks_of_a_failed_ngspice_fails(tmp_path, monkeypatch):
    from osc.run import run_decks
    jobs, waves = fake_decks(tmp_path, monkeypatch, [["a", "exit 1", "b"]], burn=0.01)
    with pytest.raises(BenchError, match="exited 1"):
        run_decks(jobs, waves)


def test_run_decks_leaves_out_a_run_without_its_wave(tmp_path, monkeypatch):
    from osc.run import run_decks
    jobs, waves = fake_decks(tmp_path, monkeypatch, [["a"]], burn=0.01)
    jobs[0][2].append("b")
    waves["b"] = tmp_path / "osc_b.txt"
    cpu, used = run_decks(jobs, waves)
    assert sorted(used) == ["a"]


def test_points_of_a_plan():
    from osc.run import Plan, Runner
    runner = Runner({"vdd": 1.8, "corner": "tt"})
    print("points: 12.7 ns at 28.57 ps is 444.5 points; 19 ns at the 40 ps cap is 475")
    assert runner.points(Plan(1.2, 8)) == pytest.approx(444.5)
    assert runner.points(Plan(3.0, 8)) == pytest.approx(475.0)


def test_osc_deck_keeps_the_default_trtol_and_the_batch_wiring(tmp_path):
    from osc.coverage import Setting
    from osc.run import Plan, Runner
    env = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "dir": tmp_path, "vdd": 1.8,
           "corner": "tt"}
    setting = Setting(1, 31, 1023)
    plans = {setting: Plan(1.0, 8)}
    alone = Runner(env).deck_text([setting], plans)
    batch = Runner(env).deck_text([setting], plans, [512, 1023])
    print("osc deck: default trtol, and a share of a batch keeps the batch's code nets")
    assert ".option method=trap rshunt=1e12 klu\n" in alone and "trtol" not in alone
    assert "vcode1 " not in alone and "vcode1 " in batch
    assert alone.count("tran ") == batch.count("tran ") == 1


def test_supply_sensitivity_of_a_known_pair():
    assert supply_sensitivity((1.71, 1000.0), (1.89, 900.0)) == pytest.approx(-55.56, abs=0.01)
    assert supply_sensitivity((1.71, 900.0), (1.89, 1000.0)) == pytest.approx(61.73, abs=0.01)


def test_swapped_supplies_read_the_same():
    straight = supply_sensitivity((1.6245, 1100.0), (1.7955, 1150.0))
    assert supply_sensitivity((1.7955, 1150.0), (1.6245, 1100.0)) == pytest.approx(straight)
    assert straight == pytest.approx(100.0 * 50 / (1100 * 0.171))


def test_missing_or_zero_frequency_fails():
    for bad in (0.0, -5.0, None, float("nan")):
        with pytest.raises(BenchError):
            supply_sensitivity((1.71, 1000.0), (1.89, bad))
        with pytest.raises(BenchError):
            supply_sensitivity((1.71, bad), (1.89, 900.0))
    with pytest.raises(BenchError):
        supply_sensitivity((1.8, 1000.0), (1.8, 900.0))
    with pytest.raises(BenchError):
        supply_sensitivity((1.71, 1000.0), (1.89,))


def test_worst_sensitivity_in_both_orders():
    assert worst_sensitivity([-55.6, 20.0]) == pytest.approx(55.6)
    assert worst_sensitivity([20.0, -55.6]) == pytest.approx(55.6)
    assert worst_sensitivity([30.0, -10.0]) == pytest.approx(30.0)
    with pytest.raises(BenchError):
        worst_sensitivity([])
    with pytest.raises(BenchError):
        worst_sensitivity([float("nan"), 1.0])


def test_dac_wiring_of_the_ends_is_one_net():
    from osc.run import dac_wiring
    wiring = dac_wiring([1023, 0, 1023])
    assert wiring.inputs == ["code"] * 21
    assert wiring.nets == {"": {0: 0, 1023: 1}}


def test_dac_wiring_of_a_mid_code_splits_the_units():
    from osc.run import dac_wiring
    wiring = dac_wiring([1023, 512])
    assert wiring.inputs == ["code"] * 8 + ["code1"] * 13
    assert wiring.nets == {"": {512: 1, 1023: 1}, "1": {512: 0, 1023: 1}}
    with pytest.raises(BenchError):
        dac_wiring([1024])


def ripple(mean_ma, ripple_ma, period, stop, step=1e-12):
    """A supply current with a sine ripple at the ring's period, in A."""
    time = np.arange(0.0, stop + step / 2, step)
    return time, 1e-3 * (mean_ma + ripple_ma * np.sin(2 * np.pi * time / period + 0.7))


def test_mean_current_cancels_the_ripple_over_whole_periods():
    from osc.coverage import mean_current
    print("mean current: 2.2 mA with 1.5 mA of ripple over 3.7 periods after the start")
    time, current = ripple(2.2, 1.5, 1e-9, 12.3e-9)
    assert 1e3 * mean_current(time, current, 8.6e-9, 1e-9) == pytest.approx(2.2, abs=1e-4)


def test_mean_current_without_a_period_takes_the_whole_window():
    from osc.coverage import mean_current
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where(time < 4e-9, 1e-3, 3e-3)
    print("mean current of a stopped ring: 1 mA to 4 ns, then 3 mA, read from 2 ns")
    assert 1e3 * mean_current(time, current, 2e-9) == pytest.approx((2 * 1 + 6 * 3) / 8, abs=5e-3)


def test_mean_current_keeps_its_sign_and_scale():
    from osc.coverage import mean_current
    time, current = ripple(-1.1, 0.2, 1e-9, 10e-9)
    assert 1e3 * mean_current(time, current, 5e-9, 1e-9) == pytest.approx(-1.1, abs=1e-4)
    time, current = ripple(2.2, 0.0, 1e-9, 10e-9)
    assert 1e3 * mean_current(time, 2 * current, 5e-9, 1e-9) == pytest.approx(4.4, abs=1e-4)


def test_mean_current_of_garbled_input_fails():
    from osc.coverage import mean_current
    time, current = ripple(2.2, 0.5, 1e-9, 10e-9)
    print("mean current: short, unequal, non-finite, reversed and out-of-window inputs")
    with pytest.raises(BenchError):
        mean_current(time, current, 9.5e-9, 1e-9)
    with pytest.raises(BenchError):
        mean_current(time, current[:-1], 5e-9, 1e-9)
    with pytest.raises(BenchError):
        mean_current(time, np.where(time > 6e-9, np.nan, current), 5e-9, 1e-9)
    with pytest.raises(BenchError):
        mean_current(time[::-1], current, 5e-9, 1e-9)
    with pytest.raises(BenchError):
        mean_current(time, current, 5e-9, 0.0)
    with pytest.raises(BenchError):
        mean_current(time, current, -1e-9, 1e-9)
    with pytest.raises(BenchError):
        mean_current(time, current, 11e-9)


def test_largest_current_in_both_orders():
    from osc.coverage import Setting, largest_current
    low, high = Setting(0, 0, 0), Setting(3, 31, 1023)
    print("largest current: 2.46 mA at range 3 over 1.37 mA at range 0, both orders")
    assert largest_current({low: 1.37, high: 2.46}) == (high, 2.46)
    assert largest_current({high: 2.46, low: 1.37}) == (high, 2.46)
    assert largest_current({low: 3.1, high: 2.46}) == (low, 3.1)


def test_largest_current_of_garbled_input_fails():
    from osc.coverage import Setting, largest_current
    with pytest.raises(BenchError):
        largest_current({})
    for value in (float("nan"), -1.2, 0.0, "2.4", None):
        with pytest.raises(BenchError):
            largest_current({Setting(1, 0, 0): 2.0, Setting(1, 31, 1023): value})


def test_osc_deck_senses_the_ring_supply(tmp_path):
    from osc.coverage import Setting
    from osc.run import Plan, Runner
    env = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "dir": tmp_path, "vdd": 1.8,
           "corner": "tt"}
    setting = Setting(1, 16, 1023)
    deck = Runner(env).deck_text([setting], {setting: Plan(1.0, 8)})
    print("osc deck: the ring core alone on a sensed supply, its current written with the outputs")
    assert "vring vdd vdd_ring 0" in deck
    assert "+ op0 op1 op2 on0 on1 on2 vdd_ring 0 ring_core" in deck
    assert "wrdata" in deck and "v(op2) v(on2) i(vring)" in deck
    assert deck.count("vdd_ring") == 2


def write_osc_wave(path, freq, current_ma, columns=("v(op2)", "v(on2)", "i(vring)")):
    time = np.arange(0.0, 20e-9, 5e-12)
    phase = 2 * np.pi * freq * time
    values = {"v(op2)": 1.5 + 0.2 * np.sin(phase), "v(on2)": 1.5 - 0.2 * np.sin(phase),
              "i(vring)": 1e-3 * current_ma * (1 + 0.3 * np.sin(phase))}
    rows = [" time " + " ".join(columns)]
    rows += [" ".join(f"{value:.10e}" for value in (t, *(values[c][i] for c in columns))) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_osc_measure_reads_frequency_and_ring_current(tmp_path):
    from osc.coverage import Setting
    from osc.run import Plan, Runner
    env = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "dir": tmp_path, "vdd": 1.8,
           "corner": "tt"}
    runner, setting = Runner(env), Setting(2, 31, 1023)
    print("osc measure: 900 MHz and 2.46 mA read back from one wave file")
    write_osc_wave(runner.wave(setting), 900e6, 2.46)
    reading, current = runner.measure(setting, Plan(1.2, 8))
    assert reading.frequency == pytest.approx(900e6, rel=1e-3)
    assert current == pytest.approx(2.46, rel=1e-3)


def test_osc_measure_without_the_current_column_fails(tmp_path):
    from osc.coverage import Setting
    from osc.run import Plan, Runner
    env = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "dir": tmp_path, "vdd": 1.8,
           "corner": "tt"}
    runner, setting = Runner(env), Setting(0, 0, 0)
    write_osc_wave(runner.wave(setting), 600e6, 1.4, columns=("v(op2)", "v(on2)"))
    with pytest.raises(BenchError):
        runner.measure(setting, Plan(2.0, 8))

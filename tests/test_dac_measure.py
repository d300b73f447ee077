"""DAC measurement tests."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import dac_measure  # noqa: E402

STEP = 25e-9
BASE = 290e-6


def ideal(codes=range(1024)):
    return {code: BASE + code * STEP for code in codes}


def test_carries_cover_units_and_bits():
    pairs = dac_measure.carries()
    assert pairs[0] == (63, 64)
    assert pairs[14] == (959, 960)
    assert pairs[15:] == [(512, 513), (513, 514), (515, 516), (519, 520), (527, 528), (543, 544)]


def test_lsb_of_a_straight_line():
    assert dac_measure.lsb(ideal()) == pytest.approx(STEP, rel=1e-9)


def test_lsb_refuses_a_falling_line():
    currents = {0: BASE + 1023 * STEP, 1023: BASE}
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.lsb(currents)


def test_missing_code_fails():
    currents = ideal()
    del currents[512]
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.dnl(currents, [(511, 512)])


def test_dnl_of_a_short_and_a_long_step():
    currents = ideal()
    # shift everything above 512 down by half an LSB and above 64 up by a quarter
    for code in currents:
        currents[code] += (-0.5 * STEP if code >= 512 else 0) + (0.25 * STEP if code >= 64 else 0)
    size = (currents[1023] - currents[0]) / 1023
    table = dac_measure.dnl(currents, [(63, 64), (511, 512)])
    assert table[(511, 512)] == pytest.approx(STEP * 0.5 / size - 1, abs=1e-9)
    assert table[(63, 64)] == pytest.approx(STEP * 1.25 / size - 1, abs=1e-9)
    assert table[(511, 512)] < 0 < table[(63, 64)]


def test_worst_picks_the_most_negative_in_either_order():
    assert dac_measure.worst({"a": -0.3, "b": 0.2}) == ("a", -0.3)
    assert dac_measure.worst({"b": 0.2, "a": -0.3}) == ("a", -0.3)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.worst({})


def step_record(charge, sign=1.0):
    """A 1 uA step at 10 ns with a 50 ps pulse that carries the given extra charge."""
    time = np.linspace(0, 40e-9, 40001)
    current = np.where(time >= 10e-9, 1e-6 * sign, 0.0)
    pulse = (time >= 10.1e-9) & (time < 10.15e-9)
    current = current + np.where(pulse, charge / 50e-12, 0.0)
    return time, current


@pytest.mark.parametrize("charge", [2e-15, -0.7e-15])
def test_update_charge_finds_the_pulse(charge):
    time, current = step_record(charge)
    result = dac_measure.update_charge(time, current, 10e-9, (2e-9, 9e-9), (30e-9, 39e-9))
    assert result == pytest.approx(charge, rel=0.01)


def test_update_charge_ignores_a_clean_step_of_either_sign():
    for sign in (1.0, -1.0):
        time, current = step_record(0.0, sign)
        result = dac_measure.update_charge(time, current, 10e-9, (2e-9, 9e-9), (30e-9, 39e-9))
        assert abs(result) < 1e-18


def test_update_charge_refuses_bad_windows_and_records():
    time, current = step_record(1e-15)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.update_charge(time, current, 10e-9, (12e-9, 9e-9), (30e-9, 39e-9))
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.update_charge(time[::-1], current, 10e-9, (2e-9, 9e-9), (30e-9, 39e-9))
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.update_charge(time, current[:-1], 10e-9, (2e-9, 9e-9), (30e-9, 39e-9))


def test_band_rms_of_white_and_flicker_noise():
    frequency = np.logspace(3, 8, 201)
    white = np.full_like(frequency, 1e-12)
    assert dac_measure.band_rms(frequency, white, 1e4, 1e6) == pytest.approx(1e-12 * math.sqrt(0.99e6), rel=1e-3)
    flicker = 1e-9 / np.sqrt(frequency)
    assert dac_measure.band_rms(frequency, flicker, 1e4, 1e6) == pytest.approx(1e-9 * math.sqrt(math.log(100)),
                                                                              rel=1e-3)


def test_density_at_a_point_and_outside_the_sweep():
    frequency = np.logspace(3, 8, 51)
    density = 1e-9 / np.sqrt(frequency)
    assert dac_measure.at(frequency, density, 1e6) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.at(frequency, density, 1e9)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.band_rms(frequency, density, 1e2, 1e6)


def test_band_rms_refuses_garbled_spectra():
    frequency = np.logspace(3, 8, 51)
    density = np.full_like(frequency, 1e-12)
    density[5] = np.nan
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.band_rms(frequency, density, 1e4, 1e6)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.band_rms(frequency[::-1], np.full_like(frequency, 1e-12), 1e4, 1e6)


def standby_record(wake_level, ripple=10e-6):
    """300 uA to 5 us, nothing in standby to 60 us, then wake_level with a 1 GHz ripple."""
    time = np.concatenate([np.linspace(0, 5e-6, 501), np.linspace(5.001e-6, 60e-6, 200),
                           np.linspace(60.001e-6, 60.1e-6, 20000)])
    current = np.where(time <= 5e-6, 300e-6, 0.0)
    awake = time > 60e-6
    current[awake] = wake_level + ripple * np.sin(2 * math.pi * 1e9 * time[awake])
    return time, current


def test_hold_error_finds_the_wake_level_through_the_ripple():
    time, current = standby_record(295e-6)
    held, after, error = dac_measure.hold_error(time, current, (4e-6, 4.9e-6), (60.05e-6, 60.055e-6))
    assert held == pytest.approx(300e-6, rel=1e-6)
    assert after == pytest.approx(295e-6, abs=0.1e-6)
    assert error == pytest.approx(-5e-6, abs=0.1e-6)
    time, current = standby_record(310e-6)
    assert dac_measure.hold_error(time, current, (4e-6, 4.9e-6), (60.05e-6, 60.055e-6))[2] == pytest.approx(
        10e-6, abs=0.1e-6)


def test_hold_error_refuses_windows_out_of_order_or_outside_the_record():
    time, current = standby_record(295e-6)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.hold_error(time, current, (60.05e-6, 60.055e-6), (4e-6, 4.9e-6))
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.hold_error(time, current, (4e-6, 4.9e-6), (60.09e-6, 60.2e-6))
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.window_mean(time, current, 30e-6, 30.01e-6)


def test_window_mean_refuses_garbled_records():
    time, current = standby_record(295e-6)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.window_mean(time, broken, 4e-6, 4.9e-6)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.window_mean(time[::-1], current, 4e-6, 4.9e-6)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.window_mean(time, current[:-1], 4e-6, 4.9e-6)


def test_largest_picks_the_largest_magnitude_in_either_order():
    assert dac_measure.largest({"50us": -0.5e-6, "1000us": 2e-6}) == ("1000us", 2e-6)
    assert dac_measure.largest({"1000us": 2e-6, "50us": -0.5e-6}) == ("1000us", 2e-6)
    assert dac_measure.largest({"50us": -3e-6, "1000us": 2e-6}) == ("50us", -3e-6)
    assert dac_measure.largest({"1000us": 2e-6, "50us": -3e-6}) == ("50us", -3e-6)
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.largest({})


# idac bench: currents and headroom read from the static deck's echoes

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("idac_run", ROOT / "bench" / "idac" / "run.py")
idac_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idac_run)

from common.spice import BenchError  # noqa: E402


def static_log(tmp_path, lines):
    path = tmp_path / "idac_dnl.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def headroom_lines(margin=0.1, drop=0.01, skip=None):
    lines = []
    for code in idac_run.HEADROOM_CODES:
        for device in idac_run.HEADROOM_DEVICES:
            if (code, device) != skip:
                lines.append(f"dac_margin {code} {device} {margin}")
        lines.append(f"dac_drop {code} {drop}")
    return lines


def test_currents_get_the_offset_back(tmp_path):
    log_lines = ["Note: Starting dynamic gmin stepping", "dac_current 0 4.72798E-05", "dac_current 1023 1.19148E-04"]
    currents = idac_run.read_currents(static_log(tmp_path, log_lines))
    assert currents[0] == pytest.approx(297.2798e-6, abs=1e-12)
    assert currents[1023] == pytest.approx(369.148e-6, abs=1e-12)


def test_no_current_or_an_unexpanded_one_fails(tmp_path):
    with pytest.raises(BenchError):
        idac_run.read_currents(static_log(tmp_path, ["op done"]))
    with pytest.raises(BenchError):
        idac_run.read_currents(static_log(tmp_path, ["dac_current 0 $current_0"]))


def test_headroom_finds_the_least_margin_and_largest_drop(tmp_path):
    lines = headroom_lines()
    lines[lines.index("dac_margin 0 xmnuc0 0.1")] = "dac_margin 0 xmnuc0 -0.05"
    lines[lines.index(f"dac_drop {idac_run.MID} 0.01")] = f"dac_drop {idac_run.MID} 0.017"
    margins, drops = idac_run.headroom(static_log(tmp_path, lines))
    assert min(margins.values()) == pytest.approx(-0.05)
    assert min(margins, key=margins.get) == (0, "xmnuc0")
    assert max(drops.values()) == pytest.approx(0.017)


def test_headroom_with_a_probe_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        idac_run.headroom(static_log(tmp_path, headroom_lines(skip=(idac_run.FULL, "xmnspl5"))))
    lines = [line for line in headroom_lines() if not line.startswith("dac_drop 0 ")]
    with pytest.raises(BenchError):
        idac_run.headroom(static_log(tmp_path, lines))


def test_switch_drop_is_taken_from_the_side_that_unit_zero_feeds():
    dumped = "\n".join(idac_run.headroom_probes(0)[0])
    steered = "\n".join(idac_run.headroom_probes(idac_run.FULL)[0])
    assert "let drop = v(xdac.dump) - v(xdac.tcas0)" in dumped
    assert "let drop = v(itail) - v(xdac.tcas0)" in steered


def test_standby_deck_times_the_wake_as_the_logic_does(tmp_path):
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "dir": tmp_path,
           "vdd": 1.8, "corner": "tt"}
    text, waves, times = idac_run.standby_deck(env, 1000.0)
    assert "xring tail fast vbp" in text and "xload_rep" not in text
    assert "rshunt=1e15" in text and "rshunt=1e12" not in text
    assert times["wake"] == pytest.approx(1005e-6)
    assert times["release"] - times["wake"] == pytest.approx(40e-9)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith(("vstby ", "ven ", "vwake ", "vrun "))}
    assert "1005000n 1.8 1005000.05n 0" in lines["vstby"]
    assert "1005020n 0 1005020.05n 1.8" in lines["ven"]
    assert "1005040n 0 1005040.05n 1.8" in lines["vrun"]

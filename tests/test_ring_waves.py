"""Tests of the ring bench's waveform figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "ring"))
import waves  # noqa: E402

FREQ = 800e6
TIME = np.linspace(0, 20e-9, 20001)


def ring_pair(phase=0.0, amplitude=0.3, middle=1.5):
    plus = middle + amplitude * np.sin(2 * np.pi * FREQ * TIME + phase)
    minus = middle - amplitude * np.sin(2 * np.pi * FREQ * TIME + phase)
    return plus, minus


def test_rises_fall_on_the_sine_zeros():
    plus, minus = ring_pair()
    rises = waves.differential_rises(TIME, plus, minus)
    expected = np.arange(1, 16) / FREQ
    assert rises.size == 15
    assert np.allclose(rises, expected, atol=1e-14)


def test_swapped_inputs_move_the_rises_by_half_a_period():
    plus, minus = ring_pair()
    rises = waves.differential_rises(TIME, minus, plus)
    assert abs(rises[0] - 0.5 / FREQ) < 1e-14


def test_period_of_a_known_sine():
    plus, minus = ring_pair()
    assert waves.period(TIME, plus, minus, 2e-9, 8) == pytest.approx(1 / FREQ, rel=1e-7)


def test_period_tells_two_frequencies_apart():
    plus, minus = ring_pair()
    slow = 1.5 + 0.3 * np.sin(np.pi * FREQ * TIME)
    fast = waves.period(TIME, plus, minus, 2e-9, 5)
    half = waves.period(TIME, slow, 3.0 - slow, 2e-9, 5)
    assert half == pytest.approx(2 * fast, rel=1e-6)


def test_period_fails_without_enough_cycles():
    plus, minus = ring_pair()
    with pytest.raises(waves.MeasureError):
        waves.period(TIME, plus, minus, 15e-9, 8)


def test_small_ripple_is_not_a_cycle():
    plus, minus = ring_pair(amplitude=0.005)
    assert waves.differential_rises(TIME, plus, minus).size == 0


def test_unequal_columns_fail():
    plus, minus = ring_pair()
    with pytest.raises(waves.MeasureError):
        waves.differential_rises(TIME, plus[:-1], minus)


def test_swing_and_low_level():
    plus, _ = ring_pair(amplitude=0.25, middle=1.4)
    assert waves.swing(TIME, plus, 5e-9, 10e-9) == pytest.approx(0.5, abs=1e-4)
    assert waves.low_level(TIME, plus, 5e-9, 10e-9) == pytest.approx(1.15, abs=1e-4)


def test_swing_of_an_empty_window_fails():
    plus, _ = ring_pair()
    with pytest.raises(waves.MeasureError):
        waves.swing(TIME, plus, 30e-9, 31e-9)


def test_level_at_interpolates_and_refuses_outside():
    ramp = 2.0 * TIME / TIME[-1]
    assert waves.level_at(TIME, ramp, 5e-9) == pytest.approx(0.5)
    with pytest.raises(waves.MeasureError):
        waves.level_at(TIME, ramp, 21e-9)


def settling_case(tau):
    trigger = np.where(TIME >= 2e-9, 1.8, 0.0)
    node = np.where(TIME >= 2e-9, 0.7 * (1 - np.exp(-(TIME - 2e-9) / tau)), 0.0)
    return trigger, node


def test_settling_time_of_an_exponential():
    trigger, node = settling_case(1e-9)
    settle = waves.settling_time(TIME, trigger, node, 0.9, 0.01, 2e-9)
    assert settle == pytest.approx(1e-9 * math.log(70), rel=0.01)


def test_settling_time_scales_with_tau():
    fast = waves.settling_time(TIME, *settling_case(0.5e-9), 0.9, 0.01, 2e-9)
    slow = waves.settling_time(TIME, *settling_case(1e-9), 0.9, 0.01, 2e-9)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_settling_time_fails_when_still_moving():
    with pytest.raises(waves.MeasureError):
        waves.settling_time(TIME, *settling_case(8e-9), 0.9, 0.01, 2e-9)


def test_settling_time_needs_a_trigger():
    _, node = settling_case(1e-9)
    with pytest.raises(waves.MeasureError):
        waves.settling_time(TIME, np.zeros_like(TIME), node, 0.9, 0.01, 2e-9)


def test_load_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(op2) v(on2)\n0 1.5 1.5\n1e-12 1.5 oops\n")
    with pytest.raises(waves.MeasureError):
        waves.load(path, ["v(op2)", "v(on2)"])


def test_load_refuses_a_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(op2)\n0 1.5\n1e-12 1.6\n")
    with pytest.raises(waves.MeasureError):
        waves.load(path, ["v(op2)", "v(on2)"])

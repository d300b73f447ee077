"""d2s bench figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "d2s"))

import figures  # noqa: E402

VDD = 1.8
PERIOD = 1e-9
STEP = PERIOD / 200


def square(time, high, delay=0.0, slew=20e-12):
    """Rail-to-rail clock of PERIOD with the given high share, rising at delay + k * PERIOD."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / slew, 0, 1)
    fall = np.clip((phase - high * PERIOD) / slew, 0, 1)
    return VDD * (rise - fall)


def sine(time, peak):
    return peak * np.sin(2 * np.pi * time / PERIOD)


@pytest.fixture
def time():
    return np.arange(0, 20 * PERIOD, STEP)


def test_duty_of_known_clocks(time):
    print("checking duty at 40 and 55 percent")
    assert figures.duty_pct(time, square(time, 0.40), VDD, 2 * PERIOD, 10) == pytest.approx(40.0, abs=0.2)
    assert figures.duty_pct(time, square(time, 0.55), VDD, 2 * PERIOD, 10) == pytest.approx(55.0, abs=0.2)


def test_duty_needs_enough_edges(time):
    with pytest.raises(figures.MeasureError):
        figures.duty_pct(time, square(time, 0.5), VDD, 2 * PERIOD, 30)


def test_duty_of_a_stuck_output_fails(time):
    with pytest.raises(figures.MeasureError):
        figures.duty_pct(time, np.full_like(time, VDD), VDD, 2 * PERIOD, 10)


def test_delay_follows_the_input(time):
    print("checking delay of 300 ps")
    vdiff = sine(time, 0.075)
    out = square(time, 0.5, delay=300e-12 - 10e-12)
    assert figures.delay_s(time, vdiff, out, VDD, 2 * PERIOD, 0.025) == pytest.approx(300e-12, abs=3e-12)


def test_delay_of_an_inverted_output_is_not_the_delay(time):
    vdiff = sine(time, 0.075)
    out = square(time, 0.5, delay=300e-12 - 10e-12 + PERIOD / 2)
    assert figures.delay_s(time, vdiff, out, VDD, 2 * PERIOD, 0.025) == pytest.approx(800e-12, abs=3e-12)


def test_delay_fails_without_output_edges(time):
    with pytest.raises(figures.MeasureError):
        figures.delay_s(time, sine(time, 0.075), np.zeros_like(time), VDD, 2 * PERIOD, 0.025)


def test_missed_edges(time):
    print("checking missed edges of a clean and a stuck output")
    vdiff = sine(time, 0.075)
    assert figures.missed_edges(time, vdiff, square(time, 0.5, delay=0.3e-9), VDD, 2 * PERIOD, 0.025) == 0
    assert figures.missed_edges(time, vdiff, np.zeros_like(time), VDD, 1.5 * PERIOD, 0.025) == 17


def test_missed_edges_on_an_input_edge_at_the_start(time):
    vdiff = sine(time, 0.075)
    out = square(time, 0.5, delay=0.6e-9)
    for start in (2 * PERIOD - 1e-15, 2 * PERIOD + 1e-15):
        assert figures.missed_edges(time, vdiff, out, VDD, start, 0.025) == 0


def test_missed_edges_needs_input_edges(time):
    with pytest.raises(figures.MeasureError):
        figures.missed_edges(time, sine(time, 0.02), np.zeros_like(time), VDD, 0.0, 0.025)


def wake(time, lost, early=0, release=5 * PERIOD):
    """Ring stopped until `release`, and an output that skips its first `lost` edges after it."""
    started = time >= release
    vdiff = np.where(started, -0.3 * np.cos(2 * np.pi * (time - release) / PERIOD), -0.15)
    first = release + PERIOD / 4 + lost * PERIOD + 0.3e-9
    out = np.where(time >= first - 0.01e-9, square(time, 0.5, delay=first - PERIOD), 0.0)
    for index in range(early):
        out = np.where((time >= release - (index + 1) * PERIOD) & (time < release - (index + 0.5) * PERIOD), VDD, out)
    return vdiff, out


def test_lost_edges_known_answers(time):
    print("checking 0, 2 and 3 lost edges after a wake")
    for lost in (0, 2, 3):
        vdiff, out = wake(time, lost)
        assert figures.lost_edges(time, vdiff, out, VDD, 2 * PERIOD, 5 * PERIOD, 0.05) == (lost, 0)


def test_early_output_edges_count_against_the_loss(time):
    print("checking an output edge before the ring starts")
    vdiff, out = wake(time, 2, early=1)
    assert figures.lost_edges(time, vdiff, out, VDD, 2 * PERIOD, 5 * PERIOD, 0.05) == (1, 1)
    assert figures.lost_edges(time, vdiff, out, VDD, 4.8 * PERIOD, 5 * PERIOD, 0.05) == (2, 0)


def test_lost_edges_with_releases_swapped_fails(time):
    vdiff, out = wake(time, 1)
    with pytest.raises(figures.MeasureError):
        figures.lost_edges(time, vdiff, out, VDD, 5 * PERIOD, 2 * PERIOD, 0.05)


def test_lost_edges_without_a_ring_fails(time):
    with pytest.raises(figures.MeasureError):
        figures.lost_edges(time, np.full_like(time, -0.15), np.zeros_like(time), VDD, 2 * PERIOD, 5 * PERIOD, 0.05)


def step(time, at):
    return np.where(time >= at, VDD, 0.0)


def test_release_times_in_order(time):
    print("checking a lead of 3.4 ns")
    hold, clamp = figures.release_times(time, step(time, 4e-9), step(time, 7.4e-9), VDD, 1e-9)
    assert hold == pytest.approx(4e-9, abs=1e-11)
    assert clamp - hold == pytest.approx(3.4e-9, abs=2e-11)


def test_release_times_with_the_clamp_first_fails(time):
    with pytest.raises(figures.MeasureError):
        figures.release_times(time, step(time, 7.4e-9), step(time, 4e-9), VDD, 1e-9)


def test_release_times_without_a_rise_fails(time):
    with pytest.raises(figures.MeasureError):
        figures.release_times(time, np.zeros_like(time), step(time, 4e-9), VDD, 1e-9)


def test_input_below_band_counts_no_edge(time):
    assert figures.zero_crossings(time, sine(time, 0.02), 0.025).size == 0
    with pytest.raises(figures.MeasureError):
        figures.zero_crossings(time, sine(time, 0.02), 0.0)


def test_worst_deviation_either_sign(time):
    values = np.zeros_like(time)
    values[100] = 0.05
    values[300] = -0.08
    assert figures.worst_deviation(time, values, 0.0, 0.0) == pytest.approx(0.08)
    values[100], values[300] = 0.08, -0.05
    assert figures.worst_deviation(time, values, 0.0, 0.0) == pytest.approx(0.08)
    assert figures.worst_deviation(time, values, 0.0, time[301]) == 0.0


def test_window_outside_the_run_fails(time):
    with pytest.raises(figures.MeasureError):
        figures.worst_deviation(time, np.zeros_like(time), 0.0, 2 * time[-1])


def test_mean_value(time):
    print("checking a mean of a 40 percent clock")
    assert figures.mean_value(time, square(time, 0.4), 0.0, 10 * PERIOD) == pytest.approx(0.4 * VDD, rel=0.01)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0\n1e-9 x\n")
    with pytest.raises(figures.MeasureError):
        figures.read_waveform(str(path))


def test_deck_is_a_klu_transient():
    """The bench's deck runs a transient only, so it takes KLU; a .noise or .ac deck would keep Sparse."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "d2s_run", Path(__file__).resolve().parents[1] / "bench" / "d2s" / "run.py")
    d2s_run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(d2s_run)
    lines = [line.strip().lower() for line in d2s_run.DECK.splitlines()]
    assert ".option method=trap klu" in lines
    assert any(line.startswith("tran ") for line in lines)
    assert not any(line.startswith((".noise", ".ac", "noise ", "ac ")) for line in lines)

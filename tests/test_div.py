"""Divider count check on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from div.counts import (CountError, NoDivisionError, check, crossings, decode,  # noqa: E402
                        eulerian_sequence, pairs_of, runt_pulses)
from div.run import write_times  # noqa: E402

VDD = 1.8
TIN = 1e-9
STEP = 10e-12


def ratio_levels(ratio):
    p, s = ratio >> 1, ratio & 1
    return [VDD * ((p >> i) & 1) for i in range(4)] + [VDD * s]


def waves(counted, in_force=None, extra_rises=(), write_after=10e-9):
    """Ring sine, a divided clock rising after each count and the ratio bits written mid-count."""
    in_force = counted if in_force is None else in_force
    rises = 3 * TIN + 0.6e-9 + TIN * np.concatenate(([0], np.cumsum(counted)))
    stop = rises[-1] + 3 * TIN
    t = np.arange(0, stop, STEP)
    ring = 0.3 * np.sin(2 * np.pi * t / TIN)
    div = np.zeros_like(t)
    for start, stop_k in zip(rises, list(rises[1:]) + [stop]):
        div[(t >= start) & (t < start + 0.5 * (stop_k - start))] = VDD
    for when, width in extra_rises:
        div[(t >= when) & (t < when + width)] = VDD
    bits = [np.full_like(t, ratio_levels(in_force[0])[i]) for i in range(5)]
    delays = np.broadcast_to(write_after, len(in_force) - 1)
    for k, start in enumerate(rises[:len(in_force) - 1]):
        level = ratio_levels(in_force[k + 1])
        for i in range(5):
            bits[i][t >= start + delays[k]] = level[i]
    return t, ring, div, bits


def test_sequence_covers_every_pair_once():
    sequence = eulerian_sequence(range(12, 21))
    print(f"sequence of {len(sequence)} ratios")
    assert len(sequence) == 82
    assert len(pairs_of(sequence)) == 81
    assert (20, 12) in pairs_of(sequence) and (12, 20) in pairs_of(sequence)


def test_sequence_needs_ratios():
    with pytest.raises(CountError):
        eulerian_sequence([])


def test_crossings_of_a_sine():
    t = np.arange(0, 5e-9, STEP)
    v = np.sin(2 * np.pi * t / TIN + 0.1)
    up = crossings(t, v, 0.0)
    down = crossings(t, v, 0.0, rising=False)
    assert len(up) == 5
    assert np.allclose(np.diff(up), TIN, rtol=1e-3)
    assert down[0] == pytest.approx(0.5 * TIN - 0.1 / (2 * np.pi) * TIN, abs=2e-12)
    assert up[0] == pytest.approx(TIN - 0.1 / (2 * np.pi) * TIN, abs=2e-12)


@pytest.mark.parametrize("bad", ["nan", "short", "empty"])
def test_crossings_refuse_garbled_input(bad):
    t = np.arange(0, 1e-9, STEP)
    v = np.sin(2 * np.pi * t / TIN)
    if bad == "nan":
        v[10] = np.nan
    elif bad == "short":
        v = v[:-3]
    else:
        t, v = t[:0], v[:0]
    with pytest.raises(CountError):
        crossings(t, v, 0.0)


def test_decode_weights():
    assert decode([0, 1, 1, 0, 1]) == 13
    assert decode([0, 1, 0, 1, 0]) == 20
    assert decode([1, 0, 1, 0, 0]) == 10


def test_runt_found_and_full_pulse_passed():
    t = np.arange(0, 10e-9, STEP)
    v = np.zeros_like(t)
    v[(t > 1e-9) & (t < 3e-9)] = VDD
    v[(t > 5e-9) & (t < 5.3e-9)] = np.linspace(0, 0.6 * VDD, np.count_nonzero((t > 5e-9) & (t < 5.3e-9)))
    runts = runt_pulses(t, v, VDD)
    assert len(runts) == 1
    assert runts[0] == pytest.approx(5.0e-9 + 0.3e-9 / 3, abs=0.05e-9)


def test_clean_sequence_counts_right():
    planned = eulerian_sequence(range(12, 21))
    t, ring, div, bits = waves(planned)
    result = check(t, ring, div, bits, VDD, planned)
    print(f"errors {result['errors']}, pairs {result['pairs']}")
    assert result["errors"] == 0
    assert result["pairs"] == 81
    assert result["off_plan"] == 0


def test_extra_rise_is_an_error():
    planned = [20, 20, 12, 12, 20]
    t, ring, div, bits = waves(planned, extra_rises=[(3.6e-9 + 20e-9 + 14e-9, 2e-9)])
    result = check(t, ring, div, bits, VDD, planned)
    assert result["errors"] >= 2
    assert result["pairs"] < 4


def test_wrong_count_is_an_error():
    planned = [16, 17, 18]
    t, ring, div, bits = waves([16, 18, 18], in_force=planned)
    result = check(t, ring, div, bits, VDD, planned)
    assert [(n, c) for _, n, c in result["wrong"]] == [(17, 18)]
    assert result["errors"] == 1


def test_missing_counts_are_errors():
    planned = [14, 15, 16, 17]
    t, ring, div, bits = waves(planned[:2], in_force=planned[:2])
    result = check(t, ring, div, bits, VDD, planned)
    assert result["missing"] == 2
    assert result["errors"] == 2


def test_no_divided_edge_fails():
    t = np.arange(0, 20e-9, STEP)
    ring = np.sin(2 * np.pi * t / TIN)
    flat = np.zeros_like(t)
    with pytest.raises(NoDivisionError):
        check(t, ring, flat, [flat] * 5, VDD, [12, 13])


def test_no_ring_is_not_a_stopped_divider():
    planned = [14, 15]
    t, _, div, bits = waves(planned)
    with pytest.raises(CountError) as caught:
        check(t, np.zeros_like(t), div, bits, VDD, planned)
    assert not isinstance(caught.value, NoDivisionError)


@pytest.mark.parametrize("order", [(9.6e-9, 11.2e-9), (11.2e-9, 9.6e-9)])
def test_write_times_earliest_and_latest(order):
    t, _, div, bits = waves([20, 13, 18], write_after=list(order))
    delays = write_times(t, div, bits, VDD)
    assert len(delays) == 2
    assert min(delays) == pytest.approx(9.6e-9, abs=0.02e-9)
    assert max(delays) == pytest.approx(11.2e-9, abs=0.02e-9)

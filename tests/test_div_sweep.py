"""Divider margin sweep on made-up pass and fail results."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from div.counts import CountError  # noqa: E402
from div.sweep import FIRST, bracket, margin_pct, next_ratio  # noqa: E402


def sweep(limit):
    """Run the search against a divider that counts right up to limit times the top frequency."""
    results = {}
    while (ratio := next_ratio(results)) is not None:
        assert ratio not in results, f"ratio {ratio} run twice"
        results[ratio] = ratio <= limit
        print(f"  {ratio:.3f}: {'pass' if results[ratio] else 'fail'}")
    return results


def test_first_point_is_the_row():
    assert next_ratio({}) == pytest.approx(1.10)


@pytest.mark.parametrize("limit, low, high", [(1.47, 1.45, 1.50), (1.12, 1.10, 1.15),
                                              (1.04, 1.00, 1.05), (2.31, 2.30, 2.35)])
def test_search_brackets_the_limit(limit, low, high):
    print(f"divider counting right to {limit}")
    results = sweep(limit)
    good, bad = bracket(results)
    assert good == pytest.approx(low)
    assert bad == pytest.approx(high)
    assert bad - good <= 0.05 + 1e-9
    assert margin_pct(results) == pytest.approx(100 * (low - 1))


def test_margin_known_answer():
    assert margin_pct({1.1: True, 1.3: True, 1.5: False, 1.4: True, 1.45: False}) == pytest.approx(40.0)


def test_margin_below_the_top_is_negative():
    assert margin_pct({1.1: False, 0.9: True, 1.0: False, 0.95: True}) == pytest.approx(-5.0)


@pytest.mark.parametrize("order", [0, 1])
def test_pass_above_a_failure_does_not_count(order):
    points = [(1.3, False), (1.5, True), (1.1, True)]
    if order:
        points.reverse()
    results = dict(points)
    assert bracket(results) == (1.1, 1.3)
    assert margin_pct(results) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [0, 1])
def test_lowest_failure_wins(order):
    points = [(1.4, False), (1.2, False), (1.15, True)]
    if order:
        points.reverse()
    assert bracket(dict(points)) == (1.15, 1.2)


def test_margin_needs_both_kinds():
    with pytest.raises(CountError):
        margin_pct({1.1: True, 1.3: True})
    with pytest.raises(CountError):
        margin_pct({1.1: False})
    with pytest.raises(CountError):
        margin_pct({})


@pytest.mark.parametrize("bad", [{1.1: 0}, {1.1: None}, {0.0: True}, {-1.1: False}])
def test_garbled_results_fail(bad):
    with pytest.raises(CountError):
        bracket(bad)


def test_search_gives_up_at_its_ends():
    with pytest.raises(CountError):
        sweep(10.0)
    with pytest.raises(CountError):
        sweep(0.1)


def test_first_step_follows_the_first_result():
    assert next_ratio({FIRST: True}) == pytest.approx(1.30)
    assert next_ratio({FIRST: False}) == pytest.approx(0.90)


class StubRunner:
    """Stands in for the oscillator bench's runner with a made-up reading."""

    reading = {}
    unsettled = []

    def __init__(self, env):
        self.freq, self.drift, self.cpu = {}, {}, 12.5

    def run(self, guesses, settle):
        self.freq.update({setting: StubRunner.reading.get("mhz", 0.0) for setting in guesses})
        self.drift.update({setting: 0.2 for setting in guesses})
        self.unsettled = list(guesses) if StubRunner.reading.get("drifts") else []

    def tag(self, setting):
        return "top"


@pytest.mark.parametrize("reading, expected", [({"mhz": 1567.26}, 1567.26), ({"mhz": 0.0}, None),
                                               ({}, None), ({"mhz": 1567.26, "drifts": True}, None)])
def test_ring_top_reading(monkeypatch, reading, expected):
    import div.run as bench
    from common.spice import BenchError
    monkeypatch.setattr(bench, "Runner", StubRunner)
    monkeypatch.setattr(StubRunner, "reading", reading)
    env = {"corner": "tt"}
    if expected is None:
        with pytest.raises(BenchError):
            bench.ring_top(env)
    else:
        mhz, cpu = bench.ring_top(env)
        assert mhz == pytest.approx(expected)
        assert cpu == pytest.approx(12.5)


def test_margin_sweep_counts_a_stopped_divider_as_a_failure(monkeypatch, capsys):
    import div.run as bench
    from div.counts import NoDivisionError

    def fake_sequence(env, name, fin, sequence, stage_cycles):
        if fin > 1.42e9:
            raise NoDivisionError("too few edges to count (197 ring, 0 divided)")
        errors = 0 if fin <= 1.36e9 else 2
        return {"errors": errors, "pairs": 10 - errors}, [5e-9 / 1.4], 50.0

    monkeypatch.setattr(bench, "ring_top", lambda env: (1000.0, 10.0))
    monkeypatch.setattr(bench, "run_sequence", fake_sequence)
    bench.margin({"corner": "tt"})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["margin_pct"]) == pytest.approx(35.0)
    assert float(printed["fail_mhz"]) == pytest.approx(1400.0)
    assert printed["errors_1500"] == str(len(bench.MARGIN_RATIOS))
    assert printed["errors_1400"] == "2"

"""Divider margin search on made-up pass and fail results."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from div.counts import CountError  # noqa: E402
from div.sweep import FIRST, POINTS, RESOLUTION, STEPS, bracket, margin_pct, next_points, search  # noqa: E402


def divider(limit, steps):
    """A search step against a divider that counts right up to limit times the top frequency."""
    def run(ratios):
        steps.append(list(ratios))
        print(f"  step {len(steps)}: " + ", ".join(f"{r:.4f} {'pass' if r <= limit else 'fail'}"
                                                   for r in ratios))
        return {ratio: ratio <= limit for ratio in ratios}
    return run


def test_first_point_is_the_row():
    assert next_points({}) == [pytest.approx(1.10)]


@pytest.mark.parametrize("limit", [1.47, 1.12, 1.90, 1.97, 2.31, 2.93])
def test_search_brackets_a_known_threshold(limit):
    print(f"divider counting right to {limit}")
    steps = []
    results = search(divider(limit, steps))
    good, bad = bracket(results)
    assert good <= limit < bad
    assert bad - good <= RESOLUTION + 1e-9
    assert margin_pct(results) == pytest.approx(100 * (good - 1))
    assert margin_pct(results) > 100 * (limit - RESOLUTION - 1)
    assert len(steps) <= STEPS
    assert steps[0] == [FIRST]
    assert all(1 <= len(step) <= POINTS for step in steps)
    assert len(results) == sum(len(step) for step in steps)


def test_search_of_the_last_margins_takes_four_steps():
    for limit in (1.45, 1.65, 1.90):
        steps = []
        search(divider(limit, steps))
        print(f"{limit}: {steps}")
        assert len(steps) == 4
        assert sum(len(step) for step in steps) == 7


def test_miscount_at_the_first_point_ends_the_search():
    steps = []
    results = search(divider(1.05, steps))
    assert steps == [[FIRST]]
    assert bracket(results) == (None, FIRST)
    with pytest.raises(CountError):
        margin_pct(results)


def test_first_steps_split_and_widen():
    assert next_points({FIRST: True}) == [pytest.approx(1.55), pytest.approx(2.0)]
    assert next_points({FIRST: True, 1.55: False, 2.0: False}) == [pytest.approx(1.25), pytest.approx(1.40)]
    assert next_points({FIRST: True, 1.55: True, 2.0: True}) == [pytest.approx(2.25), pytest.approx(2.5)]
    assert next_points({FIRST: True, 1.55: True, 1.65: False}) == [pytest.approx(1.60)]
    assert next_points({FIRST: True, 1.55: True, 1.60: False}) == []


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


def test_search_gives_up_above_its_last_bound():
    with pytest.raises(CountError, match="still counts right"):
        search(divider(10.0, []))


def test_search_is_bounded_by_its_count_of_steps():
    with pytest.raises(CountError, match="no bracket"):
        search(divider(1.9, []), steps=2)


@pytest.mark.parametrize("answer", [lambda ratios: {},
                                    lambda ratios: {ratio: 1 for ratio in ratios},
                                    lambda ratios: {ratio: None for ratio in ratios},
                                    lambda ratios: {1.3: True},
                                    lambda ratios: None])
def test_garbled_or_missing_step_results_fail(answer):
    with pytest.raises(CountError):
        search(answer)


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


def fake_divider(calls, stops_above, fails_above):
    """Stands in for run_points: a divider that miscounts above one clock and stops above another."""
    from div.counts import NoDivisionError

    def run_points(env, points, sequence, stage_cycles):
        calls.append([fin for _, fin in points])
        outcomes = []
        for _, fin in points:
            if fin > stops_above:
                outcomes.append(NoDivisionError("too few edges to count (197 ring, 0 divided)"))
                continue
            errors = 0 if fin <= fails_above else 2
            outcomes.append(({"errors": errors, "pairs": 10 - errors}, [5e-9 / 1.4]))
        return outcomes, 50.0 * len(points)
    return run_points


def run_margin(monkeypatch, capsys, run_points):
    import div.run as bench
    monkeypatch.setattr(bench, "ring_top", lambda env: (1000.0, 10.0))
    monkeypatch.setattr(bench, "run_points", run_points)
    try:
        bench.margin({"corner": "tt"})
    finally:
        out = capsys.readouterr().out
        print(out)
    return dict(line.split(" = ") for line in out.splitlines())


def test_margin_search_counts_a_stopped_divider_as_a_failure(monkeypatch, capsys):
    import div.run as bench
    calls = []
    printed = run_margin(monkeypatch, capsys, fake_divider(calls, 1.42e9, 1.36e9))
    assert float(printed["margin_pct"]) == pytest.approx(35.0)
    assert float(printed["fail_mhz"]) == pytest.approx(1400.0)
    assert float(printed["fail_pct"]) == pytest.approx(40.0)
    assert printed["errors_1550"] == str(len(bench.MARGIN_RATIOS))
    assert printed["errors_2000"] == str(len(bench.MARGIN_RATIOS))
    assert printed["errors_1400"] == "2"
    assert printed["margin_points"] == "7"
    assert float(printed["div_cpu_s"]) == pytest.approx(10.0 + 7 * 50.0)
    assert len(calls) == 4
    assert all(len(call) <= 2 for call in calls)


def test_miscount_at_the_first_point_is_a_fail_with_its_figure(monkeypatch, capsys):
    from common.spice import BenchError
    calls = []
    with pytest.raises(BenchError, match="miscounts at 10%"):
        run_margin(monkeypatch, capsys, fake_divider(calls, 2e9, 1.05e9))
    assert calls == [[pytest.approx(1100e6)]]


def test_miscount_at_the_first_point_prints_its_figures(monkeypatch, capsys):
    import div.run as bench
    printed = {}
    monkeypatch.setattr(bench, "ring_top", lambda env: (1000.0, 10.0))
    monkeypatch.setattr(bench, "run_points", fake_divider([], 2e9, 1.05e9))
    with pytest.raises(Exception):
        bench.margin({"corner": "tt"})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert "margin_pct" not in printed
    assert float(printed["fail_pct"]) == pytest.approx(10.0)
    assert float(printed["fail_mhz"]) == pytest.approx(1100.0)
    assert printed["errors_1100"] == "2"
    assert printed["margin_points"] == "1"


@pytest.mark.parametrize("outcome", [None, ({"pairs": 10}, [1e-9]), ({"errors": -1, "pairs": 10}, [1e-9]),
                                     ({"errors": 0, "pairs": 10}, []), ({"errors": "0", "pairs": 10}, [1e-9])])
def test_garbled_point_fails(monkeypatch, capsys, outcome):
    from common.spice import BenchError
    with pytest.raises(BenchError):
        run_margin(monkeypatch, capsys, lambda env, points, sequence, stage_cycles:
                   ([outcome] * len(points), 50.0))


def test_missing_point_fails(monkeypatch, capsys):
    from common.spice import BenchError
    with pytest.raises(BenchError):
        run_margin(monkeypatch, capsys, lambda env, points, sequence, stage_cycles: ([], 50.0))


def test_missing_or_garbled_waveforms_fail(tmp_path):
    import div.run as bench
    from common.spice import BenchError
    with pytest.raises(BenchError):
        bench.read_waves(tmp_path / "div_margin_1100_waves.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nnot a number\n")
    with pytest.raises(BenchError):
        bench.read_waves(garbled)

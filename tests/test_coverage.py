"""Range choice, overlap and coverage of the osc bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from common.spice import BenchError  # noqa: E402
from osc.coverage import calibration_ranges, covered_span, overlaps  # noqa: E402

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

"""Results table from a sign-off run's values."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from results import BEGIN, END, ResultsError, read_values, replace_block, table, worst  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
PHASE = {"name": "lock_corners", "figure": "loop.phase_error_ps", "max": 50, "unit": "ps"}
OVERLAP = {"name": "osc_overlap", "figure": "osc.overlap_pct", "min": 10, "unit": "%"}
DUTY = {"name": "d2s_duty", "figure": "d2s.duty_pct", "min": 47, "max": 53, "unit": "%"}


def test_worst_value_and_margin_of_each_kind_of_limit():
    print("worst: 21.8 and 28.0 ps against 50 leave 22 ps; 62.9 and 42.2% against 10 leave 32.2%")
    assert worst(PHASE, [21.8, 28.0]) == (28.0, pytest.approx(22.0))
    assert worst(PHASE, [28.0, 21.8]) == (28.0, pytest.approx(22.0))
    assert worst(OVERLAP, [62.9, 42.2]) == (42.2, pytest.approx(32.2))
    assert worst(DUTY, [50.7, 48.5]) == (48.5, pytest.approx(1.5))
    assert worst(DUTY, [48.5, 52.0]) == (52.0, pytest.approx(1.0))
    assert worst(PHASE, [60.0])[1] == pytest.approx(-10.0)


def test_table_marks_met_pending_and_missing_rows():
    values = {"lock_corners": {"tt": [21.8], "ss_hot": [28.0], "ff_cold": [9.4]},
              "osc_overlap": {"tt": [62.9], "ss_hot": [4.0]}}
    lines = table([PHASE, OVERLAP, DUTY], CORNERS, values, {"wandl:spec:osc_overlap"}, "a run")
    print("\n".join(lines))
    assert lines[0].startswith(BEGIN) and lines[-1] == END
    assert lines[3] == "| lock_corners | at most 50 ps | 21.8 | 28 | 9.4 | +22 ps | `loop` | met |"
    assert lines[4] == "| osc_overlap | at least 10 % | 62.9 | 4 | none | -6 % | `osc` | pending |"
    assert lines[5] == "| d2s_duty | 47 to 53 % | none | none | none |  | `d2s` | not met |"


def test_values_are_read_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlock_corners,tt,21.8,ps,schematic\n"
                    "lock_corners,ss_hot,28.0,ps,schematic\n")
    assert read_values(path, CORNERS) == {"lock_corners": {"tt": [21.8], "ss_hot": [28.0]}}


@pytest.mark.parametrize("text", ["row,where,value\nx,tt,abc\n", "row,where,value\nx,nowhere,1\n",
                                  "row,where,value\nx,tt,nan\n", "row,value\nx,1\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ResultsError):
        read_values(path, CORNERS)


def test_missing_values_and_markers_fail(tmp_path):
    with pytest.raises(ResultsError):
        read_values(tmp_path / "none.csv", CORNERS)
    with pytest.raises(ResultsError, match="markers"):
        replace_block("# README\n", [BEGIN, END])


def test_block_replaces_only_the_old_table():
    text = f"head\n{BEGIN} old -->\n| old |\n{END}\ntail\n"
    assert replace_block(text, [BEGIN + " new -->", "| new |", END]) == f"head\n{BEGIN} new -->\n| new |\n{END}\ntail\n"

"""First divided edge after the release, as the loop deck's placement reads it."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from common.loopdeck import first_divided_offset_ps  # noqa: E402
from common.spice import BenchError  # noqa: E402

REF = [5e-9 + k * 20e-9 for k in range(6)]


def test_offset_within_half_a_period():
    assert first_divided_offset_ps(REF, [65e-9 + 6.8e-9, 85e-9 + 6.9e-9], 3) == pytest.approx(6800.0)


def test_offset_beyond_half_a_period():
    assert first_divided_offset_ps(REF, [65e-9 + 12.5e-9], 3) == pytest.approx(12500.0)


def test_early_edge_is_negative():
    assert first_divided_offset_ps(REF, [65e-9 - 3e-9, 85e-9 - 3e-9], 3) == pytest.approx(-3000.0)


def test_edges_before_the_window_are_skipped():
    assert first_divided_offset_ps(REF, [30e-9, 65e-9 + 2e-9], 3) == pytest.approx(2000.0)


def test_no_edge_fails():
    with pytest.raises(BenchError):
        first_divided_offset_ps(REF, [], 3)


def test_edge_a_period_late_fails():
    with pytest.raises(BenchError):
        first_divided_offset_ps(REF, [65e-9 + 21e-9], 3)


def test_missing_reference_edge_fails():
    with pytest.raises(BenchError):
        first_divided_offset_ps(REF[:3], [65e-9], 3)

"""Band and code search of the loop bench against a synthetic tuning curve."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from common import loopdeck  # noqa: E402
from common.spice import BenchError  # noqa: E402


class Ring(loopdeck.LoopDeck):
    """Bands 3% apart and 8.5% of DAC span, with a small ripple."""

    def __init__(self, scale):
        self.scale = scale
        self.runs = 0

    def frequency(self, band, code, periods=16, longest_period_ns=1.3):
        self.runs += 1
        return self.scale * 515e6 * 1.031 ** band * (1 + 0.085 * code / 1023 + 2e-5 * math.sin(code))


@pytest.mark.parametrize("scale", [0.9, 0.95, 1.0, 1.08, 1.2])
def test_search_lands_within_one_code(scale):
    ring = Ring(scale)
    band, code, freq = ring.search(1000e6)
    print(f"scale {scale}: band {band} code {code} in {ring.runs} runs")
    step = ring.frequency(band, code + 1) - ring.frequency(band, code)
    assert abs(freq - 1000e6) <= step
    assert ring.runs <= 12


def test_search_fails_when_no_band_reaches():
    ring = Ring(0.5)
    with pytest.raises(BenchError, match="reaches"):
        ring.search(1000e6)

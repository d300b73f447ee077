"""Frequency, range choice, band overlap, coverage and supply sensitivity of the oscillator's settings."""

import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from common.spice import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from measure import zero_crossings  # noqa: E402

Setting = namedtuple("Setting", "range band code")
Reading = namedtuple("Reading", "frequency period drift")


def ring_frequency(time, positive, negative, start, periods, min_swing=0.05, hysteresis=0.25):
    """Frequency in Hz of a differential output from its zero crossings after start.

    Rising and falling crossings each give the time of exactly `periods`
    periods, and the two are averaged, so an offset or an uneven duty cycle
    cancels. drift is the frequency change in % from the first half of those
    periods to the second. Without periods + 1 crossings of each kind,
    frequency is None and period is the mean period seen (None if fewer than
    two crossings).
    """
    time, positive, negative = (np.asarray(v, dtype=float) for v in (time, positive, negative))
    if time.ndim != 1 or time.size < 2 or positive.shape != time.shape or negative.shape != time.shape:
        raise BenchError("ring_frequency: time and both outputs must be equal-length vectors")
    difference = positive - negative
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(difference)):
        raise BenchError("ring_frequency: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise BenchError("ring_frequency: time does not increase")
    if periods < 2:
        raise BenchError(f"ring_frequency: {periods} periods are too few for a drift")

    # Count only swings well clear of a stopped ring's offset
    late = time >= start
    if not late.any():
        return Reading(None, None, None)
    swing = 0.5 * (difference[late].max() - difference[late].min())
    if swing < min_swing:
        return Reading(None, None, None)
    band = hysteresis * swing
    rising = zero_crossings(time, difference, band)
    falling = zero_crossings(time, -difference, band)
    rising, falling = rising[rising >= start], falling[falling >= start]

    # Measure both edges over the same number of periods
    if min(rising.size, falling.size) < periods + 1:
        if rising.size >= 2:
            return Reading(None, (rising[-1] - rising[0]) / (rising.size - 1), None)
        return Reading(None, None, None)
    half = periods // 2
    edges = [rising[:periods + 1], falling[:periods + 1]]
    whole = sum(e[periods] - e[0] for e in edges) / (2 * periods)
    first = sum(e[half] - e[0] for e in edges) / (2 * half)
    second = sum(e[periods] - e[half] for e in edges) / (2 * (periods - half))
    return Reading(1.0 / whole, whole, 100.0 * (first / second - 1.0))


def calibration_ranges(spans, targets, default=1):
    """Ranges that calibration picks for the targets.

    spans maps a range to its (lowest, highest) frequency. Calibration keeps
    one range for the part: the default range if it spans every target, else
    the lowest that does. Where none does, each target takes the lowest range
    that spans it, or else the range whose span ends nearest to it (where
    calibration would fail), so every range that can be picked is measured.
    """
    if not spans:
        raise BenchError("no range was measured")
    whole = [r for r, (low, high) in sorted(spans.items())
             if low <= min(targets) and max(targets) <= high]
    if default in whole:
        return [default]
    if whole:
        return [whole[0]]
    picked = set()
    for target in targets:
        inside = [r for r, (low, high) in sorted(spans.items()) if low <= target <= high]
        if inside:
            picked.add(inside[0])
        else:
            picked.add(min(spans, key=lambda r: min(abs(spans[r][0] - target),
                                                    abs(spans[r][1] - target))))
    return sorted(picked)


def overlaps(table):
    """Overlap of every pair of bands adjacent in frequency, in % of the narrower span.

    Bands with a stopped end (frequency zero) are left out; the bench counts them.
    """
    running = {band: ends for band, ends in table.items() if min(ends) > 0}
    ranges = sorted((low, high, band) for band, (low, high) in running.items())
    if len(ranges) < 2:
        raise BenchError("fewer than two bands oscillate at both DAC ends")
    pairs = []
    for (low_a, high_a, band_a), (low_b, high_b, band_b) in zip(ranges, ranges[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise BenchError(f"band {band_a} or {band_b} does not tune upwards with the DAC code")
        pairs.append((band_a, band_b, 100.0 * (high_a - low_b) / narrower))
    return pairs


def covered_span(tables):
    """Longest continuous frequency span covered by the bands of all tables."""
    spans = sorted(ends for table in tables.values() for ends in table.values() if min(ends) > 0)
    if not spans:
        raise BenchError("no band oscillates at both DAC ends")
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    low, high = max(merged, key=lambda span: span[1] - span[0])
    return low, high


def supply_sensitivity(first, second):
    """Frequency change per volt of supply, in % of the frequency at the lower supply.

    first and second are (supply in V, frequency) pairs, in either order.
    """
    points = []
    for pair in (first, second):
        try:
            vdd, freq = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise BenchError(f"supply_sensitivity: unreadable point {pair!r}") from None
        if not (math.isfinite(vdd) and vdd > 0):
            raise BenchError(f"supply_sensitivity: supply of {vdd} V")
        if not (math.isfinite(freq) and freq > 0):
            raise BenchError(f"supply_sensitivity: no frequency at {vdd:.4f} V (read {freq})")
        points.append((vdd, freq))
    (low_vdd, low_freq), (high_vdd, high_freq) = sorted(points)
    if high_vdd - low_vdd < 1e-6:
        raise BenchError(f"supply_sensitivity: both points at {low_vdd:.4f} V")
    return 100.0 * (high_freq - low_freq) / (low_freq * (high_vdd - low_vdd))


def worst_sensitivity(values):
    """Largest magnitude among supply sensitivities."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError(f"worst_sensitivity: no finite sensitivities in {values}")
    return max(abs(value) for value in values)


def mean_current(time, current, start, period=None):
    """Time average of a supply current after start, in the sample's unit.

    With a period, the average runs over the last whole number of periods
    before the end, so the ring's own ripple cancels; without one (a stopped
    ring) it runs over everything after start.
    """
    time, current = (np.asarray(v, dtype=float) for v in (time, current))
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape:
        raise BenchError("mean_current: time and current must be equal-length vectors")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise BenchError("mean_current: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise BenchError("mean_current: time does not increase")
    end = time[-1]
    if start < time[0]:
        raise BenchError(f"mean_current: start {start:.4g} s is before the first sample")
    if period is not None:
        if not (math.isfinite(period) and period > 0):
            raise BenchError(f"mean_current: period of {period} s")
        whole = math.floor((end - start) / period + 1e-9)
        if whole < 1:
            raise BenchError(f"mean_current: less than one period after {start:.4g} s")
        start = end - whole * period
    elif end - start <= 0:
        raise BenchError(f"mean_current: no samples after {start:.4g} s")

    # Integrate the trapezoids inside the window, the first one cut at start
    grid = np.concatenate(([start], time[time > start]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (end - start))


def largest_current(currents):
    """Largest of {setting: mA}, with its setting; every value must be a positive finite current."""
    if not currents:
        raise BenchError("largest_current: no current measured")
    for setting, value in currents.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"largest_current: {value!r} mA at {setting}")
    setting = max(currents, key=lambda key: currents[key])
    return setting, currents[setting]


TABLE_NAME = "osc_table.txt"
TABLE_HEADER = "range band code mhz"


def write_table(path, freq):
    """Write every measured setting as 'range band code mhz' lines."""
    lines = [TABLE_HEADER] + [f"{s.range} {s.band} {s.code} {mhz:.4f}" for s, mhz in sorted(freq.items())]
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read the osc bench's table back into {range: {band: (low, high) MHz}}."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}; run the osc bench first") from None
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise BenchError(f"{path}: not an osc table")
    points = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            r, band, code = (int(field) for field in fields[:3])
            mhz = float(fields[3])
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: unreadable line '{line}'") from None
        if len(fields) != 4:
            raise BenchError(f"{path}:{number}: unreadable line '{line}'")
        points[Setting(r, band, code)] = mhz
    tables = {}
    for setting in points:
        low, high = Setting(setting.range, setting.band, 0), Setting(setting.range, setting.band, 1023)
        if low in points and high in points:
            tables.setdefault(setting.range, {})[setting.band] = (points[low], points[high])
    if not tables:
        raise BenchError(f"{path}: no band with both DAC ends")
    return tables

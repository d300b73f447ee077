"""Ring figures from wrdata waveforms"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from measure import MeasureError, pick, read_waveform, zero_crossings  # noqa: E402,F401


def differential_rises(time, plus, minus, hysteresis=0.02):
    """Times where plus - minus rises through zero after a full swing below -hysteresis."""
    time, plus, minus = np.asarray(time), np.asarray(plus), np.asarray(minus)
    if not time.size == plus.size == minus.size or time.size < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    return zero_crossings(time, plus - minus, hysteresis)


def period(time, plus, minus, after, periods):
    """Mean period over the last `periods` whole cycles after time `after`."""
    rises = differential_rises(time, plus, minus)
    rises = rises[rises >= after]
    if rises.size < periods + 1:
        raise MeasureError(f"{rises.size} rises after {after:.3g} s, {periods + 1} needed")
    rises = rises[-(periods + 1):]
    return (rises[-1] - rises[0]) / periods


def swing(time, node, start, stop):
    """Peak-to-peak of one node between start and stop."""
    time = np.asarray(time)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples between {start:.3g} and {stop:.3g} s")
    values = np.asarray(node)[window]
    return float(values.max() - values.min())


def low_level(time, node, start, stop):
    time = np.asarray(time)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples between {start:.3g} and {stop:.3g} s")
    return float(np.asarray(node)[window].min())


def load(path, names):
    time, columns = read_waveform(path)
    return time, [pick(columns, name, str(path)) for name in names]


def level_at(time, node, at):
    """Value of a node at one time, by linear interpolation."""
    time = np.asarray(time)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.3g} s lies outside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    return float(np.interp(at, time, np.asarray(node)))


def settling_time(time, trigger, node, threshold, tolerance, final_window):
    """Time from the trigger's first rise through threshold until the node stays within
    tolerance of its mean over the last final_window seconds."""
    time = np.asarray(time)
    trigger = np.asarray(trigger)
    node = np.asarray(node)
    above = np.flatnonzero((trigger[:-1] < threshold) & (trigger[1:] >= threshold))
    if above.size == 0:
        raise MeasureError("the trigger never rises through its threshold")
    i = above[0]
    start = time[i] + (threshold - trigger[i]) * (time[i + 1] - time[i]) / (trigger[i + 1] - trigger[i])
    tail = time >= time[-1] - final_window
    if time[-1] - final_window <= start:
        raise MeasureError("the run ends too soon after the trigger")
    final = node[tail].mean()
    outside = np.flatnonzero(np.abs(node - final) > tolerance)
    if outside.size == 0 or time[outside[-1]] < start:
        return 0.0
    if outside[-1] >= np.flatnonzero(tail)[0]:
        raise MeasureError("the node has not settled by the end of the run")
    return float(time[outside[-1] + 1] - start)

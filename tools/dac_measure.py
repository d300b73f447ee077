"""DAC figures from bench currents: LSB, DNL at the carries, update charge and noise."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def carries(units=15, bits=6, segment=8):
    """Code pairs of every major carry and of the binary carries inside one segment."""
    step = 1 << bits
    pairs = [(step * k + step - 1, step * (k + 1)) for k in range(units)]
    base = step * segment
    pairs += [(base + (1 << j) - 1, base + (1 << j)) for j in range(bits)]
    return pairs


def lsb(currents, full=1023):
    """Mean step from code 0 to full scale."""
    for code in (0, full):
        if code not in currents:
            raise MeasureError(f"no current at code {code}")
    step = (currents[full] - currents[0]) / full
    if not step > 0:
        raise MeasureError(f"the current falls or stays from code 0 to {full}")
    return step


def dnl(currents, pairs, full=1023):
    """DNL in LSB of each (low, high) code pair."""
    size = lsb(currents, full)
    result = {}
    for low, high in pairs:
        if low not in currents or high not in currents:
            raise MeasureError(f"no current at code {low} or {high}")
        result[(low, high)] = (currents[high] - currents[low]) / ((high - low) * size) - 1.0
    return result


def worst(values):
    """Key and value of the most negative entry."""
    if not values:
        raise MeasureError("nothing to judge")
    key = min(values, key=values.get)
    return key, values[key]


def update_charge(time, current, edge, before, after):
    """Charge that a step at edge moves beyond an ideal step from the level before it to the one after.

    before and after are (start, stop) windows that give the settled levels; the error is integrated
    from the end of the first window to the end of the second.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 3:
        raise MeasureError("time and current must be equal, one-dimensional and non-trivial")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if not (time[0] <= before[0] < before[1] <= edge <= after[0] < after[1] <= time[-1]):
        raise MeasureError("windows do not lie around the edge inside the record")
    level = {}
    for name, (start, stop) in (("before", before), ("after", after)):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise MeasureError(f"window {name} holds fewer than two points")
        level[name] = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    span = (time >= before[1]) & (time <= after[1])
    t = time[span]
    ideal = np.where(t < edge, level["before"], level["after"])
    return float(np.trapezoid(current[span] - ideal, t))


def band_rms(frequency, density, low, high):
    """RMS of a spectral density (per root hertz) from low to high, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("frequency and density must be equal and hold two points or more")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("frequency must rise and the density be finite and not negative")
    if low < frequency[0] or high > frequency[-1] or not low < high:
        raise MeasureError(f"band {low} to {high} Hz is outside the sweep")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def at(frequency, density, point):
    """Density at one frequency, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point} Hz is outside the sweep")
    return float(math.exp(np.interp(math.log(point), np.log(frequency), np.log(density))))


def window_mean(time, values, start, stop):
    """Time average of values from start to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be equal, one-dimensional and hold two points or more")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(values)):
        raise MeasureError("time must rise and the values be finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than two points")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def hold_error(time, current, held, wake):
    """Level before standby, level after the wake and their difference (after minus before).

    held and wake are (start, stop) windows, the first ending before the second starts.
    """
    if not held[1] <= wake[0]:
        raise MeasureError("the held window must end before the wake window starts")
    before = window_mean(time, current, *held)
    after = window_mean(time, current, *wake)
    return before, after, after - before


def largest(values):
    """Key and value of the entry of largest magnitude."""
    if not values:
        raise MeasureError("nothing to judge")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]

"""Clock figures from ngspice wrdata files."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from measure import MeasureError, crossings, pick, read_waveform  # noqa: E402,F401


def window(time, start, stop=None):
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run (0 to {time[-1]:.4g} s)")
    return (time >= start) & (time <= stop)


def zero_crossings(time, values, band, falling=False):
    """Times where a differential signal crosses zero, counting swings past +/- band only."""
    if band <= 0:
        raise MeasureError(f"band of {band} V, must be positive")
    return crossings(time, np.asarray(values) + band, 2 * band, falling=falling, hysteresis=0.5)


def clock_edges(time, values, vdd, start):
    rises = crossings(time, values, vdd)
    falls = crossings(time, values, vdd, falling=True)
    return rises[rises >= start], falls[falls >= start]


def duty_pct(time, values, vdd, start, cycles):
    """High time over period, averaged over `cycles` whole cycles from the first rise after start."""
    rises, falls = clock_edges(time, values, vdd, start)
    if rises.size < cycles + 1:
        raise MeasureError(f"{rises.size} rising edges after {start:.4g} s, need {cycles + 1}")
    rises = rises[:cycles + 1]
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != cycles:
        raise MeasureError(f"{falls.size} falling edges in {cycles} cycles")
    return 100.0 * float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def delay_s(time, vdiff, out, vdd, start, band):
    """Mean delay from each zero crossing of the input to the next output edge of the same sense."""
    delays = []
    for falling in (False, True):
        inputs = zero_crossings(time, vdiff, band, falling=falling)
        outputs = crossings(time, out, vdd, falling=falling)
        inputs = inputs[inputs >= start]
        if inputs.size < 2 or outputs.size == 0:
            raise MeasureError(f"too few edges for a delay: {inputs.size} input, {outputs.size} output")
        period = float(np.median(np.diff(inputs)))
        for edge in inputs:
            later = outputs[(outputs > edge) & (outputs < edge + period)]
            if later.size == 0:
                if edge + period < time[-1]:
                    raise MeasureError(f"no output edge within a period of the input edge at {edge:.4g} s")
                continue
            delays.append(later[0] - edge)
    if not delays:
        raise MeasureError("no input edge has an output edge")
    return float(np.mean(delays))


def missed_edges(time, vdiff, out, vdd, start, band):
    """Input rising crossings after start, less the output rising edges that follow them.

    An output edge is counted between the first and the last input edge, so an
    input edge that falls on the start cannot lose its output edge.
    """
    inputs = zero_crossings(time, vdiff, band)
    inputs = inputs[inputs >= start]
    if inputs.size < 2:
        raise MeasureError(f"{inputs.size} input edges after {start:.4g} s, need 2")
    outputs = crossings(time, out, vdd)
    outputs = outputs[(outputs > inputs[0]) & (outputs < inputs[-1])]
    return inputs.size - 1 - outputs.size


def worst_deviation(time, values, level, start, stop=None):
    """Largest distance of the signal from a level inside the window."""
    inside = window(time, start, stop)
    return float(np.max(np.abs(np.asarray(values)[inside] - level)))


def mean_value(time, values, start, stop=None):
    """Time average of a signal inside the window (trapezoidal)."""
    inside = window(time, start, stop)
    span = time[inside]
    if span.size < 2:
        raise MeasureError("fewer than two points in the window")
    return float(np.trapezoid(np.asarray(values)[inside], span) / (span[-1] - span[0]))


def release_times(time, hold, clamp, vdd, after):
    """First rise of the converters' run after `after`, then the first rise of the ring's run after it."""
    holds = crossings(time, hold, vdd)
    holds = holds[holds >= after]
    if holds.size == 0:
        raise MeasureError(f"run does not rise after {after:.4g} s")
    clamps = crossings(time, clamp, vdd)
    clamps = clamps[clamps >= holds[0]]
    if clamps.size == 0:
        raise MeasureError(f"the ring's run does not rise after the converters' run at {holds[0]:.4g} s")
    return float(holds[0]), float(clamps[0])


def lost_edges(time, vdiff, out, vdd, hold_release, clamp_release, band):
    """Ring rising edges after the clamp release less output rising edges after the hold release.

    Both are counted up to the ring's last rising edge. Output edges that come
    before the ring's first edge count against the loss and are returned too.
    """
    if clamp_release < hold_release:
        raise MeasureError(f"clamp released at {clamp_release:.4g} s, before the hold at {hold_release:.4g} s")
    ring = zero_crossings(time, vdiff, band)
    ring = ring[ring > clamp_release]
    if ring.size < 2:
        raise MeasureError(f"{ring.size} ring edges after the clamp release, need 2")
    outputs = crossings(time, out, vdd)
    outputs = outputs[(outputs > hold_release) & (outputs < ring[-1])]
    early = int(np.count_nonzero(outputs < ring[0]))
    return ring.size - 1 - outputs.size, early

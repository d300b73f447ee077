"""Divider count check"""

import numpy as np


class CountError(RuntimeError):
    pass


class NoDivisionError(CountError):
    """The ring runs but the divided clock gives fewer than two rises."""


def eulerian_sequence(values):
    """Ratios that step through every ordered pair of values, repeats included, once each."""
    values = list(values)
    if not values:
        raise CountError("no ratios to sequence")
    unused = {a: list(reversed(values)) for a in values}
    stack, order = [values[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            order.append(stack.pop())
    return order[::-1]


def pairs_of(sequence):
    return {(a, b) for a, b in zip(sequence, sequence[1:])}


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level upwards (or downwards)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise CountError("waveform is empty or its columns differ in length")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) >= 0):
        raise CountError("waveform holds non-finite values or time runs backwards")
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    step = v[index + 1] - v[index]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / step


def runt_pulses(t, v, vdd):
    """Rises that pass 20% of VDD and fall back before they reach 80%."""
    low, high = 0.2 * vdd, 0.8 * vdd
    events = sorted([(x, "up") for x in crossings(t, v, low)] +
                    [(x, "down") for x in crossings(t, v, low, rising=False)] +
                    [(x, "top") for x in crossings(t, v, high)])
    runts, armed, reached = [], None, False
    for when, kind in events:
        if kind == "up":
            armed, reached = when, False
        elif kind == "top":
            reached = True
        elif armed is not None:
            if not reached:
                runts.append(armed)
            armed = None
    return runts


def decode(bits):
    """N = 2P + S from the logic levels of p0..p3 and s."""
    p = sum(int(bit) << i for i, bit in enumerate(bits[:4]))
    return 2 * p + int(bits[4])


def check(t, ring, div, ratio_bits, vdd, planned):
    """Count ring edges in every divided period against the N in force at its start.

    ring is the differential ring voltage, div the divided clock, ratio_bits
    the five waveforms p0..p3 and s, planned the N of every count in order.
    """
    if len(ratio_bits) != 5:
        raise CountError("need p0, p1, p2, p3 and s")
    ring_edges = crossings(t, ring, 0.0)
    rises = crossings(t, div, 0.5 * vdd)
    if len(ring_edges) < 2:
        raise CountError(f"too few ring edges to count ({len(ring_edges)})")
    if len(rises) < 2:
        raise NoDivisionError(f"too few edges to count ({len(ring_edges)} ring, {len(rises)} divided)")
    counts = []
    for start, stop in zip(rises, rises[1:]):
        bits = [np.interp(start, t, bit) > 0.5 * vdd for bit in ratio_bits]
        ratio = decode(bits)
        counted = int(np.count_nonzero((ring_edges > start) & (ring_edges <= stop)))
        counts.append((start, ratio, counted))
    runts = runt_pulses(t, div, vdd)
    wrong = [c for c in counts if c[1] != c[2]]
    missing = max(0, len(planned) - len(counts))
    covered = set()
    for (_, a, counted_a), (_, b, counted_b) in zip(counts, counts[1:]):
        if a == counted_a and b == counted_b:
            covered.add((a, b))
    in_force = [c[1] for c in counts[:len(planned)]]
    return {
        "counts": counts,
        "wrong": wrong,
        "runts": runts,
        "missing": missing,
        "errors": len(wrong) + len(runts) + missing,
        "pairs": len(covered & pairs_of(planned)),
        "off_plan": sum(1 for a, b in zip(in_force, planned) if a != b),
    }

"""Lock start of the loop bench: its side, the accumulator's fraction and what the logic's log shows."""

import re
from pathlib import Path

import numpy as np

from common.spice import BenchError

UNITS_PER_CODE = 64

# The accumulator steps two units a decision at ki 5, so a fraction three
# units from the boundary crosses it at the second decision
NEAR_BOUNDARY = 3


def start_side(code, exact_code):
    """+1 to start with the divided edge late, -1 early, against the code error's pull-in.

    A code above the exact one runs the ring fast, which would pull a late
    edge in, so that start goes early; a code below it starts late.
    """
    return -1 if code >= exact_code else 1


def start_fraction(side):
    """Accumulator fraction next to the boundary that the start's decisions cross."""
    if side not in (-1, 1):
        raise BenchError(f"start side {side} is neither -1 nor +1")
    return NEAR_BOUNDARY if side < 0 else UNITS_PER_CODE - NEAR_BOUNDARY


LINE = {
    "code": re.compile(r"^wandl_cosim: dac code (\d+) at (\d+) ps$"),
    "decision": re.compile(r"^wandl_cosim: acc \d+ early ([01]) enable ([01]) load [01] at (\d+) ps$"),
    "opening": re.compile(r"^wandl_cosim: filter shorts opened at (\d+) ps$"),
}


def read_log(log, tick_s=1e-12):
    """DAC codes sent, decisions taken and openings of the shorts, each as (time in s, value)."""
    found = {"code": [], "decision": [], "opening": []}
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {log}: {error.strerror}") from None
    for line in lines:
        if not line.startswith("wandl_cosim: "):
            continue
        for kind, pattern in LINE.items():
            match = pattern.match(line.strip())
            if match:
                if kind == "code":
                    found[kind].append((int(match[2]) * tick_s, int(match[1])))
                elif kind == "decision":
                    found[kind].append((int(match[3]) * tick_s, int(match[1])))
                else:
                    found[kind].append((int(match[1]) * tick_s, 1))
                break
        else:
            if line.startswith(("wandl_cosim: dac code", "wandl_cosim: acc ", "wandl_cosim: filter shorts")):
                raise BenchError(f"{log}: unreadable line '{line.strip()}'")
    return found


def cycle_of(ref_edges, time):
    """Index k of the reference cycle [edge k, edge k + 1) that holds a time, or None."""
    for index in sorted(ref_edges):
        if index + 1 in ref_edges and ref_edges[index] <= time < ref_edges[index + 1]:
            return index
    return None


def cycle_decisions(ref_edges, decisions):
    """Decision (1 early, 0 late) taken in each reference cycle, from the falling-edge reports."""
    found = {}
    for time, early in decisions:
        index = cycle_of(ref_edges, time)
        if index is not None:
            found[index] = early
    return found


def dac_ring_step(ref_edges, frequencies, decisions, change_s, until_s, changes_s=(), before=2, after=3):
    """Ring step at a DAC code change, from whole cycles around it.

    A cycle counts where the detector gave one decision in it and in the
    cycle before, so the proportional path held one state throughout, and
    where no other code change falls. `frequencies` and `decisions` are by
    cycle index; cycles must end before `until_s`. Returns the step in Hz
    and the cycles used before and after.
    """
    changed = cycle_of(ref_edges, change_s)
    if changed is None:
        raise BenchError(f"the code change at {change_s * 1e9:.3f} ns is outside the compared cycles")
    others = {cycle_of(ref_edges, time) for time in changes_s if time != change_s}
    sign = decisions.get(changed)
    if sign is None:
        raise BenchError(f"no decision in the cycle of the code change at {change_s * 1e9:.3f} ns")

    def usable(k):
        return (k in frequencies and k not in others and k + 1 in ref_edges and ref_edges[k + 1] <= until_s
                and decisions.get(k) == sign and decisions.get(k - 1) == sign)

    earlier = []
    k = changed - 1
    while len(earlier) < before and usable(k):
        earlier.append(k)
        k -= 1
    later = []
    k = changed + 1
    while len(later) < after and usable(k):
        later.append(k)
        k += 1
    if not earlier or len(later) < 2:
        raise BenchError(f"the DAC step at {change_s * 1e9:.3f} ns has {len(earlier)} steady cycles before it "
                         f"and {len(later)} after it, fewer than 1 and 2")
    step = float(np.mean([frequencies[k] for k in later]) - np.mean([frequencies[k] for k in earlier]))
    return step, sorted(earlier), later

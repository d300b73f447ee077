#!/usr/bin/env python3
"""Loop measurements from ngspice wrdata files."""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

SPUR_FLOOR_DBC = -200.0


class MeasureError(ValueError):
    pass


class Waveform(NamedTuple):
    path: str
    time: np.ndarray
    signals: list


class PhaseSeries(NamedTuple):
    ref_edges: np.ndarray
    errors_ps: np.ndarray

    def error_at(self, index):
        """Phase error in ps at reference edge `index`, or None where no divided edge is near."""
        if not 0 <= index < self.errors_ps.size or np.isnan(self.errors_ps[index]):
            return None
        return float(self.errors_ps[index])


def note(message):
    print(f"measure: {message}", file=sys.stderr)


def read_waveform(path):
    """Return the time column and a dict of every named column."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    # Check header
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0][1]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated name in header {' '.join(names)}")
    if len(lines) < 2:
        raise MeasureError(f"{path} has a header and no data")

    # Parse rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value in data")

    # Check time order. ngspice can write a breakpoint twice at one time, so
    # a repeated time keeps its last row; a step back in time is an error.
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasureError(f"{path}: time does not increase after t = {time[backwards[0]]:.6g} s")
    keep = np.append(np.diff(time) > 0, True)
    data = data[keep]
    time = data[:, 0]

    return time, {name: data[:, index] for index, name in enumerate(names)}


def pick(columns, name, path=""):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name} (have {' '.join(columns)})")
    return columns[name]


def zero_crossings(time, values, band):
    """Upward zero crossings of values, each completing a full swing from below -band to above band."""
    level = np.select([values < -band, values > band], [-1, 1], 0)
    visited = np.flatnonzero(level)
    if visited.size < 2:
        return np.empty(0)
    state = level[visited]
    arrivals = visited[1:][(state[:-1] < 0) & (state[1:] > 0)]

    # Take the last zero crossing before each arrival above the band
    # A glitch on the edge can cross zero several times, and only the
    # crossing that completes the swing is kept.
    upward = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    start = upward[np.searchsorted(upward, arrivals) - 1]
    slope = (values[start + 1] - values[start]) / (time[start + 1] - time[start])
    return time[start] - values[start] / slope


def crossings(time, values, vdd, falling=False, hysteresis=0.1):
    """Times where the signal crosses vdd/2, counting full swings only."""
    if falling:
        values = vdd - values
    return zero_crossings(time, values - 0.5 * vdd, hysteresis * vdd)


def check_reference(ref_edges, fref):
    if ref_edges.size < 2:
        raise MeasureError(f"too few edges: {ref_edges.size} reference edges")
    period = np.median(np.diff(ref_edges))
    if abs(period * fref - 1) > 0.01:
        raise MeasureError(f"reference period {period:.6g} s does not match fref = {fref:.6g} Hz")


def usable_edges(ref_edges, fref, start, stop):
    """Reference edges with half a period of data on each side."""
    check_reference(ref_edges, fref)
    margin = 0.5 / fref
    return np.flatnonzero((ref_edges - start >= margin) & (stop - ref_edges >= margin))


def reference_window(ref_edges, fref, window, start, stop):
    """The last `window` reference edges that can be judged."""
    if window < 2:
        raise MeasureError(f"window of {window} reference edges, need at least 2")

    # An edge closer to the end of the run has no later divided edge to pair
    # with, so it is left out and the window slides back by one cycle.
    usable = ref_edges[usable_edges(ref_edges, fref, start, stop)]
    if usable.size < window:
        raise MeasureError(f"too few reference edges: {usable.size} usable, window needs {window}")
    return usable[-window:]


def nearest_errors(ref_edges, div_edges):
    """t_div - t_ref for the divided edge nearest each reference edge."""
    padded = np.concatenate(([-np.inf], div_edges, [np.inf]))
    index = np.searchsorted(div_edges, ref_edges)
    earlier, later = padded[index], padded[index + 1]
    return np.where(ref_edges - earlier <= later - ref_edges, earlier, later) - ref_edges


def phase_error_ps(ref_window, div_edges, fref):
    """Largest |t_div - t_ref| and the signed series, in ps."""
    if div_edges.size == 0:
        raise MeasureError("too few edges: no divided clock edge")
    errors = nearest_errors(ref_window, div_edges)

    # Reject a divided clock that misses a cycle
    worst = np.max(np.abs(errors))
    if worst > 0.5 / fref:
        raise MeasureError("no divided edge within half a reference period of every reference edge")

    return worst * 1e12, errors * 1e12


def decision_series(ref_edges, decision_time, decision, vdd):
    """True for each reference cycle whose decision is early, read a quarter period after its edge."""
    if ref_edges.size < 2:
        raise MeasureError(f"too few edges: {ref_edges.size} reference edges")
    times = ref_edges + 0.25 * np.median(np.diff(ref_edges))
    times = times[times <= decision_time[-1]]
    return np.interp(times, decision_time, decision) > vdd / 2


def first_sign_change(early):
    """Index of the first cycle whose decision differs from the one before, or None."""
    changes = np.flatnonzero(early[1:] != early[:-1])
    return int(changes[0]) + 1 if changes.size else None


def ideal_tie(out_edges, start, cycles, n_div, fref):
    """Time interval error of the output against the ideal period Tref/N.

    It takes exactly `cycles * n_div` output edges from the first one at or
    after `start`, so the window holds whole reference cycles, and measures
    each against the first edge plus whole ideal periods. A constant
    frequency error therefore shows as a ramp.
    """
    if cycles < 1:
        raise MeasureError("too few edges: no whole reference cycle to judge")
    period = 1.0 / (fref * n_div)
    count = cycles * n_div
    edges = out_edges[np.searchsorted(out_edges, start):][:count]
    if edges.size < count:
        raise MeasureError(f"too few edges: {edges.size} output edges, {cycles} cycles need {count}")
    return edges - edges[0] - period * np.arange(count), period


def dj_pp_ps(tie):
    return (np.max(tie) - np.min(tie)) * 1e12


def spur_dbc(tie, period, fref, divisor=1):
    """Spur at fref / divisor, as narrow-band phase modulation of the output.

    The TIE is cut to whole periods of that tone, so a steady error leaks
    into no bin, and the tone's amplitude is read on the ideal edge times.
    """
    per_cycle = 1.0 / (period * fref)
    if abs(per_cycle - round(per_cycle)) > 1e-6:
        raise MeasureError(f"{per_cycle:.6f} output periods a reference cycle is not a whole number")
    tone_edges = int(round(per_cycle)) * divisor
    count = (tie.size // tone_edges) * tone_edges
    if count == 0:
        raise MeasureError(f"too few edges: {tie.size} output edges, shorter than one period of fref/{divisor}")
    part = tie[:count] - np.mean(tie[:count])
    ideal = np.arange(count) * period
    amplitude = 2.0 / count * abs(np.sum(part * np.exp(-2j * np.pi * fref / divisor * ideal)))
    phase = 2 * np.pi * amplitude / period
    if phase <= 0:
        return SPUR_FLOOR_DBC
    return max(20 * math.log10(phase / 2), SPUR_FLOOR_DBC)


def frequency_series(ref_edges, out_edges):
    """Mean output frequency over each reference cycle, with the edge that opens it."""
    # Count output periods, with fractions
    if out_edges.size < 2:
        raise MeasureError(f"too few edges: {out_edges.size} output edges")
    covered = ref_edges[(ref_edges >= out_edges[0]) & (ref_edges <= out_edges[-1])]
    if covered.size < 2:
        raise MeasureError("too few edges: need two reference edges inside the output clock's run")
    phase = np.interp(covered, out_edges, np.arange(out_edges.size))
    return covered[:-1], np.diff(phase) / np.diff(covered)


def periods_per_division(div_edges, out_edges, start):
    """Output periods in every divided period that begins at or after `start`."""
    pairs = [(a, b) for a, b in zip(div_edges[:-1], div_edges[1:]) if a >= start]
    if not pairs:
        raise MeasureError("too few edges: no whole divided period")
    return [int(np.count_nonzero((out_edges >= a) & (out_edges < b))) for a, b in pairs]


def decision_frequencies(ref_edges, out_edges, decision_time, decision, vdd, settle=2e-9):
    """Mean output frequency over the reference cycles after early and after late decisions.

    The decision of each cycle is read a quarter period after its reference
    edge, and the output is timed from `settle` after that edge.
    """
    early, late = [], []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        level = np.interp(start + 0.25 * (stop - start), decision_time, decision)
        inside = out_edges[(out_edges > start + settle) & (out_edges <= stop)]
        if inside.size < 3:
            raise MeasureError(f"too few edges: {inside.size} output edges in the cycle from {start:.6g} s")
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        (early if level > vdd / 2 else late).append(frequency)
    return early, late


def correction(early, late, target):
    """The ring's correction in Hz, and how it was judged.

    With both kinds of decision it is the mean frequency after late
    decisions less that after early ones. With one kind only it is how far
    the ring ran to the side of the target that pulls the phase back: above
    the target after late decisions, below it after early ones. A positive
    value is a correction of the right sign.
    """
    if early and late:
        return float(np.mean(late) - np.mean(early)), "late less early"
    if late:
        return float(np.mean(late) - target), "late less target"
    if early:
        return float(target - np.mean(early)), "target less early"
    raise MeasureError("no decision in the window")


def load(path, names):
    """Read a wrdata file and keep the named columns, in the order given."""
    time, columns = read_waveform(path)
    note(f"{path}: {time.size} points from {time[0]:.6g} to {time[-1]:.6g} s")
    return Waveform(str(path), time, [pick(columns, name, path) for name in names])


def edges(data, vdd):
    return [crossings(data.time, values, vdd) for values in data.signals]


def phase_errors(data, vdd):
    """Phase error at every reference edge of a (ref, div) waveform, for runs not yet in lock."""
    ref_edges, div_edges = edges(data, vdd)[:2]
    errors = np.full(ref_edges.size, np.nan)
    if ref_edges.size >= 2 and div_edges.size:
        errors = nearest_errors(ref_edges, div_edges)
        errors[np.abs(errors) > 0.5 * np.median(np.diff(ref_edges))] = np.nan
    return PhaseSeries(ref_edges, errors * 1e12)


def loop_figures(data, vdd, fref, window, n_div, compared_from=None):
    """Lock, jitter and spur of a (ref, div, out, early) waveform.

    The phase error is judged over the last `window` reference edges. Jitter
    and spur count from the first change of decision sign to the end of the
    run, and there is no figure without such a change. Decisions before
    `compared_from` (in s), where the divider was not yet counting, are left out.
    """
    ref_edges, div_edges, out_edges = edges(data, vdd)[:3]
    ref_window = reference_window(ref_edges, fref, window, data.time[0], data.time[-1])
    note(f"window of {window} reference edges from {ref_window[0]:.6g} to {ref_window[-1]:.6g} s")
    worst, errors = phase_error_ps(ref_window, div_edges, fref)

    # Decisions per cycle, and the first change of sign
    usable = usable_edges(ref_edges, fref, data.time[0], data.time[-1])
    if compared_from is not None:
        usable = usable[ref_edges[usable] >= compared_from]
    early = decision_series(ref_edges[usable], data.time, data.signals[3], vdd)
    first = first_sign_change(early)
    if first is None:
        raise MeasureError(f"no change of decision sign in {early.size} cycles "
                           f"({'early' if early[0] else 'late'} throughout)")
    locked = ref_edges[usable][first:]
    cycles = locked.size - 1
    _, locked_errors = phase_error_ps(locked, div_edges, fref)

    tie, period = ideal_tie(out_edges, locked[0], cycles, n_div, fref)
    note(f"first change of decision sign at usable edge {first}, {cycles} cycles and "
         f"{tie.size} output edges judged")
    return {
        "phase_error_ps": float(worst),
        "phase_errors_ps": errors,
        "first_change": first,
        "decisions": early,
        "locked_cycles": cycles,
        "locked_mean_ps": float(np.mean(locked_errors)),
        "dj_pp_ps": float(dj_pp_ps(tie)),
        "spur_dbc": spur_dbc(tie, period, fref),
        "spur_half_dbc": spur_dbc(tie, period, fref, 2),
        "spur_quarter_dbc": spur_dbc(tie, period, fref, 4),
        "tie_s": tie,
    }


def cycle_frequencies(data, vdd, fref):
    """Output frequency per reference cycle of a (ref, out) waveform."""
    ref_edges, out_edges = edges(data, vdd)
    check_reference(ref_edges, fref)
    return frequency_series(ref_edges, out_edges)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the WANDL loop from an ngspice wrdata file.")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="phase error, deterministic jitter and reference spur")
    freq = commands.add_parser("freq", help="output frequency per reference cycle (cycle time_s freq_hz)")
    for command in (loop, freq):
        command.add_argument("file")
        command.add_argument("--fref", type=float, required=True, help="reference frequency, Hz")
        command.add_argument("--vdd", type=float, default=1.8)
        command.add_argument("--ref", default="v(clk_ref)")
        command.add_argument("--out", default="v(clk_out)")
    loop.add_argument("--window", type=int, required=True, help="reference edges judged at the end of the run")
    loop.add_argument("--n", type=int, required=True, help="division ratio N")
    loop.add_argument("--div", default="v(div_clk)")
    loop.add_argument("--early", default="v(early)", help="the detector's early output")
    args = parser.parse_args(argv)

    try:
        if args.command == "loop":
            data = load(args.file, [args.ref, args.div, args.out, args.early])
            figures = loop_figures(data, args.vdd, args.fref, args.window, args.n)
            lines = [f"phase_error_ps = {figures['phase_error_ps']:.3f}",
                     f"locked_mean_ps = {figures['locked_mean_ps']:.3f}",
                     f"dj_pp_ps = {figures['dj_pp_ps']:.3f}",
                     f"spur_dbc = {figures['spur_dbc']:.2f}",
                     f"spur_half_dbc = {figures['spur_half_dbc']:.2f}",
                     f"spur_quarter_dbc = {figures['spur_quarter_dbc']:.2f}"]
        else:
            data = load(args.file, [args.ref, args.out])
            starts, frequencies = cycle_frequencies(data, args.vdd, args.fref)
            lines = [f"{cycle} {start:.9e} {frequency:.6e}"
                     for cycle, (start, frequency) in enumerate(zip(starts, frequencies))]
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    # Print only after every figure is known
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

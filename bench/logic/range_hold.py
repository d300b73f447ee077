#!/usr/bin/env python3
"""Range hold: does the range that calibration picks keep N over the whole temperature range?

From the ring_span ends alone (bench/logic/ring_span.csv), for each process at
its sign-off corner's supply and at 1.8 V, each N from 12 to 20 and each
calibration at -40, 27 and 125 C: the sequencer's own choice of range from
its counts at the calibration's temperature (rtl/wandl_sequencer.sv, reaches
and roomier), and whether that range's lowest setting lies at or below
N x 50 MHz and its highest at or above it at the other two temperatures.
No simulation runs. The log has the logic bench's form, one case a process
and supply and one check an N and calibration temperature:

    python3 bench/logic/range_hold.py [ENDS_CSV]
"""

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from common.spice import BenchError  # noqa: E402

ENDS = ROOT / "bench" / "logic" / "ring_span.csv"
RANGES = 4
N_VALUES = range(12, 21)
CELSIUS = (-40, 27, 125)
FREF_MHZ = 50.0
# The sequencer counts divided edges over 256 reference cycles at N = 16
COUNT_MHZ = FREF_MHZ * 16 / 256
COLUMNS = ["corner", "process", "vdd", "passives", "celsius"] + [
    f"r{r}_{end}" for r in range(RANGES) for end in ("low", "high")]
# Each process at its sign-off corner's supply and at 1.8 V
CONDITIONS = (("tt", 1.8), ("ss", 1.71), ("ss", 1.8), ("ff", 1.89), ("ff", 1.8))


def read_rows(path=ENDS):
    """{corner: (process, vdd, celsius, [(low, high) of each range])} from the ends table.

    A missing file, a wrong header, an unparsed or out-of-range figure, or a
    corner or a process, supply and temperature given twice fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise BenchError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = {}
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise BenchError(f"{path}: row '{','.join(row)}' has {len(row)} fields, not {len(COLUMNS)}")
        try:
            vdd, celsius = float(row[2]), int(row[4])
            figures = [float(value) for value in row[5:]]
        except ValueError:
            raise BenchError(f"{path}: unreadable figure in row '{','.join(row)}'") from None
        if celsius not in CELSIUS:
            raise BenchError(f"{path}: temperature {celsius} C is not one of {CELSIUS}")
        pairs = [(figures[2 * r], figures[2 * r + 1]) for r in range(RANGES)]
        if not all(math.isfinite(low) and 0 < low < high for low, high in pairs):
            raise BenchError(f"{path}: row '{','.join(row)}' needs 0 < lowest < highest in each range")
        if row[0] in found:
            raise BenchError(f"{path}: corner {row[0]} given twice")
        if any(other[:3] == (row[1], vdd, celsius) for other in found.values()):
            raise BenchError(f"{path}: {row[1]} at {vdd} V and {celsius} C given twice")
        found[row[0]] = (row[1], vdd, celsius, pairs)
    return found


def read_ends(path=ENDS):
    """{(process, vdd): {celsius: [(low, high) of each range]}}; a process and supply without
    all three temperatures fails."""
    ends = {}
    for process, vdd, celsius, pairs in read_rows(path).values():
        ends.setdefault((process, vdd), {})[celsius] = pairs
    for (process, vdd), group in ends.items():
        missing = [celsius for celsius in CELSIUS if celsius not in group]
        if missing:
            raise BenchError(f"{path}: {process} at {vdd} V has no row at {', '.join(map(str, missing))} C")
    return ends


def counts(pairs):
    """The sequencer's counts of each range's lowest and highest setting: whole divided edges."""
    return [(math.floor(low / COUNT_MHZ), math.floor(high / COUNT_MHZ)) for low, high in pairs]


def reaches(count, n):
    low, high = count
    return low <= 16 * n <= high


def roomier(count_r, count_s, n):
    """The sequencer's comparison: r has more room around N than s."""
    target_sq = (16 * n) ** 2
    (low_r, high_r), (low_s, high_s) = count_r, count_s
    top_r = high_r * low_r < target_sq
    top_s = high_s * low_s < target_sq
    if top_r and top_s:
        return high_r > high_s
    if top_r:
        return high_r * low_s > target_sq
    if top_s:
        return target_sq > high_s * low_r
    return low_r < low_s


def pick(pairs, n):
    """The range that calibration takes for N from these ends, weighed from range 0 up, or None."""
    ranged = counts(pairs)
    chosen = None
    for r in range(RANGES):
        if reaches(ranged[r], n) and (chosen is None or roomier(ranged[r], ranged[chosen], n)):
            chosen = r
    return chosen


def hold_checks(group, n):
    """(name, passed, detail) for a calibration of N at each temperature of one process and supply."""
    target = n * FREF_MHZ
    checks = []
    for calibrated in CELSIUS:
        name = f"N = {n} calibrated at {calibrated} C"
        r = pick(group[calibrated], n)
        if r is None:
            checks.append((name, False, "no range reaches it"))
            continue
        misses = []
        for celsius in CELSIUS:
            low, high = group[celsius][r]
            if celsius != calibrated and not low <= target <= high:
                misses.append(f"{low:.1f} to {high:.1f} MHz at {celsius} C")
        detail = f"range {r}" + (f", which spans {' and '.join(misses)}" if misses else
                                 " holds it at the other two temperatures")
        checks.append((name, not misses, detail))
    return checks


def case_name(process, vdd):
    return f"range_hold_{process}_{round(100 * vdd)}"


def report(ends):
    """The log of every case, with the logic bench's summary lines."""
    lines = ["range hold: the range picked at each calibration temperature, from the ring_span ends"]
    failures = cases = 0
    for process, vdd in CONDITIONS:
        if (process, vdd) not in ends:
            raise BenchError(f"the ends table has no rows for {process} at {vdd} V")
        name = case_name(process, vdd)
        cases += 1
        lines.append(f"case {name}")
        failed = 0
        for n in N_VALUES:
            for what, passed, detail in hold_checks(ends[(process, vdd)], n):
                lines.append(f"  {'ok  ' if passed else 'FAIL'} {what}: {detail}")
                failed += not passed
        failures += failed
        lines.append(f"case {name}: {'FAIL' if failed else 'pass'}")
    return "\n".join(lines + [f"failures = {failures}", f"cases = {cases}"]) + "\n"


def main(arguments):
    if len(arguments) > 1:
        raise BenchError(f"usage: range_hold.py [ENDS_CSV], not {' '.join(arguments)}")
    print(report(read_ends(arguments[0] if arguments else ENDS)), end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"range_hold: {error}", file=sys.stderr)
        sys.exit(1)

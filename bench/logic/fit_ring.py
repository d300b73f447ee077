#!/usr/bin/env python3
"""Ring model arguments for the logic bench's temperature cases, from osc and ring_span bench runs.

Each corner's ring comes from its osc run at the corner's temperature, and its
change with temperature from ring_span runs of the same process, supply and
passives at -40, 27 and 125 C (bench/logic/temperature.toml), one of which is
the osc run's own conditions:

    python3 bench/logic/fit_ring.py --corner ss_hot=OSC_FOLDER,125 \
        --span ss_hot=SS_COLD_171_FOLDER,SS_27_171_FOLDER,SS_HOT_FOLDER

A fitted ring is carried to another supply of its process with --carry: the
ring arguments of tests/cases/ring_SOURCE.args, and the change of each range's
ends from SOURCE's own corner to that supply at -40, 27 and 125 C, both taken
from the ring_span ends table (bench/logic/ring_span.csv):

    python3 bench/logic/fit_ring.py --carry ff_18=ff_cold,1.8

The ends table itself is written from one ring_span run folder a corner of
the sign-off and of bench/logic/temperature.toml, each named as its corner
(signoff sim CONFIG ring_span --corner C --out RUNS/C):

    python3 bench/logic/fit_ring.py --table RUNS
"""

import argparse
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from common.spice import BenchError, note  # noqa: E402
from osc.coverage import TABLE_HEADER, TABLE_NAME  # noqa: E402
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import range_hold  # noqa: E402

BANDS = 32
RANGES = 4
CODES = (0, 1023)
MID_CODE = 512

# The points of the temperature range, each the change from the fit's own conditions
POINTS = (("cold", -40), ("room", 27), ("hot", 125))
TEMPERATURE_NOTE = ("{process} ring with the corner's supply and passives at -40, 27 and 125 C against its own {celsius} C, "
                    "ring_span block runs (schematic)")

# One figure line of the ring_span bench's output, as signoff keeps it in command.log
SPAN_LINE = re.compile(r"^f(min|max)_r([0-3])_mhz = (\S+)$")
SPAN_LOG = "command.log"


def read_settings(path):
    """{(range, band, code): MHz} from an osc bench table; a missing or garbled table fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise BenchError(f"{path}: not an osc table (first line '{lines[0] if lines else ''}')")
    settings = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            r, band, code, mhz = int(fields[0]), int(fields[1]), int(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: unreadable line '{line}'") from None
        if len(fields) != 4 or not (0 <= r < RANGES and 0 <= band < BANDS and 0 <= code <= 1023) or mhz <= 0:
            raise BenchError(f"{path}:{number}: setting out of range in '{line}'")
        settings[(r, band, code)] = mhz
    return settings


def table_of(folder):
    """The osc table of a signoff sim run folder, wherever the corner's folder put it."""
    found = sorted(Path(folder).rglob(TABLE_NAME))
    if len(found) != 1:
        raise BenchError(f"{folder}: {len(found)} osc tables found, one expected")
    return found[0]


def read_span(folder):
    """{(range, band, code): MHz} of each range's lowest and highest setting from a ring_span run folder.

    A missing log, a range end left out or given twice, or a figure that is not a positive number fails."""
    found = sorted(Path(folder).rglob(SPAN_LOG))
    if len(found) != 1:
        raise BenchError(f"{folder}: {len(found)} ring_span logs found, one expected")
    try:
        lines = found[0].read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {found[0]}: {error.strerror}") from None
    settings = {}
    for line in lines:
        match = SPAN_LINE.match(line.strip())
        if not match:
            continue
        end, r = match.group(1), int(match.group(2))
        try:
            mhz = float(match.group(3))
        except ValueError:
            raise BenchError(f"{found[0]}: unreadable figure in '{line}'") from None
        if not mhz > 0:
            raise BenchError(f"{found[0]}: frequency out of range in '{line}'")
        setting = (r, 0, 0) if end == "min" else (r, BANDS - 1, CODES[1])
        if setting in settings:
            raise BenchError(f"{found[0]}: range {r}'s {end} setting given twice")
        settings[setting] = mhz
    if len(settings) != 2 * RANGES:
        raise BenchError(f"{found[0]}: {len(settings)} of {2 * RANGES} range ends found")
    return settings


def curved_bands(settings, r):
    """Bands of a range measured at both DAC ends."""
    return [b for b in range(BANDS) if all((r, b, c) in settings for c in CODES)]


def mid_mhz(settings, r, band):
    low, high = (settings[(r, band, c)] for c in CODES)
    return low + (high - low) * MID_CODE / CODES[1]


def ring_arguments(settings):
    """Ring model plusargs: range 1's measured curves, and each other range scaled to its top setting."""
    bands = curved_bands(settings, 1)
    if len(bands) != BANDS:
        raise BenchError(f"range 1 has {len(bands)} bands at both DAC ends, {BANDS} needed")
    gains = [(settings[(1, b, 1023)] - settings[(1, b, 0)]) / CODES[1] / mid_mhz(settings, 1, b) for b in bands]
    dac_gain = statistics.mean(gains)

    # Band law fitted to range 1 at mid code: 1 / f linear in the band
    inverse = [1.0 / mid_mhz(settings, 1, b) for b in bands]
    slope = (inverse[0] - inverse[-1]) / (BANDS - 1)
    band_cap = slope / inverse[-1]
    top = mid_mhz(settings, 1, BANDS - 1)
    arguments = {"ring_f1": top, "ring_band_cap": band_cap, "ring_dac_gain": dac_gain}
    for b in bands:
        arguments[f"ring_b{b}"] = mid_mhz(settings, 1, b)

    for r in range(RANGES):
        measured = curved_bands(settings, r)
        for b in measured:
            for c in CODES:
                arguments[f"ring_r{r}_b{b}_c{c}"] = settings[(r, b, c)]
        if r == 1 or measured:
            continue
        if (r, BANDS - 1, 1023) not in settings:
            raise BenchError(f"range {r} has neither its bands nor its top setting")
        arguments[f"ring_f{r}"] = settings[(r, BANDS - 1, 1023)] / (1.0 + dac_gain * (1023 - MID_CODE))
    return arguments


def temperature_fractions(runs, fit):
    """Change of each range's lowest and highest setting from the run at the fit's temperature to each point.

    runs holds the range ends at -40, 27 and 125 C in that order; fit is the index of the run at the
    fit's own conditions, one of those three or a fourth run at another supply."""
    fractions = {}
    for point, (name, _) in enumerate(POINTS):
        for r in range(RANGES):
            for end, setting in (("low", (r, 0, 0)), ("high", (r, BANDS - 1, 1023))):
                if setting not in runs[fit] or setting not in runs[point]:
                    raise BenchError(f"range {r} {end} setting missing from a run")
                fractions[f"{name}_r{r}_{end}"] = runs[point][setting] / runs[fit][setting] - 1.0
    return fractions


def settings_of(pairs):
    """{(range, band, code): MHz} of each range's ends, as read_span gives them."""
    settings = {}
    for r, (low, high) in enumerate(pairs):
        settings[(r, 0, 0)] = low
        settings[(r, BANDS - 1, CODES[1])] = high
    return settings


def carried(source_text, source, vdd, rows):
    """The lines of a ring file carried from SOURCE's corner to another supply of its process.

    source_text is ring_SOURCE.args; rows is range_hold.read_rows of the ends table."""
    if source not in rows:
        raise BenchError(f"the ring_span ends table has no corner {source}")
    process, source_vdd, source_celsius, source_pairs = rows[source]
    arguments = [line.strip() for line in source_text.splitlines()
                 if line.strip() and not line.startswith("#")]
    fits = [line for line in arguments if line.startswith("+fit_celsius=")]
    if fits != [f"+fit_celsius={source_celsius}"]:
        raise BenchError(f"ring_{source}.args is not fitted at {source}'s {source_celsius} C")
    kept = [line for line in arguments if re.fullmatch(r"\+ring_\w+=[-+0-9.eE]+", line)]
    if not kept:
        raise BenchError(f"ring_{source}.args holds no ring arguments")
    by_point = {}
    for other_process, other_vdd, celsius, pairs in rows.values():
        if other_process == process and other_vdd == vdd:
            by_point[celsius] = settings_of(pairs)
    missing = [str(celsius) for _, celsius in POINTS if celsius not in by_point]
    if missing:
        raise BenchError(f"the ring_span ends table has no {process} rows at {vdd} V and {', '.join(missing)} C")
    runs = [by_point[celsius] for _, celsius in POINTS] + [settings_of(source_pairs)]
    fractions = temperature_fractions(runs, len(POINTS))
    lines = [f"# Generated by bench/logic/fit_ring.py --carry from ring_{source}.args and bench/logic/ring_span.csv; "
             f"do not edit",
             f"# The ring fitted at {source} ({process}, {source_vdd} V, {source_celsius} C) carried to {vdd} V: "
             f"each range's ends at -40, 27 and 125 C against {source}'s own, ring_span block runs (schematic)"]
    lines += kept + [f"+fit_celsius={source_celsius}", "+carried=1"]
    lines += [f"+{key}={value:.5f}" for key, value in fractions.items()]
    return lines


# The corners of the ends table: the sign-off's and those of the temperature configuration
TABLE_CONFIGS = (ROOT / "signoff" / "wandl.limits.toml", ROOT / "bench" / "logic" / "temperature.toml")


def table_corners(configs=TABLE_CONFIGS):
    """{corner: (process, vdd, passives, celsius)} of every corner the configurations name."""
    corners = {}
    for path in configs:
        try:
            config = tomllib.loads(Path(path).read_text())
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise BenchError(f"{path}: {error}") from None
        for corner in config.get("corner", []):
            try:
                corners[corner["name"]] = (corner["process"], float(corner["vdd"]), corner.get("res", "typical"),
                                           int(corner["temp"]))
            except (KeyError, TypeError, ValueError):
                raise BenchError(f"{path}: a corner without a name, process, vdd or temp") from None
    return corners


def ends_table(runs, corners):
    """The text of the ends table from one ring_span run folder a corner, runs/<corner>."""
    lines = ["# Each range's lowest (band 0, code 0) and highest (band 31, code 1023)",
             "# setting in MHz, from one ring_span block run (schematic) a corner of",
             "# signoff/wandl.toml and bench/logic/temperature.toml (signoff sim CONFIG",
             "# ring_span --corner C). Generated by bench/logic/fit_ring.py --table; do not",
             "# edit. Read by bench/logic/range_hold.py and fit_ring.py --carry.",
             ",".join(range_hold.COLUMNS)]
    for name, (process, vdd, passives, celsius) in corners.items():
        settings = read_span(Path(runs) / name)
        figures = [settings[setting] for r in range(RANGES) for setting in ((r, 0, 0), (r, BANDS - 1, CODES[1]))]
        lines.append(",".join([name, process, f"{vdd:g}", passives, str(celsius)] + [f"{mhz:.2f}" for mhz in figures]))
    return "\n".join(lines) + "\n"


def named(given, option):
    """NAME and VALUE of a NAME=VALUE option."""
    name, _, value = given.partition("=")
    if not name or not value:
        raise BenchError(f"{option} wants NAME=..., not '{given}'")
    return name, value


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=FOLDER,CELSIUS",
                        help="an osc bench run folder of one corner and that corner's temperature")
    parser.add_argument("--span", action="append", default=[], metavar="NAME=COLD,ROOM,HOT",
                        help="ring_span run folders of that corner's process, supply and passives at -40, 27 and 125 C")
    parser.add_argument("--carry", action="append", default=[], metavar="NAME=SOURCE,VDD",
                        help="the ring of tests/cases/ring_SOURCE.args carried to VDD by the ring_span ends table")
    parser.add_argument("--ends", default=str(range_hold.ENDS), help="the ring_span ends table")
    parser.add_argument("--table", metavar="RUNS",
                        help="write the ends table from RUNS/<corner>, one ring_span run folder a corner")
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases"))
    options = parser.parse_args(argv)
    if not options.corner and not options.carry and not options.table:
        raise BenchError("no --corner, --carry or --table given")
    if options.table:
        text = ends_table(options.table, table_corners())
        Path(options.ends).write_text(text)
        range_hold.read_ends(options.ends)
        note(f"fit_ring: wrote {options.ends}")
    for given in options.carry:
        name, value = named(given, "--carry")
        source, _, vdd = value.partition(",")
        try:
            supply = float(vdd)
        except ValueError:
            raise BenchError(f"--carry wants NAME=SOURCE,VDD, not '{given}'") from None
        path = Path(options.out) / f"ring_{source}.args"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}") from None
        lines = carried(text, source, supply, range_hold.read_rows(options.ends))
        target = Path(options.out) / f"ring_{name}.args"
        target.write_text("\n".join(lines) + "\n")
        note(f"fit_ring: wrote {target}, carried from {path.name} to {supply} V")
    spans = {}
    for given in options.span:
        name, value = named(given, "--span")
        folders = value.split(",")
        if len(folders) != len(POINTS):
            raise BenchError(f"--span wants NAME=COLD,ROOM,HOT, not '{given}'")
        spans[name] = folders
    corners = []
    for given in options.corner:
        name, value = named(given, "--corner")
        folder, _, celsius = value.rpartition(",")
        fits = [index for index, (_, point) in enumerate(POINTS) if celsius == str(point)]
        if not folder or len(fits) != 1:
            raise BenchError(f"--corner wants NAME=FOLDER,CELSIUS with CELSIUS one of "
                             f"{', '.join(str(point) for _, point in POINTS)}, not '{given}'")
        corners.append((name, folder, fits[0]))
    missing = [name for name, _, _ in corners if name not in spans]
    if missing:
        raise BenchError(f"no --span given for {', '.join(missing)}")

    for name, folder, fit in corners:
        arguments = ring_arguments(read_settings(table_of(folder)))
        fractions = temperature_fractions([read_span(span) for span in spans[name]], fit)
        note(f"fit_ring: {name}: " + ", ".join(f"{key} {100 * value:+.2f}%" for key, value in fractions.items()))
        process = name.split("_")[0]
        celsius = POINTS[fit][1]
        lines = [f"# Generated by bench/logic/fit_ring.py from the osc bench at {name} (schematic); do not edit",
                 f"# Temperature changes: {TEMPERATURE_NOTE.format(process=process, celsius=celsius)}, "
                 f"at each range's lowest and highest setting"]
        lines += [f"+{key}={value:.6g}" for key, value in arguments.items()]
        lines += [f"+fit_celsius={celsius}"]
        lines += [f"+{key}={value:.5f}" for key, value in fractions.items()]
        target = Path(options.out) / f"ring_{name}.args"
        target.write_text("\n".join(lines) + "\n")
        note(f"fit_ring: wrote {target} ({len(arguments)} ring arguments)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"fit_ring: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Results table of a sign-off run"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = (ROOT / "signoff" / "wandl.limits.toml", ROOT / "signoff" / "wandl.toml")
BEGIN = "<!-- results table: written by tools/results.py"
END = "<!-- end of results table -->"


class ResultsError(Exception):
    pass


def read_rows(paths):
    """Every row of the limits and the configuration, in file order, and the corner names."""
    rows, corners = [], []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"cannot read {path}: {error}") from None
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows += data.get("spec", [])
    if not corners:
        raise ResultsError("no corners in the limits")
    return rows, corners


def read_values(path, corners):
    """{row: {corner: [values]}} from a sign-off run's values.csv."""
    found = {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=2):
        try:
            value = float(line["value"])
            where = line["where"]
            row = line["row"]
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{path}:{number}: unreadable line {line}") from None
        corner = next((name for name in corners if re.match(rf"{re.escape(name)}\b", where)), None)
        if corner is None or not math.isfinite(value):
            raise ResultsError(f"{path}:{number}: value {line['value']} at '{where}' names no corner")
        found.setdefault(row, {}).setdefault(corner, []).append(value)
    return found


def read_pending(path):
    """Keys of the pending list's rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def worst(row, values):
    """The value farthest toward the row's limit, and its margin (positive where met)."""
    margins = []
    for value in values:
        sides = []
        if "max" in row:
            sides.append(row["max"] - value)
        if "min" in row:
            sides.append(value - row["min"])
        if not sides:
            raise ResultsError(f"row {row['name']} has no min or max")
        margins.append((min(sides), value))
    margin, value = min(margins)
    return value, margin


def limit_text(row):
    unit = row.get("unit", "")
    if "min" not in row and "max" not in row:
        return "none"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    return (f"at most {row['max']:g} {unit}" if "max" in row else f"at least {row['min']:g} {unit}").strip()


def table(rows, corners, values, pending, run):
    """Markdown lines of every row at every corner, with its margin and bench."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Margin | Bench | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in rows:
        name, bench = row["name"], row["figure"].split(".")[0]
        wanted = row.get("corners", corners)
        found = values.get(name, {})
        cells, margins = [], []
        for corner in corners:
            if corner not in wanted:
                cells.append("")
            elif corner in found and "min" not in row and "max" not in row:
                cells.append(f"{found[corner][0]:.4g}")
            elif corner in found:
                value, margin = worst(row, found[corner])
                cells.append(f"{value:.4g}")
                margins.append(margin)
            else:
                cells.append("none")
        margin = min(margins) if margins else None
        missing = any(corner not in found for corner in wanted)
        listed = f"wandl:spec:{name}" in pending
        if row.get("stretch"):
            status = "stretch"
        elif margin is not None and margin >= 0 and not missing:
            status = "met"
        else:
            status = "pending" if listed else "not met"
        margin_text = "" if margin is None else f"{margin:+.4g} {row.get('unit', '')}".strip()
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {margin_text} | `{bench}` | {status} |")
    return [f"{BEGIN} from {run}; margin is the worst corner's distance inside the limit -->"] + lines + [END]


def replace_block(text, block):
    start, end = text.find(BEGIN), text.find(END)
    if start < 0 or end < start:
        raise ResultsError("the README has no results table markers")
    return text[:start] + "\n".join(block) + text[end + len(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the table of every row at every corner from a sign-off run.")
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="words that name the run, for the table's note")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--readme", type=Path, help="replace the table between the markers of this file")
    args = parser.parse_args(argv)

    rows, corners = read_rows(CONFIGS)
    block = table(rows, corners, read_values(args.values, corners), read_pending(args.pending), args.run)
    if args.readme:
        args.readme.write_text(replace_block(args.readme.read_text(), block))
        print(f"results: {len(rows)} rows written into {args.readme}")
    else:
        print("\n".join(block))


if __name__ == "__main__":
    try:
        main()
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)

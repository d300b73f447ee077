#!/usr/bin/env python3
"""Per-cycle frequency and phase error of the step run."""

import sys
from pathlib import Path


def read(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# step at cycle "):
        raise ValueError(f"{path}: no step line")
    step = int(lines[0].split()[-1])
    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, want 3")
        rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return step, rows


def main():
    if len(sys.argv) != 3:
        print("usage: plot.py STEP_CSV OUTPUT.png", file=sys.stderr)
        return 2
    step, rows = read(sys.argv[1])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    cycles = [r[0] - step for r in rows]
    top.plot(cycles, [r[1] / 1e6 for r in rows], ".-", markersize=3)
    top.set_ylabel("clk_out (MHz)")
    bottom.plot(cycles, [r[2] for r in rows], ".-", markersize=3)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("reference cycle from the step")
    for axes in (top, bottom):
        axes.axvline(0, color="grey", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    top.set_title("Step of N from 20 to 19, transistor loop at tt (schematic)")
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot: {sys.argv[2]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)

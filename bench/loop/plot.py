#!/usr/bin/env python3
"""Lock start from the loop bench: phase error per reference cycle."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run import OPEN_AT  # noqa: E402


def read_lock(path):
    """(cycle, model error, transistor error) rows of a loop bench's agree_lock.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        edges = [int(row["edge"]) for row in rows]
        return [(edge - edges[0], float(row["model_error_ps"]), float(row["transistor_error_ps"]))
                for edge, row in zip(edges, rows)]
    except (OSError, KeyError, ValueError, IndexError) as error:
        raise ValueError(f"{path}: no lock start table ({error})") from None


def main():
    if len(sys.argv) != 3:
        print("usage: plot.py LOOP_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    points = read_lock(folder / "agree_lock.csv")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw both loops, the 50 ps band and the shorts' opening
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=90)
    axes.plot([c for c, _, _ in points], [t for _, _, t in points], ".-", markersize=3, label="transistors")
    axes.plot([c for c, _, _ in points], [m for _, m, _ in points], "--", linewidth=1, label="model")
    axes.axhspan(-50, 50, color="grey", alpha=0.15)
    axes.axvline(OPEN_AT, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("reference cycle from the first compared edge")
    axes.set_ylabel("phase error at the detector (ps)")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Lock start at 1000 MHz, filter shorts opening at cycle {OPEN_AT} (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: {output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)

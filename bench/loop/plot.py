#!/usr/bin/env python3
"""Lock transient from the loop bench: phase error per reference cycle."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import TRANSISTOR_PROBES, release_edge  # noqa: E402
from common.spice import BenchError  # noqa: E402
import measure  # noqa: E402


def errors(folder, name, probes):
    """(cycle from the first compared edge, phase error in ps) of one run."""
    first = release_edge(folder / f"{name}.log") + 1
    data = measure.load(folder / f"{name}.txt", [probes.ref, probes.div])
    series = measure.phase_errors(data, 1.8)
    points = [(index - first, series.error_at(index)) for index in range(first, series.errors_ps.size)]
    return [(cycle, error) for cycle, error in points if error is not None]


def main():
    if len(sys.argv) != 3:
        print("usage: plot.py LOOP_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    points = errors(folder, "loop", TRANSISTOR_PROBES)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=90)
    axes.plot([c for c, _ in points], [e for _, e in points], ".-", markersize=3)
    axes.axhspan(-50, 50, color="grey", alpha=0.15)
    axes.set_xlabel("reference cycle from the first compared edge")
    axes.set_ylabel("phase error at the detector (ps)")
    axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Whole transistor loop at 1000 MHz ({folder.name}, schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: {output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)

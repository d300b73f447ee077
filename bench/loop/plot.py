#!/usr/bin/env python3
"""Lock transient from the loop bench's waveform: phase error per reference cycle."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import release_edge  # noqa: E402
from common.spice import BenchError  # noqa: E402
import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: plot.py LOOP_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    first = release_edge(folder / "loop.log") + 1
    data = measure.load(folder / "loop.txt", ["v(xana.clk_ref)", "v(xana.div_clk)"])
    series = measure.phase_errors(data, 1.8)
    points = [(index - first, series.error_at(index)) for index in range(first, series.errors_ps.size)]
    points = [(cycle, error) for cycle, error in points if error is not None]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=90)
    axes.plot([c for c, _ in points], [e for _, e in points], ".-", markersize=3)
    axes.axhspan(-50, 50, color="grey", alpha=0.15)
    axes.set_xlabel("reference cycle after release")
    axes.set_ylabel("phase error at the detector (ps)")
    axes.set_title(f"Lock at 1000 MHz, transistor loop ({folder.name}, schematic)")
    axes.grid(True, linewidth=0.3)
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

#!/usr/bin/env python3
"""Tuning curves from the osc bench's logs: every band at both DAC ends."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from common.spice import BenchError, read_values  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: plot.py OSC_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    values = {}
    for log in sorted(folder.glob("osc*.log")):
        values.update(read_values(log, "osc_freq"))
    if not values:
        raise BenchError(f"no osc logs in {folder}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for band in range(32):
        try:
            low, high = values[(str(band), "0")], values[(str(band), "1")]
        except KeyError:
            raise BenchError(f"band {band} is missing in {folder}") from None
        axes.plot([0, 1023], [low, high], color="tab:blue", linewidth=0.8)
    axes.axhspan(600, 1000, color="grey", alpha=0.15)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning, 32 bands ({folder.name}, schematic)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: {output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)

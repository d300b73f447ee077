#!/usr/bin/env python3
"""Tuning curves from the osc bench's logs: every band at both DAC ends."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from common.spice import BenchError  # noqa: E402
from osc.coverage import TABLE_NAME, read_table  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: plot.py OSC_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    tables = read_table(folder / TABLE_NAME)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    colours = ["tab:green", "tab:blue", "tab:orange", "tab:red"]
    for r, table in sorted(tables.items()):
        for band, (low, high) in sorted(table.items()):
            axes.plot([0, 1023], [low, high], color=colours[r % 4], linewidth=0.8,
                      label=f"range {r}" if band == 0 else None)
    axes.legend(fontsize=7)
    axes.axhspan(600, 1000, color="grey", alpha=0.15)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning by range and band ({folder.name}, schematic)")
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

#!/usr/bin/env python3
"""Two-point step of N from 20 to 19 on the transistor loop, typical corner."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import FIRST_REF_NS, FREF, TREF_NS, LoopDeck, release_edge  # noqa: E402
from common.spice import BenchError, note, read_values  # noqa: E402
import measure  # noqa: E402

OSC_DIR = ROOT / "build" / "signoff" / "wandl.sim.osc" / "spec" / "osc" / "tt"
RUN_DIR = ROOT / "build" / "step"
PLOT = ROOT / "doc" / "step_20_19.png"
START_HZ = 1000e6
STEP_HZ = 950e6
STEP_AFTER = 30
AFTER_STEP = 70
RELEASE_GUESS = 8


def osc_table(folder):
    """Band table at tt from the osc bench's own logs."""
    values = {}
    for log in sorted(folder.glob("osc*.log")):
        values.update(read_values(log, "osc_freq"))
    if not values:
        raise BenchError(f"no osc logs in {folder}: run the osc bench at tt first")
    table = {}
    for band in range(32):
        try:
            table[band] = (values[(str(band), "0")] * 1e6, values[(str(band), "1")] * 1e6)
        except KeyError:
            raise BenchError(f"the osc logs have no band {band}") from None
    return table


def table_entry(table, target_hz):
    """Band whose mid-code frequency is nearest, and the code by linear interpolation."""
    band = min(table, key=lambda b: abs(sum(table[b]) / 2 - target_hz))
    low, high = table[band]
    code = round(1023 * (target_hz - low) / (high - low))
    if not 0 <= code <= 1023:
        raise BenchError(f"band {band} ({low / 1e6:.1f} to {high / 1e6:.1f} MHz) misses {target_hz / 1e6:.0f} MHz")
    return band, code


def plot(cycles, freqs, errors, step_cycle, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    top.plot(cycles, [f / 1e6 for f in freqs], ".-", markersize=3)
    top.axvline(step_cycle, color="grey", linewidth=0.8)
    top.set_ylabel("clk_out (MHz)")
    top.grid(True, linewidth=0.3)
    bottom.plot(cycles, errors, ".-", markersize=3)
    bottom.axvline(step_cycle, color="grey", linewidth=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, linewidth=0.3)
    top.set_title("Step of N from 20 to 19, transistor loop at tt (schematic)")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--osc", type=Path, default=OSC_DIR, help="folder of an osc run at tt")
    args = parser.parse_args()
    args.osc = args.osc.resolve()
    table = osc_table(args.osc)
    band_19, code_19 = table_entry(table, STEP_HZ)
    note(f"step: N = 19 entry from the osc bench: band {band_19} code {code_19}")

    RUN_DIR.mkdir(parents=True, exist_ok=True)
    env = {"header": args.osc / "header.spice", "netlist": args.osc / "cells.spice", "dir": RUN_DIR,
           "vdd": 1.8, "corner": "tt", "root": ROOT}
    deck = LoopDeck(env)
    band_20, code_20, _ = deck.search(START_HZ)
    note(f"step: N = 20 preset from the search: band {band_20} code {code_20}")

    plusargs = {"n": 20, "band": band_20, "code": code_20, "kp": 0, "ki": 5, "lms": 0,
                "step_at": STEP_AFTER + 1, "n_step": 19, "band_step": band_19, "code_step": code_19}
    cycles = RELEASE_GUESS + 2 + STEP_AFTER + AFTER_STEP
    log, wave, cpu = deck.closed_loop("step", plusargs, cycles, 0)
    first = release_edge(log) + 1

    data = measure.load(wave, ["v(xana.clk_ref)", "v(xana.div_clk)", "v(clk_out)"])
    series = measure.phase_errors(data, 1.8)
    ref_edges, _, out_edges = measure.edges(data, 1.8)
    starts, freqs = measure.frequency_series(ref_edges, out_edges)
    rows = []
    for start, freq in zip(starts, freqs):
        index = int(abs(ref_edges - start).argmin())
        error = series.error_at(index)
        if index >= first and error is not None:
            rows.append((index - first, freq, error))
    step_line = next(l for l in Path(log).read_text().splitlines() if "step to N" in l)
    step_cycle = int((float(step_line.split("written at")[1].split()[0]) / 1e3 - FIRST_REF_NS)
                     // TREF_NS) + 2 - first

    plot([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows], step_cycle, PLOT)
    (RUN_DIR / "step.csv").write_text("cycle,freq_hz,phase_error_ps\n" +
                                      "".join(f"{c},{f:.1f},{e:.2f}\n" for c, f, e in rows))
    after = [r for r in rows if r[0] >= step_cycle]
    print(f"step: N = 19 entry band {band_19} code {code_19}; CPU {cpu:.0f} s")
    for cycle, freq, error in after[:12]:
        print(f"step: cycle {cycle - step_cycle:3d} after the step: {freq / 1e6:9.3f} MHz, {error:8.1f} ps")
    print(f"step: plot in {PLOT.relative_to(ROOT)}, table in {(RUN_DIR / 'step.csv').relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr)
        sys.exit(1)

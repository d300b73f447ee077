#!/usr/bin/env python3
"""Two-point step of N from 20 to 19 on the transistor loop, typical corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import (FIRST_REF_NS, TRANSISTOR_PROBES, TREF_NS, LoopDeck,  # noqa: E402
                             release_edge)
from common.loopdeck import DEFAULT_RANGE  # noqa: E402
from common.spice import BenchError, environment, note  # noqa: E402
from osc.coverage import TABLE_NAME, read_table  # noqa: E402
import measure  # noqa: E402

OSC_DIR = ROOT / "build" / "signoff" / "wandl.sim.osc" / "spec" / "osc" / "tt"
START_HZ = 1000e6
STEP_HZ = 950e6
BEFORE_STEP = 15
AFTER_STEP = 30


def osc_table(folder):
    """Band table at tt in the default range, from the osc bench's own table."""
    tables = read_table(folder / TABLE_NAME)
    if DEFAULT_RANGE not in tables:
        raise BenchError(f"the osc table has no range {DEFAULT_RANGE}")
    return {band: (low * 1e6, high * 1e6) for band, (low, high) in tables[DEFAULT_RANGE].items()}


def table_entry(table, target_hz):
    """Band whose mid-code frequency is nearest, and the code by linear interpolation."""
    band = min(table, key=lambda b: abs(sum(table[b]) / 2 - target_hz))
    low, high = table[band]
    code = round(1023 * (target_hz - low) / (high - low))
    if not 0 <= code <= 1023:
        raise BenchError(f"band {band} ({low / 1e6:.1f} to {high / 1e6:.1f} MHz) misses {target_hz / 1e6:.0f} MHz")
    return band, code


def main():
    env = environment()
    if env["corner"] != "tt":
        raise BenchError(f"the step run is made at tt, not {env['corner']}")
    vdd = env["vdd"]
    band_19, code_19 = table_entry(osc_table(OSC_DIR), STEP_HZ)
    note(f"step: N = 19 entry from the osc bench at tt: band {band_19} code {code_19}")

    # N = 20 from its own fit, started in lock
    deck = LoopDeck(env)
    preset, fit = deck.preset(START_HZ, 20)
    first, shift_ns = deck.place(preset, fit, 0.0)
    note(f"step: N = 20 preset band {preset['band']} code {preset['code']}, reference moved by {shift_ns:.3f} ns")
    plusargs = dict(preset, step_at=BEFORE_STEP + 2, n_step=19, band_step=band_19, code_step=code_19)
    stop_ns = FIRST_REF_NS + (first + BEFORE_STEP + AFTER_STEP) * TREF_NS + shift_ns + 1.0
    log, wave, cpu, _ = deck.transistor_loop("step", plusargs, stop_ns, first, shift_ns)
    if release_edge(log) + 1 != first:
        raise BenchError(f"{log}: the divider was released at another edge than the fit runs'")

    # Frequency and phase error per reference cycle
    probes = TRANSISTOR_PROBES
    data = measure.load(wave, [probes.ref, probes.div, probes.out])
    series = measure.phase_errors(data, vdd)
    ref_edges, _, out_edges = measure.edges(data, vdd)
    starts, freqs = measure.frequency_series(ref_edges, out_edges)
    rows = []
    for start, freq in zip(starts, freqs):
        index = int(abs(ref_edges - start).argmin())
        error = series.error_at(index)
        if index >= first and error is not None:
            rows.append((index - first, freq, error))
    step_line = next((l for l in Path(log).read_text().splitlines() if "step to N" in l), None)
    if step_line is None:
        raise BenchError(f"{log}: the logic never wrote the step")
    step_cycle = int((float(step_line.split("written at")[1].split()[0]) / 1e3 - FIRST_REF_NS)
                     // TREF_NS) + 2 - first

    table = env["dir"] / "step.csv"
    table.write_text(f"# step at cycle {step_cycle}\ncycle,freq_hz,phase_error_ps\n" +
                     "".join(f"{c},{f:.1f},{e:.2f}\n" for c, f, e in rows))
    for cycle, freq, error in rows:
        note(f"step: cycle {cycle - step_cycle:3d} from the step: {freq / 1e6:9.3f} MHz, {error:8.1f} ps")
    after = [r for r in rows if r[0] > step_cycle]
    if not after:
        raise BenchError("step: no cycle after the step")
    print(f"entry_band = {band_19}")
    print(f"entry_code = {code_19}")
    print(f"first_cycle_mhz = {after[0][1] / 1e6:.3f}")
    print(f"last_cycle_mhz = {after[-1][1] / 1e6:.3f}")
    print(f"last_error_ps = {after[-1][2]:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr)
        sys.exit(1)

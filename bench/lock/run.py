#!/usr/bin/env python3
"""Whole transistor loop at 1000 MHz, from its fitted preset to lock."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import (FIRST_REF_NS, FREF, TRANSISTOR_PROBES, TREF_NS, LoopDeck,  # noqa: E402
                             data_rows)
from common.spice import BenchError, environment, note  # noqa: E402
import measure  # noqa: E402

TARGET_HZ = 1000e6
N_DIV = 20
START_OFFSET_PS = 100.0
CYCLES = 40
WINDOW = 20


def main():
    env = environment()
    vdd = env["vdd"]
    deck = LoopDeck(env)
    preset, fit = deck.preset(TARGET_HZ, N_DIV)

    # Place the first compared edge 100 ps off, from the fit runs' own first edge
    first = int((fit.reference["release_ns"] - FIRST_REF_NS) // TREF_NS) + 2
    predicted_ps = 1e3 * (fit.compared_edge_ns(preset["code"], first) - fit.ref_edge_ns(first))
    shift_ns = (predicted_ps - START_OFFSET_PS) / 1e3
    note(f"lock: band {preset['band']} code {preset['code']}, first divided edge expected "
         f"{predicted_ps:.1f} ps from reference edge {first}, reference moved by {shift_ns:.3f} ns")
    stop_ns = FIRST_REF_NS + (first + CYCLES) * TREF_NS + shift_ns + 1.0
    log, wave, cpu = deck.transistor_loop("lock", preset, stop_ns, first, shift_ns)

    probes = TRANSISTOR_PROBES
    data = measure.load(wave, [probes.ref, probes.div, probes.out])
    series = measure.phase_errors(data, vdd)
    note("lock: errors " + " ".join(f"{e:.1f}" for e in series.errors_ps[first:]) + " ps")
    figures = measure.loop_figures(data, vdd, FREF, WINDOW)
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    print(f"start_error_ps = {series.error_at(first):.3f}")
    print(f"dj_pp_ps = {figures['dj_pp_ps']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.3f}")
    print(f"preset_band = {preset['band']}")
    print(f"preset_code = {preset['code']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"ms_per_point = {1e3 * cpu / data_rows(log):.3f}")
    print(f"bench_cpu_s = {deck.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)

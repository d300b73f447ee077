#!/usr/bin/env python3
"""Closed-loop bench: the transistor loop at 1000 MHz with the logic in Icarus."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import FREF, LoopDeck, data_rows, release_edge  # noqa: E402
from common.spice import BenchError, environment, note  # noqa: E402
import measure  # noqa: E402

TARGET_HZ = 1000e6
N_DIV = 20
START_OFFSET_PS = 100.0
CYCLES = 100
WINDOW = 20
LOCK_PS = 50.0
PRERUN_CYCLES = 12


def main():
    env = environment()
    deck = LoopDeck(env)
    band, code, freq = deck.search(TARGET_HZ)
    note(f"loop: preset band {band} code {code} ({freq / 1e6:.4f} MHz) at {env['corner']}")
    preset = {"n": N_DIV, "band": band, "code": code, "kp": 0, "ki": 5, "lms": 0}

    # Find where the first divided edge lands after release
    # Locate the first compared edge with a short run
    log, wave, _ = deck.closed_loop("prerun", preset, PRERUN_CYCLES, 0)
    first = release_edge(log) + 1
    series = measure.phase_errors(measure.load(wave, ["v(xana.clk_ref)", "v(xana.div_clk)"]),
                                  env["vdd"])
    offset_ps = series.error_at(first)
    if offset_ps is None:
        raise BenchError(f"prerun: no divided edge near reference edge {first}")

    # Move the reference so the first compared edge is 100 ps off
    shift_ns = (offset_ps - START_OFFSET_PS) / 1e3
    note(f"loop: first divided edge {offset_ps:.1f} ps from reference edge {first}, "
         f"reference moved by {shift_ns:.3f} ns")
    log, wave, cpu = deck.closed_loop("loop", preset, first + CYCLES, WINDOW, first, shift_ns)
    data = measure.load(wave, ["v(xana.clk_ref)", "v(xana.div_clk)", "v(clk_out)"])
    figures = measure.loop_figures(data, env["vdd"], FREF, WINDOW)
    start = measure.phase_errors(data, env["vdd"]).error_at(first)

    # Jitter and spur are figures of a locked loop only
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    if figures["phase_error_ps"] <= LOCK_PS:
        print(f"dj_pp_ps = {figures['dj_pp_ps']:.3f}")
        print(f"spur_dbc = {figures['spur_dbc']:.3f}")
    else:
        note(f"loop: not in lock over the last {WINDOW} cycles, so jitter and spur are not measured")
    print(f"start_error_ps = {start:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"ms_per_point = {1e3 * cpu / data_rows(log):.3f}")
    print(f"bench_cpu_s = {deck.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

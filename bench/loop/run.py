#!/usr/bin/env python3
"""Closed-loop bench at 1000 MHz: the whole transistor loop from a preset to lock."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import (FIRST_REF_NS, FREF, TRANSISTOR_PROBES, TREF_NS, LoopDeck,  # noqa: E402
                             WrongIntegralMove, data_rows, release_edge)
from common.spice import BenchError, environment, note, stage  # noqa: E402
import measure  # noqa: E402

TARGET_HZ = 1000e6
N_DIV = 20
WINDOW = 20
AFTER_LOCK = 10

# The run starts with the divided edge late and the ring one code fast, so
# the proportional path pulls the phase in while the integral path must
# take the code back against the decisions of the pull-in.
START_OFFSET_PS = 50.0
CODE_OFFSET = 1
CYCLES = 27


def judge(data, vdd, first, cycles):
    """Lock, jitter, spur, count and correction of the transistor run."""
    ref_edges, div_edges, out_edges, _ = measure.edges(data, vdd)
    if ref_edges.size <= first:
        raise BenchError(f"the run has {ref_edges.size} reference edges, none at the first compared one")
    compared = ref_edges[first] - 0.25 / FREF
    figures = measure.loop_figures(data, vdd, FREF, WINDOW, N_DIV, compared_from=compared)

    errors = measure.phase_errors(data, vdd).errors_ps[first:]
    note("loop: errors " + " ".join(f"{e:.1f}" for e in errors) + " ps")
    decisions = "".join("E" if early else "L" for early in figures["decisions"])
    note(f"loop: decisions {decisions}, first change of sign at cycle {figures['first_change']}")
    if figures["locked_cycles"] < AFTER_LOCK:
        raise BenchError(f"the decision first changed sign at cycle {figures['first_change']} of {cycles}, "
                         f"leaving {figures['locked_cycles']} cycles in lock, fewer than {AFTER_LOCK}")

    # Ring periods in every divided period, and the ring after each decision
    figures["counts"] = measure.periods_per_division(div_edges, out_edges, compared - 0.25 / FREF)
    note(f"loop: ring periods per divided period {figures['counts']}")
    if set(figures["counts"]) != {N_DIV}:
        raise BenchError(f"divided periods of {figures['counts']} ring periods, not {N_DIV}")
    judged = ref_edges[(ref_edges >= compared) & (ref_edges <= data.time[-1] - 0.5 / FREF)]
    early, late = measure.decision_frequencies(judged, out_edges, data.time, data.signals[3], vdd)
    if not early or not late:
        raise BenchError(f"{len(early)} early and {len(late)} late decisions: the run needs both")
    figures["correction_khz"] = (np.mean(late) - np.mean(early)) / 1e3
    figures["early"], figures["late"] = len(early), len(late)
    note(f"loop: ring after late decisions less after early ones {figures['correction_khz']:+.1f} kHz")
    if figures["correction_khz"] <= 0:
        raise BenchError(f"the ring corrects the wrong way ({figures['correction_khz']:+.1f} kHz)")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start-ps", type=float, default=START_OFFSET_PS,
                        help="divided edge's lateness at the first compared edge")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="compared reference cycles")
    args = parser.parse_args(argv)

    env = environment()
    vdd = env["vdd"]
    deck = LoopDeck(env)

    # Band and ring fit on transistors
    with stage("loop: band search and ring fit", deck):
        preset, fit = deck.preset(TARGET_HZ, N_DIV)
    preset = dict(preset, code=preset["code"] + CODE_OFFSET)
    with stage("loop: placement run to the first compared edge", deck):
        first, shift_ns = deck.place(preset, fit, args.start_ps)
    stop_ns = FIRST_REF_NS + (first + args.cycles) * TREF_NS + shift_ns + 1.0

    # Whole transistor loop from the preset
    # A wrong integral move stops the run, and its count is the one figure
    # printed, so the integral_sign row fails on a value and every other row
    # of the bench has none
    try:
        with stage(f"loop: transistor run, band {preset['band']} code {preset['code']}, "
                   f"{args.cycles} cycles", deck):
            log, wave, cpu, integral = deck.transistor_loop("loop", preset, stop_ns, first, shift_ns)
    except WrongIntegralMove as error:
        note(f"loop: {error}")
        print("integral_wrong_moves = 1")
        return
    if release_edge(log) + 1 != first:
        raise BenchError(f"{log}: the divider was released at another edge than in the fit runs")
    moves, net_codes = integral.close()
    note(f"loop: integral path moved the right way {moves} times, {net_codes:+.3f} codes in all")

    probes = TRANSISTOR_PROBES
    data = measure.load(wave, [probes.ref, probes.div, probes.out, probes.early])
    figures = judge(data, vdd, first, args.cycles)

    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    print(f"start_error_ps = {measure.phase_errors(data, vdd).error_at(first):.3f}")
    print(f"first_sign_change_cycle = {figures['first_change']}")
    print(f"locked_cycles = {figures['locked_cycles']}")
    print(f"locked_mean_error_ps = {figures['locked_mean_ps']:.3f}")
    print(f"dj_pp_ps = {figures['dj_pp_ps']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.3f}")
    print(f"spur_half_dbc = {figures['spur_half_dbc']:.3f}")
    print(f"spur_quarter_dbc = {figures['spur_quarter_dbc']:.3f}")
    print(f"ring_periods = {min(figures['counts'])}")
    print(f"early_decisions = {figures['early']}")
    print(f"late_decisions = {figures['late']}")
    print(f"correction_khz = {figures['correction_khz']:.3f}")
    print(f"integral_moves = {moves}")
    print("integral_wrong_moves = 0")
    print(f"integral_net_codes = {net_codes:.3f}")
    print(f"preset_band = {preset['band']}")
    print(f"fitted_code = {preset['code'] - CODE_OFFSET}")
    print(f"start_code = {preset['code']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"ms_per_point = {1e3 * cpu / data_rows(log):.3f}")
    print(f"bench_cpu_s = {deck.cpu:.1f}")
    note(f"loop: run folder {env['dir']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

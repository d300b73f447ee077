#!/usr/bin/env python3
"""Closed-loop bench at 1000 MHz: settling run, then the transistor loop in lock."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import (FREF, MODEL_PROBES, TRANSISTOR_PROBES,  # noqa: E402
                             FIRST_REF_NS, TREF_NS, LoopDeck, data_rows, last_code, release_edge)
from common.spice import BenchError, environment, note  # noqa: E402
import measure  # noqa: E402

TARGET_HZ = 1000e6
N_DIV = 20
START_OFFSET_PS = 100.0
SETTLE_CYCLES = 70
WINDOW = 20
LOCK_PS = 50.0
PRERUN_CYCLES = 12
TRANSISTOR_CYCLES = 10
LATE_START_PS = 15.0


def settle(deck, preset, fit, vdd):
    """Behavioural ring and divider, started 100 ps off, until the error has settled.

    Beside the settling run, a transistor run of the same preset goes as far as
    the first compared edge, which tells where that edge lands on transistors.
    """
    log, wave = deck.model_loop("settle_prerun", preset, fit, PRERUN_CYCLES)
    first = release_edge(log) + 1
    series = measure.phase_errors(measure.load(wave, [MODEL_PROBES.ref, MODEL_PROBES.div]), vdd)
    offset_ps = series.error_at(first)
    if offset_ps is None:
        raise BenchError(f"settling prerun: no divided edge near reference edge {first}")

    # Move the reference so the first compared edge is 100 ps off
    shift_ns = (offset_ps - START_OFFSET_PS) / 1e3
    note(f"loop: settling run's first divided edge {offset_ps:.1f} ps from reference edge {first}, "
         f"reference moved by {shift_ns:.3f} ns")
    settle_deck, wave = deck.model_deck("settle", preset, fit, first + SETTLE_CYCLES, first, shift_ns)
    prerun_stop = FIRST_REF_NS + (first + 0.5) * TREF_NS
    prerun_deck, prerun_wave = deck.transistor_deck("loop_prerun", preset, prerun_stop)
    log, prerun_log = deck.run([settle_deck, prerun_deck])

    data = measure.load(wave, [MODEL_PROBES.ref, MODEL_PROBES.div])
    ref_edges, div_edges = measure.edges(data, vdd)
    window = measure.reference_window(ref_edges, FREF, WINDOW, data.time[0], data.time[-1])
    worst, errors = measure.phase_error_ps(window, div_edges, FREF)
    start = measure.phase_errors(data, vdd).error_at(first)
    code, band = last_code(log)
    note(f"loop: settled at band {band} code {code}, mean error {np.mean(errors):.1f} ps, "
         f"worst of the last {WINDOW} cycles {worst:.1f} ps")

    probes = TRANSISTOR_PROBES
    if release_edge(prerun_log) + 1 != first:
        raise BenchError(f"{prerun_log}: the divider was released at another edge than in the settling run")
    transistor_ps = measure.phase_errors(measure.load(prerun_wave, [probes.ref, probes.div]), vdd).error_at(first)
    if transistor_ps is None:
        raise BenchError(f"transistor prerun: no divided edge near reference edge {first}")
    return {"phase_error_ps": worst, "start_error_ps": start, "code": code, "band": band,
            "mean_error_ps": float(np.mean(errors)), "first": first, "transistor_first_ps": transistor_ps}


def transistor_run(deck, preset, settled, vdd):
    """The whole transistor loop, from the settled codes, for ten cycles.

    It starts 15 ps late of the settling run's mean error, so the first
    decisions are late. Where the transistor loop's own lock point lies far
    enough from the settling run's that every decision stays late, the
    correction is judged against the target instead.
    """
    first = settled["first"]
    target_ps = settled["mean_error_ps"] + LATE_START_PS
    shift_ns = (settled["transistor_first_ps"] - target_ps) / 1e3
    note(f"loop: transistor run from band {settled['band']} code {settled['code']}, first divided edge "
         f"{settled['transistor_first_ps']:.1f} ps from reference edge {first}, reference moved by {shift_ns:.3f} ns")
    stop_ns = FIRST_REF_NS + (first + TRANSISTOR_CYCLES) * TREF_NS + shift_ns + 1.0
    plusargs = dict(preset, band=settled["band"], code=settled["code"])
    log, wave, cpu = deck.transistor_loop("loop", plusargs, stop_ns, first, shift_ns)

    probes = TRANSISTOR_PROBES
    data = measure.load(wave, [probes.ref, probes.div, probes.out, probes.early])
    ref_edges, div_edges, out_edges, _ = measure.edges(data, vdd)
    window = measure.reference_window(ref_edges, FREF, TRANSISTOR_CYCLES, data.time[0], data.time[-1])
    worst, errors = measure.phase_error_ps(window, div_edges, FREF)

    # Ring periods in every divided period, and the ring after each decision
    counts = measure.periods_per_division(div_edges, out_edges, window[0] - 0.5 / FREF)
    early, late = measure.decision_frequencies(window, out_edges, data.time, data.signals[3], vdd)
    tie, period, _ = measure.time_interval_error(out_edges, window)
    figures = {
        "errors": errors, "worst": worst, "counts": counts, "early": early, "late": late,
        "dj_pp_ps": measure.dj_pp_ps(tie), "spur_dbc": measure.spur_dbc(tie, period, FREF),
        "cpu": cpu, "points": data_rows(log),
    }
    note("loop: transistor run errors " + " ".join(f"{e:.1f}" for e in errors) + " ps")
    note(f"loop: ring periods per divided period {counts}, decisions {len(early)} early, {len(late)} late")
    return figures


def main():
    env = environment()
    vdd = env["vdd"]
    deck = LoopDeck(env)

    # Band and ring fit on transistors
    preset, fit = deck.preset(TARGET_HZ, N_DIV)

    # Settling run, then the transistor loop from its codes
    settled = settle(deck, preset, fit, vdd)
    run = transistor_run(deck, preset, settled, vdd)

    # The settling run's lock stands only if the transistors count right and correct the right way
    if min(run["counts"]) != N_DIV or max(run["counts"]) != N_DIV:
        raise BenchError(f"transistor run: divided periods of {run['counts']} ring periods, not {N_DIV}")
    correction, judged = measure.correction(run["early"], run["late"], N_DIV * FREF)
    correction_khz = correction / 1e3
    note(f"loop: transistor run's correction {correction_khz:.1f} kHz ({judged})")
    if correction_khz <= 0:
        raise BenchError(f"transistor run: the ring corrects the wrong way ({correction_khz:.1f} kHz, "
                         f"{judged}, {len(run['early'])} early and {len(run['late'])} late decisions)")

    print(f"phase_error_ps = {settled['phase_error_ps']:.3f}")
    print(f"start_error_ps = {settled['start_error_ps']:.3f}")
    print(f"preset_band = {preset['band']}")
    print(f"preset_code = {preset['code']}")
    print(f"settled_code = {settled['code']}")
    print(f"transistor_start_error_ps = {run['errors'][0]:.3f}")
    print(f"transistor_phase_error_ps = {run['worst']:.3f}")
    print(f"transistor_ring_periods = {min(run['counts'])}")
    if run["early"] and run["late"]:
        print(f"transistor_correction_khz = {correction_khz:.3f}")
    else:
        print(f"transistor_one_way_correction_khz = {correction_khz:.3f}")
    if run["worst"] <= LOCK_PS:
        print(f"dj_pp_ps = {run['dj_pp_ps']:.3f}")
        print(f"spur_dbc = {run['spur_dbc']:.3f}")
    else:
        note(f"loop: the transistor run left {LOCK_PS:.0f} ps, so jitter and spur are not measured")
    print(f"cpu_s = {run['cpu']:.1f}")
    print(f"ms_per_point = {1e3 * run['cpu'] / run['points']:.3f}")
    print(f"bench_cpu_s = {deck.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

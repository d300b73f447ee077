#!/usr/bin/env python3
"""Loop bench at 1000 MHz: the whole transistor loop beside the model fitted at the corner."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "loop"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import (FIRST_REF_NS, FREF, SHORTS_CLOSED, TRANSISTOR_PROBES, TREF_NS, LoopDeck,  # noqa: E402
                             data_rows, integral_moves, release_edge)
from common.spice import BenchError, environment, note, stage  # noqa: E402
import agreement  # noqa: E402
import measure  # noqa: E402
import model_loop  # noqa: E402
import start  # noqa: E402

TARGET_HZ = 1000e6
N_DIV = 20
N_STEP = 19

# Lock start: 50 ps off against the pull-in, the shorts opening inside the
# run, 40 compared cycles, all of which the model agreement takes
START_OFFSET_PS = 50.0
LOCK_CYCLES = 40
AGREE_CYCLES = 40
OPEN_AT = 14
WINDOW = 20
AFTER_LOCK = 20

# Step of N: written in the second compared cycle, 40 cycles compared
STEP_LEAD = 2
STEP_CYCLES = 40

# A DAC step of the integral path within this share of the fitted one
DAC_STEP_TOLERANCE = 0.2

LIMITS = ROOT / "signoff" / "wandl.limits.toml"
STATE = "loop_state.json"


def row_max(name):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for row in limits.get("spec", []):
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise BenchError(f"{LIMITS}: no row {name} with a max")


# Transistor runs

def transistor_runs(env, deck):
    """Search, fit and placement while the model is fitted, then the lock start and the step side by side."""
    # Fit the model at the corner in one process beside the search, fit and
    # placement, with the curves and the band lag of the step that the bench
    # runs, so that the lock start and the step run on two processes alone.
    # The fit must end before the compared runs do, so it is no side run.
    model_bench = model_loop.model_bench()
    bench = model_bench.Bench(env, processes=1, side=False)
    fitting = model_loop.InBackground(
        "loop: model fit", bench,
        lambda: model_bench.fit_models(bench, curve_ns=(N_STEP, N_DIV), table_ns=(N_STEP, N_DIV),
                                       step_ns=(N_DIV, N_STEP)))
    with stage(f"loop: band search and ring fit at N = {N_DIV} and {N_STEP}", deck):
        (preset, fit), (entry, _) = deck.presets([TARGET_HZ, N_STEP * FREF], N_DIV)
    exact = fit.code_for(TARGET_HZ)
    early_run, late_run = fit.runs[1], fit.runs[2]
    fit_correction_khz = (late_run["freq_hz"] - early_run["freq_hz"]) / 1e3
    note(f"loop: the fit runs at code {early_run['code']} run {fit_correction_khz:+.1f} kHz faster late than early")
    hz_per_code = fit.slope * fit.code_slope
    preset_hz = TARGET_HZ + (preset["code"] - exact) * hz_per_code
    side = start.start_side(preset["code"], exact)
    start_ps = side * START_OFFSET_PS
    note(f"loop: N = {N_DIV} at band {preset['band']} code {preset['code']} (exact {exact:.3f}), "
         f"{hz_per_code / 1e3:.2f} kHz a code; the lock start goes {start_ps:+.0f} ps, "
         f"{'early' if side < 0 else 'late'}, against the code error's pull-in")
    note(f"loop: entry of N = {N_STEP} band {entry['band']} code {entry['code']}; the step "
         f"{'changes band' if entry['band'] != preset['band'] else 'keeps the band'}")

    # Open the filter shorts at OPEN_AT in the lock start; keep them closed
    # through the step, as in the fit runs that placed its entry
    first = deck.first_compared()
    lock_preset = dict(preset, fraction=start.start_fraction(side), short_hold=first + OPEN_AT + 1)
    step_preset = dict(preset, short_hold=SHORTS_CLOSED)
    # Place both runs from one placement run: until its end the two presets
    # differ only in the accumulator's fraction and the short hold, which act later
    with stage("loop: placement run of the lock start and the step", deck):
        (_, step_shift, _), = deck.place_runs([("place", lock_preset, 0.0)])
    lock_shift = step_shift - start_ps / 1e3

    step_plusargs = dict(step_preset, step_at=first + STEP_LEAD - 1, n_step=N_STEP, band_step=entry["band"],
                         code_step=entry["code"])
    lock_stop = FIRST_REF_NS + (first + LOCK_CYCLES) * TREF_NS + lock_shift + 1.0
    step_stop = FIRST_REF_NS + (first + STEP_LEAD + STEP_CYCLES + 1) * TREF_NS + max(step_shift, 0.0) + 5.0
    lock_deck, lock_wave = deck.transistor_deck("lock", lock_preset, lock_stop, first, lock_shift)
    step_deck, step_wave = deck.transistor_deck("step", step_plusargs, step_stop, first, step_shift)
    note(f"loop: both runs at a maximum step of {deck.max_step_ps} ps, as the fit and placement runs")
    runs = model_loop.Background(f"loop: lock start ({lock_stop:.0f} ns) and step ({step_stop:.0f} ns) on "
                                 f"transistors", deck, [lock_deck, step_deck])
    parameters, _ = fitting.result()
    lock_log, step_log = runs.result()

    state = {
        "corner": env["corner"], "vdd": env["vdd"], "first": first, "start_ps": start_ps,
        "preset": preset, "entry": entry, "exact_code": exact, "fit_correction_khz": fit_correction_khz, "hz_per_code": hz_per_code, "preset_hz": preset_hz,
        "lock": {"plusargs": lock_preset, "shift_ns": lock_shift, "stop_ns": lock_stop,
                 "nominal_ns": deck.ref_edges(lock_stop, first, lock_shift), "wave": str(lock_wave),
                 "log": str(lock_log)},
        "step": {"plusargs": step_plusargs, "shift_ns": step_shift, "stop_ns": step_stop,
                 "nominal_ns": deck.ref_edges(step_stop, first, step_shift), "wave": str(step_wave),
                 "log": str(step_log)},
        "parameters": parameters,
        "cpu": {"transistor_s": deck.cpu, "runs_s": runs.cpu, "model_fit_s": bench.cpu,
                "points": data_rows(lock_log) + data_rows(step_log)},
    }
    (env["dir"] / STATE).write_text(json.dumps(state, indent=1, default=float))
    return state


def lock_figures(state):
    """Lock, jitter, spur, integral path and DAC step of the lock start on transistors."""
    vdd, first, run = state["vdd"], state["first"], state["lock"]
    if release_edge(run["log"]) + 1 != first:
        raise BenchError(f"{run['log']}: the divider was released at another edge than in the placement run")
    probes = TRANSISTOR_PROBES
    data = measure.load(run["wave"], [probes.ref, probes.div, probes.out, probes.early])
    ref_edges, div_edges, out_edges = measure.edges(data, vdd)[:3]
    indexed = agreement.index_edges(ref_edges, [edge * 1e-9 for edge in run["nominal_ns"]],
                                    model_loop.EDGE_TOLERANCE_NS * 1e-9)
    compared = indexed[first] - 0.25 / FREF
    figures = {}

    # Phase error over the last cycles, then lock, jitter and spur from the first change of sign
    errors = agreement.edge_errors(indexed, div_edges, 1 / FREF)
    series = [errors[k] * 1e12 for k in sorted(errors) if k >= first]
    note("loop: lock start errors " + " ".join(f"{value:.1f}" for value in series) + " ps")
    window = measure.reference_window(ref_edges, FREF, WINDOW, data.time[0], data.time[-1])
    figures["phase_error_ps"] = float(measure.phase_error_ps(window, div_edges, FREF)[0])
    figures["start_error_ps"] = errors[first] * 1e12
    try:
        locked = measure.loop_figures(data, vdd, FREF, WINDOW, N_DIV, compared_from=compared)
    except measure.MeasureError as error:
        note(f"loop: no lock figures: {error}")
        locked = None
    if locked:
        decisions = "".join("E" if early else "L" for early in locked["decisions"])
        note(f"loop: decisions {decisions}, first change of sign at cycle {locked['first_change']}")
        if locked["locked_cycles"] < AFTER_LOCK:
            note(f"loop: {locked['locked_cycles']} cycles follow the first change of sign, fewer than {AFTER_LOCK}")
        for key in ("first_change", "locked_cycles"):
            figures[key] = locked[key]
        for key in ("locked_mean_ps", "dj_pp_ps", "spur_dbc", "spur_half_dbc", "spur_quarter_dbc"):
            figures[key] = locked[key]

    # Ring periods in every divided period
    failures = []
    counts = measure.periods_per_division(div_edges, out_edges, compared - 0.25 / FREF)
    if set(counts) != {N_DIV}:
        failures.append(f"divided periods of {sorted(set(counts))} ring periods, not {N_DIV}")
    figures["ring_periods"] = min(counts)

    # Opening of the filter shorts inside the compared cycles
    log = start.read_log(run["log"])
    if len(log["opening"]) != 1:
        raise BenchError(f"{run['log']}: {len(log['opening'])} openings of the filter shorts, not 1")
    opening = log["opening"][0][0]
    open_cycle = start.cycle_of(indexed, opening)
    if open_cycle is None or open_cycle <= first:
        raise BenchError(f"the filter shorts opened at {opening * 1e9:.3f} ns, outside the compared cycles")
    figures["open_cycle"] = open_cycle - first

    # Ring after each decision, while the shorts are still closed, since the
    # opening's step would read as a correction
    judged = ref_edges[(ref_edges >= compared) & (ref_edges <= min(opening, data.time[-1]) - 0.5 / FREF)]
    early, late = measure.decision_frequencies(judged, out_edges, data.time, data.signals[3], vdd)
    figures["early_decisions"], figures["late_decisions"] = len(early), len(late)
    if early and late:
        figures["correction_khz"] = (np.mean(late) - np.mean(early)) / 1e3
        note(f"loop: before the opening, the ring after late decisions less after early ones "
             f"{figures['correction_khz']:+.1f} kHz")
        if figures["correction_khz"] <= 0:
            failures.append(f"the ring corrects the wrong way ({figures['correction_khz']:+.1f} kHz)")
    else:
        note(f"loop: {len(early)} early and {len(late)} late decisions before the opening, so the "
             f"correction is read from the fit runs alone ({state['fit_correction_khz']:+.1f} kHz)")

    # Integral path: every move its decision's way, and a DAC step of the fitted size
    check = integral_moves(run["log"])
    figures["integral_moves"], figures["integral_net_codes"] = check.close()
    changes = [(time, code) for time, code in log["code"] if time > indexed[first]]
    if not changes or changes[0][0] >= opening:
        failures.append("the DAC code did not change before the shorts opened")
    else:
        frequencies = agreement.cycle_frequencies(indexed, out_edges)
        decisions = start.cycle_decisions(indexed, log["decision"])
        before_code = state["lock"]["plusargs"]["code"]
        change_time, new_code = changes[0]
        figures["dac_step_cycle"] = start.cycle_of(indexed, change_time) - first
        fitted_hz = (new_code - before_code) * state["hz_per_code"]
        figures["dac_step_fitted_khz"] = fitted_hz / 1e3
        try:
            step_hz, earlier, later = start.dac_ring_step(indexed, frequencies, decisions, change_time, opening,
                                                          [time for time, _ in changes])
        except BenchError as error:
            failures.append(str(error))
        else:
            figures["dac_step_khz"] = step_hz / 1e3
            figures["dac_step_ratio"] = step_hz / fitted_hz
            note(f"loop: DAC code {before_code} to {new_code} in cycle {figures['dac_step_cycle']}: ring "
                 f"{step_hz / 1e3:+.2f} kHz over cycles {earlier} against {later}, fitted "
                 f"{fitted_hz / 1e3:+.2f} kHz")
            if abs(figures["dac_step_ratio"] - 1) > DAC_STEP_TOLERANCE:
                failures.append(f"the DAC step moved the ring by {figures['dac_step_ratio']:.3f} of the fitted "
                                f"step, outside 1 +/- {DAC_STEP_TOLERANCE}")

    # Error through the shorts' opening, and the ring's step there
    through = [k for k in sorted(errors) if open_cycle - 2 <= k <= open_cycle + 10]
    note("loop: error through the opening at cycle " + f"{open_cycle - first}: "
         + " ".join(f"{k - first}:{errors[k] * 1e12:.1f}" for k in through) + " ps")
    figures["open_error_before_ps"] = errors[open_cycle] * 1e12
    figures["open_error_ps"] = max(abs(errors[k]) for k in errors if k > open_cycle) * 1e12
    slope = [errors[k + 1] - errors[k] for k in sorted(errors) if k - 1 >= open_cycle and k + 1 in errors][:5]
    before = [errors[k + 1] - errors[k] for k in sorted(errors) if open_cycle - 4 <= k < open_cycle - 1]
    if slope and before:
        figures["open_step_ps_per_cycle"] = (np.mean(slope) - np.mean(before)) * 1e12
        note(f"loop: the opening changed the error's slope by {figures['open_step_ps_per_cycle']:+.1f} ps a cycle")
    return figures, failures


# Model against transistors

def agreement_figures(state, folder, root):
    """The model fitted at the corner runs both events from the same preset; their differences."""
    first, start_ps, preset_hz = state["first"], state["start_ps"], state["preset_hz"]
    preset = state["preset"]
    model = model_loop.ModelLoop(folder, state["parameters"], root, model_loop.model_bench().model_plusargs)
    figures = {}
    runs = {}

    # Scale the model's ring to the transistor preset, both runs starting with the shorts closed
    _, _, model_hz = model.query(preset, preset_hz, preset["band"], preset["code"], shorts_open=False)
    ratio = preset_hz / model_hz
    model.parameters = model_loop.scaled(state["parameters"], ratio)
    note(f"loop: model at band {preset['band']} code {preset['code']} runs {model_hz / 1e6:.3f} MHz with the "
         f"filters shorted; scaled by {ratio:.6f}")
    figures["model_scale"] = ratio
    for name in ("lock", "step"):
        run = state[name]

        # Place the model as the transistors were, then run it
        start_offset = start_ps if name == "lock" else 0.0
        placing = dict(run["plusargs"], stop_ns=f"{FIRST_REF_NS + (first + 0.5) * TREF_NS:.3f}")
        placing.pop("step_at", None)
        events, _, log = model.run(f"model_place_{name}", placing)
        error = agreement.edge_errors(events["ref"], events["div"], 1 / FREF).get(first)
        if error is None:
            raise BenchError(f"{log}: no divided edge near reference edge {first}")
        shift_ns = error * 1e9 - start_offset / 1e3
        stop_ns = run["stop_ns"] - run["shift_ns"] + shift_ns
        runs[name] = model.run(f"model_{name}", dict(run["plusargs"], shift_from=first, shift_ns=f"{shift_ns:.6f}",
                                                     stop_ns=f"{stop_ns:.3f}"))
        runs[name] = runs[name] + (shift_ns,)

    # Lock start: detector phase error over the first 40 cycles, as a share of the start's offset
    transistor = model_loop.transistor_edges(state["lock"]["wave"], state["vdd"], state["lock"]["nominal_ns"])
    share, worst, (model_errors, transistor_errors) = model_loop.compare_phase(
        runs["lock"][0], transistor, first, AGREE_CYCLES, START_OFFSET_PS * 1e-12)
    model_loop.write_table(folder / "agree_lock.csv", first, [model_errors * 1e12, transistor_errors * 1e12],
                           "edge,model_error_ps,transistor_error_ps")
    for k in range(AGREE_CYCLES):
        note(f"loop: lock cycle {k:2d}: model {model_errors[k] * 1e12:8.1f} ps, "
             f"transistors {transistor_errors[k] * 1e12:8.1f} ps")
    figures["agree_phase_pct"] = share
    figures["agree_phase_worst_cycle"] = worst

    # Step: per-cycle frequency from the edge that ends the write's cycle
    step_ns = model_loop.written_at(runs["step"][1], "model step", 1e-6)
    step_index = int((step_ns - FIRST_REF_NS - runs["step"][3]) // TREF_NS) + 1
    transistor_ns = model_loop.written_at(Path(state["step"]["log"]).read_text(errors="replace"),
                                          "transistor step", 1e-3)
    if abs(transistor_ns - step_ns - (state["step"]["shift_ns"] - runs["step"][3])) > TREF_NS / 2:
        raise BenchError(f"the step was written at {transistor_ns:.3f} ns on transistors and "
                         f"{step_ns:.3f} ns in the model")
    transistor = model_loop.transistor_edges(state["step"]["wave"], state["vdd"], state["step"]["nominal_ns"])
    step_hz = TARGET_HZ - N_STEP * FREF
    share, worst, (f_model, f_transistor) = model_loop.compare_frequency(runs["step"][0], transistor, step_index,
                                                                         STEP_CYCLES, step_hz)
    _, _, (e_model, e_transistor) = model_loop.compare_phase(runs["step"][0], transistor, step_index, STEP_CYCLES,
                                                             START_OFFSET_PS * 1e-12)
    model_loop.write_table(folder / "agree_step.csv", step_index,
                           [f_model / 1e6, f_transistor / 1e6, e_model * 1e12, e_transistor * 1e12],
                           "edge,model_mhz,transistor_mhz,model_error_ps,transistor_error_ps")
    for k in range(STEP_CYCLES):
        note(f"loop: step cycle {k:2d}: model {f_model[k] / 1e6:9.3f} MHz {e_model[k] * 1e12:8.1f} ps, "
             f"transistors {f_transistor[k] / 1e6:9.3f} MHz {e_transistor[k] * 1e12:8.1f} ps")
    figures["agree_step_pct"] = share
    figures["agree_step_worst_cycle"] = worst
    figures["step_phase_model_ps"] = model_loop.largest(e_model) * 1e12
    figures["step_phase_transistor_ps"] = model_loop.largest(e_transistor) * 1e12
    figures["step_phase_difference_ps"] = model_loop.largest(e_model - e_transistor) * 1e12
    figures["step_reload_jump_ps"] = float(np.max(np.abs(np.diff(e_transistor[:4])))) * 1e12
    figures["step_last_mhz"] = f_transistor[-1] / 1e6
    return figures


def step_checks(state):
    """The step run released as placed, with every integral move its decision's way."""
    run = state["step"]
    if release_edge(run["log"]) + 1 != state["first"]:
        raise BenchError(f"{run['log']}: the divider was released at another edge than in the placement run")
    return integral_moves(run["log"]).close()


def show(figures, names):
    for name in names:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--state", type=Path, help="take the transistor runs and model fit of an earlier run "
                        "from its state file, and measure them again")
    parser.add_argument("--replay", type=Path, metavar="STATE",
                        help="compare this tree's model with the transistor runs of an earlier bench run, "
                             "judged against the agreement rows")
    args = parser.parse_args(argv)

    if args.replay:
        return replay(args.replay)

    if args.state:
        state = read_state(args.state)
        env = {"dir": args.state.resolve().parent}
    else:
        env = environment()
        note(f"loop: whole transistor loop and model at {env['corner']}, schematic netlists in {env['netlist']}")
        deck = LoopDeck(env, processes=3)
        state = transistor_runs(env, deck)

    figures, failures = lock_figures(state)
    step_moves, step_net = step_checks(state)
    figures.update(agreement_figures(state, env["dir"], ROOT))
    figures.update(step_integral_moves=step_moves, step_integral_net_codes=step_net)

    cpu = state["cpu"]
    figures.update(fit_correction_khz=state["fit_correction_khz"], preset_band=state["preset"]["band"], preset_code=state["preset"]["code"],
                   exact_code=state["exact_code"], entry_band=state["entry"]["band"],
                   entry_code=state["entry"]["code"],
                   step_changes_band=int(state["entry"]["band"] != state["preset"]["band"]),
                   transistor_cpu_s=cpu["transistor_s"], compared_runs_cpu_s=cpu["runs_s"],
                   ms_per_point=1e3 * cpu["runs_s"] / cpu["points"], model_fit_cpu_s=cpu["model_fit_s"])
    show(figures, ["phase_error_ps", "start_error_ps", "first_change", "locked_cycles", "locked_mean_ps",
                   "dj_pp_ps", "spur_dbc", "spur_half_dbc", "spur_quarter_dbc", "ring_periods", "early_decisions",
                   "late_decisions", "correction_khz", "fit_correction_khz", "integral_moves", "integral_net_codes", "dac_step_cycle",
                   "dac_step_khz", "dac_step_fitted_khz", "dac_step_ratio", "open_cycle", "open_error_before_ps",
                   "open_error_ps", "open_step_ps_per_cycle", "agree_phase_pct", "agree_phase_worst_cycle", "agree_step_pct",
                   "agree_step_worst_cycle", "step_phase_model_ps", "step_phase_transistor_ps",
                   "step_phase_difference_ps", "step_reload_jump_ps", "step_last_mhz", "step_integral_moves",
                   "step_integral_net_codes", "model_scale", "preset_band", "preset_code",
                   "exact_code", "entry_band", "entry_code", "step_changes_band", "transistor_cpu_s",
                   "compared_runs_cpu_s", "ms_per_point", "model_fit_cpu_s"])
    note(f"loop: run folder {env['dir']}")
    if state["fit_correction_khz"] <= 0:
        failures.append(f"the fit runs correct the wrong way ({state['fit_correction_khz']:+.1f} kHz)")
    if failures:
        raise BenchError("; ".join(failures))


def read_state(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None


def replay(path):
    """Agreement of this tree's model with the transistor runs of an earlier run, judged by the rows."""
    state = read_state(path)
    folder = Path(path).resolve().parent / f"replay_{ROOT.name}"
    folder.mkdir(exist_ok=True)
    note(f"loop: model of {ROOT} against the transistor runs of {path} at {state['corner']}")
    figures = agreement_figures(state, folder, ROOT)
    show(figures, ["agree_phase_pct", "agree_step_pct", "step_phase_difference_ps"])
    missed = []
    for row, key in (("model_agreement_phase", "agree_phase_pct"), ("model_agreement", "agree_step_pct")):
        limit = row_max(row)
        verdict = "missed" if figures[key] > limit else "met"
        print(f"{row} {verdict}: {figures[key]:.3f}% against {limit:g}%")
        if verdict == "missed":
            missed.append(row)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

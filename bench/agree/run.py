#!/usr/bin/env python3
"""Agreement bench: the fitted model against the whole transistor loop, cycle by cycle."""

import argparse
import importlib.util
import re
import resource
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import (FIRST_REF_NS, FREF,  # noqa: E402
                             TRANSISTOR_PROBES, TREF_NS, LoopDeck, data_rows, preset_outputs,
                             release_edge)
from common.spice import BenchError, environment, note, stage  # noqa: E402
import agreement  # noqa: E402
import measure  # noqa: E402

_SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model" / "run.py")
model_bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(model_bench)

START_HZ = 1000e6
N_START = 20
N_STEP = 19
PHASE_STEP_PS = 150.0
CYCLES = 40

# 50 points a ring period at 1000 MHz, in the fit runs, the placement run
# and both compared runs
MAX_STEP_PS = 20

# Reference cycles in lock between the first compared edge and each event
LEAD = 2

# A measured reference edge lies within the reference buffer's delay of
# the edge the deck placed
EDGE_TOLERANCE_NS = 2.0

LIMITS = ROOT / "signoff" / "wandl.limits.toml"
SOURCES = (sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
           + [ROOT / "bench" / "loop" / "wandl_cosim.sv", ROOT / "bench" / "agree" / "tb_agree.sv"])


class AgreeDeck(LoopDeck):
    """Loop decks whose reference may also take a phase step."""

    phase = None

    def ref_edges(self, stop_ns, shift_from=None, offset_ns=0.0):
        edges = super().ref_edges(stop_ns, shift_from, offset_ns)
        if self.phase is not None:
            index, step_ns = self.phase
            edges = [edge + (step_ns if k >= index else 0.0) for k, edge in enumerate(edges)]
        return edges


# Model

def fit_model(bench):
    """Block models fitted at the corner by the model bench's own runs: the model
    parameters and the tuning gains."""
    return model_bench.fit_models(bench)


# Fitted frequencies of the ring model, in MHz
FREQUENCY_KEY = re.compile(r"^ring_(f\d|b\d+|r\d+_b\d+_c\d+)$")


def scaled(parameters, factor):
    """The parameters with every fitted ring frequency times factor."""
    return {key: value * factor if FREQUENCY_KEY.match(key) else value for key, value in parameters.items()}


class ModelLoop:
    """The logic in its loop-deck wrapper, closed around the fitted block models in Icarus."""

    def __init__(self, folder, parameters):
        self.folder = folder
        self.parameters = parameters
        self.image = folder / "tb_agree.vvp"
        note("agree: compiling the model loop")
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(self.image)]
                                  + [str(path) for path in SOURCES], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    def arguments(self, plusargs):
        levels = "".join(str(level) for _, _, level in preset_outputs(plusargs))
        items = model_bench.model_plusargs(self.parameters)
        items += [f"+{key}={value}" for key, value in plusargs.items()]
        return items + [f"+levels={levels}", "+bias_settle_ns=0"]

    def simulate(self, name, plusargs):
        log = self.folder / f"{name}.log"
        ran = subprocess.run(["vvp", "-n", str(self.image)] + self.arguments(plusargs),
                             capture_output=True, text=True)
        log.write_text(ran.stdout + ran.stderr)
        if ran.returncode != 0 or "error:" in ran.stdout:
            raise BenchError(f"model loop {name} failed, see {log}")
        return ran.stdout, log

    def query(self, preset, f_hz, band=None, code=None):
        """Band, code and frequency in Hz of the fitted ring model, for a target frequency
        or at a given setting."""
        plusargs = dict(preset, query_mhz=f"{f_hz / 1e6:.6f}", stop_ns=1, events=self.folder / "query.txt")
        for key, value in (("query_band", band), ("query_code", code)):
            if value is not None:
                plusargs[key] = value
        text, log = self.simulate("query", plusargs)
        found = re.search(r"^agree: query range \d+ band (\d+) code (-?\d+) runs (\S+) MHz$", text, re.M)
        if not found:
            raise BenchError(f"{log}: the model gave no setting")
        return int(found[1]), int(found[2]), float(found[3]) * 1e6

    def run(self, name, plusargs):
        """One model run; its edges by kind."""
        events = self.folder / f"{name}_events.txt"
        text, log = self.simulate(name, dict(plusargs, events=events))
        return read_events(events), text, log


def read_events(path):
    """Reference edges by index, and divided and ring edges, in seconds."""
    found = {"ref": {}, "div": [], "ring": []}
    ended = False
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        fields = line.split()
        try:
            if fields[0] == "ref":
                found["ref"][int(fields[1])] = float(fields[2]) * 1e-9
            elif fields[0] in ("div", "ring"):
                found[fields[0]].append(float(fields[1]) * 1e-9)
            elif fields[0] == "end":
                ended = True
        except (IndexError, ValueError):
            raise BenchError(f"{path}: unreadable line '{line}'") from None
    if not ended:
        raise BenchError(f"{path}: the model run did not reach its end")
    return found


def written_at(text, what, tick_ns):
    """Time of the logic's write of the step, in ns.

    The wrapper prints its time in the simulation's precision: ps in the
    loop deck and fs in the model bench, whatever unit its line names.
    """
    found = re.findall(r"step to N \d+ written at (\d+) ps", text)
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} step writes in its log")
    return int(found[0]) * tick_ns


# Transistors

def transistor_edges(deck, wave, nominal_ns):
    """Reference edges by index, divided and output edges, of one compared run."""
    probes = TRANSISTOR_PROBES
    data = measure.load(wave, [probes.ref, probes.div, probes.out])
    ref, div, out = measure.edges(data, deck.env["vdd"])
    nominal = [edge * 1e-9 for edge in nominal_ns]
    return {"ref": agreement.index_edges(ref, nominal, EDGE_TOLERANCE_NS * 1e-9), "div": div, "ring": out}


# Comparison

def compare_frequency(model, transistor, first, count, step_hz):
    frequency_model = agreement.cycle_frequencies(model["ref"], model["ring"])
    frequency_transistor = agreement.cycle_frequencies(transistor["ref"], transistor["ring"])
    series = agreement.aligned(frequency_model, frequency_transistor, first, count)
    share, worst = agreement.largest_share(*series, step_hz)
    return share, worst, series


def compare_phase(model, transistor, first, count, step_s):
    errors_model = agreement.edge_errors(model["ref"], model["div"], 1 / FREF)
    errors_transistor = agreement.edge_errors(transistor["ref"], transistor["div"], 1 / FREF)
    series = agreement.aligned(errors_model, errors_transistor, first, count)
    share, worst = agreement.largest_share(*series, step_s)
    return share, worst, series


def write_table(path, first, columns, header):
    rows = zip(*columns)
    path.write_text(header + "\n" + "".join(
        f"{first + k}," + ",".join(f"{value:.6g}" for value in row) + "\n" for k, row in enumerate(rows)))


def row_max(name):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for row in limits.get("spec", []):
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise BenchError(f"{LIMITS}: no row {name} with a max")


class Background:
    """Decks run in a thread of their own, with their stage notes and CPU seconds."""

    def __init__(self, name, deck, paths):
        self.name, self.deck, self.paths = name, deck, paths
        self.logs, self.error, self.cpu = None, None, 0.0
        self.thread = threading.Thread(target=self.work, daemon=True)
        self.thread.start()

    def work(self):
        before = self.deck.cpu
        note(f"{self.name}: started")
        try:
            self.logs = self.deck.run(self.paths)
        except Exception as error:  # handed to result()
            self.error = error
        self.cpu = self.deck.cpu - before
        note(f"{self.name}: {'failed after' if self.error else 'done in'} {self.cpu:.0f} CPU s")

    def result(self):
        self.thread.join()
        if self.error:
            raise self.error
        return self.logs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=("step", "phase"), help="one scenario, judged against its row")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="compared reference cycles")
    args = parser.parse_args(argv)
    scenarios = (args.only,) if args.only else ("step", "phase")

    env = environment()
    folder = env["dir"]
    note(f"agree: model and whole transistor loop at {env['corner']}, schematic netlists in {env['netlist']}")

    # Transistor preset at 1000 MHz and the entry of N = 19, as calibration
    # would find them on this ring, then the loop placed in lock
    deck = AgreeDeck(env, processes=3, max_step_ps=MAX_STEP_PS)
    with stage(f"agree: loop fit at N = {N_START} and {N_STEP}", deck):
        (preset, fit), (entry, _) = deck.presets([START_HZ, N_STEP * FREF], N_START)
    band_19, code_19 = entry["band"], entry["code"]
    note(f"agree: N = {N_START} at band {preset['band']} code {preset['code']}")
    changes = "changes band" if band_19 != preset["band"] else "keeps the band and changes the code only"
    note(f"agree: entry of N = {N_STEP} band {band_19} code {code_19}; the step {changes}")
    print(f"entry_band = {band_19}")
    print(f"entry_code = {code_19}")
    print(f"step_changes_band = {int(band_19 != preset['band'])}")
    with stage("agree: placement run", deck):
        first, shift_ns = deck.place(preset, fit, 0.0)

    # Events and run lengths
    step_plusargs = {"step_at": first + LEAD - 1, "n_step": N_STEP, "band_step": band_19, "code_step": code_19}
    phase_from = first + LEAD
    stop_index = first + LEAD + args.cycles + 3

    def stop_at(shift):
        return FIRST_REF_NS + stop_index * TREF_NS + max(shift, 0.0) + PHASE_STEP_PS / 1e3 + 1.0

    # Transistor runs side by side, in the background while the model is fitted
    stop_ns = stop_at(shift_ns)
    decks = {}
    if "step" in scenarios:
        deck.phase = None
        decks["step"] = deck.transistor_deck("agree_step", dict(preset, **step_plusargs), stop_ns, first, shift_ns)
        nominal_step = deck.ref_edges(stop_ns, first, shift_ns)
    if "phase" in scenarios:
        deck.phase = (phase_from, PHASE_STEP_PS / 1e3)
        decks["phase"] = deck.transistor_deck("agree_phase", preset, stop_ns, first, shift_ns)
        nominal_phase = deck.ref_edges(stop_ns, first, shift_ns)
        deck.phase = None
    deck.processes = len(decks)
    compared = Background(f"agree: transistor runs ({', '.join(decks)}), {stop_ns:.0f} ns each", deck,
                            [path for path, _ in decks.values()])

    # Model fitted at the corner
    fitting = model_bench.Bench(env)
    with stage("agree: model fit", fitting):
        parameters, _ = fit_model(fitting)
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    model = ModelLoop(folder, parameters)

    # Model on the loop deck's frequency at the preset
    # The model bench's block deck drives kit buffers where the loop deck has
    # the prescaler and out_buffer, so the model's ring frequencies are scaled
    # by the two decks' ratio at the preset, and both loops start from one code.
    _, _, model_hz = model.query(preset, START_HZ, preset["band"], preset["code"])
    ratio = START_HZ / model_hz
    model.parameters = scaled(parameters, ratio)
    note(f"agree: N = {N_START} at band {preset['band']} code {preset['code']}, where the fitted model runs "
         f"{model_hz / 1e6:.3f} MHz; its ring frequencies are scaled by {ratio:.6f}")
    print(f"model_scale = {ratio:.6f}")
    _, _, entry_hz = model.query(preset, N_STEP * FREF, band_19, code_19)
    note(f"agree: the scaled model runs {entry_hz / 1e6:.3f} MHz at the entry of N = {N_STEP}")
    print(f"model_entry_mhz = {entry_hz / 1e6:.4f}")

    # Model placed in lock as the transistors are
    placing = dict(preset, stop_ns=f"{FIRST_REF_NS + (first + 0.5) * TREF_NS:.3f}")
    events, text, log = model.run("model_place", placing)
    error = agreement.edge_errors(events["ref"], events["div"], 1 / FREF).get(first)
    if error is None:
        raise BenchError(f"{log}: no divided edge near reference edge {first}")
    model_shift_ns = error * 1e9
    note(f"agree: model's divided edge {error * 1e12:.1f} ps from reference edge {first}")

    # Model runs
    shift = {"shift_from": first, "stop_ns": f"{stop_at(model_shift_ns):.3f}"}
    model_runs = {}
    if "step" in scenarios:
        model_runs["step"] = model.run("model_step", dict(preset, **step_plusargs, **shift,
                                                          shift_ns=f"{model_shift_ns:.6f}"))
        step_ns = written_at(model_runs["step"][1], "model step", 1e-6)
        step_index = int((step_ns - FIRST_REF_NS - model_shift_ns) // TREF_NS) + 1
        note(f"agree: step to N = {N_STEP} written at {step_ns:.3f} ns, compared from reference edge {step_index}")
    if "phase" in scenarios:
        model_runs["phase"] = model.run("model_phase", dict(preset, **shift, shift_ns=f"{model_shift_ns:.6f}",
                                                            phase_from=phase_from, phase_ps=PHASE_STEP_PS))

    # Transistor runs ended
    logs = dict(zip(decks, compared.result()))
    run_cpu = compared.cpu
    for name, log in logs.items():
        if release_edge(log) + 1 != first:
            raise BenchError(f"{log}: the divider was released at another edge than in the placement run")

    # Step: per-cycle frequency
    if "step" in scenarios:
        transistor_ns = written_at(Path(logs["step"]).read_text(errors="replace"), "transistor step", 1e-3)
        if abs(transistor_ns - step_ns - (shift_ns - model_shift_ns)) > TREF_NS / 2:
            raise BenchError(f"the step was written at {transistor_ns:.3f} ns on transistors and "
                             f"{step_ns:.3f} ns in the model")
        transistor = transistor_edges(deck, decks["step"][1], nominal_step)
        model_edges = model_runs["step"][0]
        step_hz = START_HZ - N_STEP * FREF
        share, worst, (f_model, f_transistor) = compare_frequency(model_edges, transistor, step_index,
                                                                   args.cycles, step_hz)
        _, _, (e_model, e_transistor) = compare_phase(model_edges, transistor, step_index, args.cycles,
                                                      PHASE_STEP_PS * 1e-12)
        write_table(folder / "agree_step.csv", step_index,
                    [f_model / 1e6, f_transistor / 1e6, e_model * 1e12, e_transistor * 1e12],
                    "edge,model_mhz,transistor_mhz,model_error_ps,transistor_error_ps")
        for k in range(args.cycles):
            note(f"agree: step cycle {k:2d}: model {f_model[k] / 1e6:9.3f} MHz {e_model[k] * 1e12:8.1f} ps, "
                 f"transistors {f_transistor[k] / 1e6:9.3f} MHz {e_transistor[k] * 1e12:8.1f} ps")
        note(f"agree: largest frequency difference at step cycle {worst}")
        print(f"step_error_pct = {share:.3f}")
        print(f"step_phase_model_ps = {abs(e_model).max() * 1e12:.3f}")
        print(f"step_phase_transistor_ps = {abs(e_transistor).max() * 1e12:.3f}")
        print(f"step_phase_difference_ps = {abs(e_model - e_transistor).max() * 1e12:.3f}")
        print(f"step_last_mhz = {f_transistor[-1] / 1e6:.4f}")

    # Phase step: detector phase error
    if "phase" in scenarios:
        transistor = transistor_edges(deck, decks["phase"][1], nominal_phase)
        share_phase, worst, (e_model, e_transistor) = compare_phase(model_runs["phase"][0], transistor, phase_from,
                                                                    args.cycles, PHASE_STEP_PS * 1e-12)
        write_table(folder / "agree_phase.csv", phase_from, [e_model * 1e12, e_transistor * 1e12],
                    "edge,model_error_ps,transistor_error_ps")
        for k in range(args.cycles):
            note(f"agree: phase cycle {k:2d}: model {e_model[k] * 1e12:8.1f} ps, "
                 f"transistors {e_transistor[k] * 1e12:8.1f} ps")
        note(f"agree: largest phase difference at phase cycle {worst}")
        print(f"phase_error_pct = {share_phase:.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = sum(data_rows(log) for log in logs.values())
    print(f"compared_runs_cpu_s = {run_cpu:.1f}")
    print(f"ms_per_point = {1e3 * run_cpu / points:.3f}")
    print(f"model_fit_cpu_s = {fitting.cpu:.1f}")
    print(f"transistor_cpu_s = {deck.cpu:.1f}")
    print(f"agree_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    note(f"agree: run folder {folder}")

    # One scenario alone is judged here, against its row's own limit
    if args.only:
        row, figure = (("model_agreement", share) if args.only == "step"
                       else ("model_agreement_phase", share_phase))
        limit = row_max(row)
        if figure > limit:
            print(f"{row} missed: {figure:.3f}% against {limit:g}%")
            sys.exit(1)
        print(f"{row} met: {figure:.3f}% against {limit:g}%")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)

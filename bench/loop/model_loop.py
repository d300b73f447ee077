"""Model loop of the loop bench and its comparison with the transistor runs."""

import importlib.util
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from common.loopdeck import FREF, TRANSISTOR_PROBES, preset_outputs
from common.spice import BenchError, note
import agreement
import measure

ROOT = Path(__file__).resolve().parents[2]

# A measured reference edge lies within the reference buffer's delay of
# the edge the deck placed
EDGE_TOLERANCE_NS = 2.0


def model_bench():
    """The model bench's module, whose block runs and fit the loop bench reuses."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sources(root):
    """Logic, block models, the loop deck's wrapper and the model loop's top, under one root."""
    root = Path(root)
    return (sorted((root / "rtl").glob("*.sv")) + sorted((root / "model").glob("*.sv"))
            + [root / "bench" / "loop" / "wandl_cosim.sv", root / "bench" / "loop" / "tb_model_loop.sv"])


# Fitted frequencies of the ring model, in MHz
FREQUENCY_KEY = re.compile(r"^ring_(f\d|b\d+|r\d+_b\d+_c\d+)$")


def scaled(parameters, factor):
    """The parameters with every fitted ring frequency times factor."""
    return {key: value * factor if FREQUENCY_KEY.match(key) else value for key, value in parameters.items()}


class ModelLoop:
    """The logic in its loop-deck wrapper, closed around the fitted block models in Icarus."""

    def __init__(self, folder, parameters, root=ROOT, plusargs=None):
        self.folder = Path(folder)
        self.parameters = parameters
        self.plusargs = plusargs
        self.image = self.folder / "tb_model_loop.vvp"
        note(f"model loop: compiling from {root}")
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(self.image)]
                                  + [str(path) for path in sources(root)], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    def arguments(self, plusargs):
        levels = "".join(str(level) for _, _, level in preset_outputs(plusargs))
        items = self.plusargs(self.parameters)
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

    def query(self, preset, f_hz, band=None, code=None, shorts_open=True):
        """Band, code and frequency in Hz of the fitted ring model, for a target frequency
        or at a given setting, with the filters open or shorted."""
        plusargs = dict(preset, query_mhz=f"{f_hz / 1e6:.6f}", query_open=int(shorts_open), stop_ns=1,
                        events=self.folder / "query.txt")
        for key, value in (("query_band", band), ("query_code", code)):
            if value is not None:
                plusargs[key] = value
        text, log = self.simulate("query", plusargs)
        found = re.search(r"^model loop: query range \d+ band (\d+) code (-?\d+) runs (\S+) MHz$", text, re.M)
        if not found:
            raise BenchError(f"{log}: the model gave no setting")
        return int(found[1]), int(found[2]), float(found[3]) * 1e6

    def run(self, name, plusargs):
        """One model run; its edges by kind, its log text and log."""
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
    loop deck and fs in the model loop, whatever unit its line names.
    """
    found = re.findall(r"step to N \d+ written at (\d+) ps", text)
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} step writes in its log")
    return int(found[0]) * tick_ns


def transistor_edges(wave, vdd, nominal_ns):
    """Reference edges by index, divided and output edges, of one compared run."""
    probes = TRANSISTOR_PROBES
    data = measure.load(wave, [probes.ref, probes.div, probes.out])
    ref, div, out = measure.edges(data, vdd)[:3]
    nominal = [edge * 1e-9 for edge in nominal_ns]
    return {"ref": agreement.index_edges(ref, nominal, EDGE_TOLERANCE_NS * 1e-9), "div": div, "ring": out}


def compare_frequency(model, transistor, first, count, step_hz):
    frequency_model = agreement.cycle_frequencies(model["ref"], model["ring"])
    frequency_transistor = agreement.cycle_frequencies(transistor["ref"], transistor["ring"])
    series = agreement.aligned(frequency_model, frequency_transistor, first, count)
    share, worst = agreement.largest_share(*series, step_hz)
    return share, worst, series


def compare_phase(model, transistor, first, count, scale_s):
    errors_model = agreement.edge_errors(model["ref"], model["div"], 1 / FREF)
    errors_transistor = agreement.edge_errors(transistor["ref"], transistor["div"], 1 / FREF)
    series = agreement.aligned(errors_model, errors_transistor, first, count)
    share, worst = agreement.largest_share(*series, scale_s)
    return share, worst, series


def write_table(path, first, columns, header):
    rows = zip(*columns)
    Path(path).write_text(header + "\n" + "".join(
        f"{first + k}," + ",".join(f"{value:.6g}" for value in row) + "\n" for k, row in enumerate(rows)))


def largest(values):
    return float(np.max(np.abs(values)))


class InBackground:
    """One call in a thread of its own, with its stage notes and the CPU seconds that counter.cpu gains."""

    def __init__(self, name, counter, call):
        self.name, self.counter, self.call = name, counter, call
        self.value, self.error, self.cpu = None, None, 0.0
        self.thread = threading.Thread(target=self.work, daemon=True)
        self.thread.start()

    def work(self):
        before = self.counter.cpu
        note(f"{self.name}: started")
        try:
            self.value = self.call()
        except Exception as error:  # handed to result()
            self.error = error
        self.cpu = self.counter.cpu - before
        note(f"{self.name}: {'failed after' if self.error else 'done in'} {self.cpu:.0f} CPU s")

    def result(self):
        self.thread.join()
        if self.error:
            raise self.error
        return self.value


class Background(InBackground):
    """Decks run side by side in a thread of their own, with their stage notes and CPU seconds."""

    def __init__(self, name, deck, paths):
        super().__init__(name, deck, lambda: deck.run_side_by_side(paths))

#!/usr/bin/env python3
"""Logic bench: the self-checking testbench around the block models, and the reset test."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from common.spice import BenchError, note, report_cpu, simulator  # noqa: E402
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import range_hold  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = sorted((ROOT / "model").glob("*.sv"))
BENCH = ROOT / "bench" / "logic"
LOOP_SOURCES = RTL + MODELS + [BENCH / "crossing_monitor.sv", BENCH / "tb_logic.sv"]

CASE_LINE = re.compile(r"^case (\w+): (pass|FAIL)$")
SUMMARY = re.compile(r"^(failures|cases|reset_unknowns) = (\d+)$")

# Temperature cases: the ring fitted at each corner (ff_18 is that of
# ff_cold carried to 1.8 V), enabled at 27 C or at its own end of the
# temperature range, then taken to the other ends: (ring, enable, N)
CASES = ROOT / "tests" / "cases"
TEMPERATURE_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_18")
TEMPERATURE_CASES = tuple((corner, celsius, n) for corner, celsius in
                          (("tt", 27), ("ss_hot", 27), ("ff_cold", 27), ("ss_hot", 125), ("ff_cold", -40))
                          for n in (12, 20)) + (("tt", 27, 14), ("ff_18", 27, 18))
ENABLED = {27: "", 125: "_enabled_hot", -40: "_enabled_cold"}

# Drift in lock after a cold start, around the ring fitted at these corners
CALIBRATED_CORNERS = ("tt",)

# Icarus runs at once: the main bench and the temperature cases; the bench
# runs near the end of a sign-off, when most cores are free
WORKERS = 6


def parse_bench(text):
    """Cases and failed checks of the logic bench's log, checked against its own summary."""
    results = {}
    summary = {}
    for line in text.splitlines():
        case = CASE_LINE.match(line)
        if case:
            if case[1] in results:
                raise BenchError(f"logic bench: case {case[1]} reported twice")
            results[case[1]] = case[2] == "pass"
            continue
        total = SUMMARY.match(line)
        if total:
            summary[total[1]] = int(total[2])
        elif line.startswith(("failures", "cases")):
            raise BenchError(f"logic bench: unreadable summary line '{line}'")
    for key in ("failures", "cases"):
        if key not in summary:
            raise BenchError(f"logic bench: the log has no '{key} =' line")
    if summary["cases"] != len(results):
        raise BenchError(f"logic bench: {summary['cases']} cases counted, {len(results)} reported")
    failed = [name for name, passed in results.items() if not passed]
    if failed and summary["failures"] == 0:
        raise BenchError(f"logic bench: cases {', '.join(failed)} failed with no failed check")
    return summary["failures"], summary["cases"], failed


def parse_reset(text):
    """Unknown output bits that the reset test counted."""
    found = [SUMMARY.match(line) for line in text.splitlines()]
    found = [match for match in found if match and match[1] == "reset_unknowns"]
    if len(found) != 1:
        raise BenchError("reset test: the log has no single 'reset_unknowns =' line")
    return int(found[0][2])


def compile_image(name, sources, folder):
    """Compile with Icarus; a failure raises with the compiler's words."""
    image = folder / f"{name}.vvp"
    note(f"logic: compiling {name}")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(BENCH), "-o", str(image)]
                              + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed:\n{compiled.stderr}")
    return image


def run_image(image, log, plusargs=()):
    """Run a compiled bench; a failed run raises, with its log kept."""
    note(f"logic: running {log.stem}")
    ran = subprocess.run(simulator(["vvp", "-n", str(image)] + list(plusargs), side=True),
                         capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        fatal = [line for line in ran.stdout.splitlines() if "FATAL" in line or "logic bench:" in line]
        said = f" ({fatal[-1].strip()})" if fatal else ""
        raise BenchError(f"{log.stem}: vvp exited with {ran.returncode}{said}, see {log}")
    note(f"logic: {log.stem} ended")
    return ran.stdout


def simulate(name, sources, folder, plusargs=()):
    """Compile with Icarus and run."""
    return run_image(compile_image(name, sources, folder), folder / f"{name}.log", plusargs)


def model_arguments(corner):
    """Plusargs of the ring fitted at a corner, from its file in tests/cases."""
    path = CASES / f"ring_{corner}.args"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    arguments = [line.strip() for line in lines if line.strip() and not line.startswith("#")]
    bad = [line for line in arguments if not re.fullmatch(r"\+\w+=[-+0-9.eE]+", line)]
    if bad or not arguments:
        raise BenchError(f"{path}: unreadable argument '{bad[0] if bad else ''}'")
    return arguments


def temperature_name(corner, n, celsius):
    return f"temperature_{corner}_n{n}{ENABLED[celsius]}"


def temperature_plusargs(corner, n, celsius):
    return (["+only=temperature", f"+temperature_n={n}", f"+enable_celsius={celsius}", f"+model={corner}"]
            + model_arguments(corner))


def calibrated_plusargs(corner):
    return ["+only=calibrated_drift", f"+model={corner}"] + model_arguments(corner)


def merge(texts):
    """One log of the main bench and the temperature cases, with one summary."""
    failures = cases = 0
    lines = []
    for text in texts:
        for line in text.splitlines():
            total = SUMMARY.match(line)
            if total and total[1] == "failures":
                failures += int(total[2])
            elif total and total[1] == "cases":
                cases += int(total[2])
            else:
                lines.append(line)
        for key in ("failures", "cases"):
            if not re.search(rf"^{key} = \d+$", text, re.M):
                raise BenchError(f"logic bench: a run's log has no '{key} =' line")
    return "\n".join(lines + [f"failures = {failures}", f"cases = {cases}"]) + "\n"


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    if "SIGNOFF_DIR" in os.environ:
        report_cpu()

    alone = arguments[:1] == ["--case"] and len(arguments) == 2
    heated = arguments[:1] == ["--temperature"] and len(arguments) in (3, 4)
    drifted = arguments[:1] == ["--calibrated"] and len(arguments) == 2
    if arguments and not (alone or heated or drifted):
        raise BenchError(f"usage: run.py [--case NAME | --temperature CORNER N [CELSIUS] | --calibrated CORNER], "
                         f"not {' '.join(arguments)}")
    if heated and (arguments[1] not in TEMPERATURE_CORNERS or not arguments[2].isdigit()
                   or len(arguments) == 4 and arguments[3] not in [str(celsius) for celsius in ENABLED]):
        raise BenchError(f"--temperature wants one of {', '.join(TEMPERATURE_CORNERS)}, an N and an enable at "
                         f"{', '.join(str(celsius) for celsius in ENABLED)} C (27 unless given), "
                         f"not {' '.join(arguments[1:])}")
    celsius = int(arguments[3]) if heated and len(arguments) == 4 else 27
    if drifted and arguments[1] not in CALIBRATED_CORNERS:
        raise BenchError(f"--calibrated wants one of {', '.join(CALIBRATED_CORNERS)}, not {arguments[1]}")

    folder.mkdir(parents=True, exist_ok=True)
    image = compile_image("tb_logic", LOOP_SOURCES, folder)
    if alone:
        text = run_image(image, folder / "tb_logic.log", [f"+only={arguments[1]}"])
    elif heated:
        corner, n = arguments[1], int(arguments[2])
        text = run_image(image, folder / f"{temperature_name(corner, n, celsius)}.log",
                         temperature_plusargs(corner, n, celsius))
    elif drifted:
        text = run_image(image, folder / f"calibrated_drift_{arguments[1]}.log", calibrated_plusargs(arguments[1]))
    else:
        runs = [(folder / "tb_logic.log", [])]
        runs += [(folder / f"{temperature_name(corner, n, celsius)}.log", temperature_plusargs(corner, n, celsius))
                 for corner, celsius, n in TEMPERATURE_CASES]
        runs += [(folder / f"calibrated_drift_{corner}.log", calibrated_plusargs(corner))
                 for corner in CALIBRATED_CORNERS]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            texts = list(pool.map(lambda run: run_image(image, *run), runs))
        # The range that calibration picks against the ring_span ends, no simulation
        hold = range_hold.report(range_hold.read_ends())
        (folder / "range_hold.log").write_text(hold)
        text = merge(texts + [hold])
        (folder / "logic_bench.log").write_text(text)
    failures, cases, failed = parse_bench(text)
    for name in failed:
        note(f"logic: case {name} failed")

    # One case as a test of its own: exit 1 if it failed or did not run
    if alone or heated or drifted:
        wanted = (arguments[1] if alone else temperature_name(arguments[1], int(arguments[2]), celsius) if heated
                  else f"calibrated_drift_{arguments[1]}")
        if not re.search(rf"^case {re.escape(wanted)}: (pass|FAIL)$", text, re.M):
            raise BenchError(f"case {wanted} did not run")
        if wanted in failed:
            print(f"case {wanted} failed")
            sys.exit(1)
        print(f"case {wanted} passed")
        return

    unknowns = parse_reset(simulate("tb_reset", RTL + [BENCH / "tb_reset.sv"], folder))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    print(f"logic_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Synthesis of the loop logic onto sky130_fd_sc_hd: cells, flops and area."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "wandl_logic"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# The low-power isolation cells need their own supply nets, which the flow does not route
SCRIPT = """read_liberty -lib {liberty}
read_slang -D SYNTHESIS --top {top} {sources}
synth -top {top} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
tee -q -o {stat} stat -json -liberty {liberty}
"""

CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', re.M)
KINDS = (("clock_gating_integrated_cell", "clock_gate"), ("ff", "flop"), ("latch", "latch"))


class SynthError(RuntimeError):
    pass


def note(message):
    print(message, file=sys.stderr, flush=True)


def sequential_cells(liberty):
    """Kind (flop, latch or clock_gate) of every sequential cell of a Liberty text."""
    starts = list(CELL.finditer(liberty))
    if not starts:
        raise SynthError("the Liberty file names no cell")
    kinds = {}
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(liberty)
        body = liberty[start.end():end]
        for key, kind in KINDS:
            if re.search(rf"\b{key}\s*[(:]", body):
                kinds[start[1]] = kind
                break
    return kinds


def summary(stat_text, kinds, top=TOP):
    """Cell count, flop count and area of the top module in Yosys's `stat -json`."""
    try:
        stat = json.loads(stat_text)
    except json.JSONDecodeError as error:
        raise SynthError(f"unreadable stat report: {error}") from None
    module = stat.get("modules", {}).get(f"\\{top}")
    if module is None:
        raise SynthError(f"the stat report has no module {top}")
    for key in ("num_cells", "area", "num_cells_by_type"):
        if key not in module:
            raise SynthError(f"the stat report of {top} has no {key}")
    by_type = module["num_cells_by_type"]
    generic = [name for name in by_type if name.startswith("$")]
    if generic:
        raise SynthError(f"cells left unmapped: {', '.join(sorted(generic))}")
    if sum(by_type.values()) != module["num_cells"]:
        raise SynthError(f"{module['num_cells']} cells counted, {sum(by_type.values())} by type")
    count = {kind: sum(n for name, n in by_type.items() if kinds.get(name) == kind)
             for _, kind in KINDS}
    return {"cells": module["num_cells"], "flops": count["flop"], "latches": count["latch"],
            "clock_gates": count["clock_gate"], "area_um2": float(module["area"])}


def main(arguments):
    if arguments:
        raise SynthError(f"usage: synth.py, not {' '.join(arguments)}")
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise SynthError(f"no Liberty file at {liberty}")
    folder = Path(os.environ.get("SYNTH_DIR", ROOT / "build" / "synth"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SynthError("no sources under rtl/")

    # Write the script and run Yosys; ABC can hang on a long TMPDIR
    stat = folder / "stat.json"
    stat.unlink(missing_ok=True)
    script = folder / f"{TOP}.ys"
    script.write_text(SCRIPT.format(liberty=liberty, top=TOP, stat=stat,
                                    sources=" ".join(str(path) for path in sources)))
    log = folder / "yosys.log"
    note(f"synth: {TOP} from {len(sources)} files onto sky130_fd_sc_hd (tt_025C_1v80), log in {log}")
    ran = subprocess.run(["yosys", "-q", "-l", str(log), str(script)], capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"})
    if ran.returncode != 0:
        raise SynthError(f"yosys exited with {ran.returncode}:\n{ran.stderr}")
    if not stat.is_file():
        raise SynthError(f"yosys wrote no {stat}")

    # Count the cells by kind
    note("synth: counting cells")
    figures = summary(stat.read_text(), sequential_cells(liberty.read_text()))
    print(f"logic_cells = {figures['cells']}")
    print(f"logic_flops = {figures['flops']}")
    print(f"logic_latches = {figures['latches']}")
    print(f"logic_clock_gates = {figures['clock_gates']}")
    print(f"logic_area_um2 = {figures['area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SynthError as error:
        print(f"synth: {error}", file=sys.stderr)
        sys.exit(1)

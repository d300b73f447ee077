#!/usr/bin/env python3
"""Model faults against the loop bench"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ("agree_beta", "agree_lags", "agree_sign")
COPIED = ("rtl", "model", "bench", "tools", "signoff")
VERDICT = re.compile(r"^(model_agreement(?:_phase)?) (met|missed): ([-+0-9.eE]+)% against ([0-9.]+)%$")
ROWS = ("model_agreement_phase", "model_agreement")


class FaultError(Exception):
    pass


def verdicts(text, status):
    """{row: (met, figure)} from a replay's output, and whether it missed a row.

    The replay must name both rows and exit 1 exactly when one is missed.
    """
    found = {}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            found[match[1]] = (match[2] == "met", float(match[3]))
    if sorted(found) != sorted(ROWS):
        raise FaultError(f"the replay judged {sorted(found)}, not both agreement rows (exit {status})")
    missed = not all(met for met, _ in found.values())
    if status != (1 if missed else 0):
        raise FaultError(f"the replay exited {status} with {'a row missed' if missed else 'both rows met'}")
    return found, missed


def fault_outcome(found, baseline):
    """A fault is caught where it misses a row that the model as it stands meets."""
    if baseline is None:
        return "no baseline", False
    failed = sorted(row for row, (met, _) in found.items() if not met and row in baseline)
    if failed:
        return "caught by " + ", ".join(failed), True
    return "not caught by a row the model meets", False


def copy_tree(folder):
    """A copy of what the model loop compiles and runs, under folder."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))


def replay(folder, state, patch=None):
    """Replay the model of the copy in folder against the saved transistor runs."""
    copy_tree(folder)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True)
        if applied.returncode != 0:
            raise FaultError(f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}")
    print(f"model faults: replaying {folder.name}", flush=True)
    run = subprocess.run([sys.executable, "bench/loop/run.py", "--replay", str(state)], cwd=folder,
                         capture_output=True, text=True)
    (folder / "replay.log").write_text(run.stdout + run.stderr)
    return verdicts(run.stdout, run.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replay each planted model fault against one loop bench run.")
    parser.add_argument("state", type=Path, help="loop_state.json of a loop bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_faults")
    args = parser.parse_args(argv)
    state = args.state.resolve()
    if not state.is_file():
        raise FaultError(f"no loop state at {state}; run the loop bench first")

    # Run the model as it stands, then each fault
    rows, caught, baseline = [], True, None
    cases = [("model", None)] + [(name, ROOT / "tests" / "faults" / f"{name}.patch") for name in FAULTS]
    for name, patch in cases:
        try:
            found, missed = replay(args.out / name, state, patch)
        except FaultError as error:
            print(f"model faults: {name}: {error}", flush=True)
            found, outcome, wanted = {}, "replay failed", False
        else:
            if patch is None:
                baseline = {row for row, (met, _) in found.items() if met}
                outcome = "misses " + ", ".join(sorted(set(ROWS) - baseline)) if missed else "meets both"
                wanted = not missed
            else:
                outcome, wanted = fault_outcome(found, baseline)
        caught &= wanted
        figures = [f"{found[row][1]:.1f}" if row in found else "-" for row in ROWS]
        rows.append((name, *figures, outcome))

    # Print the table
    print("| model | agree_phase_pct | agree_step_pct | outcome |")
    print("|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    return 0 if caught else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FaultError as error:
        print(f"model faults: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Run one bench through signoff sim and show its progress on the terminal."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_folder(config, bench, corner):
    return ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner


def follow(config, bench, corner, poll_s=2.0):
    """Start signoff sim, echo the bench's log as it grows, then its figures and folder."""
    folder = run_folder(config, bench, corner)
    log = folder / "command.log"
    started = time.time()
    print(f"follow: signoff sim {config} {bench} --corner {corner}", flush=True)
    (ROOT / "build").mkdir(exist_ok=True)
    answer = ROOT / "build" / f"follow.{bench}.{corner}.txt"
    with open(answer, "w") as handle:
        process = subprocess.Popen(["signoff", "sim", config, bench, "--corner", corner], cwd=ROOT,
                                   stdout=handle, stderr=subprocess.STDOUT)

    # Echo the log of this run only, once signoff has laid out its folder
    shown = 0
    while True:
        finished = process.poll() is not None
        if log.exists() and log.stat().st_mtime >= started - 1:
            text = log.read_text(errors="replace")
            if len(text) < shown:
                shown = 0
            for line in text[shown:].splitlines(keepends=True):
                if line.endswith("\n"):
                    print(f"  {line}", end="", flush=True)
                    shown += len(line)
        if finished:
            break
        time.sleep(poll_s)

    print(answer.read_text(errors="replace"), end="")
    print(f"follow: run folder {folder.relative_to(ROOT)}")
    return process.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if not (ROOT / args.config).is_file():
        print(f"follow: no configuration {args.config}", file=sys.stderr)
        return 2
    return follow(args.config, args.bench, args.corner)


if __name__ == "__main__":
    sys.exit(main())

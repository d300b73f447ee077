#!/usr/bin/env python3
"""CPU seconds by bench and corner of a sign-off run"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^bench_cpu_s = ([0-9.]+)$", re.M)


def read_runs(out):
    """{(group, bench, corner): CPU seconds or None} from every command.log under a run folder."""
    runs = {}
    for log in sorted(Path(out).rglob("command.log")):
        parts = log.relative_to(out).parts
        if len(parts) < 4:
            continue
        found = LINE.findall(log.read_text(errors="replace"))
        runs[(parts[0], parts[-3], parts[-2])] = float(found[-1]) if found else None
    return runs


def table(runs):
    """Markdown lines: one row a bench, one column a corner, and the totals."""
    corners = sorted({corner for _, _, corner in runs})
    lines = ["| Check | Bench | " + " | ".join(corners) + " | Total |", "|---|---|" + "---|" * len(corners) + "---|"]
    total, missing = 0.0, 0
    for group, bench in sorted({(group, bench) for group, bench, _ in runs}):
        cells, sum_ = [], 0.0
        for corner in corners:
            seconds = runs.get((group, bench, corner), "")
            if seconds is None:
                missing += 1
                cells.append("none")
            elif seconds == "":
                cells.append("")
            else:
                sum_ += seconds
                cells.append(f"{seconds:.0f}")
        total += sum_
        lines.append(f"| {group} | {bench} | " + " | ".join(cells) + f" | {sum_:.0f} |")
    lines.append(f"Total: {total:.0f} CPU s in {len(runs)} bench runs"
                 + (f", {missing} of them without a CPU line (failed before their end)" if missing else ""))
    return lines


def main(argv):
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        print("usage: cpu_table.py RUN_FOLDER (a signoff run's output folder)", file=sys.stderr)
        return 1
    runs = read_runs(argv[0])
    if not runs:
        print(f"cpu_table: no bench runs under {argv[0]}", file=sys.stderr)
        return 1
    print("\n".join(table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

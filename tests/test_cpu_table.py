"""CPU account of a sign-off run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from cpu_table import main, read_runs, table  # noqa: E402


def write(root, path, text):
    log = root / path / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_runs_are_summed_by_bench_and_corner(tmp_path):
    write(tmp_path, "spec/loop/tt", "loop: done\nbench_cpu_s = 5800.4\n")
    write(tmp_path, "spec/loop/ss_hot", "bench_cpu_s = 1.0\nbench_cpu_s = 5200.0\n")
    write(tmp_path, "spec/osc/tt", "osc: stopped\n")
    runs = read_runs(tmp_path)
    print(f"runs: {runs}")
    assert runs == {("spec", "loop", "tt"): 5800.4, ("spec", "loop", "ss_hot"): 5200.0, ("spec", "osc", "tt"): None}
    lines = table(runs)
    assert lines[2] == "| spec | loop | 5200 | 5800 | 11000 |"
    assert lines[3] == "| spec | osc |  | none | 0 |"
    assert lines[-1] == "Total: 11000 CPU s in 3 bench runs, 1 of them without a CPU line (failed before their end)"


def test_a_missing_or_empty_folder_fails(tmp_path):
    assert main([str(tmp_path / "none")]) == 1
    assert main([str(tmp_path)]) == 1

"""Parsing of the logic bench's and the reset test's logs."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)
BenchError = logic_run.BenchError

LOG = """logic bench: wandl_logic closed around the block models
case lock_n20
  ok   phase error within 50 ps: 3.3 ps
case lock_n20: pass
case step_up
  FAIL overshoot under 1%: 1.2 %
  FAIL frequency within 0.5%: 0.7 %
case step_up: FAIL
case bad_writes
case bad_writes: pass
failures = 2
cases = 3
"""


def test_counts_cases_and_failed_checks():
    assert logic_run.parse_bench(LOG) == (2, 3, ["step_up"])


def test_a_clean_log_has_no_failure():
    log = LOG.replace("case step_up: FAIL", "case step_up: pass").replace("failures = 2", "failures = 0")
    assert logic_run.parse_bench(log) == (0, 3, [])


@pytest.mark.parametrize("log", [
    LOG.replace("failures = 2\n", ""),
    LOG.replace("cases = 3\n", ""),
    LOG.replace("failures = 2", "failures = two"),
    LOG.replace("cases = 3", "cases = 4"),
    LOG.replace("failures = 2", "failures = 0"),
    LOG + "case lock_n20: pass\n",
    "",
])
def test_missing_or_garbled_logs_fail(log):
    with pytest.raises(BenchError):
        logic_run.parse_bench(log)


def test_reset_unknowns():
    assert logic_run.parse_reset("reset test\nreset_unknowns = 4\n") == 4
    assert logic_run.parse_reset("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("log", ["", "reset test\n", "reset_unknowns = x\n",
                                 "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_reset_log_without_one_count_fails(log):
    with pytest.raises(BenchError):
        logic_run.parse_reset(log)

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


TEMPERATURE_LOG = """case temperature_tt_n20
  FAIL oe never low from 27 C: 40 cycles low, 40 with lol
case temperature_tt_n20: FAIL
failures = 1
cases = 1
"""


def test_merged_logs_add_their_counts():
    merged = logic_run.merge([LOG, TEMPERATURE_LOG])
    assert logic_run.parse_bench(merged) == (3, 4, ["step_up", "temperature_tt_n20"])
    assert merged.count("failures =") == 1 and merged.count("cases =") == 1


@pytest.mark.parametrize("text", [TEMPERATURE_LOG.replace("cases = 1\n", ""),
                                  TEMPERATURE_LOG.replace("failures = 1\n", ""), ""])
def test_a_merged_run_without_its_counts_fails(text):
    with pytest.raises(BenchError):
        logic_run.merge([LOG, text])


def test_model_arguments_skip_comments(tmp_path, monkeypatch):
    (tmp_path / "ring_tt.args").write_text("# generated\n+ring_f1=1168.1\n\n+hot_r1_low=-0.25\n")
    monkeypatch.setattr(logic_run, "CASES", tmp_path)
    assert logic_run.model_arguments("tt") == ["+ring_f1=1168.1", "+hot_r1_low=-0.25"]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "+ring_f1=fast\n", "ring_f1=1168\n", "+ring_f1 1168\n"])
def test_garbled_or_missing_model_arguments_fail(tmp_path, monkeypatch, text):
    monkeypatch.setattr(logic_run, "CASES", tmp_path)
    with pytest.raises(BenchError):
        logic_run.model_arguments("tt")
    (tmp_path / "ring_tt.args").write_text(text)
    with pytest.raises(BenchError):
        logic_run.model_arguments("tt")


def test_committed_model_arguments_read():
    for corner in logic_run.TEMPERATURE_CORNERS:
        arguments = logic_run.model_arguments(corner)
        assert "+ring_f1=" in " ".join(arguments)
        assert sum(argument.startswith(("+cold_r", "+room_r", "+hot_r")) for argument in arguments) == 24
        assert sum(argument.startswith("+fit_celsius=") for argument in arguments) == 1


def test_temperature_cases_name_their_enable():
    assert logic_run.temperature_name("tt", 20, 27) == "temperature_tt_n20"
    assert logic_run.temperature_name("ss_hot", 12, 125) == "temperature_ss_hot_n12_enabled_hot"
    assert logic_run.temperature_name("ff_cold", 20, -40) == "temperature_ff_cold_n20_enabled_cold"
    arguments = logic_run.temperature_plusargs("ss_hot", 12, 125)
    assert arguments[:4] == ["+only=temperature", "+temperature_n=12", "+enable_celsius=125", "+model=ss_hot"]


def test_temperature_cases_cover_the_gaps_between_ranges():
    cases = logic_run.TEMPERATURE_CASES
    assert ("tt", 27, 14) in cases and ("ff_18", 27, 18) in cases
    assert all((corner, celsius, n) in cases for corner, celsius in
               (("tt", 27), ("ss_hot", 27), ("ff_cold", 27), ("ss_hot", 125), ("ff_cold", -40)) for n in (12, 20))
    assert len(set(cases)) == len(cases) == 12
    assert "+carried=1" in logic_run.model_arguments("ff_18")


def test_range_hold_merges_into_the_bench_log():
    hold = logic_run.range_hold.report(logic_run.range_hold.read_ends())
    failures, cases, failed = logic_run.parse_bench(logic_run.merge([LOG, hold]))
    assert cases == 3 + len(logic_run.range_hold.CONDITIONS)
    assert failures == 2 + sum(line.startswith("  FAIL") for line in hold.splitlines())


def test_calibrated_case_runs_on_a_fitted_ring():
    arguments = logic_run.calibrated_plusargs("tt")
    assert arguments[:2] == ["+only=calibrated_drift", "+model=tt"]
    assert "+ring_f1=" in " ".join(arguments)


@pytest.mark.parametrize("arguments", [["--calibrated", "nokit"], ["--calibrated"], ["--calibrated", "tt", "20"],
                                       ["--temperature", "tt", "twenty"], ["--temperature", "tt", "20", "30"],
                                       ["--temperature", "tt", "20", "27", "1"], ["--case"]])
def test_wrong_arguments_are_refused(arguments):
    with pytest.raises(BenchError):
        logic_run.main(arguments)

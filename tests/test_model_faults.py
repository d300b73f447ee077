"""Verdicts of the model-fault replays."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from model_faults import FaultError, verdicts  # noqa: E402

MET = "agree_phase_pct = 6.1\nmodel_agreement_phase met: 6.100% against 20%\nmodel_agreement met: 3.200% against 20%\n"
MISSED = "model_agreement_phase missed: 45.000% against 20%\nmodel_agreement met: 3.200% against 20%\n"


def test_rows_met_and_missed_are_read():
    print("verdicts: both met at exit 0, the phase row missed at exit 1")
    found, missed = verdicts(MET, 0)
    assert found == {"model_agreement_phase": (True, 6.1), "model_agreement": (True, 3.2)} and not missed
    found, missed = verdicts(MISSED, 1)
    assert found["model_agreement_phase"] == (False, 45.0) and missed


def test_an_exit_that_disagrees_with_the_rows_fails():
    with pytest.raises(FaultError, match="exited"):
        verdicts(MET, 1)
    with pytest.raises(FaultError, match="exited"):
        verdicts(MISSED, 0)


@pytest.mark.parametrize("text", ["", "model_agreement met: 3.2% against 20%\n",
                                  "model_agreement_phase met: x% against 20%\nmodel_agreement met: 3% against 20%\n"])
def test_a_replay_without_both_rows_fails(text):
    with pytest.raises(FaultError, match="both agreement rows"):
        verdicts(text, 1)


def test_a_fault_counts_only_on_a_row_the_model_meets():
    from model_faults import fault_outcome
    both = {"model_agreement_phase", "model_agreement"}
    missed_phase = {"model_agreement_phase": (False, 64.0), "model_agreement": (True, 13.4)}
    print("outcome: a phase miss counts when the model meets the phase row, and not when it misses it too")
    assert fault_outcome(missed_phase, both) == ("caught by model_agreement_phase", True)
    assert fault_outcome(missed_phase, {"model_agreement"}) == ("not caught by a row the model meets", False)
    assert fault_outcome(missed_phase, None) == ("no baseline", False)

"""Integral bench measurement"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("integral_run", ROOT / "bench" / "integral" / "run.py")
integral = importlib.util.module_from_spec(spec)
spec.loader.exec_module(integral)

from common.loopdeck import dac_levels  # noqa: E402
from common.spice import BenchError  # noqa: E402

Decision, Cycle = integral.Decision, integral.Cycle
VDD = 1.8
LSB = 67e-9
BASE = 297e-6


def itail(code, scale=1.0):
    return BASE + scale * code * LSB


# Two early decisions, then three late ones, and the DAC codes that carry them
RIGHT = [Decision(15.5, True, 511), Decision(35.5, True, 510), Decision(55.5, False, 511),
         Decision(75.5, False, 512), Decision(95.5, False, 513)]
RIGHT_CODES = [(0, 512), (20, 512), (40, 510), (60, 510), (80, 512), (100, 513)]

# The same decisions with the accumulator moving against them
SWAPPED = [Decision(15.5, True, 513), Decision(35.5, True, 514), Decision(55.5, False, 513),
           Decision(75.5, False, 512), Decision(95.5, False, 511)]
SWAPPED_CODES = [(0, 512), (20, 512), (40, 514), (60, 514), (80, 512), (100, 511)]


def cycles_of(codes, scale=1.0):
    return [Cycle(time, code, itail(code, scale)) for time, code in codes]


def test_written_edges():
    written = integral.written_decisions()
    ref, div = integral.edges_ns(written)
    print(f"{len(written)} edges, divided edge {div[0] - ref[0]:+.3f} ns early and {div[14] - ref[14]:+.3f} ns late")
    assert written[:14] == [True] * 14 and written[14:24] == [False] * 10
    assert len(written) == len(ref) == len(div) == 50
    assert ref[1] - ref[0] == pytest.approx(20.0)
    assert div[0] - ref[0] == pytest.approx(-0.1)
    assert div[14] - ref[14] == pytest.approx(0.1)


def accumulator_log(tmp_path, lines):
    path = tmp_path / "integral.log"
    path.write_text("\n".join(f"wandl_cosim: {line}" for line in lines) + "\n")
    return path


def test_decisions_from_the_log(tmp_path):
    log = accumulator_log(tmp_path, ["acc 32800 early 1 enable 0 load 0 at 75555 ps",
                                     "acc 32800 early 1 enable 1 load 0 at 95555 ps",
                                     "acc 32736 early 0 enable 1 load 0 at 115560 ps",
                                     "acc 32800 early 0 enable 1 load 0 at 135560 ps"])
    check = integral.read_log(log)
    decisions = integral.decisions_from(check.reports, log)
    print(f"decisions {[(d.time_ns, d.early, d.after) for d in decisions]}, {len(check.wrong)} wrong")
    assert [(d.early, d.after) for d in decisions] == [(True, 511), (False, 512)]
    assert decisions[0].time_ns == pytest.approx(95.555)
    assert check.wrong == []


def test_accumulator_against_the_decision_is_counted(tmp_path):
    log = accumulator_log(tmp_path, ["acc 32800 early 1 enable 1 load 0 at 95555 ps",
                                     "acc 32864 early 0 enable 1 load 0 at 115560 ps",
                                     "acc 32800 early 0 enable 1 load 0 at 135560 ps"])
    check = integral.read_log(log)
    print(f"accumulator check counts {len(check.wrong)} wrong moves")
    assert len(check.wrong) == 2


def test_missing_or_garbled_log_fails(tmp_path):
    print("checking a missing log, a garbled report and a log without reports")
    with pytest.raises(BenchError, match="cannot read"):
        integral.read_log(tmp_path / "none.log")
    with pytest.raises(BenchError, match="unreadable"):
        integral.read_log(accumulator_log(tmp_path, ["acc 32x00 early 1 enable 1 load 0 at 95555 ps"]))
    with pytest.raises(BenchError, match="no moves"):
        integral.read_log(accumulator_log(tmp_path, ["code 512 band 16 at 95555 ps"]))


def test_pattern_against_the_written_decisions():
    written = integral.written_decisions()
    print("checking decisions against the written edges")
    integral.check_pattern([Decision(15.555, True, 511), Decision(295.56, False, 503)], written, "log")
    with pytest.raises(BenchError, match="decided late at edge 0"):
        integral.check_pattern([Decision(15.555, False, 513)], written, "log")
    with pytest.raises(BenchError, match="outside"):
        integral.check_pattern([Decision(1015.5, False, 513)], written, "log")


def write_wave(path, codes, scale=1.0, level=1.0, step_ns=0.25):
    """DAC inputs and itail of one code a cycle, 3 uA high for the first 10 ns of each cycle."""
    names = ["time", "i(vsense)"] + [f"v({name})" for name in integral.DAC_INPUTS]
    rows = [" ".join(names)]
    for point in range(int((codes[-1][0] + 20) / step_ns) + 1):
        time = point * step_ns
        start, code = [entry for entry in codes if entry[0] <= time][-1]
        levels = dac_levels(code)
        bits = [levels[name[1:]] * level * VDD for name in integral.DAC_INPUTS]
        settling = 3e-6 if time - start < 10 else 0.0
        rows.append(" ".join(f"{value:.9e}" for value in [time * 1e-9, itail(code, scale) + settling] + bits))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_cycles_from_a_waveform(tmp_path):
    wave = write_wave(tmp_path / "integral.txt", RIGHT_CODES)
    cycles, unsettled = integral.read_cycles(wave, [time for time, _ in RIGHT_CODES], VDD)
    print(f"codes {[cycle.code for cycle in cycles]}, window drift {unsettled * 1e9:.3f} nA")
    assert [cycle.code for cycle in cycles] == [code for _, code in RIGHT_CODES]
    for cycle in cycles:
        assert cycle.itail == pytest.approx(itail(cycle.code), abs=1e-10)
    assert unsettled < 1e-10


def test_missing_garbled_or_undecided_waveform_fails(tmp_path):
    print("checking a missing wave, a garbled row and a DAC input between levels")
    edges = [time for time, _ in RIGHT_CODES]
    with pytest.raises(BenchError, match="cannot read"):
        integral.read_cycles(tmp_path / "none.txt", edges, VDD)
    wave = write_wave(tmp_path / "garbled.txt", RIGHT_CODES)
    wave.write_text(wave.read_text().replace("e-09", "e-O9", 1))
    with pytest.raises(BenchError, match="not a number"):
        integral.read_cycles(wave, edges, VDD)
    wave = write_wave(tmp_path / "half.txt", RIGHT_CODES, level=0.5)
    with pytest.raises(BenchError, match="between levels"):
        integral.read_cycles(wave, edges, VDD)


def test_lsb_from_the_code_changes():
    lsb = integral.lsb_current(cycles_of(RIGHT_CODES))
    print(f"LSB {lsb * 1e9:.3f} nA")
    assert lsb == pytest.approx(LSB)
    with pytest.raises(BenchError, match="never changed"):
        integral.lsb_current(cycles_of([(0, 512), (20, 512)]))


def test_right_moves_pass():
    result = integral.judge(RIGHT, cycles_of(RIGHT_CODES), LSB)
    print(f"right run: {result}")
    assert result == integral.Judgement(wrong=0, judged=5, early=2, late=3, unjudged_updates=0)


def test_swapped_sign_makes_every_move_wrong():
    result = integral.judge(SWAPPED, cycles_of(SWAPPED_CODES), LSB)
    print(f"swapped run: {result}")
    assert result.wrong == result.judged == 5


def test_half_and_double_moves_are_wrong():
    half = integral.judge(RIGHT[:4], cycles_of(RIGHT_CODES[:5], scale=0.5), LSB)
    double = integral.judge(RIGHT[:4], cycles_of(RIGHT_CODES[:5], scale=2.0), LSB)
    print(f"half-size moves {half.wrong} wrong, double-size moves {double.wrong} wrong, of 4")
    assert half.wrong == 2
    assert double.wrong == 4


def test_change_of_both_signs_is_left_unjudged():
    decisions = [Decision(15.5, True, 511), Decision(35.5, False, 512), Decision(55.5, False, 513),
                 Decision(75.5, False, 514)]
    result = integral.judge(decisions, cycles_of([(0, 512), (20, 512), (60, 513), (80, 514)]), LSB)
    print(f"run with one change of both signs: {result}")
    assert result == integral.Judgement(wrong=0, judged=1, early=0, late=1, unjudged_updates=1)


def test_decisions_out_of_order_fail():
    print("checking decisions out of time order and a code that no decision left")
    with pytest.raises(BenchError, match="out of time order"):
        integral.judge([RIGHT[1], RIGHT[0]] + RIGHT[2:], cycles_of(RIGHT_CODES), LSB)
    with pytest.raises(BenchError, match="no decision"):
        integral.judge(RIGHT, cycles_of([(0, 512), (20, 500)]), LSB)

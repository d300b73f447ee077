"""Lock start of the loop bench: side, fraction, logic log and DAC step."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "loop"))
import start  # noqa: E402
from common.spice import BenchError  # noqa: E402

TREF = 20e-9
EDGES = {k: 5e-9 + k * TREF for k in range(12)}


# Side and fraction

def test_a_fast_code_starts_early_and_a_slow_one_late():
    print("side: code 513 above exact 512.4 starts early, 512 below it starts late")
    assert start.start_side(513, 512.4) == -1
    assert start.start_side(512, 512.4) == 1


def test_fraction_lies_next_to_the_boundary_the_decisions_cross():
    print("fraction: early decisions lower the accumulator, so an early start sits 3 units above a code")
    assert start.start_fraction(-1) == 3
    assert start.start_fraction(1) == 61


def test_a_side_of_zero_fails():
    with pytest.raises(BenchError):
        start.start_fraction(0)


# Logic log

LOG = """\
ngspice header
wandl_cosim: acc 32800 early 1 enable 1 load 0 at 15000 ps
wandl_cosim: dac code 512 at 35500 ps
wandl_cosim: acc 32798 early 0 enable 1 load 0 at 35000 ps
wandl_cosim: filter shorts opened at 305000 ps
"""


def test_log_gives_codes_decisions_and_opening(tmp_path):
    log = tmp_path / "lock.log"
    log.write_text(LOG)
    found = start.read_log(log)
    print(f"log: {found}")
    assert found["code"] == [(pytest.approx(35.5e-9), 512)]
    assert found["decision"] == [(pytest.approx(15e-9), 1), (pytest.approx(35e-9), 0)]
    assert found["opening"] == [(pytest.approx(305e-9), 1)]


@pytest.mark.parametrize("line", ["wandl_cosim: dac code x at 5 ps", "wandl_cosim: acc 1 early 2 enable 1 "
                                  "load 0 at 5 ps", "wandl_cosim: filter shorts opened at 5 ns"])
def test_a_garbled_log_line_fails(tmp_path, line):
    log = tmp_path / "lock.log"
    log.write_text(LOG + line + "\n")
    with pytest.raises(BenchError, match="unreadable"):
        start.read_log(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        start.read_log(tmp_path / "none.log")


# Cycles

def test_a_time_falls_in_the_cycle_that_starts_before_it():
    assert start.cycle_of(EDGES, EDGES[3]) == 3
    assert start.cycle_of(EDGES, EDGES[4] - 1e-12) == 3
    assert start.cycle_of(EDGES, EDGES[11]) is None
    assert start.cycle_of(EDGES, 0.0) is None


def test_decisions_are_placed_by_cycle():
    decisions = [(EDGES[2] + TREF / 2, 1), (EDGES[3] + TREF / 2, 0)]
    assert start.cycle_decisions(EDGES, decisions) == {2: 1, 3: 0}


# DAC step

def frequencies(before, after, change):
    return {k: (before if k < change else after) for k in range(11)}


def test_dac_step_of_a_known_size_and_sign():
    late = {k: 0 for k in range(11)}
    print("DAC step: 1000.000 to 1000.016 MHz at cycle 5 is +16 kHz, and -16 kHz the other way")
    step, earlier, later = start.dac_ring_step(EDGES, frequencies(1000e6, 1000.016e6, 6), late, EDGES[5] + 1e-9,
                                               EDGES[11])
    assert step == pytest.approx(16e3, rel=1e-6)
    assert earlier == [3, 4] and later == [6, 7, 8]
    step, _, _ = start.dac_ring_step(EDGES, frequencies(1000.016e6, 1000e6, 6), late, EDGES[5] + 1e-9,
                                     EDGES[11])
    assert step == pytest.approx(-16e3, rel=1e-6)


def test_dac_step_leaves_out_a_cycle_of_another_sign_or_change():
    decisions = {k: 0 for k in range(11)}
    decisions[8] = 1
    step, earlier, later = start.dac_ring_step(EDGES, frequencies(1000e6, 1000.016e6, 6), decisions,
                                               EDGES[5] + 1e-9, EDGES[11], [EDGES[3] + 1e-9])
    assert earlier == [4] and later == [6, 7]
    assert step == pytest.approx(16e3, rel=1e-6)


def test_dac_step_without_steady_cycles_fails():
    decisions = {k: k % 2 for k in range(11)}
    with pytest.raises(BenchError, match="steady cycles"):
        start.dac_ring_step(EDGES, frequencies(1e9, 1e9, 6), decisions, EDGES[5] + 1e-9, EDGES[11])


def test_dac_step_outside_the_cycles_fails():
    with pytest.raises(BenchError, match="outside"):
        start.dac_ring_step(EDGES, frequencies(1e9, 1e9, 6), {}, 0.0, EDGES[11])

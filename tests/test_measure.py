"""Loop measurement tests."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))

import measure  # noqa: E402

VDD = 1.8
FREF = 50e6
TREF = 1 / FREF
SLEW = 40e-12
REF_EDGES = 10e-9 + TREF * np.arange(25)
STOP = REF_EDGES[-1] + 0.75 * TREF
NAMES = ["v(clk_ref)", "v(div_clk)", "v(clk_out)", "v(early)"]
N_DIV = 20


def clock(rises, high):
    """Piecewise-linear rail-to-rail clock with the given rising edges and high time."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        points += [(rise - SLEW / 2, 0.0), (rise + SLEW / 2, VDD), (fall - SLEW / 2, VDD), (fall + SLEW / 2, 0.0)]
    return np.array(points)


def write_wave(path, signals):
    """Write signals on the union of their corners, so interpolation is exact."""
    corners = np.concatenate([points[:, 0] for points in signals.values()] + [[0.0, STOP]])
    time = np.unique(np.round(corners[corners <= STOP], 16))
    columns = [np.interp(time, points[:, 0], points[:, 1]) for points in signals.values()]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *signals]) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def decision_wave(early):
    """The detector's early output, held from 0.5 ns after each reference edge to the next."""
    points = [(0.0, VDD * early[0])]
    for edge, level in zip(REF_EDGES, early):
        points += [(edge + 0.5e-9, points[-1][1]), (edge + 0.55e-9, VDD * level)]
    return np.array(points)


def loop_file(path, div_errors=0.0, tie_peak=0.0, tie_phase=0.0, div_duty=0.5, early=None):
    """A locked 1 GHz loop: ref at 50 MHz, div offset by div_errors, clk_out carrying a TIE tone.

    The decisions alternate from late at the first edge unless given.
    """
    early = np.arange(REF_EDGES.size) % 2 if early is None else np.asarray(early)
    count = np.arange(int((STOP - REF_EDGES[0]) / 1e-9))
    ideal = REF_EDGES[0] + count * 1e-9
    rises = ideal + tie_peak * np.cos(2 * np.pi * FREF * (ideal - REF_EDGES[0]) + tie_phase)
    out = clock(rises, 0.4e-9)

    # Hold clk_out falling edges on the ideal grid, so a falling-edge measurement sees no tone
    out[4::4, 0] = ideal + 0.4e-9 + SLEW / 2
    out[3::4, 0] = ideal + 0.4e-9 - SLEW / 2

    return write_wave(path, {
        "v(clk_ref)": clock(REF_EDGES, TREF / 2),
        "v(div_clk)": clock(REF_EDGES + div_errors, div_duty * TREF),
        "v(clk_out)": out,
        "v(early)": decision_wave(early),
    })


def loop(path):
    return measure.loop_figures(measure.load(path, NAMES), VDD, FREF, 20, N_DIV)


def run_cli(*args):
    result = subprocess.run([sys.executable, str(TOOLS / "measure.py"), *map(str, args)],
                            capture_output=True, text=True)
    lines = (result.stdout or result.stderr).strip().splitlines()
    print(f"  exit {result.returncode}: {' | '.join(lines[:3])}{' ...' * (len(lines) > 3)}")
    return result


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


# Reference spur and jitter

@pytest.mark.parametrize("tie_phase", [0.0, np.pi / 2])
def test_spur_and_jitter(tmp_path, tie_phase):
    path = loop_file(tmp_path / "tone.txt", tie_peak=5e-12, tie_phase=tie_phase)
    print(f"5 ps TIE tone at 50 MHz, phase {tie_phase:.2f} rad")
    result = run_cli("loop", path, "--fref", FREF, "--window", 20, "--n", N_DIV)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert list(values) == ["phase_error_ps", "locked_mean_ps", "dj_pp_ps", "spur_dbc",
                            "spur_half_dbc", "spur_quarter_dbc"]

    # Expect 20*log10(pi * 1e9 * 5e-12) dBc, and nothing at half and a quarter of fref
    assert values["spur_dbc"] == pytest.approx(-36.08, abs=0.05)
    assert values["spur_half_dbc"] < -150
    assert values["spur_quarter_dbc"] < -150
    if tie_phase == 0.0:
        assert values["dj_pp_ps"] == pytest.approx(10.0, abs=0.01)
    assert values["phase_error_ps"] == pytest.approx(0.0, abs=0.01)


def test_spur_floor(tmp_path):
    path = loop_file(tmp_path / "clean.txt")
    print("clean clock, spur at the floor")
    values = loop(path)
    assert values["dj_pp_ps"] == pytest.approx(0.0, abs=1e-3)
    assert values["spur_dbc"] < -150


# Time interval error against the ideal period

def ring_edges(shifts_ps, start=10.3e-9):
    """Output edges whose phase moves by shifts_ps[k] over reference cycle k, evenly over its periods."""
    edges = [start]
    for shift in shifts_ps:
        for _ in range(N_DIV):
            edges.append(edges[-1] + TREF / N_DIV + shift * 1e-12 / N_DIV)
    return np.array(edges)


@pytest.mark.parametrize("drift_ps, expected_ps", [(2.87, 25.7), (5.74, 51.4), (-2.87, 25.7)])
def test_a_drift_reads_as_jitter(drift_ps, expected_ps):
    # A fitted line read this drift as 0 ps; against Tref/N it is 179 steps of 0.1435 ps
    print(f"drift of {drift_ps:+.2f} ps a cycle over nine cycles")
    tie, period = measure.ideal_tie(ring_edges([drift_ps] * 9), 10e-9, 9, N_DIV, FREF)
    assert period == pytest.approx(1e-9)
    assert tie.size == 180
    assert measure.dj_pp_ps(tie) == pytest.approx(expected_ps, abs=0.05)
    assert np.sign(tie[-1]) == np.sign(drift_ps)


@pytest.mark.parametrize("pattern", [(-3.0, -3.0, 3.0, 3.0), (3.0, 3.0, -3.0, -3.0)],
                         ids=["late-late-early-early", "early-early-late-late"])
def test_a_limit_cycle_of_period_four(pattern):
    print(f"limit cycle moving the phase by {pattern} ps, three periods")
    tie, period = measure.ideal_tie(ring_edges(pattern * 3), 10e-9, 12, N_DIV, FREF)
    assert measure.dj_pp_ps(tie) == pytest.approx(6.0, abs=0.01)

    # A triangle of 6 ps peak to peak has a fundamental of 8/pi^2 x 3 ps at fref/4
    expected = 20 * np.log10(np.pi * 8 / np.pi ** 2 * 3e-12 / period)
    assert measure.spur_dbc(tie, period, FREF, 4) == pytest.approx(expected, abs=0.2)
    assert measure.spur_dbc(tie, period, FREF, 2) < -150
    assert measure.spur_dbc(tie, period, FREF) < -150


def test_ideal_tie_needs_whole_cycles():
    edges = ring_edges([1.0] * 5)
    with pytest.raises(measure.MeasureError, match="too few edges"):
        measure.ideal_tie(edges, 10e-9, 6, N_DIV, FREF)
    with pytest.raises(measure.MeasureError, match="no whole reference cycle"):
        measure.ideal_tie(edges, 10e-9, 0, N_DIV, FREF)
    tie, period = measure.ideal_tie(edges, 10e-9, 3, N_DIV, FREF)
    with pytest.raises(measure.MeasureError, match="shorter than one period"):
        measure.spur_dbc(tie, period, FREF, 4)
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        measure.spur_dbc(tie, period * 1.01, FREF)


def test_jitter_counts_from_the_first_change_of_sign(tmp_path):
    # Late for three cycles, then alternating
    early = np.arange(REF_EDGES.size) % 2
    early[:3] = 0
    early[3] = 1
    path = loop_file(tmp_path / "pullin.txt", early=early)
    values = loop(path)
    assert values["first_change"] == 3
    assert values["locked_cycles"] == values["decisions"].size - 1 - 3
    assert values["tie_s"].size == N_DIV * values["locked_cycles"]


@pytest.mark.parametrize("level", [0, 1], ids=["late", "early"])
def test_no_jitter_without_a_change_of_sign(tmp_path, level):
    path = loop_file(tmp_path / "one_way.txt", early=np.full(REF_EDGES.size, level))
    with pytest.raises(measure.MeasureError, match="no change of decision sign"):
        loop(path)


# Phase error sign and worst case

@pytest.mark.parametrize("offset_ps", [30.0, -30.0])
def test_phase_offset_sign(tmp_path, offset_ps):
    path = loop_file(tmp_path / "offset.txt", div_errors=offset_ps * 1e-12)
    print(f"div_clk offset {offset_ps:+.0f} ps")
    values = loop(path)
    assert values["phase_errors_ps"] == pytest.approx(np.full(20, offset_ps), abs=0.01)
    assert values["phase_error_ps"] == pytest.approx(30.0, abs=0.01)
    assert values["locked_mean_ps"] == pytest.approx(offset_ps, abs=0.01)


@pytest.mark.parametrize("first_ps, last_ps", [(-45.0, 20.0), (20.0, -45.0)])
def test_phase_error_worst(tmp_path, first_ps, last_ps):
    # Place a larger error before the window, which must not count
    errors = np.full(25, 400.0)
    errors[5:] = np.tile([8.0, -6.0, 3.0, -9.0], 5)
    errors[5], errors[-1] = first_ps, last_ps
    path = loop_file(tmp_path / "worst.txt", div_errors=errors * 1e-12)
    print(f"window opens at {first_ps:+.0f} ps and closes at {last_ps:+.0f} ps")

    result = run_cli("loop", path, "--fref", FREF, "--window", 20, "--n", N_DIV)
    assert result.returncode == 0
    assert figures(result.stdout)["phase_error_ps"] == pytest.approx(45.0, abs=0.01)


def test_phase_series_before_lock(tmp_path):
    path = write_wave(tmp_path / "release.txt", {
        "v(clk_ref)": clock(REF_EDGES, TREF / 2),
        "v(div_clk)": clock(REF_EDGES[3:] - 30e-12, TREF / 2),
    })
    print("div_clk starts at the fourth reference edge, 30 ps early")
    series = measure.phase_errors(measure.load(path, NAMES[:2]), VDD)
    assert [series.error_at(index) for index in (0, 2, 99)] == [None, None, None]
    assert series.error_at(3) == pytest.approx(-30.0, abs=0.01)
    assert series.error_at(24) == pytest.approx(-30.0, abs=0.01)


# Edge polarity

def test_rising_edges_only(tmp_path):
    path = loop_file(tmp_path / "duty.txt", div_errors=30e-12, div_duty=0.4)
    print("div_clk at 40 % duty, 30 ps late")
    values = loop(path)
    assert values["phase_error_ps"] == pytest.approx(30.0, abs=0.01)
    assert values["phase_errors_ps"] == pytest.approx(np.full(20, 30.0), abs=0.01)


def test_crossing_polarity():
    rises = 1e-9 + 2e-9 * np.arange(5)
    points = clock(rises, 0.8e-9)
    time, values = points[:, 0], points[:, 1]
    print("40 % duty clock, rising and falling crossings")
    assert measure.crossings(time, values, VDD) == pytest.approx(rises, abs=1e-16)
    assert measure.crossings(time, values, VDD, falling=True) == pytest.approx(rises + 0.8e-9, abs=1e-16)


# Glitches

def test_glitch_not_counted():
    edge, runt = 3e-9, 4.5e-9
    points = clock(1e-9 + 2e-9 * np.arange(4), 1e-9)

    # Replace the rising ramp at 3 ns with one that crosses the middle twice
    keep = (points[:, 0] < edge - 0.1e-9) | (points[:, 0] > edge + 0.1e-9)
    glitch = [(edge - 30e-12, 0.0), (edge - 15e-12, 1.0), (edge - 5e-12, 0.8),
              (edge + 5e-12, 1.0), (edge + 25e-12, VDD)]
    pulse = [(runt - 10e-12, 0.0), (runt, 1.0), (runt + 10e-12, 0.0)]
    points = np.array(sorted([*map(tuple, points[keep]), *glitch, *pulse]))
    time, values = points[:, 0], points[:, 1]

    naive = np.flatnonzero((values[:-1] < VDD / 2) & (values[1:] >= VDD / 2))
    print(f"glitch at 3 ns and runt at 4.5 ns, {naive.size} plain threshold crossings")
    assert naive.size == 6
    assert measure.crossings(time, values, VDD) == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9], abs=1e-16)


# Frequency series

def test_frequency_series(tmp_path):
    step = REF_EDGES[10]
    phase_at_step = 800e6 * step
    cycles = np.arange(int(phase_at_step + 810e6 * (STOP - step))) + 0.25
    rises = np.where(cycles < phase_at_step, cycles / 800e6, step + (cycles - phase_at_step) / 810e6)
    path = write_wave(tmp_path / "step.txt", {
        "v(clk_ref)": clock(REF_EDGES, TREF / 2),
        "v(clk_out)": clock(rises, 0.5e-9),
    })
    print("800 to 810 MHz step at the 11th reference edge")

    result = run_cli("freq", path, "--fref", FREF)
    assert result.returncode == 0
    rows = [line.split() for line in result.stdout.splitlines()]
    assert all(len(row) == 3 and "=" not in " ".join(row) for row in rows)
    starts = np.array([float(row[1]) for row in rows])
    frequencies = np.array([float(row[2]) for row in rows])
    assert starts == pytest.approx(REF_EDGES[:-1], abs=1e-15)
    # Skip the two cycles beside the step, where interpolation between output edges blends both frequencies
    assert frequencies[:9] == pytest.approx(800e6, abs=1e3)
    assert frequencies[11:] == pytest.approx(810e6, abs=1e3)


def test_repeated_time_point(tmp_path):
    path = tmp_path / "repeated.txt"
    loop_file(path, div_errors=30e-12)
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines.insert(middle, lines[middle])
    path.write_text("\n".join(lines) + "\n")
    print("one time point written twice, as ngspice does at a breakpoint")
    assert loop(path)["phase_error_ps"] == pytest.approx(30.0, abs=0.5)


# Bad input

FAILURES = [
    ("missing", None, "cannot read"),
    ("empty", "measure_empty.txt", "empty"),
    ("garbled", "measure_garbled.txt", "not a number"),
    ("short row", "measure_short_row.txt", "fields"),
    ("time backwards", "measure_time_backwards.txt", "time does not increase"),
    ("missing column", "measure_no_div.txt", "no column v(div_clk)"),
    ("too few edges", "measure_few_edges.txt", "too few"),
]


@pytest.mark.parametrize("label, name, cause", FAILURES, ids=[label for label, _, _ in FAILURES])
def test_bad_input(tmp_path, label, name, cause):
    path = CASES / name if name else tmp_path / "absent.txt"
    print(f"{label}: {path.name}")
    with pytest.raises(measure.MeasureError, match=re.escape(cause)):
        loop(path)

    # Expect no figure and a single error line
    result = run_cli("loop", path, "--fref", FREF, "--window", 20, "--n", N_DIV)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert lines[-1].startswith("measure: error: ") and cause in lines[-1]
    assert all(line.startswith("measure: ") and "error" not in line for line in lines[:-1])


def test_periods_per_division_counts_each_period():
    div = np.array([0.0, 20e-9, 40e-9, 59e-9])
    out = np.concatenate([0.5e-9 + 1e-9 * np.arange(40), 40.5e-9 + 0.95e-9 * np.arange(19)])
    assert measure.periods_per_division(div, out, 0.0) == [20, 20, 19]
    assert measure.periods_per_division(div, out, 10e-9) == [20, 19]
    with pytest.raises(measure.MeasureError, match="too few edges"):
        measure.periods_per_division(div, out, 50e-9)


def decisions(levels):
    """Reference edges every 20 ns, a decision held over each cycle, and a ring
    that runs 1 GHz plus 150 kHz after a late decision and less after an early one."""
    ref = 20e-9 * np.arange(len(levels) + 1)
    time, level, out = [], [], []
    for k, early in enumerate(levels):
        time += [ref[k] + 0.1e-9, ref[k + 1]]
        level += [VDD * early] * 2
        period = 1 / (1e9 + (-150e3 if early else 150e3))
        out += list(ref[k] + 0.3e-9 + period * np.arange(20))
    return ref, np.array(out), np.array(time), np.array(level)


def test_decision_frequencies_split_by_decision():
    ref, out, time, level = decisions([1, 0, 0, 1, 0])
    early, late = measure.decision_frequencies(ref, out, time, level, VDD)
    assert len(early) == 2 and len(late) == 3
    assert np.mean(late) - np.mean(early) == pytest.approx(300e3, rel=1e-3)

    # Swapped decisions swap the sign
    ref, out, time, level = decisions([0, 1, 1, 0, 1])
    early, late = measure.decision_frequencies(ref, out, time, 1.8 - level, VDD)
    assert np.mean(late) - np.mean(early) == pytest.approx(-300e3, rel=1e-3)


def test_decision_frequencies_need_output_edges():
    ref, out, time, level = decisions([1, 0])
    with pytest.raises(measure.MeasureError, match="too few edges"):
        measure.decision_frequencies(ref, out[:5], time, level, VDD)


def test_correction_from_both_kinds_of_decision():
    assert measure.correction([999.8e6, 999.9e6], [1000.2e6, 1000.1e6], 1000e6) == (
        pytest.approx(0.3e6), "late less early")
    assert measure.correction([1000.2e6], [999.8e6], 1000e6)[0] == pytest.approx(-0.4e6)


def test_correction_from_one_kind_of_decision():
    assert measure.correction([], [1000.15e6, 1000.25e6], 1000e6) == (pytest.approx(0.2e6), "late less target")
    assert measure.correction([999.7e6], [], 1000e6) == (pytest.approx(0.3e6), "target less early")
    # A ring slower than the target after late decisions corrects the wrong way
    assert measure.correction([], [999.9e6], 1000e6)[0] == pytest.approx(-0.1e6)
    assert measure.correction([1000.1e6], [], 1000e6)[0] == pytest.approx(-0.1e6)


def test_correction_needs_a_decision():
    with pytest.raises(measure.MeasureError):
        measure.correction([], [], 1000e6)

"""Model-to-transistor agreement measurements."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

TREF = 20e-9
NOMINAL = 5e-9 + TREF * np.arange(12)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_loop", ROOT / "bench" / "loop" / "model_loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring(segments, start=0.0):
    """Rising edges of a ring that runs at each (frequency, until) in turn."""
    edges = [start]
    for frequency, until in segments:
        while edges[-1] + 1 / frequency <= until:
            edges.append(edges[-1] + 1 / frequency)
    return np.array(edges)


# Reference edges

def test_edges_take_the_nearest_nominal_index():
    measured = NOMINAL[2:6] + 0.4e-9
    found = agreement.index_edges(measured, NOMINAL, 2e-9)
    assert sorted(found) == [2, 3, 4, 5]
    assert found[3] == pytest.approx(NOMINAL[3] + 0.4e-9)


def test_an_edge_far_from_every_nominal_edge_fails():
    with pytest.raises(MeasureError, match="nominal edge"):
        agreement.index_edges([NOMINAL[1] + 6e-9], NOMINAL, 2e-9)


def test_two_edges_at_one_nominal_edge_fail():
    with pytest.raises(MeasureError, match="two edges"):
        agreement.index_edges([NOMINAL[1], NOMINAL[1] + 0.5e-9], NOMINAL, 2e-9)


def test_no_measured_edges_fail():
    with pytest.raises(MeasureError, match="no edges"):
        agreement.index_edges([], NOMINAL, 2e-9)


# Frequency per cycle

def test_frequency_per_cycle_follows_a_step():
    edges = ring([(1000e6, 75e-9), (950e6, 260e-9)])
    refs = {k: NOMINAL[k] for k in range(12)}
    found = agreement.cycle_frequencies(refs, edges)
    assert found[1] == pytest.approx(1000e6, rel=1e-3)
    assert found[2] == pytest.approx(1000e6, rel=1e-3)
    assert found[5] == pytest.approx(950e6, rel=1e-3)
    assert 950e6 < found[3] < 1000e6
    assert 11 not in found and 0 in found


def test_a_reference_cycle_backwards_fails():
    edges = ring([(1000e6, 100e-9)])
    with pytest.raises(MeasureError, match="does not come after"):
        agreement.cycle_frequencies({1: 45e-9, 2: 25e-9}, edges)


def test_ring_edges_out_of_order_fail():
    edges = ring([(1000e6, 100e-9)])
    edges[[10, 11]] = edges[[11, 10]]
    with pytest.raises(MeasureError, match="time order"):
        agreement.cycle_frequencies({1: 25e-9, 2: 45e-9}, edges)


def test_a_ring_shorter_than_a_cycle_fails():
    with pytest.raises(MeasureError, match="no whole reference cycle"):
        agreement.cycle_frequencies({1: 25e-9, 2: 45e-9}, ring([(1000e6, 30e-9)], start=20e-9))


# Phase error per edge

def test_edge_error_keeps_its_sign():
    refs = {k: NOMINAL[k] for k in range(4)}
    div = np.array([NOMINAL[0] - 150e-12, NOMINAL[1] + 40e-12, NOMINAL[3] + 12e-9])
    found = agreement.edge_errors(refs, div, TREF)
    assert found[0] == pytest.approx(-150e-12)
    assert found[1] == pytest.approx(40e-12)
    assert 3 not in found


def test_no_divided_edge_fails():
    with pytest.raises(MeasureError, match="no divided edge"):
        agreement.edge_errors({0: 5e-9}, [], TREF)


# Alignment and the largest share

def test_aligned_takes_the_same_cycles_from_both():
    model = {k: float(k) for k in range(10)}
    transistor = {k: 10.0 * k for k in range(3, 12)}
    left, right = agreement.aligned(model, transistor, 4, 3)
    assert list(left) == [4, 5, 6] and list(right) == [40, 50, 60]


def test_a_missing_cycle_fails():
    model = {k: 1.0 for k in range(10)}
    transistor = {k: 1.0 for k in range(10) if k != 6}
    with pytest.raises(MeasureError, match="missing"):
        agreement.aligned(model, transistor, 4, 4)


def test_largest_share_picks_the_worst_in_either_order():
    model = np.array([1000.0, 990.0, 951.0, 950.0])
    transistor = np.array([1000.0, 980.0, 950.0, 950.0])
    assert agreement.largest_share(model, transistor, 50.0) == (pytest.approx(20.0), 1)
    assert agreement.largest_share(transistor, model, 50.0) == (pytest.approx(20.0), 1)
    assert agreement.largest_share(model[::-1], transistor[::-1], 50.0) == (pytest.approx(20.0), 2)
    assert agreement.largest_share(model, transistor, -50.0)[0] == pytest.approx(20.0)


def test_phase_share_of_a_known_difference():
    model = np.array([-150e-12, -140e-12, -120e-12])
    transistor = np.array([-150e-12, -125e-12, -110e-12])
    share, worst = agreement.largest_share(model, transistor, 150e-12)
    assert share == pytest.approx(10.0) and worst == 1


@pytest.mark.parametrize("model, transistor, scale", [
    ([], [], 50.0),
    ([1.0, 2.0], [1.0], 50.0),
    ([1.0, np.nan], [1.0, 2.0], 50.0),
    ([1.0], [1.0], 0.0),
    ([1.0], [1.0], float("nan")),
])
def test_bad_series_fail(model, transistor, scale):
    with pytest.raises(MeasureError):
        agreement.largest_share(model, transistor, scale)


# Model events

def test_model_events_are_read(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("early 0 0.000000\nref 0 5.000000\ndiv 24.946304\nring 25.5\nref 1 25.000000\nend 40.0\n")
    found = load_bench().read_events(path)
    assert found["ref"] == {0: pytest.approx(5e-9), 1: pytest.approx(25e-9)}
    assert found["div"] == [pytest.approx(24.946304e-9)]


@pytest.mark.parametrize("text, message", [
    ("ref 0 5.0\ndiv 24.9\n", "did not reach its end"),
    ("ref 0 5.0\ndiv twenty\nend 40.0\n", "unreadable line"),
    ("ref\nend 40.0\n", "unreadable line"),
])
def test_bad_model_events_fail(tmp_path, text, message):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(Exception, match=message):
        load_bench().read_events(path)


def test_missing_model_events_fail(tmp_path):
    with pytest.raises(Exception, match="cannot read"):
        load_bench().read_events(tmp_path / "none.txt")


# Model scale and step time

def test_only_ring_frequencies_are_scaled():
    parameters = {"ring_f1": 1244.0, "ring_b24": 1000.0, "ring_r1_b22_c512": 950.0, "ring_band_cap": 0.035,
                  "ring_dac_gain": 6.6e-5, "prop_beta_ps": 1.95, "ring_band_tau_ns": 3.0}
    found = load_bench().scaled(parameters, 0.5)
    assert found["ring_f1"] == 622.0 and found["ring_b24"] == 500.0 and found["ring_r1_b22_c512"] == 475.0
    for key in ("ring_band_cap", "ring_dac_gain", "prop_beta_ps", "ring_band_tau_ns"):
        assert found[key] == parameters[key]


def test_step_time_takes_the_simulation_tick():
    bench = load_bench()
    line = "wandl_cosim: step to N 19 written at 94300000 ps\n"
    assert bench.written_at(line, "model", 1e-6) == pytest.approx(94.3)
    assert bench.written_at("wandl_cosim: step to N 19 written at 94300 ps\n", "deck", 1e-3) == pytest.approx(94.3)


@pytest.mark.parametrize("text", ["", "step to N 19 written at 1 ps\nstep to N 19 written at 2 ps\n"])
def test_no_single_step_write_fails(text):
    with pytest.raises(Exception, match="step writes"):
        load_bench().written_at(text, "model", 1e-6)

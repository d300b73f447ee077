"""Fit of the ring model and the model loop's figures."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tools"))
SPEC = importlib.util.spec_from_file_location("model_run", ROOT / "bench" / "model" / "run.py")
model_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_run)
BenchError = model_run.BenchError

FREF = 50e6


def ring(top, cap, beta_s, bands):
    """Band search figures of a ring that follows the model, measured with early decisions."""
    early = 1 - beta_s * FREF
    return {band: top / (1 + cap * (31 - band)) * early for band in bands}


def test_fit_recovers_the_ring():
    gain = {"beta_s": 3.2e-12, "lsb_hz": 70e3, "band": 9}
    fitted = model_run.fit_ring(ring(1159e6, 0.0331, 3.2e-12, (12, 20, 28, 9)), gain)
    assert fitted["ring_f1"] == pytest.approx(1159.0, rel=1e-9)
    assert fitted["ring_band_cap"] == pytest.approx(0.0331, rel=1e-9)
    assert fitted["ring_dac_gain"] == pytest.approx(70e3 / (1159e6 / (1 + 0.0331 * 22)), rel=1e-9)
    assert fitted["ring_b12"] == pytest.approx(1159.0 / (1 + 0.0331 * 19), rel=1e-9)
    assert set(key for key in fitted if key.startswith("ring_b") and key != "ring_band_cap") == {
        "ring_b9", "ring_b12", "ring_b20", "ring_b28"}
    assert fitted["prop_beta_ps"] == pytest.approx(3.2)
    assert fitted["fit_worst_pct"] < 1e-9


def test_fit_scales_the_lower_range():
    gain = {"beta_s": 3.2e-12, "lsb_hz": 70e3, "band": 9}
    measured = ring(1159e6, 0.0331, 3.2e-12, (12, 20, 28, 9))
    assert "ring_f0" not in model_run.fit_ring(measured, gain)
    fitted = model_run.fit_ring(measured, gain, 0.685)
    assert fitted["ring_f0"] == pytest.approx(1159.0 * 0.685, rel=1e-9)


@pytest.mark.parametrize("ratio", [1.0, 1.46, 0.0, -0.685])
def test_fit_refuses_a_lower_range_that_is_not_slower(ratio):
    gain = {"beta_s": 3.2e-12, "lsb_hz": 70e3, "band": 9}
    with pytest.raises(BenchError):
        model_run.fit_ring(ring(1159e6, 0.0331, 3.2e-12, (12, 20, 28, 9)), gain, ratio)


def test_fit_tells_a_steep_ring_from_a_shallow_one():
    gain = {"beta_s": 3e-12, "lsb_hz": 70e3, "band": 10}
    shallow = model_run.fit_ring(ring(1000e6, 0.02, 3e-12, (10, 20, 30)), gain)
    steep = model_run.fit_ring(ring(1000e6, 0.04, 3e-12, (10, 20, 30)), gain)
    assert steep["ring_band_cap"] == pytest.approx(2 * shallow["ring_band_cap"], rel=1e-9)


@pytest.mark.parametrize("measured", [
    {12: 900e6, 20: 800e6},
    {12: 900e6, 20: 800e6, 28: 700e6},
    {10: 1000e6 / 1.6, 20: 1000e6 / 1.4 * 1.3, 30: 1000e6 / 1.2},
])
def test_fit_refuses_a_ring_it_cannot_describe(measured):
    with pytest.raises(BenchError):
        model_run.fit_ring(measured, {"beta_s": 3e-12, "lsb_hz": 70e3, "band": 20})


LOG = """model bench: wandl_logic closed around the fitted block models
step_error_pct = 0.0232
step_overshoot_pct = 0.0410
model: wake at N = 12, release 0.000 ns later: 418 cycles
wake_lock_cycles = 418
"""


def test_model_figures():
    assert model_run.parse_model_figures(LOG) == {"step_error_pct": 0.0232, "step_overshoot_pct": 0.0410,
                                                  "wake_lock_cycles": 418.0}


@pytest.mark.parametrize("log", [
    LOG.replace("wake_lock_cycles = 418\n", ""),
    LOG.replace("0.0232", "x"),
    LOG + "step_error_pct = 0.1\n",
    "",
])
def test_model_figures_missing_or_garbled_fail(log):
    with pytest.raises(BenchError):
        model_run.parse_model_figures(log)


def test_deck_kelvin_reads_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    assert model_run.deck_kelvin(header) == pytest.approx(398.15)
    header.write_text("* ff_cold\n.TEMP -40\n")
    assert model_run.deck_kelvin(header) == pytest.approx(233.15)


@pytest.mark.parametrize("text", ["* no temperature\n.param vdd=1.8\n", ".temp 27\n.temp 125\n", ".temp hot\n"])
def test_deck_kelvin_refuses_a_bad_header(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(BenchError):
        model_run.deck_kelvin(header)


def test_deck_kelvin_refuses_a_missing_header(tmp_path):
    with pytest.raises(BenchError):
        model_run.deck_kelvin(tmp_path / "absent.spice")

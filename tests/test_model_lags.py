"""Step responses, tuning curves and table entries of the model fit."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import fits  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_run", ROOT / "bench" / "model" / "run.py")
model_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_run)
BenchError = model_run.BenchError

SWITCH = 20e-9
DT = 1e-12


def ring_edges(change, share, tau, f0=1e9, stop=70e-9, second=(0.0, 1e-9), third=(0.0, 1e-9)):
    """Rising edges of a ring whose frequency steps at SWITCH, part at once and parts with their lags."""
    time = np.arange(0, stop, DT)
    after = time >= SWITCH
    elapsed = np.where(after, time - SWITCH, 0)
    lagged = share * np.exp(-elapsed / tau) if tau > 0 else np.zeros_like(time)
    for part, lag in (second, third):
        lagged += part * np.exp(-elapsed / lag)
    freq = f0 + after * change * (1 - lagged)
    phase = np.cumsum(freq) * DT
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def fit(edges, switch=SWITCH, terms=1):
    periods = fits.period_means(edges)
    result = fits.step_response(periods["start"], periods["stop"], periods["freq"], switch, terms=terms)
    result.update(share=result["shares"][0], tau=result["taus"][0])
    if terms > 1:
        result.update(share2=result["shares"][1], tau2=result["taus"][1])
    return result


def test_step_fit_finds_a_slow_band_step():
    result = fit(ring_edges(30e6, 0.7, 8e-9))
    assert result["before"] == pytest.approx(1e9, rel=1e-6)
    assert result["change"] == pytest.approx(30e6, rel=0.01)
    assert result["share"] == pytest.approx(0.7, abs=0.02)
    assert result["tau"] == pytest.approx(8e-9, rel=0.03)


def test_step_fit_keeps_the_sign_of_a_falling_step():
    result = fit(ring_edges(-30e6, 0.7, 4e-9))
    assert result["change"] == pytest.approx(-30e6, rel=0.01)
    assert result["share"] == pytest.approx(0.7, abs=0.02)
    assert result["tau"] == pytest.approx(4e-9, rel=0.03)


def test_step_fit_finds_two_lags():
    result = fit(ring_edges(30e6, 1.4, 0.4e-9, second=(-0.2, 6e-9)), terms=2)
    assert result["change"] == pytest.approx(30e6, rel=0.01)
    assert result["tau"] * result["share"] == pytest.approx(0.56e-9, rel=0.1)
    assert result["share2"] == pytest.approx(-0.2, abs=0.02)
    assert result["tau2"] == pytest.approx(6e-9, rel=0.1)


def test_step_fit_finds_three_lags():
    result = fit(ring_edges(200e6, 1.5, 0.3e-9, second=(-0.3, 1.5e-9), third=(0.02, 7e-9)), terms=3)
    assert result["taus"][2] == pytest.approx(7e-9, rel=0.1)
    assert result["shares"][2] == pytest.approx(0.02, rel=0.15)
    assert result["shares"][1] == pytest.approx(-0.3, rel=0.2)


def test_step_fit_keeps_one_lag_where_a_second_does_not_help():
    result = fit(ring_edges(30e6, 0.7, 8e-9), terms=3)
    assert result["shares"][1:] == [0.0, 0.0] and result["taus"][1:] == [0.0, 0.0]
    assert result["tau"] == pytest.approx(8e-9, rel=0.03)


def test_step_fit_counts_the_period_that_holds_the_switch():
    late = fit(ring_edges(100e6, 1.0, 0.2e-9), switch=SWITCH + 0.3e-9)
    exact = fit(ring_edges(100e6, 1.0, 0.2e-9))
    assert exact["tau"] == pytest.approx(0.2e-9, rel=0.1)
    assert abs(late["tau"] - exact["tau"]) > 0.1e-9


def test_step_fit_reads_a_lag_shorter_than_a_period():
    result = fit(ring_edges(10e6, 1.0, 0.3e-9))
    assert result["share"] * result["tau"] == pytest.approx(0.3e-9, rel=0.1)
    assert result["share"] <= 1.0


def test_step_fit_reads_an_immediate_step_as_no_lag():
    result = fit(ring_edges(10e6, 0.0, 0.0))
    assert abs(result["share"] * result["tau"]) < 5e-12


def test_period_means_of_a_signal():
    time = np.arange(0, 20e-9, 5e-12)
    edges = np.arange(1e-9, 19e-9, 1e-9)
    ripple = 0.5 + 0.1 * np.sin(2 * math.pi * 1e9 * time)
    assert fits.period_means(edges, time, ripple)["mean"] == pytest.approx(np.full(17, 0.5), abs=1e-6)
    ramp = fits.period_means(edges, time, time * 1e9)["mean"]
    assert ramp == pytest.approx(edges[:-1] * 1e9 + 0.5, rel=1e-9)
    assert fits.period_means(edges)["freq"] == pytest.approx(np.full(17, 1e9))


def test_rising_edges_of_a_sine():
    time = np.arange(0, 5e-9, 1e-12)
    edges = fits.rising_edges(time, np.sin(2 * math.pi * 1e9 * (time - 0.25e-9)))
    assert edges == pytest.approx(np.arange(0.25e-9, 5e-9, 1e-9), abs=1e-15)
    assert fits.window_frequency(edges, 0, 5e-9) == pytest.approx(1e9)


@pytest.mark.parametrize("change", [0.0, 1e-3])
def test_step_fit_refuses_a_run_with_no_step(change):
    edges = ring_edges(change, 0.5, 2e-9)
    with pytest.raises(fits.FitError):
        periods = fits.period_means(edges)
        noisy = periods["freq"] + np.random.default_rng(1).normal(0, 1e3, periods["freq"].size)
        fits.step_response(periods["start"], periods["stop"], noisy, SWITCH)


def test_step_fit_refuses_a_step_that_has_not_settled():
    with pytest.raises(fits.FitError):
        fit(ring_edges(30e6, 1.0, 1e-6))


@pytest.mark.parametrize("switch", [0.5e-9, 68e-9])
def test_step_fit_needs_periods_on_both_sides(switch):
    with pytest.raises(fits.FitError):
        fit(ring_edges(30e6, 0.5, 2e-9), switch)


def test_step_fit_refuses_garbled_samples():
    periods = fits.period_means(ring_edges(30e6, 0.5, 2e-9))
    values = periods["freq"].copy()
    values[30] = np.nan
    with pytest.raises(fits.FitError):
        fits.step_response(periods["start"], periods["stop"], values, SWITCH)
    with pytest.raises(fits.FitError):
        fits.step_response(periods["start"], periods["stop"], values[:-1], SWITCH)
    with pytest.raises(fits.FitError):
        fits.period_means([3e-9, 2e-9, 4e-9])


CODES = (256, 512, 768)
BENT = (950e6, 1000e6, 1040e6)


def test_curve_is_linear_between_and_beyond_its_codes():
    assert fits.curve_frequency(CODES, BENT, 384) == pytest.approx(975e6)
    assert fits.curve_frequency(CODES, BENT, 640) == pytest.approx(1020e6)
    assert fits.curve_frequency(CODES, BENT, 0) == pytest.approx(900e6)
    assert fits.curve_frequency(CODES, BENT, 1023) == pytest.approx(1079.84375e6)
    assert fits.curve_code(CODES, BENT, 1020e6) == pytest.approx(640)
    assert fits.curve_code(CODES, BENT, 975e6) == pytest.approx(384)
    assert fits.curve_code(CODES, BENT, 900e6) == pytest.approx(0)
    assert fits.curve_code(CODES[::-1], BENT[::-1], 1020e6) == pytest.approx(640)


@pytest.mark.parametrize("freqs", [(950e6, 1000e6), (950e6, float("nan"), 1040e6), (1040e6, 1000e6, 950e6),
                                   (950e6, 950e6, 1040e6), (0.0, 1000e6, 1040e6)])
def test_curve_refuses_a_bad_curve(freqs):
    with pytest.raises(fits.FitError):
        fits.curve_code(CODES, freqs, 1000e6)


def test_table_takes_the_nearest_band_and_the_curve_code():
    beta = 1e-4
    early = 1 - beta
    curves = {(1, 23): [f * early for f in (940e6, 970e6, 995e6)],
              (1, 24): [f * early for f in (975e6, 1008e6, 1036e6)],
              (1, 25): [f * early for f in (1000e6, 1030e6, 1060e6)]}
    entries = model_run.table_entries(curves, {20: 1}, beta)
    assert entries == {"table_range_20": 1, "table_band_20": 24, "table_code_20": 256 + round(25 / 33 * 256)}
    reordered = dict(reversed(list(curves.items())))
    assert model_run.table_entries(reordered, {20: 1}, beta) == entries
    low = {key: [f * 0.98 for f in value] for key, value in curves.items()}
    assert model_run.table_entries(low, {20: 1}, beta)["table_band_20"] == 25


def test_table_refuses_a_code_outside_the_dac_and_a_missing_range():
    curves = {(1, 24): [975e6, 976e6, 977e6]}
    with pytest.raises(BenchError):
        model_run.table_entries(curves, {20: 1}, 0.0)
    with pytest.raises(BenchError):
        model_run.table_entries(curves, {20: 0}, 0.0)


def test_curve_parameters_move_to_the_middle_of_the_decisions():
    found = model_run.curve_parameters({(1, 24): [975e6, 1008e6, 1036e6]}, 1e-3)
    assert found == {"ring_r1_b24_c256": pytest.approx(975 / 0.999), "ring_r1_b24_c512": pytest.approx(1008 / 0.999),
                     "ring_r1_b24_c768": pytest.approx(1036 / 0.999)}
    with pytest.raises(fits.FitError):
        model_run.curve_parameters({(1, 24): [975e6, 1008e6]}, 1e-3)


def test_plusargs_leave_out_fit_figures_and_keep_integers():
    plusargs = model_run.model_plusargs({"ring_band_tau_ns": 7.98765432, "table_code_20": 601,
                                         "fit_band_step_pct": 3.2, "ring_band_lag": 0.0})
    assert plusargs == ["+ring_band_tau_ns=7.98765", "+table_code_20=601", "+ring_band_lag=0"]


def test_lag_parameters_from_the_fits():
    lag = {"before": 1e9, "change": 2e6, "shares": [0.6, -0.1, 0.0], "taus": [8e-9, 20e-9, 0.0]}
    lags = {"band": lag, "dac": dict(lag, taus=[1e-9, 0.0, 0.0]), "fast": dict(lag, taus=[0.2e-9, 0.0, 0.0],
                                                                                 shares=[1.0, 0.0, 0.0]),
            "short": dict(lag, change=-5e3, taus=[0.0] * 3, shares=[0.0] * 3)}
    found = model_run.lag_parameters(lags)
    assert found["ring_band_tau_ns"] == pytest.approx(8.0)
    assert found["ring_band_lag2"] == pytest.approx(-0.1)
    assert found["ring_band_tau2_ns"] == pytest.approx(20.0)
    assert found["ring_band_lag3"] == 0.0 and found["ring_band_tau3_ns"] == 0.0
    assert found["ring_dac_tau_ns"] == pytest.approx(1.0)
    assert found["ring_fast_tau_ns"] == pytest.approx(0.2)
    assert found["ring_fast_lag"] == pytest.approx(1.0)
    assert found["ring_short_step"] == pytest.approx(-5e-6)


def test_switch_time_finds_either_edge():
    time = np.linspace(0, 10e-9, 1001)
    rising = np.clip((time - 4e-9) / 0.1e-9, 0, 1) * 1.8
    assert model_run.switch_time(time, rising, 1.8, 1e-9) == pytest.approx(4.05e-9, abs=1e-13)
    assert model_run.switch_time(time, 1.8 - rising, 1.8, 1e-9) == pytest.approx(4.05e-9, abs=1e-13)
    with pytest.raises(BenchError):
        model_run.switch_time(time, rising, 1.8, 5e-9)


def test_smooth_ring_picks_range_one_when_it_reaches_every_n():
    smooth = model_run.SmoothRing({"ring_f1": 1159.0, "ring_band_cap": 0.0331, "ring_dac_gain": 7.1e-5})
    assert smooth.range_for(600.0) == 1
    assert smooth.band_in(1000.0, 1) == 26
    # A range 1 that starts above 600 MHz leaves 600 MHz to range 0, and a
    # range 0 measured at its ends decides where it stops
    narrow = model_run.SmoothRing({"ring_f1": 1400.0, "ring_f0": 840.0, "ring_band_cap": 0.0331,
                                   "ring_dac_gain": 7.1e-5})
    assert not narrow.whole_range(1) and not narrow.whole_range(0)
    assert narrow.range_for(1000.0) == 1
    assert narrow.range_for(600.0) == 0
    measured = model_run.SmoothRing({"ring_f1": 1400.0, "ring_f0": 840.0, "ring_band_cap": 0.0331,
                                     "ring_dac_gain": 7.1e-5}, {0: 315.0, 31: 560.0})
    with pytest.raises(BenchError):
        measured.range_for(600.0)
    assert measured.band_in(500.0, 0) == 26
    with pytest.raises(BenchError):
        model_run.SmoothRing({"ring_f1": 1400.0, "ring_band_cap": 0.0331, "ring_dac_gain": 7.1e-5},
                             {0: 560.0, 31: 315.0})

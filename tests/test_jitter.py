"""Random-jitter estimate tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import jitter  # noqa: E402

PERIOD = 1e-9
STEP = 2e-12


def ring_output(kicks, stop, sensitivity):
    """Differential sine whose phase jumps at each kick by sensitivity(phase) * charge."""
    time = np.arange(0.0, stop, STEP)
    phase = 2 * math.pi * time / PERIOD
    moved = 0.0
    for kick in kicks:
        kick_phase = (2 * math.pi * kick.center / PERIOD + moved) % (2 * math.pi)
        jump = sensitivity(kick_phase) * kick.charge
        phase = phase + np.where(time > kick.center, jump, 0.0)
        moved += jump
    return time, np.sin(phase)


def spread_kicks(count, charge, node="op0", first=10e-9, spacing_periods=6):
    return [jitter.Kick(first + k * (spacing_periods + 1 / count) * PERIOD, charge, node) for k in range(count)]


# Crossings

def test_crossings_of_a_sine():
    time = np.arange(0.0, 5e-9, STEP)
    values = np.sin(2 * math.pi * (time - 0.1e-9) / PERIOD)
    rising = jitter.zero_crossings(time, values, rising=True)
    falling = jitter.zero_crossings(time, values, rising=False)
    assert np.allclose(rising, 0.1e-9 + PERIOD * np.arange(0, 5), atol=1e-14)
    assert np.allclose(falling, 0.6e-9 + PERIOD * np.arange(0, 5), atol=1e-14)


@pytest.mark.parametrize("time, values", [
    ([0, 1, 1, 2], [0, 1, 0, -1]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([0, 1], [0, 1]),
    ([0, 1, 2, 3], [0, 1, 2]),
])
def test_crossings_refuse_bad_series(time, values):
    with pytest.raises(jitter.JitterError):
        jitter.zero_crossings(time, values)


# Kick shifts and the fitted sensitivity

def test_kick_shifts_recover_a_sine_sensitivity():
    amplitude, offset = 2e12, 0.4e12
    kicks = spread_kicks(24, 1e-15)

    def sensitivity(phase):
        return offset + amplitude * math.sin(phase)

    time, values = ring_output(kicks, kicks[-1].center + 8 * PERIOD, sensitivity)
    shifts = jitter.kick_shifts(time, values, kicks, settle_periods=2, window_periods=3)
    assert len(shifts) == 24
    for shift in shifts:
        expected = sensitivity(shift.phase)
        assert shift.sensitivity == pytest.approx(expected, abs=0.01 * amplitude)
        assert shift.period == pytest.approx(PERIOD, rel=1e-5)

    isf = jitter.Isf([s.phase for s in shifts], [s.sensitivity for s in shifts], harmonics=3)
    assert isf.dc == pytest.approx(offset, rel=0.02)
    assert isf.rms == pytest.approx(math.sqrt(offset ** 2 + amplitude ** 2 / 2), rel=0.01)
    assert isf(math.pi / 2)[0] == pytest.approx(offset + amplitude, rel=0.01)


def test_kick_shift_sign():
    # A positive charge that delays the crossings is a negative sensitivity
    kicks = spread_kicks(4, 1e-15)
    time, values = ring_output(kicks, kicks[-1].center + 8 * PERIOD, lambda phase: -3e12)
    shifts = jitter.kick_shifts(time, values, kicks, settle_periods=2, window_periods=3)
    for shift in shifts:
        assert shift.shift > 0
        assert shift.sensitivity == pytest.approx(-3e12, rel=0.01)


def test_kick_shifts_ignore_a_slow_drift():
    kicks = spread_kicks(6, 1e-15)
    time = np.arange(0.0, kicks[-1].center + 8 * PERIOD, STEP)
    # Frequency falls by 1e-4 over the run
    phase = 2 * math.pi * (time / PERIOD - 0.5e-4 * time ** 2 / (PERIOD * time[-1]))
    for kick in kicks:
        phase = phase + np.where(time > kick.center, 1e12 * kick.charge, 0.0)
    shifts = jitter.kick_shifts(time, np.sin(phase), kicks, settle_periods=2, window_periods=3)
    for shift in shifts:
        assert shift.sensitivity == pytest.approx(1e12, rel=0.05)


def test_kicks_too_close_fail():
    kicks = [jitter.Kick(10e-9, 1e-15, "op0"), jitter.Kick(13e-9, 1e-15, "op0")]
    time, values = ring_output(kicks, 30e-9, lambda phase: 1e12)
    with pytest.raises(jitter.JitterError, match="closer"):
        jitter.kick_shifts(time, values, kicks, settle_periods=2, window_periods=3)


def test_kick_without_waveform_after_fails():
    kicks = [jitter.Kick(10e-9, 1e-15, "op0")]
    time, values = ring_output(kicks, 11e-9, lambda phase: 1e12)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(time, values, kicks, settle_periods=2, window_periods=3)


def test_no_kicks_fail():
    time, values = ring_output([], 10e-9, lambda phase: 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(time, values, [], settle_periods=2, window_periods=3)


def test_node_capacitance_from_the_step():
    time = np.arange(0.0, 10e-9, STEP)
    values = 0.3 * np.sin(2 * math.pi * time / PERIOD)
    kick = jitter.Kick(5.3e-9, 2e-15, "op0")
    width = 20e-12
    values = values + np.clip((time - (kick.center - width / 2)) / width, 0, 1) * 2e-15 / 200e-15
    assert jitter.node_capacitance(time, values, kick, width, PERIOD) == pytest.approx(200e-15, rel=1e-3)
    with pytest.raises(jitter.JitterError):
        jitter.node_capacitance(time, values, jitter.Kick(5.3e-9, -2e-15, "op0"), width, PERIOD)


def test_isf_needs_enough_samples():
    with pytest.raises(jitter.JitterError):
        jitter.Isf([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], harmonics=2)
    with pytest.raises(jitter.JitterError):
        jitter.Isf([0.0, 1.0], [1.0], harmonics=0)


# Spectra and integrals

def test_integral_of_white_and_of_one_over_f_squared():
    freq = jitter.log_grid(1e3, 1e8)
    assert jitter.integrate(freq, np.full_like(freq, 4e-30), 1e4, 2.5e7) == pytest.approx(4e-30 * (2.5e7 - 1e4),
                                                                                          rel=1e-4)
    level = 1e-20 * (1e6 / freq) ** 2
    expected = 1e-20 * 1e12 * (1 / 1e4 - 1 / 2.5e7)
    assert jitter.integrate(freq, level, 1e4, 2.5e7) == pytest.approx(expected, rel=1e-4)


def test_integral_refuses_a_range_outside_the_data():
    freq = jitter.log_grid(1e4, 1e7)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(freq, np.ones_like(freq), 1e3, 1e6)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(freq, -np.ones_like(freq), 1e4, 1e6)


def test_white_and_flicker_split():
    freq = jitter.log_grid(1e3, 1e8, 10)
    white, flicker = jitter.white_and_flicker(freq, 3e-24 + 6e-17 / freq)
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert flicker == pytest.approx(6e-17, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.white_and_flicker(freq[::-1], 3e-24 + 6e-17 / freq)


def test_spectrum_continues_at_its_end_slopes():
    freq = np.array([1e3, 1e4, 1e5])
    spectrum = jitter.Spectrum(freq, 1e-10 / freq)
    assert spectrum(1e2) == pytest.approx(1e-12, rel=1e-9)
    assert spectrum(3e4) == pytest.approx(1e-10 / 3e4, rel=1e-9)
    assert spectrum(1e7) == pytest.approx(1e-17, rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.Spectrum(freq, np.array([1.0, 0.0, 1.0]))


def test_dbc_per_hz():
    # 1e-3 rad^2/Hz of phase at 1 GHz is -33 dBc/Hz
    density = 1e-3 / (2 * math.pi * 1e9) ** 2
    assert jitter.dbc_per_hz(density, 1e9) == pytest.approx(10 * math.log10(0.5e-3), abs=1e-9)


# Loop

def test_first_order_loop_bandwidth():
    fref, gain_step = 50e6, 0.01
    loop = jitter.BangBangLoop(beta=1e-12, integral=0.0, fref=fref)
    found = loop.bandwidth(gain=gain_step / 1e-12)
    # Exact half-power point of g z^-1 / (1 - (1 - g) z^-1)
    cosine = (1 + (1 - gain_step) ** 2 - 2 * gain_step ** 2) / (2 * (1 - gain_step))
    expected = math.acos(cosine) * fref / (2 * math.pi)
    assert found == pytest.approx(expected, rel=2e-3)
    assert found == pytest.approx(gain_step * fref / (2 * math.pi), rel=0.02)


def test_bandwidth_grows_with_the_step():
    loop_small = jitter.BangBangLoop(beta=3e-12, integral=0.0, fref=50e6)
    loop_large = jitter.BangBangLoop(beta=6e-12, integral=0.0, fref=50e6)
    gain = math.sqrt(2 / math.pi) / 150e-12
    assert loop_large.bandwidth(gain) == pytest.approx(2 * loop_small.bandwidth(gain), rel=0.05)


def test_loop_refuses_bad_settings():
    with pytest.raises(jitter.JitterError):
        jitter.BangBangLoop(beta=0.0, integral=0.0, fref=50e6)
    with pytest.raises(jitter.JitterError):
        jitter.BangBangLoop(beta=3e-12, integral=-1e-15, fref=50e6)


def test_sigma_with_a_white_reference():
    # The error lies just above the reference's own rms, the detector's
    # residual adding a little
    fref = 50e6
    loop = jitter.BangBangLoop(beta=1e-12, integral=0.0, fref=fref)
    reference_rms = 1e-12

    def reference(freq):
        return np.full_like(freq, 2 * reference_rms ** 2 / fref)

    sigma, gain = jitter.solve_sigma(loop, lambda freq: np.zeros_like(freq), reference, start=5e-12, limit=1e-9)
    assert gain == pytest.approx(math.sqrt(2 / math.pi) / sigma)
    assert reference_rms < sigma < 2 * reference_rms


def test_sigma_grows_with_oscillator_noise():
    fref = 50e6
    loop = jitter.BangBangLoop(beta=3e-12, integral=3e-15, fref=fref)

    def oscillator(scale):
        return lambda freq: scale * 1e-28 * (1e6 / freq) ** 2

    quiet, _ = jitter.solve_sigma(loop, oscillator(1.0), lambda f: np.zeros_like(f), start=5e-12, limit=1e-9)
    loud, _ = jitter.solve_sigma(loop, oscillator(4.0), lambda f: np.zeros_like(f), start=5e-12, limit=1e-9)
    # White frequency noise gives sigma in proportion to its level, less the integral path's help
    assert 3.0 < loud / quiet < 4.2


def test_shares_add_up():
    fref = 50e6
    loop = jitter.BangBangLoop(beta=3e-12, integral=3e-15, fref=fref)
    freq = jitter.log_grid(1e4, 2.5e7)
    gain = math.sqrt(2 / math.pi) / 8e-12
    densities = jitter.output_densities(
        loop, gain, freq,
        {"ring": lambda f: 1e-24 * (1e6 / f) ** 2},
        {"reference": lambda f: np.full_like(f, 2e-24 / fref)})
    parts = jitter.shares(freq, densities, 1e4, 2.5e7)
    total = math.sqrt(jitter.integrate(freq, sum(densities.values()), 1e4, 2.5e7))
    assert math.sqrt(sum(v ** 2 for v in parts.values())) == pytest.approx(total, rel=1e-9)
    assert set(parts) == {"ring", "reference", "quantisation"}


def test_ring_noise_is_high_passed_and_reference_low_passed():
    loop = jitter.BangBangLoop(beta=3e-12, integral=3e-15, fref=50e6)
    gain = math.sqrt(2 / math.pi) / 8e-12
    low_pass, high_pass = loop.responses(np.array([1e3, 2e7]), gain)
    assert low_pass[0] > 0.99 and high_pass[0] < 1e-3
    assert high_pass[1] > low_pass[1]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_nearest_bandwidth_in_either_order(order):
    bandwidths = [0.9e6, 1.7e6, 2.6e6, 4.1e6]
    options = [{"kp": 1 << k, "bandwidth": bandwidths[k]} for k in order]
    assert jitter.nearest_bandwidth(options, 2e6)["kp"] == 2
    assert jitter.nearest_bandwidth(options, 3e6)["kp"] == 4


def test_nearest_bandwidth_is_by_ratio():
    options = [{"kp": 2, "bandwidth": 0.32e6}, {"kp": 4, "bandwidth": 4.59e6}]
    assert jitter.nearest_bandwidth(options, 2e6)["kp"] == 4
    assert jitter.nearest_bandwidth(options[::-1], 2e6)["kp"] == 4


def test_nearest_bandwidth_needs_positive_bandwidths():
    with pytest.raises(jitter.JitterError):
        jitter.nearest_bandwidth([{"kp": 1, "bandwidth": 0.0}], 2e6)


def test_nearest_bandwidth_needs_options():
    with pytest.raises(jitter.JitterError):
        jitter.nearest_bandwidth([], 2e6)


# Ring figures

def test_frequency_after_a_start():
    time = np.arange(0.0, 20e-9, STEP)
    values = np.sin(2 * math.pi * time * 0.98e9)
    freq, first, last = jitter.frequency_after(time, values, 5e-9)
    assert freq == pytest.approx(0.98e9, rel=1e-6)
    assert first >= 5e-9 and last <= 20e-9
    with pytest.raises(jitter.JitterError):
        jitter.frequency_after(time, values, 19.5e-9)


def test_mean_between_limits():
    time = np.linspace(0.0, 10.0, 101)
    values = time.copy()
    assert jitter.mean_between(time, values, 2.0, 6.0) == pytest.approx(4.0)
    assert jitter.mean_between(time, values, 2.05, 2.15) == pytest.approx(2.1)
    with pytest.raises(jitter.JitterError):
        jitter.mean_between(time, values, 6.0, 2.0)
    with pytest.raises(jitter.JitterError):
        jitter.mean_between(time, values, -1.0, 2.0)


@pytest.mark.parametrize("falling", [False, True])
def test_before_crossing_either_way(falling):
    sweep = np.linspace(0.0, 1.8, 901)
    response = 1.8 / (1 + np.exp((sweep - 0.8301) / 0.01))
    if not falling:
        response = 1.8 - response
    found, level = jitter.before_crossing(sweep, response, 0.9)
    assert found == pytest.approx(0.830, abs=1e-9)
    assert (level > 0.9) == falling


def test_before_crossing_keeps_the_branch_before_a_jump():
    sweep = np.linspace(0.0, 1.8, 901)
    response = np.where(sweep < 1.1, 1.8 - 0.2 * sweep, 0.0)
    found, level = jitter.before_crossing(sweep, response, 0.9)
    assert found == pytest.approx(1.098, abs=1e-9)
    assert level == pytest.approx(1.8 - 0.2 * 1.098)


def test_before_crossing_needs_a_crossing():
    sweep = np.linspace(0.0, 1.8, 10)
    with pytest.raises(jitter.JitterError):
        jitter.before_crossing(sweep, np.zeros(10), 0.9)


def test_ring_coefficients_of_constant_noise():
    phases = 2 * math.pi * np.arange(12) / 12
    isf = jitter.Isf(phases, 1e12 + 3e12 * np.sin(phases), harmonics=1)
    white = np.full(12, 2e-23)
    flicker = np.full(12, 4e-16)
    thermal, flick = jitter.ring_coefficients(isf, phases, white, flicker)
    assert thermal == pytest.approx((1e24 + 9e24 / 2) * 2e-23, rel=1e-9)
    assert flick == pytest.approx(1e24 * 4e-16, rel=1e-9)


def test_ring_coefficients_weight_noise_by_phase():
    # Noise only where the sensitivity is high counts more than where it is low
    phases = 2 * math.pi * np.arange(8) / 8
    isf = jitter.Isf(phases, 1e12 * np.cos(phases) ** 2 + 1e10, harmonics=2)
    peak = np.where(np.cos(phases) ** 2 > 0.9, 1e-22, 0.0)
    trough = np.where(np.cos(phases) ** 2 < 0.1, 1e-22, 0.0)
    at_peak, _ = jitter.ring_coefficients(isf, phases, peak, np.zeros(8))
    at_trough, _ = jitter.ring_coefficients(isf, phases, trough, np.zeros(8))
    assert at_peak > 100 * at_trough


def test_ring_coefficients_refuse_uneven_phases():
    isf = jitter.Isf(np.linspace(0, 6, 9), np.ones(9), harmonics=1)
    with pytest.raises(jitter.JitterError):
        jitter.ring_coefficients(isf, np.array([0.0, 0.5, 1.0, 4.0]), np.ones(4), np.ones(4))
    with pytest.raises(jitter.JitterError):
        jitter.ring_coefficients(isf, 2 * math.pi * np.arange(4) / 4, -np.ones(4), np.ones(4))


def test_sigma_without_a_solution_fails():
    # Flicker frequency noise that the detector's falling gain cannot hold
    loop = jitter.BangBangLoop(beta=1e-12, integral=1e-15, fref=50e6)

    def oscillator(freq):
        return 1e-17 * (1e3 / freq) ** 3

    with pytest.raises(jitter.JitterError, match="no linear solution"):
        jitter.solve_sigma(loop, oscillator, lambda f: np.zeros_like(f), start=5e-12, limit=1e-9)


def test_gain_for_bandwidth_of_a_first_order_loop():
    loop = jitter.BangBangLoop(beta=2e-12, integral=0.0, fref=50e6)
    gain = jitter.gain_for_bandwidth(loop, 200e3)
    assert loop.bandwidth(gain) == pytest.approx(200e3, rel=1e-6)
    assert gain * 2e-12 == pytest.approx(2 * math.pi * 200e3 / 50e6, rel=0.03)
    with pytest.raises(jitter.JitterError):
        jitter.gain_for_bandwidth(loop, 30e6)


def test_error_sigma_of_white_frequency_noise():
    # First-order loop of corner B on white frequency noise c/f^2 gives c pi / (2 B),
    # and the detector residual through the low pass gives S_q B pi / 2
    fref = 50e6
    loop = jitter.BangBangLoop(beta=1e-12, integral=0.0, fref=fref)
    gain = 0.002 / 1e-12
    level = 1e-28 * 1e12
    found = jitter.error_sigma(loop, gain, lambda f: level / f ** 2, lambda f: np.zeros_like(f))
    corner = 0.002 * fref / (2 * math.pi)
    expected = math.sqrt(level * math.pi / (2 * corner) + jitter.QUANTISATION_SHARE * 2 / fref / gain ** 2
                         * corner * math.pi / 2)
    assert found == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("falling", [False, True])
def test_transition_gain_of_a_ramp(falling):
    sweep = np.linspace(0.0, 1.8, 1801)
    response = np.clip(0.9 + 12.0 * (sweep - 0.85), 0.0, 1.8)
    if falling:
        response = 1.8 - response
    assert jitter.transition_gain(sweep, response, 0.54, 1.26) == pytest.approx(12.0, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.transition_gain(sweep, np.zeros_like(sweep), 0.54, 1.26)


def test_integral_delay_turns_the_integral_term():
    fref = 50e6
    freq = np.array([1e6])
    z = np.exp(-2j * math.pi * freq / fref)
    short = jitter.BangBangLoop(beta=1e-12, integral=2e-15, fref=fref)
    long = jitter.BangBangLoop(beta=1e-12, integral=2e-15, fref=fref, integral_delay=4)
    proportional = 1e-12 * z / (1 - z)
    # Hand form of each integral term: integral * z^-d / (1 - z^-1)^2
    assert short.open_loop(freq, 1.0) == pytest.approx(proportional + 2e-15 * z ** 2 / (1 - z) ** 2)
    assert long.open_loop(freq, 1.0) == pytest.approx(proportional + 2e-15 * z ** 4 / (1 - z) ** 2)
    for bad in (0, 2.5, -1):
        with pytest.raises(jitter.JitterError):
            jitter.BangBangLoop(beta=1e-12, integral=2e-15, fref=fref, integral_delay=bad)


def one_pole(resistance, capacitance, freq):
    return resistance ** 2 / (1 + (2 * math.pi * freq * resistance * capacitance) ** 2)


def test_filter_thermal_of_one_pole():
    freq = np.logspace(3, 8, 51)
    resistance, density = jitter.filter_thermal(freq, one_pole(46.5e6, 0.85e-12, freq), 300.15)
    assert resistance == pytest.approx(46.5e6, rel=1e-6)
    # 4kTR below the pole, and kT/C over all frequencies
    assert density[0] == pytest.approx(4 * 1.380649e-23 * 300.15 * 46.5e6 / (1 + (2 * math.pi * 1e3 * 46.5e6 * 0.85e-12) ** 2))
    fine = np.logspace(-3, 12, 3001)
    _, wide = jitter.filter_thermal(fine, one_pole(46.5e6, 0.85e-12, fine), 300.15)
    assert float(np.sum(0.5 * (wide[1:] + wide[:-1]) * np.diff(fine))) == pytest.approx(1.380649e-23 * 300.15 / 0.85e-12, rel=0.02)


def test_filter_thermal_scales_with_temperature_and_resistance():
    freq = np.logspace(3, 8, 51)
    _, cold = jitter.filter_thermal(freq, one_pole(40e6, 0.85e-12, freq), 233.15)
    _, hot = jitter.filter_thermal(freq, one_pole(80e6, 0.85e-12, freq), 466.3)
    # above both poles the density goes as T / (R C^2 f^2): the hotter, larger R gives the same
    assert hot[-1] == pytest.approx(cold[-1], rel=1e-3)
    assert hot[0] > 2 * cold[0]


@pytest.mark.parametrize("kelvin", [0, -10, float("nan")])
def test_filter_thermal_refuses_a_bad_temperature(kelvin):
    freq = np.logspace(3, 8, 51)
    with pytest.raises(jitter.JitterError):
        jitter.filter_thermal(freq, one_pole(46.5e6, 0.85e-12, freq), kelvin)


def test_filter_thermal_refuses_a_node_without_one_pole():
    freq = np.logspace(3, 8, 51)
    # a resonance near the lowest points is not one resistor into a capacitor
    bumpy = one_pole(46.5e6, 0.85e-12, freq) * (1 + 0.5 * np.sin(freq / 300.0))
    with pytest.raises(jitter.JitterError):
        jitter.filter_thermal(freq, bumpy, 300.15)
    with pytest.raises(jitter.JitterError):
        jitter.filter_thermal(freq[:2], one_pole(46.5e6, 0.85e-12, freq[:2]), 300.15)
    with pytest.raises(jitter.JitterError):
        jitter.filter_thermal(freq, np.full_like(freq, np.nan), 300.15)

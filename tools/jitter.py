"""Random-jitter estimate: impulse sensitivity, noise spectra and the bang-bang loop."""

import math
from typing import NamedTuple

import numpy as np

# Residual of a sign detector on a Gaussian error, as a share of its unit power
QUANTISATION_SHARE = 1.0 - 2.0 / math.pi


class JitterError(ValueError):
    pass


class Kick(NamedTuple):
    center: float
    charge: float
    node: str


class KickShift(NamedTuple):
    kick: Kick
    phase: float
    shift: float
    period: float

    @property
    def sensitivity(self):
        """Phase advance per injected charge, in rad/C."""
        return -2.0 * math.pi * self.shift / self.period / self.kick.charge


def check_series(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise JitterError(f"{what}: time and values must be equal 1-D series of 3 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise JitterError(f"{what}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise JitterError(f"{what}: time does not increase")
    return time, values


def zero_crossings(time, values, rising=True):
    """Times where the signal crosses zero in one direction, linearly interpolated."""
    time, values = check_series(time, values, "crossings")
    before, after = values[:-1], values[1:]
    if rising:
        found = np.flatnonzero((before < 0) & (after >= 0))
    else:
        found = np.flatnonzero((before > 0) & (after <= 0))
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def kick_shifts(time, difference, kicks, settle_periods, window_periods):
    """Phase shift that each kick leaves on a differential ring output.

    Around each kick, the crossings of the window before it and of the window
    that starts `settle_periods` after it are fitted with one period and two
    offsets. The shift is the second offset less the first, so a slow drift of
    the ring's frequency does not enter.
    """
    if not kicks:
        raise JitterError("no kicks")
    rising = zero_crossings(time, difference, rising=True)
    falling = zero_crossings(time, difference, rising=False)
    if rising.size < 4 or falling.size < 4:
        raise JitterError("the ring output has too few crossings")
    period = float(np.median(np.diff(rising)))
    ordered = sorted(kicks, key=lambda kick: kick.center)
    for first, second in zip(ordered, ordered[1:]):
        if second.center - first.center < (settle_periods + window_periods) * period:
            raise JitterError(f"kicks at {first.center:.4g} s and {second.center:.4g} s are closer than "
                              f"{settle_periods + window_periods} periods")

    results = []
    for kick in ordered:
        before_start = kick.center - window_periods * period
        after_start = kick.center + settle_periods * period
        after_stop = after_start + window_periods * period
        rows, targets = [], []
        counts = [0, 0]
        for edge_index, edges in enumerate((rising, falling)):
            anchor = None
            for side, start, stop in ((0, before_start, kick.center), (1, after_start, after_stop)):
                chosen = edges[(edges >= start) & (edges < stop)]
                counts[side] += chosen.size
                for edge in chosen:
                    if anchor is None:
                        anchor = edge
                    cycle = round((edge - anchor) / period)
                    rows.append([cycle, edge_index == 0, edge_index == 1, side])
                    targets.append(edge - anchor)
            if anchor is None:
                raise JitterError(f"kick at {kick.center:.4g} s: no crossings around it")
        if min(counts) < 4:
            raise JitterError(f"kick at {kick.center:.4g} s: {counts[0]} crossings before and "
                              f"{counts[1]} after, need 4 each")
        matrix = np.array(rows, dtype=float)
        solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
        local_period, shift = float(solution[0]), float(solution[3])

        # Phase of the kick from the last rising crossing before it
        earlier = rising[rising <= kick.center]
        if earlier.size == 0:
            raise JitterError(f"kick at {kick.center:.4g} s comes before the first rising crossing")
        phase = 2.0 * math.pi * ((kick.center - earlier[-1]) / local_period % 1.0)
        results.append(KickShift(kick, phase, shift, local_period))
    return results


def node_capacitance(time, values, kick, width, period):
    """Node capacitance from the voltage step of one kick against the cycle before."""
    time, values = check_series(time, values, "node capacitance")
    after = kick.center + width / 2
    if after - period < time[0] or after > time[-1]:
        raise JitterError(f"kick at {kick.center:.4g} s: no cycle before it in the waveform")
    step = np.interp(after, time, values) - np.interp(after - period, time, values)
    step -= np.interp(kick.center - width / 2, time, values) - np.interp(kick.center - width / 2 - period,
                                                                         time, values)
    if step == 0 or np.sign(step) != np.sign(kick.charge):
        raise JitterError(f"kick at {kick.center:.4g} s: the node stepped {step:.3g} V against "
                          f"{kick.charge:.3g} C")
    return kick.charge / step


class Isf:
    """Impulse sensitivity as a Fourier series in the phase, in the unit of its samples."""

    def __init__(self, phases, values, harmonics):
        phases = np.asarray(phases, dtype=float)
        values = np.asarray(values, dtype=float)
        if phases.shape != values.shape or phases.ndim != 1:
            raise JitterError("isf: phases and values differ in shape")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
            raise JitterError("isf: non-finite sample")
        unknowns = 2 * harmonics + 1
        if phases.size < unknowns + 2:
            raise JitterError(f"isf: {phases.size} samples for {unknowns} coefficients")
        matrix = self.basis(phases, harmonics)
        self.coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        self.harmonics = harmonics
        self.residual = float(np.sqrt(np.mean((matrix @ self.coefficients - values) ** 2)))

    @staticmethod
    def basis(phases, harmonics):
        columns = [np.ones_like(phases)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * phases), np.sin(order * phases)]
        return np.column_stack(columns)

    def __call__(self, phases):
        phases = np.asarray(phases, dtype=float)
        return self.basis(np.atleast_1d(phases), self.harmonics) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(math.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))


def check_spectrum(freq, psd, what):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise JitterError(f"{what}: frequency and density must be equal 1-D series of 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise JitterError(f"{what}: non-finite sample")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise JitterError(f"{what}: frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise JitterError(f"{what}: negative density")
    return freq, psd


def white_and_flicker(freq, psd):
    """Fit a density as white + flicker / f; return both coefficients (flicker at 1 Hz).

    The fit weights every point by its own level, so the low and high ends
    count alike.
    """
    freq, psd = check_spectrum(freq, psd, "white and flicker")
    if np.any(psd == 0):
        raise JitterError("white and flicker: zero density")
    matrix = np.column_stack([np.ones_like(freq), 1.0 / freq]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(freq), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


class Spectrum:
    """A sampled density, interpolated in log-log and continued at its end slopes."""

    def __init__(self, freq, psd, what="spectrum"):
        self.freq, self.psd = check_spectrum(freq, psd, what)
        if np.any(self.psd == 0):
            raise JitterError(f"{what}: zero density")
        self.log_freq = np.log(self.freq)
        self.log_psd = np.log(self.psd)

    def __call__(self, freq):
        log_freq = np.log(np.asarray(freq, dtype=float))
        value = np.interp(log_freq, self.log_freq, self.log_psd)
        for end, inner, mask in ((0, 1, log_freq < self.log_freq[0]), (-1, -2, log_freq > self.log_freq[-1])):
            slope = (self.log_psd[end] - self.log_psd[inner]) / (self.log_freq[end] - self.log_freq[inner])
            value = np.where(mask, self.log_psd[end] + slope * (log_freq - self.log_freq[end]), value)
        return np.exp(value)


def integrate(freq, psd, low, high):
    """Integral of a sampled density from low to high, trapezoidal in log frequency."""
    freq, psd = check_spectrum(freq, psd, "integrate")
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-12):
        raise JitterError(f"integrate: {low:.4g} to {high:.4g} Hz lies outside {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-300))))
    integrand = values * grid
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(grid))))


def log_grid(low, high, per_decade=200):
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


class BangBangLoop:
    """Linearised bang-bang loop in one reference cycle's time.

    `beta` is the proportional phase step in seconds per cycle for one
    decision, `integral` the phase slope in seconds per cycle that one
    decision adds to the integral path, and `integral_delay` the cycles from
    a decision to the first phase that its integral step moves.
    """

    def __init__(self, beta, integral, fref, integral_delay=2):
        if not (beta > 0 and integral >= 0 and fref > 0):
            raise JitterError(f"loop: beta {beta!r}, integral {integral!r}, fref {fref!r} are not usable")
        if integral_delay != int(integral_delay) or integral_delay < 1:
            raise JitterError(f"loop: integral delay {integral_delay!r} is not a whole number of cycles")
        self.beta, self.integral, self.fref = beta, integral, fref
        self.integral_delay = int(integral_delay)

    def open_loop(self, freq, gain):
        """Open-loop gain at these frequencies for a detector gain in 1/s."""
        delay = np.exp(-2j * math.pi * np.asarray(freq, dtype=float) / self.fref)
        accumulate = 1.0 / (1.0 - delay)
        return gain * (self.beta * delay * accumulate
                       + self.integral * delay ** self.integral_delay * accumulate ** 2)

    def responses(self, freq, gain):
        """Closed-loop input-to-output (low pass) and oscillator-to-output (high pass)."""
        loop = self.open_loop(freq, gain)
        return np.abs(loop / (1 + loop)) ** 2, np.abs(1 / (1 + loop)) ** 2

    def bandwidth(self, gain, points=4000):
        """First frequency where the low-pass response falls to half power."""
        freq = log_grid(self.fref * 1e-6, self.fref / 2, points // 6)
        low_pass, _ = self.responses(freq, gain)
        below = np.flatnonzero(low_pass < 0.5)
        if below.size == 0 or below[0] == 0:
            raise JitterError(f"loop: no half-power point below {self.fref / 2:.4g} Hz")
        index = below[0]
        # Interpolate in log frequency between the two points around the crossing
        x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
        y0, y1 = low_pass[index - 1] - 0.5, low_pass[index] - 0.5
        return float(math.exp(x0 + (x1 - x0) * y0 / (y0 - y1)))


def quantisation_density(gain, fref):
    """One-sided density of the detector's residual, referred to its input, in s^2/Hz."""
    return QUANTISATION_SHARE * 2.0 / fref / gain ** 2


def error_sigma(loop, gain, oscillator, reference):
    """Rms phase error at the detector for a given detector gain in 1/s.

    `oscillator` and `reference` are one-sided phase densities in s^2/Hz
    (callables of frequency). The error is integrated up to half the
    reference rate, the sign detector adding its own residual.
    """
    freq = log_grid(loop.fref * 1e-7, loop.fref / 2)
    low_pass, high_pass = loop.responses(freq, gain)
    density = ((oscillator(freq) + reference(freq)) * high_pass
               + quantisation_density(gain, loop.fref) * low_pass)
    found = math.sqrt(integrate(freq, density, freq[0], freq[-1]))
    if not math.isfinite(found) or found <= 0:
        raise JitterError("the error integral is not finite")
    return found


def solve_sigma(loop, oscillator, reference, start, limit, iterations=200, tolerance=1e-7):
    """Rms phase error at the detector and the detector gain that it implies.

    The gain is sqrt(2/pi)/sigma. An error that grows past `limit` means
    that the linearised loop holds no solution: the detector's gain falls
    faster than the error it must hold.
    """
    if not 0 < start < limit:
        raise JitterError("solve_sigma: start must be positive and below the limit")
    sigma = start
    for _ in range(iterations):
        found = error_sigma(loop, math.sqrt(2.0 / math.pi) / sigma, oscillator, reference)
        # Step halfway (in log) to avoid an oscillating iteration
        following = math.sqrt(sigma * found)
        if following > limit:
            raise JitterError(f"the phase error grows past {limit:.3g} s, so the loop "
                              f"holds no linear solution")
        if abs(following - sigma) <= tolerance * sigma:
            return following, math.sqrt(2.0 / math.pi) / following
        sigma = following
    raise JitterError(f"solve_sigma: no convergence in {iterations} iterations (last {sigma:.4g} s)")


def gain_for_bandwidth(loop, target, iterations=200):
    """Detector gain in 1/s that gives the loop this bandwidth, by bisection in log."""
    low, high = 1e-4 / loop.beta, 0.5 / loop.beta
    if not loop.bandwidth(low) < target < loop.bandwidth(high):
        raise JitterError(f"no detector gain gives {target:.4g} Hz")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if loop.bandwidth(middle) < target:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def output_densities(loop, gain, freq, oscillator_sources, reference_sources):
    """Output phase density of every source through the loop, in s^2/Hz."""
    low_pass, high_pass = loop.responses(freq, gain)
    out = {}
    for name, density in oscillator_sources.items():
        out[name] = density(freq) * high_pass
    for name, density in reference_sources.items():
        out[name] = density(freq) * low_pass
    out["quantisation"] = quantisation_density(gain, loop.fref) * low_pass * np.ones_like(freq)
    return out


def shares(freq, densities, low, high):
    """Rms jitter of every source from low to high, in s; their squares add to the total's."""
    return {name: math.sqrt(integrate(freq, density, low, high)) for name, density in densities.items()}


def nearest_bandwidth(options, target):
    """The option whose bandwidth is nearest the target by ratio; the smaller gain on a tie."""
    if not options:
        raise JitterError("no loop options")
    if target <= 0 or any(option["bandwidth"] <= 0 for option in options):
        raise JitterError("bandwidths and target must be positive")
    return min(options, key=lambda option: (abs(math.log(option["bandwidth"] / target)), option["kp"]))


def dbc_per_hz(phase_density_s2, carrier):
    """Single-sideband phase noise in dBc/Hz from a time-jitter density in s^2/Hz."""
    return 10.0 * np.log10(0.5 * (2.0 * math.pi * carrier) ** 2 * np.asarray(phase_density_s2))


def frequency_after(time, difference, start):
    """Mean frequency over the whole periods of a differential output after `start`."""
    rising = zero_crossings(time, difference, rising=True)
    rising = rising[rising >= start]
    if rising.size < 3:
        raise JitterError(f"{rising.size} rising crossings after {start:.4g} s, need 3")
    return (rising.size - 1) / (rising[-1] - rising[0]), float(rising[0]), float(rising[-1])


def mean_between(time, values, start, stop):
    """Time average of a sampled signal from start to stop, trapezoidal."""
    time, values = check_series(time, values, "mean")
    if not time[0] <= start < stop <= time[-1]:
        raise JitterError(f"mean: {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, values)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (stop - start))


def before_crossing(sweep, values, level):
    """The last sweep point before the response first crosses a level, and the response there.

    A stage with hysteresis jumps at its trip, so the point before the jump
    is the one still on the branch that switches.
    """
    sweep, values = check_series(sweep, values, "sweep")
    above = values >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if change.size == 0:
        raise JitterError(f"the response never crosses {level:.4g}")
    return float(sweep[change[0]]), float(values[change[0]])


def ring_coefficients(sensitivity, phases, white, flicker):
    """Phase-slope noise that one node's devices give through its sensitivity.

    `sensitivity` gives rad/C at a phase; `white` (A^2/Hz) and `flicker`
    (A^2, the coefficient of 1/f) are the node's noise current at the
    evenly spaced `phases`. Returns the white level and the flicker
    coefficient of the phase slope, in rad^2/s^2/Hz and rad^2/s^2. Flicker is
    taken as one slow process whose amplitude follows the cycle, so it
    adds coherently over the phases.
    """
    phases = np.asarray(phases, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if phases.ndim != 1 or phases.size < 4 or white.shape != phases.shape or flicker.shape != phases.shape:
        raise JitterError("ring coefficients: need 4 or more phases with one white and one flicker value each")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white + flicker)):
        raise JitterError("ring coefficients: negative or non-finite noise")
    ordered = np.sort(phases % (2 * math.pi))
    steps = np.append(np.diff(ordered), ordered[0] + 2 * math.pi - ordered[-1])
    if np.max(np.abs(steps - 2 * math.pi / phases.size)) > 1e-6:
        raise JitterError("ring coefficients: phases are not evenly spread over one period")
    gain = sensitivity(phases)
    return float(np.mean(gain ** 2 * white)), float(np.mean(gain * np.sqrt(flicker)) ** 2)


def transition_gain(sweep, values, low, high):
    """Large-signal gain of a switching stage: output change over input change between two levels."""
    sweep, values = check_series(sweep, values, "sweep")
    points = []
    for level in (low, high):
        above = values >= level
        change = np.flatnonzero(above[1:] != above[:-1])
        if change.size == 0:
            raise JitterError(f"the response never crosses {level:.4g}")
        index = change[0]
        share = (level - values[index]) / (values[index + 1] - values[index])
        points.append(sweep[index] + share * (sweep[index + 1] - sweep[index]))
    if points[1] == points[0]:
        return float("inf")
    return abs((high - low) / (points[1] - points[0]))


BOLTZMANN = 1.380649e-23


def filter_thermal(freq, impedance_sq, kelvin, fit_points=4, fit_tolerance=0.05):
    """Thermal noise at a node fed through a series resistor from a stiff source.

    The resistor's noise current 4kT/R flows into the node's impedance Z(f), so
    the node sees 4kT |Z|^2 / R. R is Z's low-frequency limit, from a fit of
    1/|Z|^2 = 1/R^2 + (f / (R fp))^2 (one pole) over the lowest points; the
    fit must hold there within fit_tolerance. Returns R and the density in V^2/Hz.
    """
    freq, impedance_sq = check_spectrum(freq, impedance_sq, "filter impedance")
    if not kelvin > 0:
        raise JitterError(f"filter thermal: temperature {kelvin} K is not positive")
    if freq.size < fit_points or fit_points < 3:
        raise JitterError(f"filter thermal: {freq.size} points, at least {max(fit_points, 3)} needed for the fit")
    if np.any(impedance_sq == 0):
        raise JitterError("filter thermal: zero impedance")
    low_f, low_z = freq[:fit_points], impedance_sq[:fit_points]
    matrix = np.column_stack([np.ones(fit_points), low_f ** 2])
    (intercept, slope), *_ = np.linalg.lstsq(matrix, 1.0 / low_z, rcond=None)
    if intercept <= 0 or slope < 0:
        raise JitterError("filter thermal: the lowest points do not fit one pole")
    fitted = 1.0 / (intercept + slope * low_f ** 2)
    if np.max(np.abs(fitted / low_z - 1)) > fit_tolerance:
        raise JitterError("filter thermal: the lowest points depart from one pole by more than "
                          f"{fit_tolerance:.0%}")
    resistance = 1.0 / math.sqrt(intercept)
    return resistance, 4 * BOLTZMANN * kelvin * impedance_sq / resistance

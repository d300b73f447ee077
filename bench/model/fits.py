"""Step responses and tuning curves of the model fit."""

import itertools
import math

import numpy as np


class FitError(ValueError):
    pass


def check_samples(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise FitError(f"{what}: time and values must be equal 1-D series of 3 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise FitError(f"{what}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise FitError(f"{what}: time does not increase")
    return time, values


def rising_edges(time, difference):
    """Rising zero crossings of a differential output, linearly interpolated."""
    time, difference = check_samples(time, difference, "edges")
    found = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    share = difference[found] / (difference[found] - difference[found + 1])
    return time[found] + share * (time[found + 1] - time[found])


def period_means(edges, time=None, values=None):
    """Start, stop and frequency of each whole period, and the mean of a signal over each.

    The frequency of a period is the mean of the instantaneous frequency over
    it, so a step response fitted to it needs no correction for the averaging.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FitError("periods: edges must be 2 or more increasing times")
    starts, stops = edges[:-1], edges[1:]
    result = {"start": starts, "stop": stops, "freq": 1.0 / (stops - starts)}
    if values is not None:
        time, values = check_samples(time, values, "period means")
        if starts[0] < time[0] or stops[-1] > time[-1]:
            raise FitError("period means: the periods reach outside the waveform")
        grid = np.union1d(time, edges)
        level = np.interp(grid, time, values)
        integral = np.concatenate([[0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))])
        at = integral[np.searchsorted(grid, edges)]
        result["mean"] = np.diff(at) / (stops - starts)
    return result


def window_frequency(edges, start, stop):
    """Mean frequency over the whole periods between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4:
        raise FitError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns holds {inside.size} edges, need 4")
    return (inside.size - 1) / (inside[-1] - inside[0])


def _solve(elapsed, phase, taus, fixed_share=False):
    """Least-squares change and lag shares for given time constants, fitted to the phase.

    The phase after the switch is change (t - sum share_k tau_k (1 - exp(-t / tau_k))).
    fixed_share holds one share at 1.
    """
    lost = [tau * -np.expm1(-elapsed / tau) if tau > 0 else np.zeros_like(elapsed) for tau in taus]
    if fixed_share:
        basis = elapsed - lost[0]
        change = float(basis @ phase / (basis @ basis))
        return float(np.sum((phase - change * basis) ** 2)), change, [1.0]
    basis = np.column_stack([elapsed] + [-part for part in lost])
    coefficients, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    residual = float(np.sum((phase - basis @ coefficients) ** 2))
    change = float(coefficients[0])
    shares = [float(q) / change if change else 0.0 for q in coefficients[1:]]
    return residual, change, shares


def _golden(cost, low, high, rounds=50):
    """Minimum of a cost over log time constant between low and high."""
    ratio = (math.sqrt(5) - 1) / 2
    low, high = math.log(low), math.log(high)
    for _ in range(rounds):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if cost(math.exp(first)) < cost(math.exp(second)):
            high = second
        else:
            low = first
    return math.exp(0.5 * (low + high))


# A fit whose settled change is under this many times the scatter before the
# switch has no step to fit
LEAST_STEP_NOISE = 10.0
# A further time constant is tried only where the fit leaves an rms phase
# error above 0.1% of the change over one period, and kept where it cuts the
# residual by a fifth
MORE_TERMS_FLOOR = 1e-3
MORE_TERMS_GAIN = 1.25
MOST_TERMS = 3
GRID = 120
REFINED_SETS = 5
# Further terms must settle within the run, three time constants at least,
# since a slow pair of opposite shares would only describe its window
SETTLED_SPANS = 3
REFINE_ROUNDS = 5
# A share far above the whole step only fits the shape within one period,
# which the periods cannot show
SHARE_LIMIT = 2.0


def step_response(start, stop, values, switch, before_min=3, after_min=6, before_last=None, terms=1):
    """Fit a step at `switch` with a part that follows at once and parts that lag.

    The values are means over the periods [start, stop). The response is
    before + change (1 - sum share_k exp(-(t - switch) / tau_k)) with up to
    `terms` terms, fitted to its integral at the end of every period (the
    phase, for a frequency), since the loop sees the phase that a lag costs
    and not its shape within a period. Time constants start at a tenth of a period, and a single
    share is held at most 1, since a longer lag with a share above 1 fits a
    response shorter than one period equally well. Further terms keep each
    share within SHARE_LIMIT and their time constants within a third of the
    time after the switch. The period that holds the switch counts with
    its part after the switch, so that a lag within it still shows in the
    phase. `before_last` takes the level before the switch from that many
    periods only. The rms error is that of the phase. The result lists the terms by time constant, padded with
    zeros to `terms`.
    """
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (start.shape == stop.shape == values.shape) or start.ndim != 1:
        raise FitError("step fit: start, stop and values must be equal 1-D series")
    if not (np.all(np.isfinite(start)) and np.all(np.isfinite(stop)) and np.all(np.isfinite(values))):
        raise FitError("step fit: non-finite sample")
    if np.any(stop <= start) or np.any(np.diff(start) <= 0):
        raise FitError("step fit: periods must be increasing and of positive length")
    if terms not in range(1, MOST_TERMS + 1):
        raise FitError(f"step fit: {terms} terms, 1 to {MOST_TERMS} allowed")
    before = values[stop <= switch]
    if before_last:
        before = before[-before_last:]
    after = stop > switch
    if before.size < before_min:
        raise FitError(f"step fit: {before.size} periods before the switch, need {before_min}")
    if np.count_nonzero(after) < after_min:
        raise FitError(f"step fit: {np.count_nonzero(after)} periods after the switch, need {after_min}")
    level = float(np.mean(before))
    start, stop, rise = start[after], stop[after], values[after] - level
    span = stop[-1] - switch

    # Phase (the integral of the change) at the end of every period. The
    # period that holds the switch adds its whole change, which the model
    # has only from the switch on.
    elapsed = stop - switch
    phase = np.cumsum(rise * (stop - start))
    floor = MORE_TERMS_FLOOR * float(np.mean(stop - start))
    taus = np.geomspace(0.1 * (stop[-1] - start[-1]), 3 * span, GRID)

    # One term: coarse grid, then a golden-section search about the best point
    def single(fixed):
        costs = [_solve(elapsed, phase, [tau], fixed)[0] for tau in taus]
        index = int(np.argmin(costs))
        tau = _golden(lambda t: _solve(elapsed, phase, [t], fixed)[0],
                      taus[max(index - 1, 0)], taus[min(index + 1, GRID - 1)])
        return (*_solve(elapsed, phase, [tau], fixed), [tau], index == GRID - 1)

    residual, change, shares, found, at_top = single(False)
    if shares[0] > 1.0:
        residual, change, shares, found, at_top = single(True)

    # More terms: every set on a coarser grid, then each refined in turn,
    # within the share limits
    def bounded(chosen):
        if max(chosen) > span / SETTLED_SPANS:
            return math.inf
        fitted = _solve(elapsed, phase, chosen)
        if abs(sum(fitted[2])) > SHARE_LIMIT or any(abs(share) > SHARE_LIMIT for share in fitted[2]):
            return math.inf
        return fitted[0]

    coarse = taus[taus <= span / SETTLED_SPANS][::6]
    for count in range(2, terms + 1):
        if rise.size < 4 * count or math.sqrt(residual / rise.size) <= floor * abs(change):
            break
        sets = list(itertools.combinations(coarse, count))
        costs = [bounded(chosen) for chosen in sets]
        if not math.isfinite(min(costs)):
            break

        # Refine the few best sets, since the residual has local minima
        best = None
        for index in np.argsort(costs)[:REFINED_SETS]:
            if not math.isfinite(costs[index]):
                break
            chosen = list(sets[index])
            for _ in range(REFINE_ROUNDS):
                for k in range(count):
                    def cost(tau, k=k):
                        trial = list(chosen)
                        trial[k] = tau
                        return bounded(trial)
                    chosen[k] = _golden(cost, chosen[k] / 4, chosen[k] * 4, rounds=30)
            if best is None or bounded(chosen) < bounded(best):
                best = chosen
        chosen = best
        chosen.sort()
        if bounded(chosen) * MORE_TERMS_GAIN >= residual:
            break
        residual, change, shares = _solve(elapsed, phase, chosen)
        found, at_top = chosen, False

    scatter = float(np.std(before))
    if change == 0 or abs(change) <= LEAST_STEP_NOISE * scatter:
        raise FitError(f"step fit: the settled change {change:.4g} is within the scatter {scatter:.3g} "
                       f"before the switch")
    if at_top and abs(shares[0]) > 0.05:
        raise FitError(f"step fit: the response has not settled {span * 1e9:.1f} ns after the switch")
    found, shares = list(found), list(shares)
    while len(found) < terms:
        found.append(0.0)
        shares.append(0.0)
    return {"before": level, "change": change, "shares": shares, "taus": found,
            "rms": math.sqrt(residual / rise.size), "scatter": scatter}


def check_curve(codes, freqs, what="curve"):
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.ndim != 1 or codes.shape != freqs.shape or codes.size < 2:
        raise FitError(f"{what}: two or more codes needed, each with one frequency")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise FitError(f"{what}: a frequency is missing or not positive")
    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if np.any(np.diff(codes) <= 0):
        raise FitError(f"{what}: a code is measured twice")
    if np.any(np.diff(freqs) <= 0):
        raise FitError(f"{what}: the frequency does not rise with the code")
    return codes, freqs


def curve_frequency(codes, freqs, code):
    """Frequency of a band at a code, linear between measured codes and beyond the ends."""
    codes, freqs = check_curve(codes, freqs)
    segment = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
    slope = (freqs[segment + 1] - freqs[segment]) / (codes[segment + 1] - codes[segment])
    return float(freqs[segment] + slope * (code - codes[segment]))


def curve_code(codes, freqs, target):
    """Code, not rounded, at which a band's curve gives the target, extended beyond the ends."""
    codes, freqs = check_curve(codes, freqs)
    if not math.isfinite(target) or target <= 0:
        raise FitError(f"curve: target {target} is not a frequency")
    segment = int(np.clip(np.searchsorted(freqs, target) - 1, 0, codes.size - 2))
    slope = (freqs[segment + 1] - freqs[segment]) / (codes[segment + 1] - codes[segment])
    return float(codes[segment] + (target - freqs[segment]) / slope)

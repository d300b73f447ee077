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


def _lag_shape(start, stop, switch, tau):
    """Mean of exp(-(t - switch) / tau) after the switch over each period, zero before it."""
    if tau <= 0:
        return np.zeros_like(start)
    begin = np.maximum(start, switch)
    return tau / (stop - start) * np.exp(-(begin - switch) / tau) * -np.expm1(-(stop - begin) / tau)


def _solve(start, stop, rise, switch, taus, fixed_share=False):
    """Least-squares change and lagged parts for given time constants; fixed_share holds one part at the whole change."""
    after = (stop - np.maximum(start, switch)) / (stop - start)
    shapes = [_lag_shape(start, stop, switch, tau) for tau in taus]
    if fixed_share:
        basis = after - shapes[0]
        change = float(basis @ rise / (basis @ basis))
        return float(np.sum((rise - change * basis) ** 2)), change, [1.0]
    basis = np.column_stack([after] + shapes)
    coefficients, *_ = np.linalg.lstsq(basis, rise, rcond=None)
    residual = float(np.sum((rise - basis @ coefficients) ** 2))
    change = float(coefficients[0])
    shares = [-float(q) / change if change else 0.0 for q in coefficients[1:]]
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
# A further time constant is tried only where the fit leaves an rms error
# above 0.1% of the change, and kept where it cuts the residual by a fifth
MORE_TERMS_FLOOR = 1e-3
MORE_TERMS_GAIN = 1.25
MOST_TERMS = 3
GRID = 120
REFINED_SETS = 5
REFINE_ROUNDS = 5
# A share far above the whole step only fits the shape within one period,
# which the periods cannot show
SHARE_LIMIT = 2.0


def step_response(start, stop, values, switch, before_min=3, after_min=6, before_last=None, terms=1):
    """Fit a step at `switch` with a part that follows at once and parts that lag.

    The values are means over the periods [start, stop). The response is
    before + change (1 - sum share_k exp(-(t - switch) / tau_k)) with up to
    `terms` terms. Time constants start at a tenth of a period, and a single
    share is held at most 1, since a longer lag with a share above 1 fits a
    response shorter than one period equally well. Further terms keep each
    share within SHARE_LIMIT. The period that holds the switch counts with
    its part after the switch, so that a lag within it still shows in the
    phase. `before_last` takes the level before the switch from that many
    periods only. The result lists the terms by time constant, padded with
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
    taus = np.geomspace(0.1 * (stop[-1] - start[-1]), 3 * span, GRID)

    # One term: coarse grid, then a golden-section search about the best point
    def single(fixed):
        costs = [_solve(start, stop, rise, switch, [tau], fixed)[0] for tau in taus]
        index = int(np.argmin(costs))
        tau = _golden(lambda t: _solve(start, stop, rise, switch, [t], fixed)[0],
                      taus[max(index - 1, 0)], taus[min(index + 1, GRID - 1)])
        return (*_solve(start, stop, rise, switch, [tau], fixed), [tau], index == GRID - 1)

    residual, change, shares, found, at_top = single(False)
    if shares[0] > 1.0:
        residual, change, shares, found, at_top = single(True)

    # More terms: every set on a coarser grid, then each refined in turn,
    # within the share limits
    def bounded(chosen):
        fitted = _solve(start, stop, rise, switch, chosen)
        if abs(sum(fitted[2])) > SHARE_LIMIT or any(abs(share) > SHARE_LIMIT for share in fitted[2]):
            return math.inf
        return fitted[0]

    coarse = taus[::6]
    for count in range(2, terms + 1):
        if rise.size < 4 * count or math.sqrt(residual / rise.size) <= MORE_TERMS_FLOOR * abs(change):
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
        if bounded(chosen) * MORE_TERMS_GAIN >= residual or chosen[-1] >= taus[-1]:
            break
        residual, change, shares = _solve(start, stop, rise, switch, chosen)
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

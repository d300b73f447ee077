"""Divider speed sweep"""

from div.counts import CountError

# Input frequencies as multiples of the ring's top frequency
FIRST = 1.10
COARSE = 0.20
RESOLUTION = 0.05
LOWEST = 0.50
HIGHEST = 3.00


def bracket(results):
    """Highest passing ratio below the lowest failing one, and that failing ratio.

    results maps each swept ratio to True where every count was right. A
    pass above a failure does not count, so the margin never rests on a
    point beyond the first frequency that miscounted. Either side is None
    when no point of that kind was run.
    """
    for ratio, passed in results.items():
        if not isinstance(passed, bool):
            raise CountError(f"sweep point {ratio} has no pass or fail")
        if not ratio > 0:
            raise CountError(f"sweep point {ratio} is not a positive ratio")
    failed = [ratio for ratio, passed in results.items() if not passed]
    lowest_fail = min(failed) if failed else None
    passed = [ratio for ratio, ok in results.items()
              if ok and (lowest_fail is None or ratio < lowest_fail)]
    return (max(passed) if passed else None), lowest_fail


def next_ratio(results):
    """Next ratio to run, or None once a pass and a failure lie within RESOLUTION."""
    if not results:
        return FIRST
    good, bad = bracket(results)

    # Step up from the highest pass, or down from the lowest failure
    if bad is None:
        step = round(good + COARSE, 6)
        if step > HIGHEST:
            raise CountError(f"divider still counts right at {good:.2f} times the top frequency")
        return step
    if good is None:
        step = round(bad - COARSE, 6)
        if step < LOWEST:
            raise CountError(f"divider miscounts at {bad:.2f} times the top frequency and below")
        return step

    # Halve the bracket
    if bad - good <= RESOLUTION + 1e-9:
        return None
    return round(0.5 * (good + bad), 6)


def margin_pct(results):
    """How far above the top frequency the divider still counts every N right, in %."""
    good, bad = bracket(results)
    if good is None or bad is None:
        raise CountError("the sweep needs a passing and a failing point")
    return 100.0 * (good - 1.0)

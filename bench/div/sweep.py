"""Divider margin search"""

from div.counts import CountError

# Clock frequencies as multiples of the ring's top frequency
FIRST = 1.10
UPPER = (2.00, 2.50, 3.00)
RESOLUTION = 0.05
POINTS = 2
STEPS = 8


def bracket(results):
    """Highest passing ratio below the lowest failing one, and that failing ratio.

    results maps each ratio run to True where every count was right. A pass
    above a failure does not count, so the margin never rests on a point
    beyond the first frequency that miscounted. Either side is None when no
    point of that kind was run.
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


def next_points(results):
    """Ratios for the next step, run side by side; empty once the search is over.

    The search is over when the first point miscounts, or when a pass and a
    failure lie within RESOLUTION.
    """
    if not results:
        return [FIRST]
    good, bad = bracket(results)
    if good is None:
        return []

    # Widen: the next upper bound and the middle below it
    if bad is None:
        above = [upper for upper in UPPER if upper > good + 1e-9]
        if not above:
            raise CountError(f"divider still counts right at {good:.2f} times the top frequency")
        return [round(0.5 * (good + above[0]), 6), above[0]]

    # Split the bracket in two or three
    width = bad - good
    if width <= RESOLUTION + 1e-9:
        return []
    if width <= 2 * RESOLUTION + 1e-9:
        return [round(good + 0.5 * width, 6)]
    return [round(good + width / 3, 6), round(good + 2 * width / 3, 6)]


def search(run, steps=STEPS):
    """Run the search with run(ratios) -> {ratio: passed}; return every result.

    The count of steps bounds the search, and a step whose answer does not
    cover exactly the ratios asked is refused.
    """
    results = {}
    for _ in range(steps):
        ratios = next_points(results)
        if not ratios:
            return results
        if len(ratios) > POINTS or any(ratio in results for ratio in ratios):
            raise CountError(f"step {ratios} repeats a point or runs more than {POINTS}")
        answer = run(ratios)
        if not isinstance(answer, dict) or sorted(answer) != sorted(ratios):
            raise CountError(f"step {ratios} gave results for {answer!r}")
        results.update(answer)
        bracket(results)
    if next_points(results):
        raise CountError(f"no bracket within {RESOLUTION:.2f} after {steps} steps")
    return results


def margin_pct(results):
    """How far above the top frequency the divider still counts every N right, in %."""
    good, bad = bracket(results)
    if good is None or bad is None:
        raise CountError("the search needs a passing and a failing point")
    return 100.0 * (good - 1.0)

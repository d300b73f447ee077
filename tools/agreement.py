"""Model against transistors, cycle by cycle."""

import math

import numpy as np

from measure import MeasureError, nearest_errors


def index_edges(measured, nominal, tolerance):
    """Map each measured reference edge to the index of the nominal edge it belongs to.

    Every measured edge must lie within `tolerance` of exactly one nominal
    edge, and no nominal edge may take two.
    """
    measured = np.asarray(measured, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if measured.size == 0 or nominal.size == 0:
        raise MeasureError(f"no edges to index: {measured.size} measured, {nominal.size} nominal")
    if np.any(np.diff(nominal) <= 2 * tolerance):
        raise MeasureError("nominal edges closer than twice the tolerance")
    found = {}
    for time in measured:
        index = int(np.abs(nominal - time).argmin())
        if abs(nominal[index] - time) > tolerance:
            raise MeasureError(f"edge at {time:.6g} s is {abs(nominal[index] - time):.3g} s from "
                               f"the nearest nominal edge")
        if index in found:
            raise MeasureError(f"two edges at nominal edge {index}")
        found[index] = float(time)
    return found


def cycle_frequencies(ref_edges, ring_edges):
    """Ring frequency over each reference cycle, keyed by the index of the edge that opens it.

    `ref_edges` maps an edge index to its time. The ring's periods are
    counted with fractions between the two reference edges of a cycle, so a
    cycle needs ring edges on both sides of it.
    """
    ring = np.asarray(ring_edges, dtype=float)
    if ring.size < 2:
        raise MeasureError(f"too few edges: {ring.size} ring edges")
    if np.any(np.diff(ring) <= 0):
        raise MeasureError("ring edges are not in time order")
    frequencies = {}
    for index, start in ref_edges.items():
        stop = ref_edges.get(index + 1)
        if stop is None or start < ring[0] or stop > ring[-1]:
            continue
        if stop <= start:
            raise MeasureError(f"reference edge {index + 1} does not come after edge {index}")
        counted = np.interp([start, stop], ring, np.arange(ring.size))
        frequencies[index] = float((counted[1] - counted[0]) / (stop - start))
    if not frequencies:
        raise MeasureError("no whole reference cycle inside the ring's edges")
    return frequencies


def edge_errors(ref_edges, div_edges, period):
    """Divided edge less reference edge, keyed by the reference edge's index.

    An edge with no divided edge within half a reference period is left out.
    """
    div = np.asarray(div_edges, dtype=float)
    if div.size == 0:
        raise MeasureError("too few edges: no divided edge")
    indices = sorted(ref_edges)
    errors = nearest_errors(np.array([ref_edges[i] for i in indices]), div)
    return {i: float(e) for i, e in zip(indices, errors) if abs(e) <= 0.5 * period}


def aligned(model, transistor, first, count):
    """The two series over cycles first to first + count - 1, every cycle present in both."""
    if count < 1:
        raise MeasureError(f"{count} cycles to compare")
    wanted = range(first, first + count)
    missing = [i for i in wanted if i not in model or i not in transistor]
    if missing:
        raise MeasureError(f"cycles {missing[0]} to {missing[-1]} missing ({len(missing)} of {count})")
    return (np.array([model[i] for i in wanted], dtype=float),
            np.array([transistor[i] for i in wanted], dtype=float))


def largest_share(model, transistor, scale):
    """Largest |model - transistor| in percent of scale, and the cycle where it falls."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.size == 0 or model.shape != transistor.shape:
        raise MeasureError(f"series of {model.size} and {transistor.size} values")
    if not math.isfinite(scale) or scale == 0:
        raise MeasureError(f"scale of {scale}")
    difference = np.abs(model - transistor)
    if not np.all(np.isfinite(difference)):
        raise MeasureError("non-finite value in a compared series")
    worst = int(difference.argmax())
    return float(100 * difference[worst] / abs(scale)), worst

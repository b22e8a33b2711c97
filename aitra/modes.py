"""Bypass edge check and the settled power-down reading."""

import re

import numpy as np

from aitra.waveform import MeasurementError, window_mean


def bypass_errors(ref_edges, out_edges, start, stop, max_delay):
    """Reference edges with no output edge within max_delay, plus output edges that follow none."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(out_edges))):
        raise MeasurementError("edge times must be finite")
    if max_delay <= 0 or stop <= start:
        raise MeasurementError("empty window or delay")
    ref_inside = ref_edges[(ref_edges >= start) & (ref_edges < stop - max_delay)]
    if ref_inside.size < 3:
        raise MeasurementError("fewer than three reference edges in the window")
    out_inside = out_edges[(out_edges >= start) & (out_edges < stop)]
    matched = np.zeros(out_inside.size, dtype=bool)
    missing = 0
    for edge in ref_inside:
        hits = np.nonzero((out_inside >= edge) & (out_inside <= edge + max_delay) & ~matched)[0]
        if hits.size == 0:
            missing += 1
        else:
            matched[hits[0]] = True
    extra = int(np.count_nonzero(~matched[out_inside < stop - max_delay]))
    return missing + extra


def settled_means(t, value, edges, start, stop, cycles=1):
    """Means over the last whole cycles between start and stop, and over as many cycles before them.

    Returns (last, before); the reading has settled when the two agree.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("cycle edges must be finite and rising")
    if cycles < 1:
        raise MeasurementError("a window needs at least one cycle")
    marks = edges[(edges >= start) & (edges <= stop)]
    if marks.size < 2 * cycles + 1:
        raise MeasurementError(f"{marks.size} edges between {start:g} and {stop:g} s, "
                               f"{2 * cycles + 1} needed for two windows of {cycles} cycles")
    marks = marks[-(2 * cycles + 1):]
    before = window_mean(t, value, marks[0], marks[cycles])
    last = window_mean(t, value, marks[cycles], marks[-1])
    return last, before


OPERATING_POINT_FAULTS = (
    (re.compile(r"(?i)transient op started"), "the operating point came from ngspice's transient fallback"),
    (re.compile(r"(?i)IC on non-existent node\s*-?\s*(\S+)"), "an initial condition names a missing node"),
)


def operating_point_faults(log):
    """What a deck's log shows against a DC operating point, one line each."""
    if not log.strip():
        raise MeasurementError("empty ngspice log")
    faults = []
    for pattern, reason in OPERATING_POINT_FAULTS:
        for match in pattern.finditer(log):
            faults.append(f"{reason}: {match.group(1)}" if match.groups() else reason)
    return faults

"""Bypass edge check and power-down current."""

import numpy as np

from aitra.waveform import MeasurementError, checked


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


def mean_current_ua(t, current, start, stop):
    t, current = checked(t, current)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few samples in the current window")
    return 1e6 * np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])

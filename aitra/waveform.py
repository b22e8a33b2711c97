"""Edge and period measurements on sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def checked(t, v, minimum=3):
    """Time and value as float arrays, refused unless finite, equal in length and rising in time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < minimum:
        raise MeasurementError(f"time and value must be equal 1-D arrays of {minimum} or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly")
    return t, v


def window_mean(t, value, start, stop):
    """Time average of a sampled value from start to stop, with both ends interpolated."""
    t, value = checked(t, value)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, value)], value[inside], [np.interp(stop, t, value)]))
    return float(np.trapezoid(values, times) / (stop - start))


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level; edge is rise, fall or both."""
    t, v = checked(t, v)
    above = v > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasurementError(f"unknown edge {edge!r}")
    v0, v1 = v[change], v[change + 1]
    return t[change] + (level - v0) * (t[change + 1] - t[change]) / (v1 - v0)


def periods(t, v, level, edge="rise", after=0.0):
    edges = crossings(t, v, level, edge)
    edges = edges[edges >= after]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} {edge} edges after {after:g} s")
    return np.diff(edges)


def frequency(t, v, level, after=0.0):
    """Mean frequency from the first to the last rising edge after a time."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= after]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising edges after {after:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, after=0.0):
    """High time over period, averaged over whole cycles after a time."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= after]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    cycles = rises.size - 1
    if falls.size != cycles:
        raise MeasurementError(f"{falls.size} falling edges in {cycles} cycles")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))

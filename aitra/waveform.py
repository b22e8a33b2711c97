"""Edge, period, mean and tone measurements on sampled waveforms."""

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


def window_points(t, value, start, stop):
    """The record's points strictly inside start to stop, with both ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, value)


def window_mean(t, value, start, stop):
    """Time average of a sampled value from start to stop, with both ends interpolated."""
    t, value = checked(t, value)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    times, values = window_points(t, value, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def tone(t, v, freq, start, stop):
    """Complex amplitude of one tone over whole cycles from start to stop.

    The integral runs over the record's own points. Resampled at 400 points a cycle, the ring's
    ripple on vreg aliased onto the regulator's lowest tone at ff and read it 4 dB high.
    """
    t, v = checked(t, v, minimum=16)
    if freq <= 0 or start < t[0] or stop > t[-1] * (1 + 1e-9) or stop <= start:
        raise MeasurementError("tone window lies outside the waveform")
    cycles = np.floor((stop - start) * freq + 1e-6)
    if cycles < 1:
        raise MeasurementError("tone window is shorter than one cycle")
    stop = start + cycles / freq
    times, values = window_points(t, v, start, stop)
    return 2.0 * np.trapezoid(values * np.exp(-2j * np.pi * freq * times), times) / (stop - start)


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

"""Lock, static phase, reference spur and power from the loop's waveforms."""

import numpy as np

from aitra.waveform import MeasurementError


def pair_edges(ref_edges, div_edges):
    """Each reference edge with the divided edge nearest to it, as time errors e = div - ref."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 2:
        raise MeasurementError("too few edges to pair")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before = div_edges[index - 1]
    after = div_edges[index]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(ref_edges - before), after, before)
    return ref_edges, nearest - ref_edges


def lock_figures(ref_edges, div_edges, cycles=20, period_tolerance=1e-3, drift_limit=20e-12):
    """Lock test on the last cycles: equal periods within a tolerance and a still phase."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < cycles + 1 or div_edges.size < cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 1} reference or divided edges")
    ref_last = ref_edges[-(cycles + 1):]
    div_last = div_edges[(div_edges > ref_last[0] - 0.5 * np.mean(np.diff(ref_last)))]
    if div_last.size < cycles + 1:
        raise MeasurementError("divided clock missing edges in the last cycles")
    ref_period = np.mean(np.diff(ref_last))
    div_period = np.mean(np.diff(div_last[: cycles + 1]))
    _, errors = pair_edges(ref_last, div_edges)
    drift = float(np.max(errors) - np.min(errors))
    period_error = abs(div_period / ref_period - 1.0)
    locked = period_error <= period_tolerance and drift <= drift_limit
    return {
        "locked": 1.0 if locked else 0.0,
        "period_error_pct": 100.0 * period_error,
        "phase_drift_ps": drift * 1e12,
        "phase_error_ns": float(np.mean(errors)) * 1e9,
    }


def spur_dbc(t, v, carrier, offset, start=None, stop=None, points_per_cycle=16):
    """Largest sideband at carrier ± offset against the carrier, from a Hann-windowed FFT."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    cycles = int(np.floor((stop - start) * offset))
    if cycles < 8:
        raise MeasurementError("the window holds fewer than 8 offset cycles")
    stop = start + cycles / offset
    if start < t[0] or stop > t[-1] + 1e-15:
        raise MeasurementError("the window lies outside the waveform")
    count = int(np.ceil((stop - start) * carrier * points_per_cycle))
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, t, v)
    samples = samples - np.mean(samples)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(samples * window))
    bins = np.fft.rfftfreq(count, (stop - start) / count)

    def peak(frequency, span):
        band = (bins > frequency - span) & (bins < frequency + span)
        if not np.any(band):
            raise MeasurementError(f"no bin near {frequency:g} Hz")
        return float(np.max(spectrum[band]))

    resolution = bins[1]
    span = max(2.5 * resolution, 0.01 * offset)
    main = peak(carrier, span)
    side = max(peak(carrier - offset, span), peak(carrier + offset, span))
    if main <= 0:
        raise MeasurementError("no carrier in the window")
    return 20.0 * np.log10(max(side, 1e-30) / main)


def average_power_mw(t, current, vdd, start, stop):
    """Mean supply power over a window; current is the current drawn from the supply, in A."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few samples in the power window")
    energy = np.trapezoid(current[inside], t[inside]) * vdd
    return 1e3 * energy / (t[inside][-1] - t[inside][0])

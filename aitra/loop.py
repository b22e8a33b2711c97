"""Lock, static phase, reference spur, power, step and trip figures from the loop's waveforms."""

import numpy as np

from aitra.waveform import MeasurementError, window_mean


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


def spur_dbc(t, v, carrier, offset, start=None, stop=None, points_per_cycle=256):
    """Largest sideband at carrier ± offset against the carrier, from a Hann-windowed FFT.

    The clock's harmonics fold onto the carrier's sidebands when the resampling is coarse: at 16
    points a cycle the loop's output read up to 1.7 dB off, and a sharp square wave 12 dB.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    cycles = int(np.floor((stop - start) * offset + 1e-6))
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


def errors_between(ref_edges, div_edges, start, stop):
    """Time errors of the reference edges from start to stop, with their edge times."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    chosen = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if chosen.size < 2:
        raise MeasurementError(f"fewer than two reference edges in {start:g} to {stop:g} s")
    return pair_edges(chosen, div_edges)


def step_record(ref_edges, div_edges, step_at, before, after):
    """Error per reference cycle around a step, less the mean error of the cycles before it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ahead = ref_edges[ref_edges < step_at][-before:]
    behind = ref_edges[ref_edges >= step_at][:after]
    if ahead.size < before or behind.size < after:
        raise MeasurementError("the step record is cut short by the run's ends")
    _, base = pair_edges(ahead, div_edges)
    times, errors = pair_edges(behind, div_edges)
    return times, errors - np.mean(base)


def held_flag_error(ref_edges, div_edges, flag_times, flag, start, level, hold=4):
    """Error at the reference edge where the flag has read high for hold cycles in a row.

    The flag is sampled at each reference edge from start on, and a run counts only once the flag
    has read low, so a flag still high from an earlier swing is not read as the trip. None when it
    never holds.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    edges = ref_edges[ref_edges >= start]
    if edges.size < hold:
        raise MeasurementError("too few reference edges to watch the flag")
    samples = np.interp(edges, np.asarray(flag_times, dtype=float), np.asarray(flag, dtype=float)) > level
    run = 0
    seen_low = False
    for index, high in enumerate(samples):
        seen_low = seen_low or not high
        run = run + 1 if high and seen_low else 0
        if run == hold:
            _, error = pair_edges(edges[max(index - 1, 0): index + 1], div_edges)
            return float(edges[index]), float(error[-1])
    return None


def shrinking(errors, cycles=3):
    """True when the error's magnitude falls for cycles in a row after its largest value, keeping its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles + 1:
        raise MeasurementError("too few cycles to judge the correction")
    first = int(np.argmax(np.abs(errors)))
    tail = errors[first: first + cycles + 1]
    if tail.size < cycles + 1:
        return False
    same_sign = np.all(np.sign(tail) == np.sign(tail[0]))
    return bool(same_sign and np.all(np.diff(np.abs(tail)) < 0))


# SETTLED WINDOWS

VMID_MOVE_LIMIT = 0.2e-3     # V, range of vmid's one-period means over a measuring window
W2_MOVE_LIMIT = 0.005        # share of w2's mean, range of its one-period means over the window
DRIFT_LIMIT = 20e-12         # s, range of the detector error over the window


def period_means(t, value, edges, start, stop):
    """Mean of value over each whole period between consecutive edges inside start to stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("period edges must be finite and rising")
    marks = edges[(edges >= start) & (edges <= stop)]
    if marks.size < 3:
        raise MeasurementError(f"{marks.size} edges between {start:g} and {stop:g} s, three or more needed")
    return np.array([window_mean(t, value, a, b) for a, b in zip(marks[:-1], marks[1:])])


def settled_moves(t, vmid, w2, vreg, ref_edges, div_edges, start, stop):
    """Moves over a measuring window: vmid's, w2's and vreg's one-period means and the detector error.

    Returns vmid's and vreg's ranges in mV, w2's range in % of its mean, and the error's range in ps.
    vreg ripples 70 mV in a cycle of a settled loop, so its move is held only through the phase drift.
    """
    vmid_means = period_means(t, vmid, ref_edges, start, stop)
    w2_means = period_means(t, w2, ref_edges, start, stop)
    vreg_means = period_means(t, vreg, ref_edges, start, stop)
    level = float(np.mean(w2_means))
    if not level > 0:
        raise MeasurementError(f"w2 holds {level:g} V over the window, not a positive level")
    _, errors = errors_between(ref_edges, div_edges, start, stop)
    return {
        "vmid_move_mv": float(np.ptp(vmid_means)) * 1e3,
        "w2_move_pct": 100.0 * float(np.ptp(w2_means)) / level,
        "vreg_move_mv": float(np.ptp(vreg_means)) * 1e3,
        "phase_drift_ps": float(np.ptp(errors)) * 1e12,
    }


def unsettled(moves):
    """What still moves over a window, one phrase each; empty when the window is settled."""
    limits = (("vmid_move_mv", VMID_MOVE_LIMIT * 1e3, "mV"), ("w2_move_pct", W2_MOVE_LIMIT * 100, "%"),
              ("phase_drift_ps", DRIFT_LIMIT * 1e12, "ps"))
    faults = []
    for key, limit, unit in limits:
        value = moves[key]
        if not (np.isfinite(value) and value <= limit):
            faults.append(f"{key} {value:.4g} {unit} over {limit:g}")
    return faults

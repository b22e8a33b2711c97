"""Output buffer: runt pulses, gated edges and bypass edges over control toggles, and its runs."""

import numpy as np

from aitra.sim import ROOT, read_wrdata
from aitra.waveform import MeasurementError, checked, crossings

# BENCH SETTINGS
RING_FREQUENCIES = (800e6, 1.3e9)
VREG = 1.3  # low end of the ring supply, hardest for the restorer
REFERENCE_PERIOD = 20e-9
GATE_PHASES = 16
MODE_PHASES = 8  # eighths of a ring period, alternate ones to pd and to bypass
LATENCY_CYCLES = 3  # ring cycles from a closing command to a closed output

# LIMITS
MIN_SHARE = 0.4
MAX_SHARE = 0.6
MAX_BYPASS_DELAY = 2e-9
BYPASS_JITTER = 50e-12


# MEASUREMENTS
def _checked(t, v, vdd):
    t, v = checked(t, v)
    if not vdd > 0:
        raise MeasurementError("supply must be positive")
    return t, v


def _excursions(v, outside):
    """Index ranges where a boolean mask is true, whole runs only."""
    edges = np.diff(outside.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0] + 1)
    if outside[0]:
        stops = stops[1:] if stops and (not starts or stops[0] < starts[0]) else stops
    if outside[-1] and starts and (not stops or starts[-1] > stops[-1]):
        starts = starts[:-1]
    return list(zip(starts, stops))


def runt_count(t, v, vdd, periods):
    """Output pulses shorter than 40% of their clock's period, or short of the rails.

    A high pulse belongs to the fastest clock in periods whose pulse could be that wide
    (at most 60% of its period); a low pulse is judged against the fastest clock.
    """
    t, v = _checked(t, v, vdd)
    periods = sorted(float(p) for p in periods)
    if not periods or periods[0] <= 0:
        raise MeasurementError("periods must be positive")
    count = 0

    # excursions that leave one rail and return without reaching mid-supply
    for lo, hi in _excursions(v, v > 0.1 * vdd):
        if v[lo:hi].max() < 0.5 * vdd:
            count += 1
    for lo, hi in _excursions(v, v < 0.9 * vdd):
        if v[lo:hi].min() > 0.5 * vdd:
            count += 1

    # whole pulses at mid-supply
    rises = crossings(t, v, 0.5 * vdd, "rise")
    falls = crossings(t, v, 0.5 * vdd, "fall")
    for start in rises:
        later = falls[falls > start]
        if later.size == 0:
            continue
        stop = later[0]
        width = stop - start
        inside = (t >= start) & (t <= stop)
        if inside.any() and v[inside].max() < 0.9 * vdd:
            count += 1
            continue
        owner = next((p for p in periods if width <= MAX_SHARE * p), None)
        if owner is not None and width < MIN_SHARE * owner:
            count += 1
    for start in falls:
        later = rises[rises > start]
        if later.size == 0:
            continue
        stop = later[0]
        inside = (t >= start) & (t <= stop)
        if inside.any() and v[inside].min() > 0.1 * vdd:
            count += 1
            continue
        if stop - start < MIN_SHARE * periods[0]:
            count += 1
    return count


def edges_inside(t, v, vdd, intervals):
    """Output edges (either direction) inside any of the given time intervals."""
    t, v = _checked(t, v, vdd)
    edges = crossings(t, v, 0.5 * vdd, "both")
    total = 0
    for start, stop in intervals:
        if stop < start:
            raise MeasurementError(f"interval ends before it starts: {start:g} to {stop:g}")
        total += int(np.count_nonzero((edges >= start) & (edges <= stop)))
    return total


def reference_edge_errors(out_rises, ref_rises, start, stop, max_delay=MAX_BYPASS_DELAY,
                          jitter=BYPASS_JITTER):
    """Reference edges missing or misplaced at the output, and output edges with no reference edge."""
    out_rises = np.asarray(out_rises, dtype=float)
    ref_rises = np.asarray(ref_rises, dtype=float)
    if not np.all(np.isfinite(out_rises)) or not np.all(np.isfinite(ref_rises)):
        raise MeasurementError("edge times must be finite")
    ref_rises = ref_rises[(ref_rises >= start) & (ref_rises + max_delay <= stop)]
    if ref_rises.size < 2:
        raise MeasurementError("fewer than two reference edges in the bypass window")
    errors = 0
    delays = []
    matched = np.zeros(out_rises.size, dtype=bool)
    for edge in ref_rises:
        near = (out_rises >= edge) & (out_rises <= edge + max_delay)
        matched |= near
        if np.count_nonzero(near) != 1:
            errors += 1
        else:
            delays.append(out_rises[near][0] - edge)
    if delays:
        middle = np.median(delays)
        errors += int(np.count_nonzero(np.abs(np.asarray(delays) - middle) > jitter))
    window = (out_rises >= ref_rises[0]) & (out_rises <= ref_rises[-1] + max_delay)
    errors += int(np.count_nonzero(window & ~matched))
    return errors


# PLAN
def toggles(start, whole, step, phases, stride=1):
    """Rise and fall times of the deck's pulse train: rise j at j (2 whole + stride step), fall half a step later in phase."""
    if not (whole > 0 and step > 0 and phases > 0 and stride > 0):
        raise MeasurementError("toggle plan needs positive spacing, step, count and stride")
    rises = start + np.arange(phases) * (2 * whole + stride * step)
    return rises, rises + whole + step / 2


def closed_windows(plan, period):
    """Intervals in which the output must be still: gate low, or pd high, after the closing latency."""
    allowance = LATENCY_CYCLES * period + 1e-9
    gate_rises, gate_falls = toggles(plan["plan_gate_start"], plan["plan_gate_whole"], plan["plan_gate_step"],
                                     GATE_PHASES)
    reopen = np.append(gate_rises[1:], plan["plan_gate_end"])
    pd_rises, pd_falls = toggles(plan["plan_pd_start"], plan["plan_pd_whole"], plan["plan_mode_step"],
                                 MODE_PHASES // 2, stride=2)
    return [(fall + allowance, rise) for fall, rise in zip(gate_falls, reopen)] + \
        [(rise + allowance, fall) for rise, fall in zip(pd_rises, pd_falls)]


def started(figures, vdd):
    """Flops cleared and output low at the end of the power-up clear, restored ring clock full swing."""
    names = ("started_ring_on", "started_ring_sync", "started_ref_on", "started_out",
             "started_rclk_min", "started_rclk_max")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"start-up figures missing: {', '.join(missing)}")
    low = all(figures[name] < 0.1 * vdd for name in names[:4])
    swing = figures["started_rclk_min"] < 0.1 * vdd and figures["started_rclk_max"] > 0.9 * vdd
    return low and swing


# BENCH
DECK = ROOT / "benches" / "outbuf.sp"
PLAN = ("plan_gate_step", "plan_mode_step", "plan_gate_start", "plan_gate_whole", "plan_gate_end", "plan_pd_start",
        "plan_pd_whole", "plan_bypass_start", "plan_bypass_whole", "plan_final", "stop", "settle")


def run(session, frequency):
    vdd = session.corner.vdd
    period = 1 / frequency
    label = f"{frequency / 1e6:.0f}mhz"
    name = f"outbuf_{label}"
    data = session.workdir / f"{name}.txt"
    if data.exists():
        data.unlink()
    params = {"vdd": vdd, "vreg": VREG, "period": period, "gate_phases": GATE_PHASES, "mode_phases": MODE_PHASES}
    figures = session.run_deck(name, DECK, params,
                               outputs={"outbuf.txt": data.name})
    if figures.get("outbuf_run") != 1:
        raise MeasurementError(f"{name} did not finish")
    missing = [key for key in PLAN if key not in figures]
    if missing:
        raise MeasurementError(f"{name}: plan figures missing: {', '.join(missing)}")
    t, (out, ref) = read_wrdata(data)
    checked_part = t >= figures["settle"]
    bypass_start = figures["plan_final"] + 2 * REFERENCE_PERIOD
    return {
        f"started_{label}": float(started(figures, vdd)),
        f"runt_count_{label}": float(runt_count(t[checked_part], out[checked_part], vdd,
                                                (period, REFERENCE_PERIOD))),
        f"gated_edges_{label}": float(edges_inside(t, out, vdd, closed_windows(figures, period))),
        f"bypass_errors_{label}": float(reference_edge_errors(
            crossings(t, out, 0.5 * vdd, "rise"), crossings(t, ref, 0.5 * vdd, "rise"),
            bypass_start, figures["stop"])),
    }


def measure(session):
    figures = {}
    for frequency in RING_FREQUENCIES:
        figures.update(run(session, frequency))
    for key in ("runt_count", "gated_edges", "bypass_errors"):
        figures[key] = sum(value for name, value in figures.items() if name.startswith(key + "_"))
    if not all(figures[f"started_{f / 1e6:.0f}mhz"] for f in RING_FREQUENCIES):
        raise MeasurementError("the buffer's flops or restorer did not start cleanly")
    return figures


"""Reference buffer and phase-frequency detector: pulse widths, transfer and dead zone, and their runs."""

import numpy as np

from aitra.sim import ROOT, read_wrdata
from aitra.waveform import MeasurementError, crossings

# BENCH
PERIOD = 20e-9
FIRST_EDGE = 10e-9
TEMPERATURES = (-40.0, 125.0)

# SWEEPS
# The first swept cycle sits at zero error and gives the reset pulse and the offset.
DUTY_CYCLES = 6
PD_CYCLES = 6
WARMUP_CYCLES = 2
ERRORS_NS = (0.0, -3.0, -2.0, -1.0, -0.5, -0.2, -0.1, -0.05, -0.02, -0.01,
             0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 3.0)
GAIN_FROM_NS = 0.5


# MEASUREMENTS
def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop."""
    if not stop > start:
        raise MeasurementError("window must have stop after start")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or start < t[0] or stop > t[-1]:
        raise MeasurementError("window lies outside the waveform")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    events = sorted([(x, 1) for x in rises if start < x < stop] + [(x, 0) for x in falls if start < x < stop])
    high = np.interp(start, t, v) > level
    since = start
    total = 0.0
    for when, rising in events:
        if rising == high:
            raise MeasurementError("edges out of order in the window")
        if high:
            total += when - since
        high = bool(rising)
        since = when
    if high:
        total += stop - since
    return total


def overlap_time(t, a, b, level, start, stop):
    """Time that a and b are both above level; the detector's reset pulse."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape:
        raise MeasurementError("waveforms differ in length")
    return high_time(t, np.minimum(a, b), level, start, stop)


def net_width(t, up, dn, level, start, stop):
    """up high time minus dn high time in one detector cycle."""
    return high_time(t, up, level, start, stop) - high_time(t, dn, level, start, stop)


def input_error(t, ref, div, level, start, stop):
    """e at the detector inputs: div rising edge minus ref rising edge, one of each in the window."""
    ref_edges = crossings(t, ref, level, "rise")
    div_edges = crossings(t, div, level, "rise")
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    div_edges = div_edges[(div_edges > start) & (div_edges < stop)]
    if ref_edges.size != 1 or div_edges.size != 1:
        raise MeasurementError(f"{ref_edges.size} ref and {div_edges.size} div edges in one cycle")
    return float(div_edges[0] - ref_edges[0])


def rising_edges(t, v, level, start, stop):
    edges = crossings(t, v, level, "rise")
    return int(np.sum((edges > start) & (edges < stop)))


def transfer_fit(errors, nets, from_error=GAIN_FROM_NS * 1e-9):
    """Slope and offset of net width against error, fitted where |e| >= from_error."""
    errors, nets = _checked_transfer(errors, nets)
    use = np.abs(errors) >= from_error
    if np.sum(errors[use] > 0) < 1 or np.sum(errors[use] < 0) < 1:
        raise MeasurementError("the fit needs errors of both signs")
    slope, offset = np.polyfit(errors[use], nets[use], 1)
    return float(slope), float(offset)


def dead_zone(errors, nets, share=0.5, from_error=GAIN_FROM_NS * 1e-9):
    """Width of the flat part of the transfer where the fitted line crosses zero net width; 0 when none.

    A step between neighbouring errors is flat when the net width grows by less than share of the
    fitted gain over it. An offset alone leaves every step at full gain, so it reads no dead zone.
    """
    errors, nets = _checked_transfer(errors, nets)
    order = np.argsort(errors)
    errors, nets = errors[order], nets[order]
    steps = np.diff(errors)
    if np.any(steps <= 0):
        raise MeasurementError("the transfer repeats an error")
    slope, offset = transfer_fit(errors, nets, from_error)

    # a transfer that falls with the error follows it nowhere
    if slope <= 0:
        return float(errors[-1] - errors[0])

    zero = -offset / slope
    if not errors[0] < zero < errors[-1]:
        raise MeasurementError(f"the fitted line crosses zero at {zero:g}, outside the swept errors")
    flat = np.diff(nets) / steps < share * slope
    around = np.nonzero((errors[:-1] <= zero) & (errors[1:] >= zero) & flat)[0]
    if around.size == 0:
        return 0.0
    first, last = around[0], around[-1]
    while first > 0 and flat[first - 1]:
        first -= 1
    while last < flat.size - 1 and flat[last + 1]:
        last += 1
    return float(errors[last + 1] - errors[first])


def _checked_transfer(errors, nets):
    errors = np.asarray(errors, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if errors.ndim != 1 or errors.shape != nets.shape or np.sum(errors != 0) < 3:
        raise MeasurementError("errors and nets must be equal 1-D arrays with 3 or more nonzero errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(nets))):
        raise MeasurementError("transfer holds a non-finite point")
    return errors, nets


# DECKS
REFBUF_DECK = ROOT / "benches" / "edges_refbuf.sp"
PFD_DECK = ROOT / "benches" / "edges_pfd.sp"


def _require(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{run}: figures missing: {', '.join(missing)}")


def reference_run(session, temp):
    vdd = session.corner.vdd
    name = f"refbuf_{temp:g}"
    data = session.workdir / f"{name}.txt"
    if data.exists():
        data.unlink()
    figures = session.run_deck(name, REFBUF_DECK, {"vdd": vdd}, temp=temp, outputs={"refbuf.txt": data.name})
    _require(figures, ("reference_run", "started_st", "started_ref", "started_ref_on", "leak_low", "leak_high"),
             name)
    if not (figures["started_st"] > 0.9 * vdd and figures["started_ref"] < 0.1 * vdd
            and figures["started_ref_on"] < 0.1 * vdd):
        raise MeasurementError(f"{name}: the Schmitt input or the outputs did not start low")
    t, (ref_in, ref, ref_on) = read_wrdata(data)
    level = vdd / 2
    start = FIRST_EDGE + PERIOD / 4
    stop_duty = start + DUTY_CYCLES * PERIOD
    duty = high_time(t, ref, level, start, stop_duty) / (stop_duty - start)
    inputs = crossings(t, ref_in, level, "rise")
    outputs = crossings(t, ref, level, "rise")
    inputs = inputs[(inputs > start) & (inputs < stop_duty)]
    outputs = outputs[(outputs > start) & (outputs < stop_duty + PERIOD / 4)]
    if inputs.size != DUTY_CYCLES or outputs.size != DUTY_CYCLES:
        raise MeasurementError(f"{name}: {inputs.size} input and {outputs.size} output edges")
    pd_at = FIRST_EDGE + (DUTY_CYCLES + 1) * PERIOD + 0.6 * PERIOD
    quiet = pd_at + PERIOD
    return {
        "duty_pct": 100.0 * duty,
        "delay_ps": float(np.mean(outputs - inputs)) * 1e12,
        "ref_on_edges": rising_edges(t, ref_on, level, quiet, quiet + PD_CYCLES * PERIOD),
        "ref_edges": int(np.sum(crossings(t, ref, level, "both") > quiet)),
        "leakage": max(-figures["leak_low"], -figures["leak_high"]),
    }


def detector_run(session):
    vdd = session.corner.vdd
    errors = [0.0] * WARMUP_CYCLES + [e * 1e-9 for e in ERRORS_NS]
    data = session.workdir / "pfd.txt"
    if data.exists():
        data.unlink()
    figures = session.run_deck("pfd", PFD_DECK, {"vdd": vdd, "cycles": len(errors)})
    _require(figures, ("detector_run", "started_up_max", "started_dn_max", "started_ref_min", "started_ref_max"),
             "pfd")
    if max(figures["started_up_max"], figures["started_dn_max"]) > 0.1 * vdd:
        raise MeasurementError("pfd: up or dn high before the first reference edge")
    if figures["started_ref_min"] > 0.1 * vdd or figures["started_ref_max"] < 0.9 * vdd:
        raise MeasurementError("pfd: the reference buffer did not start")
    t, (ref, div, up, dn) = read_wrdata(data)
    level = vdd / 2
    nets, resets, actual = [], [], []
    for k in range(len(errors)):
        start = FIRST_EDGE + k * PERIOD - 0.3 * PERIOD
        stop_cycle = start + 0.6 * PERIOD
        actual.append(input_error(t, ref, div, level, start, stop_cycle))
        nets.append(net_width(t, up, dn, level, start, stop_cycle))
        resets.append(overlap_time(t, up, dn, level, start, stop_cycle))
    zero = WARMUP_CYCLES
    measured = np.array(nets[zero + 1:])
    swept = np.array(actual[zero + 1:])
    slope, offset = transfer_fit(swept, measured)
    if resets[zero] <= 0:
        raise MeasurementError("no reset pulse at zero error")
    return {
        "pfd_reset_ps": resets[zero] * 1e12,
        "pfd_offset_ps": (nets[zero] - actual[zero]) * 1e12,
        "pfd_gain": slope,
        "pfd_fit_offset_ps": offset * 1e12,
        "pfd_deadzone_ps": dead_zone(swept, measured) * 1e12,
        "pfd_transfer": list(zip(swept * 1e9, measured * 1e9)),
    }


def measure(session):
    temps = [session.corner.temp] + [x for x in TEMPERATURES if x != session.corner.temp]
    runs = {temp: reference_run(session, temp) for temp in temps}
    corner = runs[session.corner.temp]
    worst_duty = max((run["duty_pct"] for run in runs.values()), key=lambda duty: abs(duty - 50.0))
    detector = detector_run(session)
    detector.pop("pfd_transfer")
    return {
        "ref_duty_pct": corner["duty_pct"],
        "ref_duty_worst_pct": worst_duty,
        "ref_delay_ps": corner["delay_ps"],
        "ref_on_edges_in_pd": float(corner["ref_on_edges"]),
        "ref_edges_in_pd": float(max(run["ref_edges"] for run in runs.values())),
        "ref_pd_leak_na": corner["leakage"] * 1e9,
        **detector,
    }


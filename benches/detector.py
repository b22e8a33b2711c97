"""Charge pump and sampling filter bench: Icp, Kpd, offset, memory and phase edges."""

import numpy as np

from aitra.sim import ROOT, Session, SimulationError, corner_from_env, read_wrdata
from aitra.waveform import MeasurementError, checked, crossings

PERIOD = 20e-9
SOURCE_DELAY = 1e-9
REF_EDGE = 200e-12
PULSE_EDGE = 50e-12
OVERLAP = 0.2e-9
SAMPLE_AFTER_EDGE = 18e-9  # vctrl is still here, after the slave and before the next reset
BUFFER_DELAY = 0.1e-9  # estimate only, the measured edges are used for the phases


# MEASUREMENTS

def cycle_average(t, x, start, stop):
    """Mean of x over [start, stop] by the trapezoid rule."""
    t, x = checked(t, x)
    if not stop > start or start < t[0] or stop > t[-1]:
        raise MeasurementError(f"interval {start:g} to {stop:g} s outside the waveform")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    xx = np.concatenate([[np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]])
    return float(np.sum((xx[1:] + xx[:-1]) * np.diff(tt)) / 2 / (stop - start))


def mismatch_pct(up, down):
    """Up minus down over their mean, in percent."""
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise MeasurementError(f"currents must be positive: up {up}, down {down}")
    return float(200.0 * (up - down) / (up + down))


def sample_at(t, v, times):
    """Values of v at the given times, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly and match the values")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("waveform holds a non-finite sample")
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("sample time outside the waveform")
    return np.interp(times, t, v)


def line_fit(errors, values):
    """Least-squares slope and intercept, and the worst deviation from the line
    in percent of the fitted swing over the span."""
    errors = np.asarray(errors, dtype=float)
    values = np.asarray(values, dtype=float)
    if errors.shape != values.shape or errors.size < 3:
        raise MeasurementError("need three or more points of equal count")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(values))):
        raise MeasurementError("non-finite point")
    span = errors.max() - errors.min()
    if span <= 0:
        raise MeasurementError("errors do not span a range")
    slope, intercept = np.polyfit(errors, values, 1)
    if slope == 0:
        raise MeasurementError("flat transfer")
    residual = values - (slope * errors + intercept)
    linearity = 100.0 * np.max(np.abs(residual)) / abs(slope * span)
    return float(slope), float(intercept), float(linearity)


def settling_memory(steps, floor=0.02):
    """Ratio a of successive deviations from the settled value, pooled over steps.

    Each step is a sequence of samples that starts with the last one before the
    step and ends settled.  Deviations below floor times the first are left out,
    because there the sampling noise is as large as the signal."""
    pairs = []
    for samples in steps:
        samples = np.asarray(samples, dtype=float)
        if samples.size < 4 or not np.all(np.isfinite(samples)):
            raise MeasurementError("a step needs four or more finite samples")
        deviation = samples - samples[-1]
        if deviation[0] == 0:
            raise MeasurementError("step of zero size")
        keep = np.abs(deviation) >= floor * abs(deviation[0])
        for n in range(samples.size - 2):
            if keep[n] and keep[n + 1]:
                pairs.append((deviation[n], deviation[n + 1]))
    if len(pairs) < 2:
        raise MeasurementError("too few samples above the floor to fit a")
    first, second = np.array(pairs).T
    return float(np.sum(first * second) / np.sum(first * first))


def phase_window(t, ref, phase, level, after):
    """Mean start and end of a phase, each after the ref rising edge before it."""
    rises = crossings(t, ref, level, "rise")
    rises = rises[rises >= after]
    starts = crossings(t, phase, level, "rise")
    ends = crossings(t, phase, level, "fall")
    start_delays, end_delays = [], []
    for edge, following in zip(rises[:-1], rises[1:]):
        start = starts[(starts >= edge) & (starts < following)]
        end = ends[(ends >= edge) & (ends < following)]
        if start.size != 1 or end.size != 1:
            raise MeasurementError(f"phase has {start.size} starts and {end.size} ends in a cycle")
        start_delays.append(start[0] - edge)
        end_delays.append(end[0] - edge)
    if len(start_delays) < 2:
        raise MeasurementError("fewer than two whole cycles")
    return float(np.mean(start_delays)), float(np.mean(end_delays))


# STIMULUS

def schedule(segments):
    """Time error of every cycle from (error, cycles) segments."""
    errors = []
    for error, cycles in segments:
        errors += [error] * cycles
    return errors


def pulse_source(name, node, windows):
    """PWL source of full-swing pulses with PULSE_EDGE edges centred on the given times."""
    points = ["0 0"]
    half = PULSE_EDGE / 2
    for rise, fall in windows:
        points += [f"{rise - half:.5e} 0", f"{rise + half:.5e} {{vdd}}",
                   f"{fall - half:.5e} {{vdd}}", f"{fall + half:.5e} 0"]
    lines = [f"V{name} {node} 0 PWL("]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[k:k + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def detector_pulses(errors):
    """Up and down windows of a tri-state detector for each cycle's time error."""
    up, down = [], []
    for cycle, error in enumerate(errors):
        edge = SOURCE_DELAY + REF_EDGE / 2 + BUFFER_DELAY + cycle * PERIOD
        release = edge + max(error, 0.0) + OVERLAP
        up.append((edge, release))
        down.append((edge + error, release))
    return up, down


def bench_common(vreg, vmid):
    return f"""
VDD vdd 0 {{vdd}}
VSS vss 0 0
VREG vreg 0 {vreg:g}
VMID vmidsource 0 {vmid:g}
RMID vmidsource vmid 100 ; the reset draws about Cp times the vp step from vmid each cycle

* reference, 50 ohm source and buffer pair
VREF refsource 0 PULSE(0 {{vdd}} {SOURCE_DELAY:g} {REF_EDGE:g} {REF_EDGE:g} {PERIOD / 2 - REF_EDGE:g} {PERIOD:g})
RREF refsource refin 50
XB1p refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p ref refmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2n ref refmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwref ref vss 10f

* window comparator diode on iwin
VIWIN iwin iwinload 0
XMwin iwinload iwinload vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


CONTROL_LOADS = """
* regulator and comparator inputs on vctrl
XMreg vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhi vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def waveforms(session, name, body, stop, outputs):
    """Run a transient and return its time and output columns, checked to reach the stop time."""
    data = session.workdir / f"{name}.txt"
    data.unlink(missing_ok=True)
    session.run(name, body + f"""
.options method=trap
.control
set num_threads=1
tran 10p {stop:.5e} 0 50p
wrdata {data.name} {' '.join(outputs)}
.endc
""")
    t, columns = read_wrdata(data)
    if len(columns) != len(outputs) or t[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: waveform stops at {t[-1]:g} s of {stop:g} s")
    return t, columns


# RUNS

def run_currents(session, vreg, vmid):
    """Icp of each direction into vp held at vmid, and iwin, averaged over whole cycles."""
    settle, cycles = 30, 6
    up_start, down_start = settle, settle + cycles + 2
    stop = (down_start + cycles + 1) * PERIOD
    up = [(SOURCE_DELAY + up_start * PERIOD, SOURCE_DELAY + (up_start + cycles) * PERIOD)]
    down = [(SOURCE_DELAY + down_start * PERIOD, SOURCE_DELAY + (down_start + cycles) * PERIOD)]
    body = bench_common(vreg, vmid) + f"""
VPD pd 0 0
VVP vp 0 {vmid:g}
{pulse_source("UP", "up", up)}
{pulse_source("DN", "dn", down)}
XCP vdd vss pd ref vreg up dn vp iwin chargepump
"""
    t, (vp_current, iwin_current) = waveforms(session, "detector_currents", body, stop, ["i(VVP)", "i(VIWIN)"])

    def window(first):
        start = SOURCE_DELAY + (first + 1) * PERIOD
        return start, start + (cycles - 2) * PERIOD

    idle = cycle_average(t, vp_current, SOURCE_DELAY + (settle - 3) * PERIOD, SOURCE_DELAY + (settle - 1) * PERIOD)
    icp_up = cycle_average(t, vp_current, *window(up_start)) - idle
    icp_down = idle - cycle_average(t, vp_current, *window(down_start))
    iwin = cycle_average(t, iwin_current, *window(up_start))
    return icp_up, icp_down, iwin


def run_transfer(session, name, segments, vreg, vmid):
    """Detector and filter under a schedule of time errors, with the master and reset controls."""
    errors = schedule(segments)
    up, down = detector_pulses(errors)
    stop = (len(errors) + 0.5) * PERIOD
    preset_end = SOURCE_DELAY + 2 * PERIOD + 15e-9
    body = bench_common(vreg, vmid) + f"""
VPD pd 0 0
VPRESET preset 0 PWL(0 {{vdd}} {preset_end - PULSE_EDGE:.5e} {{vdd}} {preset_end:.5e} 0)
{pulse_source("UP", "up", up)}
{pulse_source("DN", "dn", down)}
XCP vdd vss pd ref vreg up dn vp iwin chargepump
XSF vdd vss pd preset ref vmid vp vctrl sampfilt
""" + CONTROL_LOADS
    outputs = ["v(ref)", "v(vctrl)", "v(xsf.masteron)", "v(xsf.reseton)"]
    t, (ref, vctrl, master, reset) = waveforms(session, name, body, stop, outputs)
    return errors, t, ref, vctrl, master, reset


def settled_samples(t, ref, vctrl, count, level):
    """vctrl once a cycle, SAMPLE_AFTER_EDGE after each ref rising edge."""
    rises = crossings(t, ref, level, "rise")
    if rises.size < count:
        raise MeasurementError(f"{rises.size} ref edges for {count} cycles")
    return sample_at(t, vctrl, rises[:count] + SAMPLE_AFTER_EDGE)


def run_power_down(session, vreg, vmid):
    """Supply current of both blocks with pd high and ref still running, so the
    input gates' switching current is included."""
    stop = 10 * PERIOD
    body = bench_common(vreg, vmid) + f"""
VPD pd 0 {{vdd}}
VPRESET preset 0 0
VUP up 0 0
VDN dn 0 0
VDDBLOCKS vddblocks 0 {{vdd}}
XCP vddblocks vss pd ref vreg up dn vp iwin chargepump
XSF vddblocks vss pd preset ref vmid vp vctrl sampfilt
""" + CONTROL_LOADS
    t, (supply,) = waveforms(session, "detector_powerdown", body, stop, ["i(VDDBLOCKS)"])
    return -cycle_average(t, supply, SOURCE_DELAY + 4 * PERIOD, SOURCE_DELAY + 9 * PERIOD)


def kpd_at(session, vreg, vmid, level):
    segments = [(-1e-9, 30), (1e-9, 8)]
    tag = f"{vreg:.2f}".replace(".", "v")
    errors, t, ref, vctrl, _, _ = run_transfer(session, f"detector_kpd_{tag}", segments, vreg, vmid)
    samples = settled_samples(t, ref, vctrl, len(errors), level)
    low, high = samples[segments[0][1] - 1], samples[-1]
    return (high - low) / 2e-9


def measure(session, vreg=1.4, vmid=1.4):
    vdd = session.corner.vdd
    level = vdd / 2
    figures = {}

    icp_up, icp_down, iwin = run_currents(session, vreg, vmid)
    figures["icp_up_ua"] = icp_up * 1e6
    figures["icp_down_ua"] = icp_down * 1e6
    figures["icp_ua"] = (icp_up + icp_down) / 2 * 1e6
    figures["cp_mismatch_pct"] = mismatch_pct(icp_up, icp_down)
    figures["iwin_ua"] = iwin * 1e6

    segments = [(0.0, 30), (-2e-9, 8), (-1e-9, 8), (0.0, 8), (1e-9, 8), (2e-9, 8)]
    errors, t, ref, vctrl, master, reset = run_transfer(session, "detector_transfer", segments, vreg, vmid)
    samples = settled_samples(t, ref, vctrl, len(errors), level)
    ends = np.cumsum([cycles for _, cycles in segments]) - 1
    settled = samples[ends]
    points = np.array([error for error, _ in segments])
    slope, _, linearity = line_fit(points, settled)
    figures["kpd_mv_per_ns"] = slope * 1e3 * 1e-9
    figures["kpd_linearity_pct"] = linearity
    zero = settled[points == 0.0]
    figures["filter_offset_mv"] = float(np.mean(zero) - vmid) * 1e3
    steps = [samples[ends[k]:ends[k + 1] + 1] for k in range(len(segments) - 1)
             if abs(points[k + 1] - points[k]) >= 1e-9]
    figures["filter_memory"] = settling_memory(steps)

    after = SOURCE_DELAY + 3 * PERIOD
    master_start, master_end = phase_window(t, ref, master, level, after)
    reset_start, reset_end = phase_window(t, ref, reset, level, after)
    figures["phase_master_start_ns"] = master_start * 1e9
    figures["phase_master_end_ns"] = master_end * 1e9
    figures["phase_reset_start_ns"] = reset_start * 1e9
    figures["phase_reset_end_ns"] = reset_end * 1e9

    figures["kpd_mv_per_ns_vreg_1v3"] = kpd_at(session, 1.3, vmid, level) * 1e3 * 1e-9
    figures["kpd_mv_per_ns_vreg_1v5"] = kpd_at(session, 1.5, vmid, level) * 1e3 * 1e-9

    figures["pd_current_ua"] = run_power_down(session, vreg, vmid) * 1e6

    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
    return figures


if __name__ == "__main__":
    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "filter" / corner.name, corner=corner,
                      cells=["chargepump", "sampfilt"])
    for name, value in measure(session).items():
        print(f"{name} = {value:.6g}")

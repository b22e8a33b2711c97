"""Output buffer bench: runt pulses, gated edges and bypass edges over control toggles."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.sim import Session, corner_from_env, read_wrdata
from aitra.waveform import MeasurementError, checked, crossings

# BENCH SETTINGS
RING_FREQUENCIES = (800e6, 1.3e9)
REFERENCE_PERIOD = 20e-9
VREG = 1.3  # low end of the ring supply, hardest for the restorer
LOAD = 20e-15
PHASES = 16
TOGGLES = 2 * PHASES
SETTLE = 100e-9
GATE_SPACING = 12e-9
PD_SPACING = 40e-9
BYPASS_SPACING = 45e-9
BYPASS_CYCLES = 12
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


# STIMULUS
def toggle_times(start, spacing, period, phases=PHASES):
    """Toggle k lands at phase (k // 2) / phases of the ring, offset by half a step on falls."""
    whole = round(spacing / period) * period
    times = []
    for k in range(2 * phases):
        phase = (k // 2 + 0.5 * (k % 2)) / phases
        times.append(start + k * whole + phase * period)
    return np.array(times)


def pwl(levels, times, vdd, edge=100e-12):
    """A logic control that starts at levels[0] and takes levels[k + 1] at times[k]."""
    points = [f"0 {levels[0] * vdd:g}"]
    for k, when in enumerate(times):
        points.append(f"{when:.6e} {levels[k] * vdd:g}")
        points.append(f"{when + edge:.6e} {levels[k + 1] * vdd:g}")
    return "PWL(" + " ".join(points) + ")"


def schedule(period):
    """Control waveforms and the checking windows for one ring frequency."""
    gate_times = toggle_times(SETTLE, GATE_SPACING, period)
    gate_end = gate_times[-1] + GATE_SPACING
    pd_times = toggle_times(gate_end + GATE_SPACING, PD_SPACING, period)
    pd_end = pd_times[-1] + PD_SPACING
    bypass_times = toggle_times(pd_end, BYPASS_SPACING, period)
    bypass_end = bypass_times[-1] + BYPASS_SPACING
    final_times = [bypass_end, bypass_end + 2 * REFERENCE_PERIOD]
    stop = final_times[-1] + (BYPASS_CYCLES + 1) * REFERENCE_PERIOD

    # gate: 0, then the toggles (ending low), high again before the pd segment
    gate_levels = [0] + [(k + 1) % 2 for k in range(TOGGLES)] + [1]
    gate_all = list(gate_times) + [gate_end]
    # pd: high to clear, low for the gate segment, toggled, high at the end for bypass
    pd_levels = [1, 0] + [(k + 1) % 2 for k in range(TOGGLES)] + [1]
    pd_all = [SETTLE / 2] + list(pd_times) + [final_times[1]]
    bypass_levels = [0] + [(k + 1) % 2 for k in range(TOGGLES)] + [1]
    bypass_all = list(bypass_times) + [final_times[0]]

    allowance = LATENCY_CYCLES * period + 1e-9
    closed = []
    for k in range(1, TOGGLES, 2):
        end = gate_times[k + 1] if k + 1 < TOGGLES else gate_end
        closed.append((gate_times[k] + allowance, end))
    for k in range(0, TOGGLES, 2):
        closed.append((pd_times[k] + allowance, pd_times[k + 1]))
    return {
        "gate": (gate_levels, gate_all),
        "pd": (pd_levels, pd_all),
        "bypass": (bypass_levels, bypass_all),
        "closed": closed,
        "check_from": SETTLE,
        "bypass_window": (final_times[1] + 2 * REFERENCE_PERIOD, stop),
        "stop": stop,
    }


def deck(vdd, period, plan, data):
    rise = 0.2 * period
    return f"""
Vdd vdd 0 {vdd:g}
Vreg vreg 0 {VREG:g}
Vring ringsrc 0 PULSE(0 {VREG:g} 0 {rise:.4e} {rise:.4e} {period / 2 - rise:.4e} {period:.4e})
Rring ringsrc ring 500
Vrefsrc refsrc 0 PULSE(0 {vdd:g} 3n 200p 200p 9.8n 20n)
Rref refsrc refin 50
XBN1 refmid refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 ref refmid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 ref refmid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vgate gate 0 {pwl(*plan["gate"], vdd)}
Vpd pd 0 {pwl(*plan["pd"], vdd)}
Vbypass bypass 0 {pwl(*plan["bypass"], vdd)}
Xbuf vdd 0 vreg ring ref gate bypass pd out outbuf
Cload out 0 {LOAD:g}
.options method=trap
.control
set num_threads=1
tran {period / 25:.4e} {plan["stop"]:.6e}
wrdata {data} v(out) v(ref)
.endc
"""


def measure(session):
    vdd = session.corner.vdd
    figures = {"runt_count": 0.0, "gated_edges": 0.0, "bypass_errors": 0.0}
    for frequency in RING_FREQUENCIES:
        period = 1 / frequency
        plan = schedule(period)
        name = f"outbuf_{frequency / 1e6:.0f}mhz"
        data = session.workdir / f"{name}.data"
        if data.exists():
            data.unlink()
        session.run(name, deck(vdd, period, plan, data))
        t, (out, ref) = read_wrdata(data)
        keep = np.append(np.diff(t) > 0, True)  # ngspice repeats a time point at some breakpoints
        t, out, ref = t[keep], out[keep], ref[keep]

        checked = t >= plan["check_from"]
        runts = runt_count(t[checked], out[checked], vdd, (period, REFERENCE_PERIOD))
        gated = edges_inside(t, out, vdd, plan["closed"])
        start, stop = plan["bypass_window"]
        bypass = reference_edge_errors(crossings(t, out, 0.5 * vdd, "rise"),
                                       crossings(t, ref, 0.5 * vdd, "rise"), start, stop)
        label = f"{frequency / 1e6:.0f}mhz"
        figures[f"runt_count_{label}"] = float(runts)
        figures[f"gated_edges_{label}"] = float(gated)
        figures[f"bypass_errors_{label}"] = float(bypass)
        figures["runt_count"] += runts
        figures["gated_edges"] += gated
        figures["bypass_errors"] += bypass
    return figures


if __name__ == "__main__":
    corner = corner_from_env()
    session = Session(workdir=Path(__file__).resolve().parent.parent / "build" / "outbuf" / corner.name,
                      corner=corner, cells=["outbuf"])
    for name, value in measure(session).items():
        print(f"{name} = {value:.6g}")

"""Power-down and bypass: the modes deck's run, the settled power-down reading and the bypass edge check."""

import re

import numpy as np

from aitra.sim import ROOT, SimulationError, read_wrdata
from aitra.waveform import MeasurementError, crossings, window_mean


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


# MODES DECK

MODES_DECK = ROOT / "benches" / "modes.sp"
MODES_START = ("start_ref_on_low", "start_ref_on_high", "start_vmid", "start_vreg")
MODES_PLAN = ("current_from", "current_to", "bypass_from", "pd_fall", "stop", "hot_run")
MODES_HOT_FIGURES = ("hot_current", "hot_vreg")
MODES_HOT = 125.0
BYPASS_DELAY = 3e-9
# a hundredth of the power-down row's 10 uA and a two-hundredth of the 20 mV vreg rows
SETTLED_CURRENT_UA = 0.1
SETTLED_VREG_MV = 0.1


def power_down_reading(t, ref_on, supply, vreg, vdd, start, stop):
    """Supply current and vreg over the last whole reference cycle, their move from the cycle
    before, and the operating point's current."""
    edges = crossings(t, ref_on, vdd / 2)
    current, current_before = settled_means(t, supply, edges, start, stop)
    level, level_before = settled_means(t, vreg, edges, start, stop)
    return {"pd_current_ua": 1e6 * current,
            "pd_current_move_ua": 1e6 * (current - current_before),
            "pd_vreg_mv": 1e3 * level,
            "pd_vreg_move_mv": 1e3 * (level - level_before),
            "pd_static_ua": 1e6 * supply[0]}


def measure(session):
    """Power-down current and vreg, their hot leakage, and the bypass path's edges, from the modes deck."""
    figures = {}
    vdd = session.corner.vdd
    hot_run = session.corner.temp != MODES_HOT
    data = session.workdir / "modes.txt"
    if data.exists():
        data.unlink()
    printed = session.run_deck("modes", MODES_DECK, params={"hot": MODES_HOT, "hot_run": int(hot_run)})
    expected = MODES_START + MODES_PLAN + (MODES_HOT_FIGURES if hot_run else ())
    missing = [name for name in expected if name not in printed]
    if missing:
        raise MeasurementError(f"modes: figures missing: {', '.join(missing)}")
    faults = operating_point_faults((session.workdir / "modes.log").read_text())
    if faults:
        raise SimulationError(f"modes: {'; '.join(faults)}")
    if printed.get("start_ok") != 1.0:
        raise SimulationError("modes: the start check failed or did not run")

    # POWER-DOWN READING
    window = (printed["current_from"], printed["current_to"])
    t, (ref_on, out, supply, vreg) = read_wrdata(data)
    reading = power_down_reading(t, ref_on, -supply, vreg, vdd, *window)
    figures.update(reading)
    if abs(reading["pd_current_move_ua"]) > SETTLED_CURRENT_UA or abs(reading["pd_vreg_move_mv"]) > SETTLED_VREG_MV:
        raise MeasurementError(f"modes: the power-down reading still moves, {reading['pd_current_move_ua']:.3g} uA "
                               f"and {reading['pd_vreg_move_mv']:.3g} mV in a cycle")

    # HOT LEAKAGE
    # from the operating point at the hot temperature, which a corner at that temperature already has
    if hot_run:
        figures["pd_current_hot_ua"] = 1e6 * printed["hot_current"]
        figures["pd_vreg_hot_mv"] = 1e3 * printed["hot_vreg"]
    else:
        figures["pd_current_hot_ua"] = 1e6 * -supply[0]
        figures["pd_vreg_hot_mv"] = 1e3 * vreg[0]

    # BYPASS
    ref_edges = crossings(t, ref_on, vdd / 2)
    out_edges = crossings(t, out, vdd / 2)
    figures["bypass_errors"] = float(
        bypass_errors(ref_edges, out_edges, printed["bypass_from"], printed["pd_fall"], BYPASS_DELAY)
        + bypass_errors(ref_edges, out_edges, printed["pd_fall"], printed["stop"], BYPASS_DELAY))
    return figures

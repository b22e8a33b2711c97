"""The whole transistor loop at one corner, from presets, with its divider latency."""

import json
import sys

import numpy as np

from aitra.loop import (DRIFT_LIMIT, average_power_mw, errors_between, pair_edges, settled_moves, spur_dbc,
                        step_record, unsettled)
from aitra.sim import ROOT, SimulationError, read_wrdata
from aitra.waveform import MeasurementError, crossings, frequency

BENCHES = ROOT / "benches"
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 16
REF_START = 20e-9
START_CYCLES = 9            # vmid is within 1 mV by the seventh cycle at every corner
START_ERROR = 1e-9
PRESET_AFTER_EDGE = 17.5e-9  # after the slave phase, so the first compared edge sees a clean vp
STEP_SIZE = 1e-9
STEP_CYCLES = 15
MID_CYCLE = 5e-9            # stimulus changes land here, away from the reference edges
REFERENCE_BUFFER_DELAY = 0.32e-9  # refbuf at tt; only aims the start
PROBES = ["ref", "div", "clk_out", "supply", "vctrl", "vreg", "vmid", "vp", "hi", "lo", "ring", "w2", "held"]


def first_edge_after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise MeasurementError(f"no edge after {time:g} s")
    return float(later[0])


def reference_edge(cycle):
    return REF_START + cycle * PERIOD


def start_checked(figures, run, nodes=("vmid", "vreg", "follower")):
    """The deck's start check, refused unless it ran and passed."""
    if figures.get("start_ok") != 1.0:
        raise SimulationError(f"{run}: start check failed or missing ({figures.get('start_ok')})")
    return {f"{run}_start_{key}_v": figures[f"start_{key}"] for key in nodes}


# DIVIDER LATENCY

def divider_latency(session, ring_hz, vreg, ratio=RATIO):
    """Delay from the first ring edge after hold falls to the first divided edge, and the next period."""
    period = 1.0 / ring_hz
    release = 20e-9 + 20 * period + 0.3 * period
    params = {"ring_hz": ring_hz, "vring": vreg, "ratio": ratio, "hold_release": release,
              "stop": release + 2.5 * ratio * period, "tstep": period / 50}
    figures = session.run_deck("loop_latency", BENCHES / "loop_latency.sp", params)
    if figures.get("start_ok") != 1.0:
        raise SimulationError("loop_latency: level shifter or divider did not start")
    t, (ring, div) = read_wrdata(session.workdir / "loop_latency.txt")
    ring_edge = first_edge_after(crossings(t, ring, vreg / 2), release)
    div_edges = crossings(t, div, session.corner.vdd / 2)
    div_edges = div_edges[div_edges > release]
    if div_edges.size < 2:
        raise MeasurementError("the divider gave fewer than two edges after hold")
    latency, first_period = float(div_edges[0] - ring_edge), float(div_edges[1] - div_edges[0])
    if abs(first_period * ring_hz - ratio) > 0.01 * ratio:
        raise MeasurementError(f"divider gave {first_period * ring_hz:.2f} ring periods, not {ratio}")
    return latency


def start_times(latency, error):
    """Hold and preset release for a first divided edge about error after a reference edge.

    The first divided edge follows a ring edge, so the start error lands on a ring period's grid
    near error: with half a period allowed for the first ring edge it came 0.50 ns after the
    reference edge at tt and 0.38 ns at ff, and with none 1.75, 1.20 and 1.74 ns at tt, ss and ff.
    """
    ref_edge = reference_edge(START_CYCLES) + REFERENCE_BUFFER_DELAY
    hold_release = ref_edge + error - latency
    preset_release = reference_edge(START_CYCLES) + PRESET_AFTER_EDGE
    return hold_release, preset_release


# WHOLE TRANSISTOR LOOP

# The pump's bias, which sets Kpd and the window current, settles from about 50 mV at the start
# with a 60 ns time constant and is within 0.1 mV 24 cycles on; the 1 ns start rings out by then.
WHOLE_SETTLE_CYCLES = 24
SERVO_START_CYCLES = 7      # the bias within a few mV
RELEASE_BEFORE_WINDOW = 1   # cycles for which w2 runs free before the window checks its move
WHOLE_WINDOW_CYCLES = 10
W2_SAMPLE = 10.9e-9         # after the source edge, just before the servo's reset


def whole_schedule(latency, start_error=START_ERROR):
    """Times of the whole deck: start, w2 release, measuring window and step."""
    hold_release, preset_release = start_times(latency, start_error)
    first = START_CYCLES + 1
    window_cycle = first + WHOLE_SETTLE_CYCLES
    step_cycle = window_cycle + WHOLE_WINDOW_CYCLES
    return {
        "hold_release": hold_release, "preset_release": preset_release,
        "check_at": reference_edge(START_CYCLES), "servo_start": START_CYCLES + SERVO_START_CYCLES,
        "release_cycle": window_cycle - RELEASE_BEFORE_WINDOW,
        "release_at": reference_edge(window_cycle - RELEASE_BEFORE_WINDOW) + 12e-9,
        "window_cycles": (window_cycle, step_cycle),
        "window": (reference_edge(window_cycle), reference_edge(step_cycle)),
        "step_at": reference_edge(step_cycle) + MID_CYCLE,
        "stop": reference_edge(step_cycle + STEP_CYCLES + 1),
    }


def run_whole(session, band, ring_hz, vmid, hold, ratio=RATIO, start_error=START_ERROR):
    """The whole transistor loop from presets: a 1 ns start settles, ten windowed cycles, a 1 ns step.

    hold gives the w2 servo's starting level and share capacitance; start_error aims the first
    divided edge (the lock rows take 1 ns or more).
    """
    vdd = session.corner.vdd
    latency = divider_latency(session, ring_hz, vmid, ratio)
    plan = whole_schedule(latency, start_error)
    params = {
        "band": band, "ratio": ratio, "fref": REFERENCE_HZ, "ref_start": REF_START,
        "hold_release": plan["hold_release"], "preset_release": plan["preset_release"],
        "check_at": plan["check_at"], "servo_start": plan["servo_start"], "release_at": plan["release_at"],
        "hold_level": hold["hold_level"], "share_cap": hold["share_cap"],
        "step_at": plan["step_at"], "step_size": STEP_SIZE, "stop": plan["stop"],
        "tstep": 1.0 / (50.0 * ratio * REFERENCE_HZ),
    }
    deck = session.run_deck("loop_whole", BENCHES / "loop.sp", params, outputs={"loop.txt": "loop_whole.txt"},
                            timeout=5400)
    figures = start_checked(deck, "whole", ("na", "np", "vmid", "vreg", "follower"))
    t, waves = read_wrdata(session.workdir / "loop_whole.txt")
    wave = dict(zip(PROBES, waves))
    np.savez_compressed(session.workdir / "loop_whole_waves.npz", t=t, **wave)

    ref_edges = crossings(t, wave["ref"], vdd / 2)
    div_edges = crossings(t, wave["div"], vdd / 2)
    first_div = first_edge_after(div_edges, plan["hold_release"])
    start_ref = ref_edges[np.argmin(np.abs(ref_edges - first_div))]
    figures["start_error_ns"] = float(first_div - start_ref) * 1e9

    # w2 as the servo lets it go against w2 in the window, both just before the reset at 11 ns
    start, stop = plan["window"]
    released = float(np.interp(reference_edge(plan["release_cycle"]) + W2_SAMPLE, t, wave["w2"]))
    in_window = np.interp([reference_edge(k) + W2_SAMPLE for k in range(*plan["window_cycles"])], t, wave["w2"])
    figures["w2_release_gap_pct"] = 100.0 * (released / float(np.mean(in_window)) - 1.0)

    moves = settled_moves(t, wave["vmid"], wave["w2"], wave["vreg"], ref_edges, div_edges, start, stop)
    figures.update(moves)
    print("# moves over the measuring window (one-period means): " +
          ", ".join(f"{key} {value:.4g}" for key, value in moves.items()), file=sys.stderr)
    faults = unsettled(moves)
    if faults:
        raise MeasurementError("the measuring window is not settled: " + "; ".join(faults))

    figures.update(window_figures(t, wave, vdd, ratio, start, stop))
    _, errors = errors_between(ref_edges, div_edges, start, stop)
    figures["phase_error_ns"] = float(np.mean(errors)) * 1e9
    counts = ring_counts(t, wave["ring"], div_edges, start, stop, vmid / 2)
    figures["count_errors"] = float(np.count_nonzero(counts != ratio))

    times, response = step_record(ref_edges, div_edges, plan["step_at"], 4, STEP_CYCLES)
    after = pair_edges(times, div_edges)[1]
    figures.update(step_figures(session, "whole", times - plan["step_at"], response, STEP_SIZE))
    figures["step_falls"] = 1.0 if falls_with_loop(response, STEP_SIZE) else 0.0
    figures["locked"] = 1.0 if (figures["count_errors"] == 0 and moves["phase_drift_ps"] <= DRIFT_LIMIT * 1e12
                                and figures["step_falls"] == 1.0) else 0.0
    figures["step_response"] = response
    figures["errors_before_step"] = errors_between(ref_edges, div_edges, start, plan["step_at"])[1]
    figures["errors_after_step"] = after
    return figures


def falls_with_loop(response, step, cycles=3):
    """True when the error after a reference step late by step shrinks cycle by cycle over the first
    cycles after the step, keeping the step's sign, and ends under a fifth of it.

    The loop's own overshoot crosses zero six cycles after the step at ff, so only the first cycles
    are held to the sign.
    """
    response = np.asarray(response, dtype=float)
    if response.size < cycles + 2 or not np.all(np.isfinite(response)):
        raise MeasurementError(f"a step record of {response.size} cycles, {cycles + 2} or more finite ones needed")
    early = response[: cycles + 1]
    same_sign = bool(np.all(np.sign(early) == -np.sign(step)))
    return same_sign and bool(np.all(np.diff(np.abs(early)) < 0)) and abs(response[-1]) < 0.2 * abs(step)


def window_figures(t, wave, vdd, ratio, start, stop):
    """Spur, power, control ripple and output rate over Hann-windowed reference cycles."""
    inside = (t >= start) & (t <= stop)
    return {
        "spur_dbc": spur_dbc(t, wave["clk_out"], ratio * REFERENCE_HZ, REFERENCE_HZ, start, stop),
        "power_mw": average_power_mw(t, -wave["supply"], vdd, start, stop),
        "vctrl_v": float(np.mean(wave["vctrl"][inside])),
        "vmid_v": float(np.mean(wave["vmid"][inside])),
        "vreg_v": float(np.mean(wave["vreg"][inside])),
        "vctrl_ripple_mv": float(np.ptp(wave["vctrl"][inside])) * 1e3,
        "clk_out_mhz": frequency(t, wave["clk_out"], vdd / 2, after=start) / 1e6,
    }


def step_figures(session, run, offsets, response, size):
    """The step record, kept as a file, and its first error and the error five cycles on."""
    path = session.workdir / f"loop_{run}_step.json"
    path.write_text(json.dumps({"offset_s": offsets.tolist(), "error_s": response.tolist(), "step_s": size}))
    print(f"# step record of the {run} run: " + " ".join(f"{value * 1e9:+.3f}" for value in response) + " ns",
          file=sys.stderr)
    return {"step_first_ns": float(response[0]) * 1e9, "step_fifth_ns": float(response[min(4, response.size - 1)]) * 1e9}


def ring_counts(t, ring, div_edges, start, stop, level):
    """Ring rising edges in each divided period between start and stop."""
    rises = crossings(t, ring, level)
    chosen = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if chosen.size < 3:
        raise MeasurementError("fewer than three divided edges to count ring cycles in")
    return np.diff(np.searchsorted(rises, chosen))

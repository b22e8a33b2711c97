"""Transistor loop at one corner, whole or in the two-run form."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from aitra.loop import (DRIFT_LIMIT, average_power_mw, errors_between, lock_figures,
                        settled_moves, shrinking, spur_dbc, step_record, unsettled)
from aitra.sim import ROOT, SimulationError, pool_size, read_wrdata
from aitra.waveform import MeasurementError, crossings, frequency
from loop_trips import (ring_core_library, ring_fit, run_trips, settling_deck, settling_params,  # noqa: F401
                        trip_figures, trip_schedule)

BENCHES = ROOT / "benches"
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 16
REF_START = 20e-9
START_CYCLES = 9            # vmid is within 1 mV by the seventh cycle at every corner
START_ERROR = 1e-9
PRESET_AFTER_EDGE = 17.5e-9  # after the slave phase, so the first compared edge sees a clean vp
SETTLE_CYCLES = 25  # a 1 ns start decays to a few ps at the slow corner
LOCK_CYCLES = 20
WINDOW_CYCLES = 10
MID_CYCLE = 5e-9            # stimulus changes land here, away from the reference edges
STEP_SIZE = 1e-9
STEP_CYCLES = 15
MOVE_SIZE = 0.3e-9
HOLD_CYCLES = 4
WINDOW_NS = 1.30
KPD_ESTIMATE = 17e-3 / 1e-9  # V/s, aims the whole loop's trip ramps only
# The ramp moves the error 0.02 ns a cycle, about six times the drift of -40 to 125 C in 100 us at
# G = 15e6/s; at tt a ramp of 0.0125 ns a cycle read the same trips within 0.05 ns. The loop makes
# about 0.88 of each aimed move at tt and all of it at ff, and the trips lie at 0.76 to 1.16 windows
# at the three corners, so at ff the move to 0.75 ends close to the hi trip.
TRIP_START = 0.75           # of the window, where each ramp starts
TRIP_END = 1.5
TRIP_SLOPE_NS = 0.02        # a reference cycle
TRIP_WAIT_CYCLES = 12
TRIP_RAMP_CYCLES = round((TRIP_END - TRIP_START) * WINDOW_NS / TRIP_SLOPE_NS)
# The whole loop is one deck and can't aim from its own static error, so its ramps span wider.
WHOLE_TRIP_SPAN = (0.45, 1.7)
WHOLE_TRIP_RAMP_CYCLES = round((WHOLE_TRIP_SPAN[1] - WHOLE_TRIP_SPAN[0]) * WINDOW_NS / TRIP_SLOPE_NS)
REFERENCE_BUFFER_DELAY = 0.32e-9  # refbuf at tt; only aims the start
PROBES = ["ref", "div", "clk_out", "supply", "vctrl", "vreg", "vmid", "vp", "hi", "lo", "ring", "w2", "held"]


def ratio_bits(ratio):
    if not 12 <= ratio <= 16:
        raise ValueError(f"ratio {ratio} outside 12 to 16")
    return [(ratio >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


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


def start_times(latency, ring_hz, error):
    """Hold and preset release for a first divided edge about error after a reference edge."""
    ref_edge = reference_edge(START_CYCLES) + REFERENCE_BUFFER_DELAY
    hold_release = ref_edge + error - latency - 0.5 / ring_hz
    preset_release = reference_edge(START_CYCLES) + PRESET_AFTER_EDGE
    return hold_release, preset_release


# WHOLE TRANSISTOR LOOP

# The 1 ns start decays by about 0.74 a cycle at tt and 0.78 at ss, to about 20 ps in 16 cycles.
WHOLE_SETTLE_CYCLES = 16
RELEASE_BEFORE_WINDOW = 2   # cycles for which w2 runs free before the window checks its move
WHOLE_WINDOW_CYCLES = 10
W2_SAMPLE = 10.9e-9         # after the source edge, just before the servo's reset


def whole_schedule(latency, ring_hz, trips=False, gain=None):
    """Times of the whole deck: start, w2 release, measuring window, step and, for make loop, the ramps."""
    hold_release, preset_release = start_times(latency, ring_hz, START_ERROR)
    first = START_CYCLES + 1
    window_cycle = first + WHOLE_SETTLE_CYCLES
    step_cycle = window_cycle + WHOLE_WINDOW_CYCLES
    plan = {
        "hold_release": hold_release, "preset_release": preset_release,
        "check_at": reference_edge(START_CYCLES), "servo_start": first,
        "release_cycle": window_cycle - RELEASE_BEFORE_WINDOW,
        "release_at": reference_edge(window_cycle - RELEASE_BEFORE_WINDOW) + 12e-9,
        "window_cycles": (window_cycle, step_cycle),
        "window": (reference_edge(window_cycle), reference_edge(step_cycle)),
        "step_at": reference_edge(step_cycle) + MID_CYCLE,
        "stop": reference_edge(step_cycle + STEP_CYCLES + 1),
    }
    if trips:
        hi_cycle = step_cycle + STEP_CYCLES + 1
        plan["hi"] = trip_schedule(hi_cycle, gain, +1, WHOLE_TRIP_RAMP_CYCLES, span=WHOLE_TRIP_SPAN)
        lo_cycle = hi_cycle + TRIP_WAIT_CYCLES + WHOLE_TRIP_RAMP_CYCLES + 1
        plan["lo"] = trip_schedule(lo_cycle, gain, -1, WHOLE_TRIP_RAMP_CYCLES, span=WHOLE_TRIP_SPAN)
        plan["stop"] = reference_edge(lo_cycle + TRIP_WAIT_CYCLES + WHOLE_TRIP_RAMP_CYCLES + 1)
    return plan


def run_whole(session, band, ring_hz, vmid, hold, hit_ns=None, gain=None, ratio=RATIO):
    """The whole transistor loop from presets: a 1 ns start settles, ten windowed cycles, a 1 ns step.

    hold gives the w2 servo's starting level and share capacitance. With gain, the deck goes on to
    both trip ramps on transistors (make loop).
    """
    vdd = session.corner.vdd
    latency = divider_latency(session, ring_hz, vmid, ratio)
    trips = gain is not None
    plan = whole_schedule(latency, ring_hz, trips, gain)
    params = {
        "band": band, "ratio": ratio, "fref": REFERENCE_HZ, "ref_start": REF_START,
        "hold_release": plan["hold_release"], "preset_release": plan["preset_release"],
        "check_at": plan["check_at"], "servo_start": plan["servo_start"], "release_at": plan["release_at"],
        "hold_level": hold["hold_level"], "share_cap": hold["share_cap"],
        "step_at": plan["step_at"], "step_size": STEP_SIZE, "stop": plan["stop"],
        "tstep": 1.0 / (50.0 * ratio * REFERENCE_HZ),
    }
    if trips:
        for side in ("hi", "lo"):
            params.update(dict(zip((f"{side}_at", f"{side}_offset", f"{side}_wait", f"{side}_slope",
                                    f"{side}_length"), plan[side])))
    else:
        params.update({"hi_at": FAR, "hi_offset": 0.0, "hi_slope": 0.0, "lo_at": 2 * FAR, "lo_offset": 0.0,
                       "lo_slope": 0.0})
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

    moves = settled_moves(t, wave["vmid"], wave["w2"], ref_edges, div_edges, start, stop)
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

    before = errors_between(ref_edges, div_edges, start, plan["step_at"])[1]
    times, response = step_record(ref_edges, div_edges, plan["step_at"], 4, STEP_CYCLES)
    figures.update(step_figures(session, "whole", times - plan["step_at"], response, STEP_SIZE))
    figures["step_falls"] = 1.0 if falls_with_loop(response, STEP_SIZE) else 0.0
    figures["locked"] = 1.0 if (figures["count_errors"] == 0 and moves["phase_drift_ps"] <= DRIFT_LIMIT * 1e12
                                and figures["step_falls"] == 1.0) else 0.0
    if trips:
        figures.update(trip_figures(ref_edges, div_edges, t, wave["hi"], wave["lo"], plan["hi"], plan["lo"],
                                    vdd / 2, hit_ns))
    figures["step_response"] = response
    figures["step_before"] = before - np.mean(before[-4:])
    return figures


def falls_with_loop(response, step, cycles=5):
    """True when the error after a reference step late by step shrinks cycle by cycle, keeping the
    step's sign, from the first cycle after the step on, and ends under a fifth of it."""
    response = np.asarray(response, dtype=float)
    if response.size < cycles + 2 or not np.all(np.isfinite(response)):
        raise MeasurementError(f"a step record of {response.size} cycles, {cycles + 2} or more finite ones needed")
    early = response[1: cycles + 2]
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


# TWO-RUN FORM

SETTLING_STEP_CYCLES = 12
TRANSISTOR_SETTLE_CYCLES = 8  # the control line starts a few mV off and corrects within about four cycles
MOVE_CYCLES = 5
FAR = 1.0  # a stimulus time past every run's end


def run_settling(session, fit, ratio=RATIO):
    """Settling run: transistors but for the ring, level shifter and divider; lock window and 1 ns step."""
    window_from = reference_edge(START_CYCLES + 1 + SETTLE_CYCLES)
    step_cycle = START_CYCLES + 1 + SETTLE_CYCLES + LOCK_CYCLES
    step_at = reference_edge(step_cycle) + MID_CYCLE
    params = settling_params(fit, ratio)
    params.update({"step_at": step_at, "stop": reference_edge(step_cycle + SETTLING_STEP_CYCLES + 1)})
    figures, t, wave, ref_edges, div_edges = settling_deck(session, "loop_settling", params)

    window_to = window_from + LOCK_CYCLES * PERIOD
    figures.update(lock_figures(ref_edges[ref_edges <= window_to + 0.5 * PERIOD], div_edges, cycles=LOCK_CYCLES))
    inside = (t >= window_from) & (t <= window_to)
    figures["vctrl_v"] = float(np.mean(wave["vctrl"][inside]))
    figures["vmid_v"] = float(np.mean(wave["vmid"][inside]))
    figures["vreg_v"] = float(np.mean(wave["vreg"][inside]))
    figures["settling_vctrl_ripple_mv"] = float(np.ptp(wave["vctrl"][inside])) * 1e3
    first = first_edge_after(div_edges, params["div_first"] - 0.5 * PERIOD)
    figures["start_error_ns"] = float(first - ref_edges[np.argmin(np.abs(ref_edges - first))]) * 1e9

    times, response = step_record(ref_edges, div_edges, step_at, 4, SETTLING_STEP_CYCLES)
    figures.update(step_figures(session, "settling", times - step_at, response, STEP_SIZE))
    figures["step_response"] = response
    return figures


def run_transistor(session, band, ring_hz, vmid, error, ratio=RATIO):
    """Ten windowed cycles on transistors alone from the settled phase, then a 0.3 ns reference move."""
    vdd = session.corner.vdd
    latency = divider_latency(session, ring_hz, vmid, ratio)
    hold_release, preset_release = start_times(latency, ring_hz, error)
    window_from = reference_edge(START_CYCLES + 1 + TRANSISTOR_SETTLE_CYCLES)
    window_to = window_from + WINDOW_CYCLES * PERIOD
    move_at = window_to + MID_CYCLE
    stop = window_to + (MOVE_CYCLES + 1) * PERIOD
    params = {
        "band": band, "ratio": ratio, "fref": REFERENCE_HZ, "ref_start": REF_START,
        "hold_release": hold_release, "preset_release": preset_release,
        "check_at": reference_edge(START_CYCLES), "step_at": move_at, "step_size": MOVE_SIZE,
        "hi_at": FAR, "hi_offset": 0.0, "hi_slope": 0.0, "lo_at": FAR, "lo_offset": 0.0, "lo_slope": 0.0,
        "stop": stop, "tstep": 1.0 / (50.0 * ratio * REFERENCE_HZ),
    }
    printed = session.run_deck("loop_transistor", BENCHES / "loop.sp", params,
                               outputs={"loop.txt": "loop_transistor.txt"}, timeout=3600)
    figures = start_checked(printed, "transistor")
    t, waves = read_wrdata(session.workdir / "loop_transistor.txt")
    wave = dict(zip(PROBES, waves))
    np.savez_compressed(session.workdir / "loop_transistor_waves.npz", t=t, **wave)

    ref_edges = crossings(t, wave["ref"], vdd / 2)
    div_edges = crossings(t, wave["div"], vdd / 2)
    figures.update(window_figures(t, wave, vdd, ratio, window_from, window_to))
    _, errors = errors_between(ref_edges, div_edges, window_from, window_to)
    figures["transistor_phase_error_ns"] = float(np.mean(errors)) * 1e9
    figures["transistor_phase_drift_ps"] = float(np.ptp(errors)) * 1e12

    _, response = step_record(ref_edges, div_edges, move_at, 4, MOVE_CYCLES)
    figures["transistor_move_record_ns"] = response * 1e9
    figures["transistor_correction_ok"] = 1.0 if shrinking(response, cycles=3) and response[0] < 0 else 0.0
    counts = ring_counts(t, wave["ring"], div_edges, window_from, stop, vmid / 2)
    figures["transistor_count_errors"] = float(np.count_nonzero(counts != ratio))
    figures["transistor_ring_cycles_per_reference"] = float(np.mean(counts))
    return figures


def ring_counts(t, ring, div_edges, start, stop, level):
    """Ring rising edges in each divided period between start and stop."""
    rises = crossings(t, ring, level)
    chosen = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if chosen.size < 3:
        raise MeasurementError("fewer than three divided edges to count ring cycles in")
    return np.diff(np.searchsorted(rises, chosen))


def run_two(session, table, band, vmid, kv, hit_ns, kpd, ratio=RATIO):
    """The two-run form: a settling run on a behavioural ring, then ten cycles on transistors.

    The trip ramps run beside the transistor run from their own start, aimed from the settling run's
    static error: at tt that error is -0.41 ns, and a ramp aimed from zero ended short of the hi trip.
    kpd is called once the settling run is done and gives the corner's measured Kpd in V/s.
    """
    temp = session.corner.temp
    fit = ring_fit(table, temp, band)
    ring_core_library(session)
    settling = run_settling(session, fit, ratio)
    response = settling.pop("step_response")
    static = settling["phase_error_ns"] * 1e-9
    gain = kv * kpd()
    with ThreadPoolExecutor(max_workers=pool_size(2)) as pool:
        trips_job = pool.submit(run_trips, session, fit, gain, hit_ns, static, ratio)
        transistor = run_transistor(session, band, fit["f_mid"], vmid, static, ratio)
        trips = trips_job.result()
    record = transistor.pop("transistor_move_record_ns")
    print("# transistor run move record: " + " ".join(f"{value:+.3f}" for value in record) + " ns", file=sys.stderr)

    figures = {}
    figures.update(settling)
    figures.update(trips)
    figures["settling_locked"] = settling["locked"]
    figures.update(transistor)
    both = settling["locked"] == 1.0 and transistor["transistor_correction_ok"] == 1.0
    figures["locked"] = 1.0 if both and transistor["transistor_count_errors"] == 0 else 0.0
    figures["transistor_start_offset_mv"] = (settling["vctrl_v"] - settling["vmid_v"]) * 1e3
    print("# settling run (transistors, ring, level shifter and divider behavioural): locked phase_error_ns "
          "start_error_ns step_* vctrl_v vmid_v vreg_v settling_*; trip run (the same blocks from the same start): "
          "trip_error_* phase_at_trip_* trips_*", file=sys.stderr)
    print("# transistor run (every block as transistors): spur_dbc power_mw vctrl_ripple_mv clk_out_mhz "
          "transistor_*; locked needs the settling lock, the count and the correction", file=sys.stderr)
    figures["step_response"] = response
    return figures

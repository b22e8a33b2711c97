"""Lock, static phase, reference spur, power, step and trip figures from the loop's waveforms, G over
the bands in use, and the whole transistor loop's runs from presets with its divider latency."""

import json
import math
import sys

import numpy as np

from aitra.decks import temp_key
from aitra.sim import ROOT, SimulationError, read_wrdata
from aitra.waveform import MeasurementError, crossings, frequency, window_mean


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


# LOOP GAIN

TEMPERATURES = (-40.0, 27.0, 125.0)


def loop_gains(ring_table, detector):
    """G = Kv·Kpd in 10^6/s at each temperature, Kv over the bands in use there."""
    figures = {}
    for temp in TEMPERATURES:
        try:
            kpd = float(detector[f"kpd_{temp_key(temp)}_mv_per_ns"])
            low, high = float(ring_table["kv_min"][temp]), float(ring_table["kv_max"][temp])
        except KeyError as error:
            raise MeasurementError(f"loop gain at {temp:g} C: the figure {error} is missing") from None
        if not all(math.isfinite(value) and value > 0 for value in (kpd, low, high)):
            raise MeasurementError(f"loop gain at {temp:g} C needs a positive Kpd and Kv, not {kpd:g} mV/ns "
                                   f"and {low:g} to {high:g} /V")
        figures[f"loop_gain_{temp_key(temp)}_min_per_us"] = low * kpd
        figures[f"loop_gain_{temp_key(temp)}_max_per_us"] = high * kpd
    figures["loop_gain_min_per_us"] = min(figures[f"loop_gain_{temp_key(t)}_min_per_us"] for t in TEMPERATURES)
    figures["loop_gain_max_per_us"] = max(figures[f"loop_gain_{temp_key(t)}_max_per_us"] for t in TEMPERATURES)
    return figures


# LOOP DECKS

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
    # the longest deck of the sign-off goes first for a lane
    deck = session.run_deck("loop_whole", BENCHES / "loop.sp", params, outputs={"loop.txt": "loop_whole.txt"},
                            timeout=5400, first=True)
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

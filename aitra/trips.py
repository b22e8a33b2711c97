"""Trip ramps on the settling form, with that form's deck and its behavioural ring."""

import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from aitra import loop
from aitra.decks import ring_core_library
from aitra.detector import COMPARE_PHASE, SAMPLE_AFTER_EDGE
from aitra.loop import errors_between, held_flag_error, period_means, settled_moves, spur_dbc, unsettled
from aitra.sim import ROOT, SimulationError, read_wrdata
from aitra.waveform import MeasurementError, crossings, window_mean

BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "aitra.limits.toml"
SETTLING_PROBES = ["ref", "div", "vctrl", "vreg", "vmid", "vp", "hi", "lo", "excess", "supply", "w2", "held", "na",
                   "np", "fired"]

# At tt, 200 ps steps moved the held trips by 0.002 and 0.006 ns from these.
TRIP_TSTEP = 400e-12

# TRIP RAMPS
# A flag is read as held at its fourth high sample, and it was decided on the error two edges
# before it was read, so the held reading lies four to six cycles of the ramp past the trip:
# 0.017 to 0.031 ns at 0.005 ns a cycle at tt, ss and ff.
# The ramp starts TRIP_INNER inside the predicted trip and runs to TRIP_OUTER past it. The trips
# came 0.03 ns inside to 0.11 ns outside the prediction (plus and minus the half-window) in the CI
# run of 26527a4, the hi trip at ff the most inside (0.106 ns); the deck fails if a flag is high
# before its ramp, or never holds on it.
TRIP_INNER = 0.2e-9
TRIP_OUTER = 0.3e-9
TRIP_SLOPE = 0.005e-9       # of equilibrium error a reference cycle
STRETCH_CYCLES = 5          # the settled stretch before the ramp
HOLD_CYCLES = 4             # cycles a flag must hold before the logic moves the band
FAR = 1.0                   # a stimulus time past every run's end
HELD_STOP = 2.5             # cycles past the held reading at which the deck stops
FILTER_MEMORY = 0.54        # the detector bench's figure at tt, ss and ff
# The window current settles some 300 ns after vreg, which follows V_mid's reservoir up for 150 ns,
# and a servo started before it holds w2 far off and rings back over ten cycles.
SERVO_CYCLE = 20
STRETCH_CYCLE = 30

# SPUR AT THE TRIP
# Once its flag has held, a trip deck stops its ramp and steps the ring's offset back so that the
# loop settles BACK_STEP inside the held reading, about 0.08 ns inside the trip itself, and reads
# the reference spur there over a settled stretch, as the whole loop reads it at its preset band.
BACK_STEP = 0.12e-9         # of equilibrium error, inward
# After the step back, 12 cycles against 20 moved the spur by at most 0.2 dB and the static phase by
# at most 4 ps, and every stretch passed the settled checks (both trip decks at tt, ss and ff,
# re-read from the CI run of 26527a4); 10 failed the drift check at ss and ff.
SPUR_SETTLE_CYCLES = 12
SPUR_CYCLES = 10            # the stretch that the spur is read on
SPUR_NEAR = 0.2e-9          # the stretch's static phase must lie within this of the trip, inside it


# BEHAVIOURAL RING

def ring_fit(table, temp, band):
    """Parameters of model/ring_core.va for one band at the corner's temperature, from the ring table."""
    freqs = table["freq_hz"][temp]
    volts = table["vreg_v"][temp]
    current = table["supply_ua"][temp]
    values = {}
    for label in ("low", "mid", "high"):
        values[f"f_{label}"] = float(freqs[label][band])
        values[f"v_{label}"] = float(volts[label][band])
    if not values["v_low"] < values["v_mid"] < values["v_high"]:
        raise MeasurementError(f"band {band}: ring supplies {values['v_low']:.3f}, {values['v_mid']:.3f}, "
                               f"{values['v_high']:.3f} V are out of order")
    if not values["f_low"] < values["f_mid"] < values["f_high"]:
        raise MeasurementError(f"band {band}: ring frequency does not rise with its supply")
    values["i_mid"] = float(current["mid"][band]) * 1e-6
    if values["i_mid"] <= 0:
        raise MeasurementError(f"band {band}: no ring supply current in the table")
    # charge that the ring moves each cycle, per volt of its supply
    values["c_ring"] = values["i_mid"] / (values["f_mid"] * values["v_mid"])
    return values


# SETTLING FORM

def settling_params(fit, ratio, start_error=None, hold=None):
    """Parameters of the settling form's deck, with every stimulus past the run's end.

    The divided clock's first edge comes start_error after its reference edge, and hold gives the
    w2 servo's starting level and share capacitance.
    """
    start_error = loop.START_ERROR if start_error is None else start_error
    params = dict(fit)
    div_first = loop.reference_edge(loop.START_CYCLES) + loop.REFERENCE_BUFFER_DELAY + start_error
    params.update({
        "ratio": ratio, "fref": loop.REFERENCE_HZ, "ref_start": loop.REF_START,
        "run_at": div_first - 0.25 * loop.PERIOD, "div_first": div_first,
        "preset_release": loop.reference_edge(loop.START_CYCLES) + loop.PRESET_AFTER_EDGE,
        "check_at": loop.reference_edge(loop.START_CYCLES), "step_at": FAR, "step_size": loop.STEP_SIZE,
        "offset_zero": 0.0, "offset_start": 0.0, "approach_at": FAR, "memory": FILTER_MEMORY,
        "ramp_at": FAR, "ramp_slope": 0.0, "ramp_length": 1e-9,
        "watch_at": FAR, "watch_side": 0, "held_stop": HOLD_CYCLES + HELD_STOP, "back_step": 0.0, "spur_stop": 0.0,
        "servo_start": SERVO_CYCLE, "tstep": TRIP_TSTEP,
    })
    if hold is not None:
        params.update({"hold_level": hold["hold_level"], "share_cap": hold["share_cap"]})
    return params


# The deck's breakpoint source around the reference edges is laid out for this period.
GRID_PERIOD = 20e-9


def settling_deck(session, name, params):
    if abs(1.0 / params["fref"] - GRID_PERIOD) > 1e-15:
        raise SimulationError(f"{name}: the settling deck's reference-edge breakpoints are laid out for a "
                              f"{GRID_PERIOD * 1e9:g} ns period, not {1e9 / params['fref']:g} ns")
    printed = session.run_deck(name, BENCHES / "loop_settling.sp", params,
                               outputs={"loop_settling.txt": f"{name}.txt"},
                               includes=[ROOT / "model" / "vco_settling.sp"], timeout=3600, first=True)
    figures = loop.start_checked(printed, name.replace("loop_", ""), ("na", "np", "vreg", "follower"))
    t, waves = read_wrdata(session.workdir / f"{name}.txt")
    if len(waves) != len(SETTLING_PROBES):
        raise SimulationError(f"{name}: {len(waves)} waveforms written, {len(SETTLING_PROBES)} expected")
    wave = dict(zip(SETTLING_PROBES, waves))
    np.savez_compressed(session.workdir / f"{name}_waves.npz", t=t, **wave)
    vdd = session.corner.vdd
    return figures, t, wave, crossings(t, wave["ref"], vdd / 2), crossings(t, wave["div"], vdd / 2)


# AIM AND SCHEDULE

def aim_offset(error, gain, fit, ratio):
    """Ring frequency offset whose equilibrium is the given static error (s).

    The loop settles where the ring makes ratio times the reference, and a late divided edge raises
    the control voltage and speeds the ring, so e = (ln(N f_ref / f_mid) - ln(1 + offset)) / G, with
    f_mid the band's frequency at the loop's zero-error supply.
    """
    if not (math.isfinite(gain) and gain > 0):
        raise MeasurementError(f"loop gain {gain!r} /s is not positive")
    if not (math.isfinite(error) and fit.get("f_mid", 0) > 0):
        raise MeasurementError("the aim needs a finite error and the band's frequency at V_mid")
    return ratio * loop.REFERENCE_HZ / fit["f_mid"] * math.exp(-gain * error) - 1.0


def trip_schedule(predicted, gain, fit, ratio, slope=TRIP_SLOPE, inner=TRIP_INNER, outer=TRIP_OUTER):
    """Start, ramp and stop of one trip deck, for a trip predicted at the given error (s).

    The equilibrium error runs from inner inside the predicted trip to outer outside it, slope a
    reference cycle, after a settled stretch at the ramp's start.
    """
    if not (math.isfinite(predicted) and abs(predicted) > inner > 0 and outer > 0):
        raise MeasurementError(f"a predicted trip of {predicted!r} s lies within {inner:g} s of zero")
    if not slope > 0:
        raise MeasurementError(f"ramp slope {slope!r} s a cycle is not positive")
    sign = math.copysign(1.0, predicted)
    cycles = round((inner + outer) / slope)
    start_error, end_error = predicted - sign * inner, predicted + sign * outer
    offset_start = aim_offset(start_error, gain, fit, ratio)
    offset_end = aim_offset(end_error, gain, fit, ratio)
    ramp_at = loop.reference_edge(STRETCH_CYCLE + STRETCH_CYCLES) + loop.MID_CYCLE
    length = cycles * loop.PERIOD
    return {
        "side": "hi" if sign > 0 else "lo", "sign": sign, "predicted": predicted,
        "start_error": start_error, "end_error": end_error, "slope": sign * (inner + outer) / cycles,
        "cycles": cycles,
        "stretch": (loop.reference_edge(STRETCH_CYCLE), loop.reference_edge(STRETCH_CYCLE + STRETCH_CYCLES)),
        "offset_zero": aim_offset(0.0, gain, fit, ratio), "offset_start": offset_start, "offset_end": offset_end,
        # half a cycle before the filter's first update, about 15 ns after the first compared edge
        "approach_at": loop.reference_edge(loop.START_CYCLES + 1) + 0.25 * loop.PERIOD,
        "ramp_at": ramp_at, "ramp_length": length, "ramp_slope": (offset_end - offset_start) / length,
        "back_step": aim_offset(predicted - sign * BACK_STEP, gain, fit, ratio) - aim_offset(predicted, gain, fit, ratio),
        "spur_stop": SPUR_SETTLE_CYCLES + SPUR_CYCLES + 1.5,
        "stop": ramp_at + length + (HOLD_CYCLES + HELD_STOP + SPUR_SETTLE_CYCLES + SPUR_CYCLES + 2) * loop.PERIOD,
    }


# READINGS

def window_trip_limit_mv():
    """The window_trip row's limit, the comparators' trip error that the trip figure adds."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    limits = [row["max"] for row in rows if row.get("name") == "window_trip"]
    if len(limits) != 1 or not limits[0] > 0:
        raise MeasurementError(f"{LIMITS.name} holds {len(limits)} window_trip limits, not one")
    return float(limits[0])


def held_trip(ref_edges, div_edges, t, flag, schedule, level):
    """Reference edge and error (s) where the flag has held for four cycles on the ramp.

    The flag must read low at every reference edge of the settled stretch and at the ramp's start,
    and the run of high samples that holds must begin before the ramp's end; otherwise the trip
    lies outside the ramp and the reading fails.
    """
    t, flag = np.asarray(t, dtype=float), np.asarray(flag, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if t.size < 2 or t.shape != flag.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(flag))):
        raise MeasurementError(f"the {schedule['side']} flag's record is empty, ragged or not finite")
    ramp_at, ramp_end = schedule["ramp_at"], schedule["ramp_at"] + schedule["ramp_length"]
    if t[-1] < ramp_at + HOLD_CYCLES * loop.PERIOD:
        raise MeasurementError(f"the record stops at {t[-1]:g} s, before the {schedule['side']} ramp has run")
    before = ref_edges[(ref_edges >= schedule["stretch"][0]) & (ref_edges <= ramp_at)]
    if before.size < STRETCH_CYCLES or np.any(np.interp(before, t, flag) > level):
        raise MeasurementError(f"{schedule['side']} is already high before its ramp starts at "
                               f"{schedule['start_error'] * 1e9:+.3f} ns")
    held = held_flag_error(ref_edges, div_edges, t, flag, ramp_at, level, HOLD_CYCLES)
    if held is None:
        raise MeasurementError(f"{schedule['side']} never held for {HOLD_CYCLES} cycles on its ramp to "
                               f"{schedule['end_error'] * 1e9:+.3f} ns")
    first_high = held[0] - (HOLD_CYCLES - 1) * loop.PERIOD
    if first_high > ramp_end + 0.5 * loop.PERIOD:
        raise MeasurementError(f"{schedule['side']} went high {(first_high - ramp_end) * 1e9:.1f} ns after its "
                               f"ramp ended at {schedule['end_error'] * 1e9:+.3f} ns")
    return held


def trip_figures(side, error, hit_ns, epsilon_mv, kpd_window):
    """The trip's reading and its phase figure: the error plus the band-switch hit and the
    comparators' trip error over Kpd of vctrl - vmid (V/s), outward on the side's sign."""
    if side not in ("hi", "lo"):
        raise MeasurementError(f"unknown side {side!r}")
    if not (math.isfinite(error) and math.isfinite(hit_ns) and hit_ns >= 0 and epsilon_mv >= 0):
        raise MeasurementError("the trip figure needs a finite error, hit and trip error")
    if not (math.isfinite(kpd_window) and kpd_window > 0):
        raise MeasurementError(f"Kpd of vctrl - vmid of {kpd_window!r} V/s is not positive")
    sign = 1.0 if side == "hi" else -1.0
    epsilon_ns = epsilon_mv * 1e-3 / kpd_window * 1e9
    return {
        f"trip_error_{side}_ns": error * 1e9,
        f"phase_at_trip_{side}_ns": error * 1e9 + sign * (hit_ns + epsilon_ns),
    }


def stretch_reading(t, wave, ref_edges, div_edges, schedule):
    """Moves over the settled stretch before the ramp and the error that the loop sits at there."""
    start, stop = schedule["stretch"]
    moves = settled_moves(t, wave["vmid"], wave["w2"], wave["vreg"], ref_edges, div_edges, start, stop)
    _, errors = errors_between(ref_edges, div_edges, start, stop)
    moves["start_error_ns"] = float(np.mean(errors)) * 1e9
    moves["aim_gap_ns"] = moves["start_error_ns"] - schedule["start_error"] * 1e9
    return moves


def spur_stretch(t, fired, ref_edges, level=0.5):
    """The reference edges that bound the spur's stretch: SPUR_SETTLE_CYCLES after the deck fired
    its step back, SPUR_CYCLES long."""
    t, fired = np.asarray(t, dtype=float), np.asarray(fired, dtype=float)
    if t.shape != fired.shape or not np.all(np.isfinite(fired)):
        raise MeasurementError("the step-back record is ragged or not finite")
    above = np.flatnonzero(fired > level)
    if above.size == 0:
        raise MeasurementError("the deck never stepped back from its trip")
    edges = np.asarray(ref_edges, dtype=float)
    edges = edges[edges > t[above[0]]]
    if edges.size < SPUR_SETTLE_CYCLES + SPUR_CYCLES + 1 or edges[SPUR_SETTLE_CYCLES + SPUR_CYCLES] > t[-1]:
        raise MeasurementError(f"the record stops {edges.size} reference edges after the step back, before "
                               f"{SPUR_SETTLE_CYCLES} settling and {SPUR_CYCLES} measured cycles")
    return float(edges[SPUR_SETTLE_CYCLES]), float(edges[SPUR_SETTLE_CYCLES + SPUR_CYCLES])


def ring_clock(t, excess, ratio, div_first, start, stop, points_per_cycle=256):
    """The ring's clock over a window, a sine on its phase: ratio times the divided clock's, which is
    f_ref (t - div_first) plus the excess phase in cycles."""
    count = int(np.ceil((stop - start) * ratio * loop.REFERENCE_HZ * points_per_cycle))
    grid = np.linspace(start, stop, count + 1)
    phase = ratio * (loop.REFERENCE_HZ * (grid - div_first) + np.interp(grid, t, excess))
    return grid, np.sin(2 * np.pi * phase)


def spur_reading(t, wave, ref_edges, div_edges, schedule, trip_error, ratio, div_first, level):
    """The reference spur on the settled stretch after the step back, its moves, and where it sits.

    The stretch must be settled, both flags must read low through it (the loop sits inside the
    window), and its static phase must lie inside the trip by no more than SPUR_NEAR.
    """
    side, sign = schedule["side"], schedule["sign"]
    start, stop = spur_stretch(t, wave["fired"], ref_edges)
    moves = settled_moves(t, wave["vmid"], wave["w2"], wave["vreg"], ref_edges, div_edges, start, stop)
    faults = unsettled(moves)
    if faults:
        raise MeasurementError(f"the {side} trip deck is not settled inside its trip: " + "; ".join(faults))
    edges = np.asarray(ref_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    for flag in ("hi", "lo"):
        if np.any(np.interp(edges, t, wave[flag]) > level):
            raise MeasurementError(f"{flag} reads high on the {side} trip deck's stretch inside the trip")
    _, errors = errors_between(ref_edges, div_edges, start, stop)
    error = float(np.mean(errors))
    inside = sign * (trip_error - error)
    if not 0 < inside <= SPUR_NEAR:
        raise MeasurementError(f"the {side} spur stretch sits at {error * 1e9:+.3f} ns, {inside * 1e9:+.3f} ns "
                               f"inside the trip at {trip_error * 1e9:+.3f} ns, not within {SPUR_NEAR * 1e9:g} ns")
    grid, clock = ring_clock(t, wave["excess"], ratio, div_first, start, stop)
    moves.update({
        "dbc": spur_dbc(grid, clock, ratio * loop.REFERENCE_HZ, loop.REFERENCE_HZ, start, stop),
        "error_ns": error * 1e9,
        "inside_ns": inside * 1e9,
    })
    return moves


def compare_levels(t, wave, ref_edges, div_edges, start, stop):
    """Each cycle's error against what the comparators weigh in the next: vctrl - vmid where the
    chains hold vctrl, and vctrl - vmid over their compare phase, with vreg, w2 and vmid over the
    cycle (V)."""
    edges = np.asarray(ref_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} reference edges between {start:g} and {stop:g} s")
    _, errors = errors_between(edges, div_edges, edges[0], edges[-1])
    after = edges[1:]
    held = np.interp(after + SAMPLE_AFTER_EDGE, t, wave["vctrl"])
    vmid = np.interp(after + SAMPLE_AFTER_EDGE, t, wave["vmid"])
    compare = np.array([window_mean(t, wave["vctrl"] - wave["vmid"], edge + COMPARE_PHASE[0], edge + COMPARE_PHASE[1])
                        for edge in after])
    return {
        "edges": edges[:-1], "error": errors[:-1], "difference": held - vmid, "compare": compare,
        "vreg": period_means(t, wave["vreg"], edges, start, stop),
        "w2": period_means(t, wave["w2"], edges, start, stop),
        "vmid": period_means(t, wave["vmid"], edges, start, stop),
    }


def trip_levels(levels, held_time, ramp_at):
    """The compare levels where the flag first read high, and a line through them on the ramp.

    A flag read at a reference edge was decided in the cycle before, on the level that the error
    two edges back left, so the trip lies between that error and the one a cycle earlier.
    """
    first_high = held_time - (HOLD_CYCLES - 1) * loop.PERIOD
    index = int(np.argmin(np.abs(levels["edges"] - (first_high - 2 * loop.PERIOD))))
    if index < 1 or abs(levels["edges"][index] - (first_high - 2 * loop.PERIOD)) > 0.25 * loop.PERIOD:
        raise MeasurementError("no compare level before the flag's first high sample")
    pair = slice(index - 1, index + 1)
    reading = {key: float(np.mean(levels[key][pair])) for key in ("error", "difference", "compare", "vreg", "w2",
                                                                    "vmid")}
    ramp = (levels["edges"] >= ramp_at) & (levels["edges"] < levels["edges"][index - 1])
    if np.count_nonzero(ramp) < 3:
        raise MeasurementError("fewer than three ramp cycles before the trip for the compare line")
    slope, offset = np.polyfit(levels["error"][ramp], levels["difference"][ramp], 1)
    reading.update({"line_slope": float(slope), "line_offset": float(offset)})
    return reading


# TRIP DECKS

def run_side(session, fit, hold, schedule, ratio, memory=FILTER_MEMORY, tstep=TRIP_TSTEP):
    """One trip deck: from presets at the ramp's start error, w2 held throughout, to a held flag."""
    side = schedule["side"]
    name = f"loop_trips_{side}" + ("" if tstep == TRIP_TSTEP else f"_{tstep * 1e12:.0f}ps")
    params = settling_params(fit, ratio, schedule["start_error"], hold)
    params.update({key: schedule[key] for key in ("offset_zero", "offset_start", "approach_at", "ramp_at",
                                                   "ramp_slope", "ramp_length", "back_step", "spur_stop", "stop")})
    params.update({"memory": memory, "servo_start": SERVO_CYCLE, "watch_at": schedule["ramp_at"],
                   "watch_side": 1 if side == "hi" else -1, "tstep": tstep})
    figures, t, wave, ref_edges, div_edges = settling_deck(session, name, params)
    figures[f"trips_{side}_cpu_s"] = session.cpu_seconds[name]

    moves = stretch_reading(t, wave, ref_edges, div_edges, schedule)
    print(f"# {side} trip deck, settled stretch before the ramp (one-period means): " +
          ", ".join(f"{key} {value:.4g}" for key, value in moves.items()), file=sys.stderr)
    figures.update({f"trips_{side}_{key}": value for key, value in moves.items()})
    faults = unsettled(moves)
    if faults:
        raise MeasurementError(f"the {side} trip deck is not settled before its ramp: " + "; ".join(faults))

    level = session.corner.vdd / 2
    held = held_trip(ref_edges, div_edges, t, wave[side], schedule, level)
    levels = compare_levels(t, wave, ref_edges, div_edges, schedule["stretch"][0], held[0])
    at_trip = trip_levels(levels, held[0], schedule["ramp_at"])
    figures[f"trips_{side}_held_at_us"] = held[0] * 1e6
    figures[f"trips_{side}_ramp_cycles"] = (held[0] - schedule["ramp_at"]) / loop.PERIOD
    figures[f"trips_{side}_decided_ns"] = at_trip["error"] * 1e9
    figures[f"trips_{side}_level_mv"] = at_trip["difference"] * 1e3
    figures[f"trips_{side}_compare_mv"] = at_trip["compare"] * 1e3
    figures[f"trips_{side}_line_mv_per_ns"] = at_trip["line_slope"] * 1e-6
    figures[f"trips_{side}_line_offset_mv"] = at_trip["line_offset"] * 1e3
    figures[f"trips_{side}_vreg_v"] = at_trip["vreg"]
    figures[f"trips_{side}_w2_mv"] = at_trip["w2"] * 1e3
    figures[f"trips_{side}_vmid_v"] = at_trip["vmid"]

    spur = spur_reading(t, wave, ref_edges, div_edges, schedule, held[1], ratio, params["div_first"], level)
    print(f"# {side} trip deck, settled stretch inside the trip (one-period means): " +
          ", ".join(f"{key} {value:.4g}" for key, value in spur.items()), file=sys.stderr)
    figures.update({f"trips_{side}_spur_{key}": value for key, value in spur.items()})
    return held[1], figures


def run_trips(session, fit, hold, kpd_window, gain, hit_ns, half_window, ratio=16, predicted=None,
              memory=FILTER_MEMORY, tstep=TRIP_TSTEP, slope=TRIP_SLOPE):
    """Both trip decks side by side, each from presets and a settled stretch through one trip.

    kpd_window is Kpd of vctrl - vmid and gain G = Kv Kpd, both per second, and half_window the
    half-window in detector time (s). The trips are predicted at plus and minus the half-window
    unless predicted gives them as (hi, lo). memory is the filter's, which aims the start.
    """
    hi, lo = (half_window, -half_window) if predicted is None else predicted
    schedules = [trip_schedule(trip, gain, fit, ratio, slope) for trip in (hi, lo)]
    if [schedule["side"] for schedule in schedules] != ["hi", "lo"]:
        raise MeasurementError(f"predicted trips {hi!r} and {lo!r} s are not above and below zero")
    ring_core_library(session)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_side, session, fit, hold, schedule, ratio, memory, tstep) for schedule in schedules]
        results = [job.result() for job in jobs]

    epsilon_mv = window_trip_limit_mv()
    figures = {"trip_epsilon_mv": epsilon_mv, "trip_epsilon_ns": epsilon_mv * 1e-3 / kpd_window * 1e9,
               "trip_slope_ns": slope * 1e9}
    errors = {}
    for schedule, (error, side_figures) in zip(schedules, results):
        side = schedule["side"]
        errors[side] = error
        figures.update(side_figures)
        figures.update(trip_figures(side, error, hit_ns, epsilon_mv, kpd_window))
        figures[f"trips_{side}_predicted_ns"] = schedule["predicted"] * 1e9
    figures["spur_at_trips_dbc"] = max(figures["trips_hi_spur_dbc"], figures["trips_lo_spur_dbc"])
    figures["window_centre_ns"] = 0.5 * (errors["hi"] + errors["lo"]) * 1e9
    figures["window_half_read_ns"] = 0.5 * (errors["hi"] - errors["lo"]) * 1e9
    figures["trips_cpu_s"] = figures["trips_hi_cpu_s"] + figures["trips_lo_cpu_s"]
    return figures

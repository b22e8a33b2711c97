"""Window comparators: trips, hysteresis, kick and the V_mid that they generate, and their runs."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from aitra.decks import deck_body, temp_key
from aitra.sim import SimulationError, pool_size, read_wrdata
from aitra.waveform import MeasurementError, tone


# DESIGN VALUES
REFERENCE_PERIOD = 20e-9
WINDOW_CAP_SIDE_UM = 18.56  # C_w, square cap_mim_m3_1
UNIT_CAP_SIDE_UM = 2.0  # C_off, one of the four units of C_in
MIRROR_RATIO = 0.25  # iwin to the window source
STEP_RATIO = 0.25  # C_off / C_in
TEMPERATURES = (-40.0, 27.0, 125.0)

# TRIP SEARCH
SETTLE_CYCLES = 16  # with 12, w2 still moved 0.13 mV in trip terms over the staircases at ss, -40 C
SERVO_CYCLE = 15  # the window current was within 1% of its level at ss and 0.2% at tt by cycle 13
RELEASE_CYCLE = 20
HOLD_RATIO = 0.938  # settled w2 at 11 ns over the step, 0.931 to 0.944 at ff, tt and ss
TRACK_CYCLES = 8
STEP_DECAY = 0.65  # tracker step shrink a cycle, from 2 mV to 0.1 mV
STAIR_CYCLES = 10
STAIR_STEP_MV = 0.1
SETTLE_LIMIT_MV = 0.1  # w2 range over the staircases in trip terms, at most 0.068 mV in 20 tt samples
DECIDE_AT = 0.5e-9  # vctrl read as the chains hold it, before they let go about 2 ns after the rising edge
READ_AT = 16e-9  # outputs read after the decision has settled

# BIAS RUN
VMID_SETTLED = 20e-6  # largest move of vmid between the halves of its last 200 ns, V

# V_MID RUN
VMID_LAST_CYCLE = 20e-6  # largest move of vmid's cycle mean over the last cycle, V

# KICK RUN
KICK_RELEASE_CYCLE = 10  # vmid settles by cycle 8
KICK_CYCLES = 100
KICK_SETTLED_CYCLES = 10
KICK_W2_LIMIT = 0.005  # w2's range of cycle means over the settled cycles, as a share of its level
KICK_MOVE_LIMIT = 0.02  # the offset's move between the halves of the settled cycles, mV: a fifth of the aim


# MEASUREMENTS

def nominal_window_mv(iwin_ua, window_cap_f, unit_cap_f, period=REFERENCE_PERIOD):
    """Design half-width: iwin/4 drawn through C_w and two C_off once a period, scaled by C_off/C_in."""
    if min(iwin_ua, window_cap_f, unit_cap_f, period) <= 0:
        raise MeasurementError("window current, capacitors and period must be positive")
    step = MIRROR_RATIO * iwin_ua * 1e-6 * period / (window_cap_f + 2 * unit_cap_f)
    return STEP_RATIO * step * 1e3


def trip_band(levels, flags):
    """Levels of the first and the last change of state in one sweep.

    Near its trip point the comparator may decide either way for a few cycles; the band
    between the first and the last change is kept rather than hidden, and a comparator
    still changing at the end of the sweep gives a band that reaches the end.
    """
    levels = np.asarray(levels, dtype=float)
    flags = np.asarray(flags)
    if levels.ndim != 1 or levels.shape != flags.shape or levels.size < 3:
        raise MeasurementError("levels and flags must be equal 1-D arrays of 3 or more cycles")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(flags, (0, 1))):
        raise MeasurementError("levels must be finite and flags 0 or 1")
    changes = np.nonzero(flags[1:] != flags[:-1])[0]
    if changes.size == 0:
        raise MeasurementError("the comparator never switched in the sweep")
    first, last = changes[0], changes[-1]
    return (0.5 * (levels[first] + levels[first + 1]), 0.5 * (levels[last] + levels[last + 1]))


def window_figures(hi_up, hi_down, lo_down, lo_up, nominal_mv):
    """Trip points, half-width, worst trip error, hysteresis and dither band, all in mV.

    Each argument is the (first, last) band of one sweep; the hi trips lie above vmid and
    the lo trips below it.
    """
    hi_up, hi_down, lo_down, lo_up = (np.asarray(band, dtype=float) for band in
                                      (hi_up, hi_down, lo_down, lo_up))
    window_hi = float(np.mean(np.concatenate([hi_up, hi_down])))
    window_lo = float(np.mean(np.concatenate([lo_down, lo_up])))
    hi_errors = np.concatenate([np.abs(hi_up - nominal_mv), np.abs(hi_down - nominal_mv)])
    lo_errors = np.concatenate([np.abs(-lo_down - nominal_mv), np.abs(-lo_up - nominal_mv)])
    bands = [hi_up, hi_down, lo_down, lo_up]
    return {
        "window_hi_mv": window_hi,
        "window_lo_mv": window_lo,
        "window_half_mv": 0.5 * (window_hi - window_lo),
        "trip_error_hi_mv": float(hi_errors.max()),
        "trip_error_lo_mv": float(lo_errors.max()),
        "trip_error_mv": float(max(hi_errors.max(), lo_errors.max())),
        "hysteresis_mv": float(max(abs(hi_up.mean() - hi_down.mean()), abs(lo_up.mean() - lo_down.mean()))),
        "dither_mv": float(max(abs(band[1] - band[0]) for band in bands)),
    }


def sample_cycles(t, wave, times):
    if times.max() > t[-1] or times.min() < t[0]:
        raise MeasurementError("sample time outside the waveform")
    return np.interp(times, t, wave)


def flags_at(t, wave, times, vdd):
    values = sample_cycles(t, wave, times)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise MeasurementError("comparator output between the rails at a sample")
    return (values > 0.5 * vdd).astype(int)


def search_segments(settle, track, stair):
    """Cycle ranges of the decisions on each staircase, in the deck's order: hi up, hi down,
    lo down, lo up. A level set in one cycle is decided in the next."""
    if min(settle, track, stair) < 3:
        raise MeasurementError("settle, track and stair must each be 3 cycles or more")
    hi_start = settle
    lo_start = settle + track + 2 * stair
    segments = []
    for start in (hi_start, lo_start):
        first = start + track + 1
        segments += [slice(first, first + stair), slice(first + stair, first + 2 * stair)]
    return segments


def hold_start(iwin_ua, nominal_mv, period=REFERENCE_PERIOD):
    """Starting level of the hold on w2 (V) and the capacitance that w2 shares out each cycle, C_w
    and two C_off (F), both from the design window."""
    if min(iwin_ua, nominal_mv, period) <= 0:
        raise MeasurementError("window current, nominal window and period must be positive")
    step = nominal_mv * 1e-3 / STEP_RATIO
    return HOLD_RATIO * step, MIRROR_RATIO * iwin_ua * 1e-6 * period / step


def settle_drift(w2_mv, segments):
    """Range of w2 over the staircases' decisions, as a trip shift (mV)."""
    w2_mv = np.asarray(w2_mv, dtype=float)
    values = np.concatenate([w2_mv[segment.start - 1:segment.stop - 1] for segment in segments])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("w2 has no finite samples on the staircases")
    return STEP_RATIO * float(values.max() - values.min())


def window_half_ns(window_mv, kpd_mv_per_ns):
    if not kpd_mv_per_ns > 0 or not window_mv > 0:
        raise MeasurementError("window and Kpd must be positive")
    return window_mv / kpd_mv_per_ns


def window_hold(iwin_ua, capacitors):
    """Starting level and share capacitance of the bench's hold on w2, from the design window at
    this window current and the corner's window capacitors (C_w, C_off)."""
    nominal = nominal_window_mv(iwin_ua, *capacitors)
    level, share = hold_start(iwin_ua, nominal)
    return {"hold_level": level, "share_cap": share}


def half_windows(detector, trip_half_mv, corner_temp):
    """Half-window in mV and in detector time at each temperature.

    The trips are measured at the corner's temperature with its window current. The window step is
    that current on capacitors, so at the other temperatures the trips are scaled by the window
    current there. Each is read in time through Kpd of vctrl - vmid at its own temperature.
    """
    if not trip_half_mv > 0:
        raise MeasurementError(f"half-window of {trip_half_mv} mV from the trips")
    reference = detector[f"iwin_{temp_key(corner_temp)}_ua"]
    half_mv, figures = {}, {}
    for temp in TEMPERATURES:
        key = temp_key(temp)
        iwin = detector[f"iwin_{key}_ua"]
        if not (iwin > 0 and reference > 0):
            raise MeasurementError(f"window current at {temp:g} C must be positive")
        half_mv[temp] = trip_half_mv * iwin / reference
        figures[f"window_half_{key}_ns"] = window_half_ns(half_mv[temp], detector[f"kpd_window_{key}_mv_per_ns"])
    figures["window_half_ns"] = figures[f"window_half_{temp_key(corner_temp)}_ns"]
    return half_mv, figures


def cycle_means(t, wave, period, count):
    """Mean of a waveform over each of the first count periods."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.ndim != 1 or t.shape != wave.shape or t.size < 3 or not np.all(np.isfinite(wave)):
        raise MeasurementError("time and waveform must be equal finite 1-D arrays")
    if count < 1 or t[0] > 1e-3 * period or t[-1] < count * period:
        raise MeasurementError(f"the waveform does not cover {count} periods")
    edges = np.arange(count + 1) * period
    area = np.interp(edges, t, np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(t))]))
    return np.diff(area) / period


def kick_figures(offset_mv, w2_mv, first, settled):
    """vctrl's offset from the comparators and its part that follows w2, both in mV.

    Each array holds one mean a cycle. The part that follows w2 is the slope of offset against w2
    from cycle first on, while w2 charges from empty, times the settled w2. Settled figures are
    means over the last settled cycles.
    """
    offset_mv, w2_mv = (np.asarray(values, dtype=float) for values in (offset_mv, w2_mv))
    if offset_mv.ndim != 1 or offset_mv.shape != w2_mv.shape:
        raise MeasurementError("offset and w2 must be equal 1-D arrays")
    if settled < 2 or first + settled + 3 > offset_mv.size:
        raise MeasurementError("too few cycles after the release for a slope and a settled mean")
    if not (np.all(np.isfinite(offset_mv[first:])) and np.all(np.isfinite(w2_mv[first:]))):
        raise MeasurementError("offset and w2 must be finite after the release")
    tail = slice(-settled, None)
    w2_settled = float(np.mean(w2_mv[tail]))
    if not w2_settled > 0:
        raise MeasurementError("w2 did not charge")
    if np.ptp(w2_mv[tail]) > KICK_W2_LIMIT * w2_settled:
        raise MeasurementError(f"w2 moved {np.ptp(w2_mv[tail]):.3f} mV over the settled cycles: it was not settled")
    if np.ptp(w2_mv[first:]) < 0.2 * w2_settled:
        raise MeasurementError("w2 barely moved after the release, so the slope can't be read")
    half = settled // 2
    move = float(np.mean(offset_mv[-half:]) - np.mean(offset_mv[-2 * half:-half]))
    print(f"# kick run, settled cycles: the offset moved {move:+.4f} mV between their halves, "
          f"w2 {np.ptp(w2_mv[tail]):.4f} mV", file=sys.stderr)
    if abs(move) > KICK_MOVE_LIMIT:
        raise MeasurementError(f"vctrl's offset moved {move:+.3f} mV between the halves of the settled cycles: "
                               "it was not settled")
    slope = np.polyfit(w2_mv[first:], offset_mv[first:], 1)[0]
    offset = float(np.mean(offset_mv[tail]))
    return {
        "kick_offset_mv": offset,
        "kick_size_mv": abs(offset),
        "kick_offset_move_mv": move,
        "kick_w2_mv": float(slope * w2_settled),
        "w2_mv": w2_settled,
    }


def tone_amplitude(t, wave, period, start, cycles):
    """Amplitude of the fundamental of a waveform over whole periods from start."""
    if cycles < 1:
        raise MeasurementError("the tone needs a whole period")
    return float(abs(tone(t, wave, 1.0 / period, start, start + cycles * period)))


def compare_charge(t, current, period, cycles, opens=0.0, closes=0.5):
    """Mean charge into a node between two fractions of the period, over the last cycles."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasurementError("time and current must be equal finite 1-D arrays")
    if not 0 <= opens < closes <= 1:
        raise MeasurementError("the interval must lie within one period")
    last = int(np.floor(t[-1] / period * (1 + 1e-9)))
    if cycles < 1 or last - cycles < 0:
        raise MeasurementError("the waveform does not hold that many periods")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    starts = (last - cycles + np.arange(cycles)) * period
    return float(np.mean(np.interp(starts + closes * period, t, charge) - np.interp(starts + opens * period, t, charge)))


# DECKS

def mismatch_sample(session, seed, factors=""):
    """Turn a hand-run session into one mismatch sample. factors such as "all=0,wincomp_comparator=1"
    switch the kit's mismatch off or on for the devices inside the named subcircuits."""
    header = session.header.read_text()
    header, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header)
    header, seeds = re.subn(r"(?m)^\.option seed=\d+", f".option seed={int(seed)}", header)
    if count != 1 or seeds != 1:
        raise SimulationError("the header has no mismatch switch or seed to set")
    netlist = session.netlist.read_text()
    for item in filter(None, factors.split(",")):
        name, value = item.split("=")
        line = f".param mismatch_factor={float(value):g}"
        if name == "all":
            header = re.sub(r"(?m)^\.param mismatch_factor=.*$", line, header)
            continue
        netlist, found = re.subn(rf"(?m)^(\.subckt {name} .*)$", rf"\1\n{line}", netlist)
        if found != 1:
            raise SimulationError(f"no subcircuit {name} in the netlist")
    session.header.write_text(header)
    session.netlist.write_text(netlist)


def capacitors(session):
    figures = session.run("window_caps", deck_body("window_caps", window_side=WINDOW_CAP_SIDE_UM,
                                                   unit_side=UNIT_CAP_SIDE_UM))
    for name in ("cw", "cu"):
        if not figures.get(name, 0) > 0:
            raise MeasurementError(f"window capacitor run gave no {name}")
    return figures["cw"], figures["cu"]


def trip_search(session, iwin_ua, nominal_mv):
    vdd = session.corner.vdd
    data = session.workdir / "window_trip.txt"
    data.unlink(missing_ok=True)
    if not SERVO_CYCLE < RELEASE_CYCLE <= SETTLE_CYCLES + TRACK_CYCLES:
        raise MeasurementError("w2 must be let go after its level has settled and before the staircases")
    hold_level, share_cap = hold_start(iwin_ua, nominal_mv)
    body = deck_body("window_trip", iwin=iwin_ua * 1e-6, nominal=nominal_mv * 1e-3, settle=SETTLE_CYCLES,
                     servo_start=SERVO_CYCLE, release=RELEASE_CYCLE, hold_level=hold_level,
                     share_cap=share_cap, track=TRACK_CYCLES, step_decay=STEP_DECAY, stair=STAIR_CYCLES,
                     stair_step=STAIR_STEP_MV * 1e-3)
    figures = session.run("window_trip", body)
    if not 1.0 < figures.get("vmid_v", 0.0) < 1.7:
        raise MeasurementError(f"vmid {figures.get('vmid_v')} V before the search: the bias did not start")
    t, columns = read_wrdata(data)
    if len(columns) != 5:
        raise SimulationError(f"{data} holds {len(columns)} waveforms, not 5")
    vctrl, vmid, hi, lo, w2 = columns

    cycles = np.arange(1, SETTLE_CYCLES + 2 * (TRACK_CYCLES + 2 * STAIR_CYCLES) + 1)
    decide = cycles * REFERENCE_PERIOD + DECIDE_AT
    read = cycles * REFERENCE_PERIOD + READ_AT
    levels = (sample_cycles(t, vctrl, decide) - sample_cycles(t, vmid, decide)) * 1e3
    hi_flags = flags_at(t, hi, read, vdd)
    lo_flags = flags_at(t, lo, read, vdd)

    # cycle k of the deck is entry k - 1 here
    segments = search_segments(SETTLE_CYCLES, TRACK_CYCLES, STAIR_CYCLES)
    drift = settle_drift(sample_cycles(t, w2, decide) * 1e3, segments)
    if drift > SETTLE_LIMIT_MV:
        raise MeasurementError(f"w2 moved {drift:.3f} mV in trip terms over the staircases: it was not settled")
    bands = []
    for segment, flags in zip(segments, (hi_flags, hi_flags, lo_flags, lo_flags)):
        span = slice(segment.start - 1, segment.stop - 1)
        bands.append(trip_band(levels[span], flags[span]))
    return bands, float(figures["vmid_v"])


def bias(session, iwin_ua, temp=None):
    figures = session.run(f"window_bias_{session.corner.temp if temp is None else temp:g}c",
                          deck_body("window_bias", iwin=iwin_ua * 1e-6), temp=temp)
    for name in ("pd_current", "vmid_v", "vmid_pp", "vmid_first", "vmid_second"):
        if name not in figures:
            raise MeasurementError(f"window bias run gave no {name}")
    if not 1.0 < figures["vmid_v"] < 1.7:
        raise MeasurementError(f"vmid {figures['vmid_v']:.3f} V: the bias did not start")
    if figures["vmid_pp"] > 2e-3:
        raise MeasurementError(f"vmid still moves {figures['vmid_pp'] * 1e3:.2f} mV at the end of the run")
    move = figures["vmid_second"] - figures["vmid_first"]
    if not abs(move) <= VMID_SETTLED:
        raise MeasurementError(f"vmid moves {move * 1e6:.1f} uV between the halves of its window: not settled")
    return figures


def kick(session, iwin_ua):
    """The comparators' kick on a control line held by the filter, from the preset release on."""
    data = session.workdir / "window_kick.txt"
    data.unlink(missing_ok=True)
    stop = KICK_CYCLES * REFERENCE_PERIOD + 1e-9
    session.run("window_kick", deck_body("window_kick", iwin=iwin_ua * 1e-6, release=KICK_RELEASE_CYCLE,
                                         stop=stop))
    t, columns = read_wrdata(data)
    if len(columns) != 5:
        raise SimulationError(f"{data} holds {len(columns)} waveforms, not 5")
    vctrl, vctrl_filter, vmid, w2, sense = columns
    means = {name: cycle_means(t, wave, REFERENCE_PERIOD, KICK_CYCLES)
             for name, wave in (("offset", vctrl - vctrl_filter), ("filter", vctrl_filter - vmid), ("w2", w2))}
    figures = kick_figures(means["offset"] * 1e3, means["w2"] * 1e3, KICK_RELEASE_CYCLE + 10, KICK_SETTLED_CYCLES)
    settled = (KICK_CYCLES - KICK_SETTLED_CYCLES) * REFERENCE_PERIOD
    figures["kick_tone_mv"] = tone_amplitude(t, vctrl - vctrl_filter, REFERENCE_PERIOD, settled,
                                             KICK_SETTLED_CYCLES) * 1e3
    # the sense source's current flows from vctrl into the comparators
    figures["kick_compare_fc"] = -compare_charge(t, sense, REFERENCE_PERIOD, KICK_SETTLED_CYCLES) * 1e15
    figures["filter_alone_offset_mv"] = float(np.mean(means["filter"][-KICK_SETTLED_CYCLES:])) * 1e3
    return figures


# V_MID

# From the supply ramp, vmid is within 10 uV of its level by 280 ns at every corner and temperature
# (slowest at ss and -40 C), so its mean is read over the last two reference cycles before 320 ns,
# and the cycles' difference must show that it has stopped.
VMID_DECK = """
Vdd vdd 0 PWL(0 0 5n {vdd:g})
Vsource source 0 PULSE(0 {vdd:g} 20n 200p 200p 9.8n 20n)
Rsource source ref 50
Vvctrl vctrl 0 1.4
Iwin vdd iwin 8u
Xwin vdd 0 0 ref vctrl vmid iwin hi lo wincomp
.options method=trap klu
.control
set num_threads=1
set numdgt=12
tran 200p 320n 0 200p uic
meas tran vmid_v avg v(vmid) from=280n to=320n
meas tran vmid_early_v avg v(vmid) from=200n to=250n
meas tran vmid_before avg v(vmid) from=280n to=300n
meas tran vmid_last avg v(vmid) from=300n to=320n
let vmid_move = vmid_last - vmid_before
print vmid_move
let start_ok = (vmid_v gt 1.2) and (vmid_v lt 1.6) and (abs(vmid_v - vmid_early_v) lt 0.02)
print start_ok
if start_ok
  echo "start: vmid bias running and still by 250 ns"
else
  echo "start failed: vmid $&vmid_early_v at 250 ns, $&vmid_v at 320 ns"
end
.endc
"""


def vmid_at(session, temps=TEMPERATURES):
    """V_mid as the window comparator generates it, at each temperature, from a supply ramp."""
    def one(temp):
        printed = session.run(f"vmid_{temp_key(temp)}", VMID_DECK.format(vdd=session.corner.vdd), temp=temp)
        if printed.get("start_ok") != 1.0 or "vmid_v" not in printed:
            raise SimulationError(f"vmid at {temp:g} C: the bias did not start")
        if "vmid_move" not in printed or not abs(printed["vmid_move"]) <= VMID_LAST_CYCLE:
            raise SimulationError(f"vmid at {temp:g} C still moves {printed.get('vmid_move', float('nan')) * 1e6:.1f} uV "
                                  f"in its last cycle")
        return printed["vmid_v"]

    with ThreadPoolExecutor(max_workers=pool_size(len(temps))) as pool:
        return dict(zip(temps, pool.map(one, temps)))


# BENCH

def measure(session, iwin_ua, sample=False):
    """Trips, hysteresis and dither with the window current given, and unless sample V_mid over
    temperature and the power-down current."""
    corner = session.corner
    cw, cu = capacitors(session)
    nominal = nominal_window_mv(iwin_ua, cw, cu)

    bands, vmid = trip_search(session, iwin_ua, nominal)
    figures = window_figures(*bands, nominal)
    figures["window_nominal_mv"] = nominal
    figures["iwin_ua"] = iwin_ua
    figures["vmid_v"] = vmid
    if sample:
        return figures

    # V_mid over temperature and the power-down current at this corner's process and supply
    for temp in TEMPERATURES:
        run = bias(session, iwin_ua, temp)
        figures[f"vmid_{'m' if temp < 0 else ''}{abs(temp):g}c_v"] = run["vmid_v"]
        if temp == corner.temp:
            figures["pd_current_ua"] = abs(run["pd_current"]) * 1e6
    if "pd_current_ua" not in figures:
        figures["pd_current_ua"] = abs(bias(session, iwin_ua)["pd_current"]) * 1e6
    return figures


def design_window(session, iwin_ua):
    """The comparators' design trips in the form of the window bench's figures, from this run's window
    current and the corner's capacitors."""
    nominal = nominal_window_mv(iwin_ua, *capacitors(session))
    return {"window_hi_mv": nominal, "window_lo_mv": -nominal, "hysteresis_mv": 0.0}

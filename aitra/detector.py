"""Charge pump and sampling filter: Icp, Kpd, offset, memory and phase edges, and their runs."""

import numpy as np

from aitra.decks import deck_body, temp_key
from aitra.sim import SimulationError, read_wrdata
from aitra.waveform import MeasurementError, crossings, window_mean

TEMPERATURES = (-40.0, 27.0, 125.0)
PERIOD = 20e-9
SOURCE_DELAY = 1e-9
SAMPLE_AFTER_EDGE = 0.5e-9  # where the comparators hold their sample of vctrl and vmid, before the chains let go
COMPARE_PHASE = (3e-9, 9.5e-9)  # the chains hold vmid from about 3 ns to the falling edge
SETTLE_CYCLES = 24
TRANSFER_ERRORS = (0.0, -2e-9, -1e-9, 0.0, 1e-9, 2e-9)  # settling segment first


# MEASUREMENTS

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


# DECKS

def waveforms(session, name, deck, body, outputs, stop, temp=None):
    """Run a deck's body under a name and return the time and output columns it wrote."""
    data = session.workdir / f"{deck}.txt"
    data.unlink(missing_ok=True)
    session.run(name, body, temp=temp)
    t, columns = read_wrdata(data)
    if len(columns) != outputs or t[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: waveform stops at {t[-1]:g} s of {stop:g} s")
    return t, columns


def check_started(t, follower, diode, charge, vdd, vreg, start, stop):
    """Fail unless the overdrive follower, the mirror diode and the charge phase are running."""
    source = window_mean(t, follower, start, stop)
    if not 0.2 < source < vreg - 0.2:
        raise MeasurementError(f"follower source at {source:.3f} V, not started")
    drop = vdd - window_mean(t, diode, start, stop)
    if not 0.3 < drop < 1.2:
        raise MeasurementError(f"mirror diode {drop:.3f} V below vdd, not started")
    edges = crossings(t, charge, vdd / 2, "rise")
    count = np.count_nonzero((edges >= start) & (edges < stop))
    expected = round((stop - start) / PERIOD)
    if count != expected:
        raise MeasurementError(f"charge phase rose {count} times in {expected} cycles")


def lowest_over_temperature(values):
    """Lowest of one figure given at every bench temperature."""
    if sorted(values) != sorted(TEMPERATURES):
        raise MeasurementError(f"figure needs one value at each of {TEMPERATURES} °C")
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("non-finite figure")
    return float(min(values.values()))


# RUNS

def run_currents(session, temp, vreg, vmid):
    """Icp of each direction into vp held at vmid, and iwin, averaged over whole cycles."""
    settle, cycles = SETTLE_CYCLES, 6
    up_start, down_start = settle, settle + cycles + 2
    stop = (down_start + cycles + 1) * PERIOD
    body = deck_body("detector_currents", vreg=vreg, vmid=vmid, period=PERIOD, settle=settle, cycles=cycles)
    t, (vp_current, iwin_current, _, follower, diode, charge) = waveforms(
        session, f"detector_currents_{temp_key(temp)}", "detector_currents", body, 6, stop, temp)

    def window(first):
        start = SOURCE_DELAY + (first + 1) * PERIOD
        return start, start + (cycles - 2) * PERIOD

    idle_window = (SOURCE_DELAY + (settle - 3) * PERIOD, SOURCE_DELAY + (settle - 1) * PERIOD)
    check_started(t, follower, diode, charge, session.corner.vdd, vreg, *idle_window)
    idle = window_mean(t, vp_current, *idle_window)
    icp_up = window_mean(t, vp_current, *window(up_start)) - idle
    icp_down = idle - window_mean(t, vp_current, *window(down_start))
    iwin = window_mean(t, iwin_current, *window(up_start))
    return icp_up, icp_down, iwin


def check_window_started(t, vmid, na, w2, hold_level, start, stop):
    """Fail unless the window block's bias core, its V_mid buffer and its window reference run."""
    core = window_mean(t, na, start, stop)
    if not 0.3 < core < 1.2:
        raise MeasurementError(f"window bias core at {core:.3f} V, not started")
    level = window_mean(t, vmid, start, stop)
    if not 1.0 < level < 1.7:
        raise MeasurementError(f"vmid at {level:.3f} V, the buffer did not start")
    held = window_mean(t, w2, start, stop)
    if not 0.5 * hold_level < held < 1.5 * hold_level:
        raise MeasurementError(f"w2 at {held * 1e3:.1f} mV against a hold of {hold_level * 1e3:.1f} mV")


def run_transfer(session, name, temp, vreg, hold, errors, cycles, step):
    """vctrl and vmid once a cycle under a settling segment and five segments of constant time
    error, with the filter's phases."""
    settle = SETTLE_CYCLES
    values = {f"e{k}": error for k, error in enumerate(errors)}
    body = deck_body("detector_transfer", vreg=vreg, period=PERIOD, settle=settle, cycles=cycles,
                     maxstep=step, **hold, **values)
    count = settle + 5 * cycles
    stop = (count + 1) * PERIOD
    t, (ref, vctrl, master, reset, _, _, follower, diode, charge, vmid, w2, na) = waveforms(
        session, name, "detector_transfer", body, 12, stop, temp)
    level = session.corner.vdd / 2
    idle = (SOURCE_DELAY + (settle - 3) * PERIOD, SOURCE_DELAY + (settle - 1) * PERIOD)
    check_started(t, follower, diode, charge, session.corner.vdd, vreg, *idle)
    check_window_started(t, vmid, na, w2, hold["hold_level"], *idle)
    after = SOURCE_DELAY + 3 * PERIOD
    phases = {"master": phase_window(t, ref, master, level, after),
              "reset": phase_window(t, ref, reset, level, after)}
    # The dummy chain takes vmid in both phases, so vmid's recovery from the reset during the compare
    # phase cancels, and the comparators weigh vmid where they hold vctrl.
    samples = settled_samples(t, ref, vctrl, count, level)
    centre = settled_samples(t, ref, vmid, count, level)
    ends = settle - 1 + cycles * np.arange(6)
    return samples, centre, ends, phases


def transfer_figures(session, temp, vreg, hold):
    """Kpd from a line through five settled errors, with offset, memory and phase edges.

    kpd is the slope of vctrl, which the regulator follows, and kpd_window that of vctrl - vmid,
    which the comparators see."""
    samples, centre, ends, phases = run_transfer(
        session, f"detector_transfer_{temp_key(temp)}", temp, vreg, hold, TRANSFER_ERRORS, 8, 50e-12)
    points = np.asarray(TRANSFER_ERRORS)
    settled = samples[ends]
    slope, _, linearity = line_fit(points, settled)
    window_slope, _, _ = line_fit(points, settled - centre[ends])
    figures = {"kpd": slope * 1e-6, "kpd_window": window_slope * 1e-6, "linearity": linearity}
    figures["offset"] = float(np.mean((settled - centre[ends])[points == 0.0])) * 1e3
    steps = [samples[ends[k]:ends[k + 1] + 1] for k in range(5) if abs(points[k + 1] - points[k]) >= 1e-9]
    figures["memory"] = settling_memory(steps)
    figures.update(phases)
    return figures


def kpd_step(session, name, temp, vreg, hold):
    """Kpd of vctrl and of vctrl - vmid from one step of the time error from -1 ns to +1 ns, in mV/ns."""
    errors = (-1e-9,) + (1e-9,) * 5
    samples, centre, ends, _ = run_transfer(session, name, temp, vreg, hold, errors, 2, 200e-12)
    first, last = ends[0], ends[-1]
    kpd = float(samples[last] - samples[first]) / 2e-9 * 1e-6
    kpd_window = float((samples[last] - centre[last]) - (samples[first] - centre[first])) / 2e-9 * 1e-6
    return kpd, kpd_window


def settled_samples(t, ref, wave, count, level):
    """A waveform once a cycle, after each of count cycles' slave update: SAMPLE_AFTER_EDGE after the
    next rising ref edge."""
    rises = crossings(t, ref, level, "rise")
    if rises.size < count + 1:
        raise MeasurementError(f"{rises.size} ref edges for {count} cycles")
    return sample_at(t, wave, rises[1:count + 1] + SAMPLE_AFTER_EDGE)


def run_power_down(session, temp, vreg, vmid):
    """Supply current of both blocks with pd high and ref still running, so the
    input gates' switching current is included."""
    stop = 10 * PERIOD
    body = deck_body("detector_powerdown", vreg=vreg, vmid=vmid, period=PERIOD)
    t, (supply,) = waveforms(
        session, f"detector_powerdown_{temp_key(temp)}", "detector_powerdown", body, 1, stop, temp)
    return -window_mean(t, supply, SOURCE_DELAY + 4 * PERIOD, SOURCE_DELAY + 9 * PERIOD)


def cycle_means(t, v, first_edge, count):
    """Mean of v over each of count cycles from the first reference edge."""
    return np.array([window_mean(t, v, first_edge + k * PERIOD, first_edge + (k + 1) * PERIOD)
                     for k in range(count)])


def preset_move(t, vmid, up, vdd, locked, held):
    """Largest move of the cycle-mean vmid while the divider is held, from its mean over the
    last three locked cycles, in volts."""
    means = cycle_means(t, vmid, SOURCE_DELAY, locked + held - 1)
    before = np.mean(means[locked - 4:locked - 1])
    if abs(np.mean(means[locked - 7:locked - 4]) - before) > 1e-3:
        raise MeasurementError("vmid still moving before the hold")
    held_up = window_mean(t, up, SOURCE_DELAY + (locked + 1) * PERIOD, SOURCE_DELAY + (locked + held - 1) * PERIOD)
    if held_up < 0.9 * vdd:
        raise MeasurementError(f"up averages {held_up:.2f} V while the divider is held, not high")
    return float(np.max(np.abs(means[locked:] - before)))


def run_preset(session, temp, vreg, vmid):
    """vmid behind the buffer's output resistance with the filter preset, the divider running, then held."""
    locked, held = 20, 102
    stop = (locked + held) * PERIOD
    body = deck_body("detector_preset", vreg=vreg, vmid=vmid, period=PERIOD, locked=locked, held=held)
    t, (_, vmid, up, _, follower, diode, charge) = waveforms(
        session, f"detector_preset_{temp_key(temp)}", "detector_preset", body, 7, stop, temp)
    check_started(t, follower, diode, charge, session.corner.vdd, vreg,
                  SOURCE_DELAY + (locked - 3) * PERIOD, SOURCE_DELAY + (locked - 1) * PERIOD)
    return preset_move(t, vmid, up, session.corner.vdd, locked, held)


def checked_levels(session, vmid, vreg):
    """vreg, which defaults to vmid, after a check that both give one value at each temperature."""
    if not isinstance(vmid, dict) or sorted(vmid) != sorted(TEMPERATURES):
        raise SimulationError(f"vmid needs one value at each of {TEMPERATURES} °C")
    vreg = dict(vmid) if vreg is None else vreg
    if not isinstance(vreg, dict) or sorted(vreg) != sorted(TEMPERATURES):
        raise SimulationError(f"vreg needs one value at each of {TEMPERATURES} °C")
    corner_temp = session.corner.temp
    if corner_temp not in vmid:
        raise SimulationError(f"corner temperature {corner_temp} °C has no V_mid")
    return vreg


def pump_currents(session, vmid, vreg=None, fit_only=False):
    """Icp up, Icp down and iwin (A) at each temperature that measure reads, the corner's alone
    with fit_only."""
    vreg = checked_levels(session, vmid, vreg)
    corner_temp = session.corner.temp
    return {temp: run_currents(session, temp, vreg[temp], vmid[temp]) for temp in TEMPERATURES
            if not (fit_only and temp != corner_temp)}


def measure(session, vmid, currents, holds, vreg=None, fit_only=False):
    """Detector and filter figures; vmid (and vreg, which defaults to it) map each
    temperature to V_mid there, currents are pump_currents' and holds give the w2 hold at each of
    their temperatures.

    fit_only keeps the runs at the corner's temperature that the model's fit reads (pump currents,
    transfer, memory and phase edges) and leaves out the other temperatures, the Kpd at other
    supplies, the preset and the power-down runs, which only the blocks bench reports.
    """
    vreg = checked_levels(session, vmid, vreg)
    corner_temp = session.corner.temp
    figures = {}

    for temp in TEMPERATURES:
        if fit_only and temp != corner_temp:
            continue
        icp_up, icp_down, iwin = currents[temp]
        key = temp_key(temp)
        figures[f"icp_{key}_ua"] = (icp_up + icp_down) / 2 * 1e6
        figures[f"iwin_{key}_ua"] = iwin * 1e6
        if temp != corner_temp:
            kpd, kpd_window = kpd_step(session, f"detector_kpd_{key}", temp, vreg[temp], holds[temp])
            figures[f"kpd_{key}_mv_per_ns"] = kpd
            figures[f"kpd_window_{key}_mv_per_ns"] = kpd_window
            continue
        transfer = transfer_figures(session, temp, vreg[temp], holds[temp])
        figures[f"kpd_{key}_mv_per_ns"] = transfer["kpd"]
        figures[f"kpd_window_{key}_mv_per_ns"] = transfer["kpd_window"]
        figures["icp_up_ua"] = icp_up * 1e6
        figures["icp_down_ua"] = icp_down * 1e6
        figures["icp_ua"] = (icp_up + icp_down) / 2 * 1e6
        figures["cp_mismatch_pct"] = mismatch_pct(icp_up, icp_down)
        figures["iwin_ua"] = iwin * 1e6
        figures["iwin_ratio"] = iwin / ((icp_up + icp_down) / 2)
        figures["kpd_mv_per_ns"] = transfer["kpd"]
        figures["kpd_window_mv_per_ns"] = transfer["kpd_window"]
        figures["kpd_linearity_pct"] = transfer["linearity"]
        figures["filter_offset_mv"] = transfer["offset"]
        figures["filter_memory"] = transfer["memory"]
        figures["phase_master_start_ns"], figures["phase_master_end_ns"] = np.array(transfer["master"]) * 1e9
        figures["phase_reset_start_ns"], figures["phase_reset_end_ns"] = np.array(transfer["reset"]) * 1e9
    if not fit_only:
        figures["kpd_min_mv_per_ns"] = lowest_over_temperature(
            {temp: figures[f"kpd_{temp_key(temp)}_mv_per_ns"] for temp in TEMPERATURES})
        for level in (1.3, 1.5):
            tag = f"{level:.1f}".replace(".", "v")
            figures[f"kpd_mv_per_ns_vreg_{tag}"], _ = kpd_step(
                session, f"detector_kpd_{tag}", corner_temp, level, holds[corner_temp])
        figures["vmid_preset_move_mv"] = run_preset(session, corner_temp, vreg[corner_temp], vmid[corner_temp]) * 1e3
        figures["pd_current_ua"] = run_power_down(session, corner_temp, vreg[corner_temp], vmid[corner_temp]) * 1e6

    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
    return {name: float(value) for name, value in figures.items()}


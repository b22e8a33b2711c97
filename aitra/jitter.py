"""Jitter budget of the locked loop from impulse sensitivity, device noise and the fitted loop."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
START_HZ = 100e3
STOP_HZ = 25e6


class JitterError(ValueError):
    pass


def _finite(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise JitterError(f"{name} is empty or holds a non-finite value")
    if positive and np.any(values <= 0):
        raise JitterError(f"{name} must be positive")
    return values


def _grid(frequency):
    frequency = _finite("frequency", frequency, positive=True)
    if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequency must be a rising 1-D grid")
    return frequency


# SAMPLED kT/C

def ktc_variance(capacitance, temp_c=27.0):
    """Voltage variance in V^2 that a switch leaves on a capacitor as it opens."""
    capacitance = float(_finite("capacitance", capacitance, positive=True))
    return BOLTZMANN * (temp_c + 273.15) / capacitance


def sharing_variance(moving, staying, temp_c=27.0):
    """Voltage variance in V^2 left on staying when the switch that shares it with moving opens.

    The pair keeps its total charge, so only the split between them is thermal. The difference
    carries kT over the series capacitance, and staying takes moving / (moving + staying) of it.
    """
    moving = float(_finite("moving capacitance", moving, positive=True))
    staying = float(_finite("staying capacitance", staying, positive=True))
    return BOLTZMANN * (temp_c + 273.15) * moving / (staying * (staying + moving))


def filter_noise(frequency, cp, cm, cs, kpd, reference_hz=50e6, temp_c=27.0):
    """One-sided PSD (s^2/Hz) of the detector time error equal to the filter's switch noise.

    Three switches open once a cycle: the reset leaves kT/C_P on vp, which reaches the control line
    through beta = k(1 - a); the master leaves its charge on C_M, which the slave passes with k; the
    slave leaves q/C_S on the control line and -q/C_M on the master, which returns a cycle later
    through a.
    """
    frequency = _grid(frequency)
    cp, cm, cs, kpd = (float(_finite(name, value, positive=True))
                       for name, value in (("C_P", cp), ("C_M", cm), ("C_S", cs), ("Kpd", kpd)))
    memory = cm / (cp + cm)
    share = cm / (cm + cs)
    beta = share * (1 - memory)
    energy = BOLTZMANN * (temp_c + 273.15)

    reset = beta ** 2 * energy / cp
    master = share ** 2 * energy * cp / (cm * (cp + cm))
    slave = sharing_variance(cm, cs, temp_c)
    echo = np.abs(1 - memory * np.exp(-2j * math.pi * frequency / reference_hz)) ** 2

    # control-line volts each cycle, referred back to the sample
    variance = (reset + master + slave * echo) / (beta * kpd) ** 2
    return 2.0 * variance / reference_hz


def comparator_noise(offsets, loop, c_in, cm, cs, kpd, release, chains=2, temp_c=27.0):
    """Detector time error (s^2/Hz) equal to the kT/C that the comparators' input switches leave.

    Each chain holds vctrl on its C_in through the slave phase and lets go at release, after the
    next reference edge. C_in comes back from vmid with a charge of variance kT C_in, which spreads
    over C_M and C_S and so moves master and slave alike, as a detector error of v/(beta Kpd) does.
    The release leaves the sharing's kT/C on the control line alone. The ring sees that until the
    slave update, and only C_own/(C_M + C_S) of it stays in the filter, because the chains return
    from vmid. It is referred to the detector through the ratio of its transfer to the reference's.
    cs is the slave's C_S with the chains on it, as in the loop's share, and C_own is C_S without them.
    """
    offsets = _grid(offsets)
    c_in, cm, cs, kpd = (float(_finite(name, value, positive=True))
                         for name, value in (("C_in", c_in), ("C_M", cm), ("C_S", cs), ("Kpd", kpd)))
    if int(chains) != chains or chains < 1:
        raise JitterError(f"chains must be a whole number of one or more, not {chains!r}")
    if abs(loop.share - cm / (cm + cs)) > 1e-6:
        raise JitterError("the loop's slave share does not match C_M and C_S")
    moving = chains * c_in
    own = cs - moving
    if own <= 0:
        raise JitterError("the chains' C_in must be smaller than the C_S that holds them")
    beta = loop.share * (1 - loop.memory)

    arriving = BOLTZMANN * (temp_c + 273.15) * moving / (cm + cs) ** 2
    left = sharing_variance(moving, own, temp_c)
    reference, _ = loop_transfers(loop, offsets)
    referred = np.abs(control_transfer(loop, offsets, release, own / (cm + cs)) / reference) ** 2

    variance = (arriving / beta ** 2 + left * referred) / kpd ** 2
    return 2.0 * variance / loop.reference_hz


# DEVICE NOISE TABLES

def read_noise(path):
    """Frequency and per-device (white, flicker) PSDs in unit^2/Hz from a .noise wrdata file.

    The file holds one header of vector names (wr_vecnames, wr_singlescale). A device is a name
    that also has a 1overf contribution, and its white part is its total less that flicker.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise JitterError(f"noise table unreadable: {path}") from error
    if len(lines) < 3:
        raise JitterError(f"noise table {path} is empty")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise JitterError(f"noise table {path} holds a line that is not numbers") from error
    if rows.ndim != 2 or rows.shape[1] != len(names) or names[0] != "frequency":
        raise JitterError(f"noise table {path} does not match its header")
    columns = dict(zip(names, rows.T))
    frequency = _grid(columns["frequency"])

    devices = {}
    for name in names:
        for mark in (".1overf", "_1overf"):
            if name + mark in columns:
                total = _finite(name, columns[name]) ** 2
                flicker = _finite(name + mark, columns[name + mark]) ** 2
                devices[name.replace("onoise_", "", 1).replace("onoise.", "", 1)] = (
                    np.maximum(total - flicker, 0.0), flicker)
    if not devices:
        raise JitterError(f"noise table {path} names no device contributions")
    return frequency, devices


def select_devices(devices, prefixes):
    chosen = {name: value for name, value in devices.items()
              if any(name.split(".", 1)[-1].startswith(prefix) for prefix in prefixes)}
    if not chosen:
        raise JitterError(f"no noise contribution from {prefixes}")
    return chosen


def interpolate(frequency, psd, offsets):
    """Log-log interpolation of a PSD onto offsets inside the table's grid."""
    frequency = _grid(frequency)
    offsets = _grid(offsets)
    if offsets[0] < frequency[0] * (1 - 1e-9) or offsets[-1] > frequency[-1] * (1 + 1e-9):
        raise JitterError("offsets fall outside the noise table")
    psd = np.maximum(np.asarray(psd, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(psd)))


# IMPULSE SENSITIVITY

def sensitivity_from_kicks(rises, kicks, charge, skip=2):
    """Phase (cycles after the rising crossing) and time shift per charge (s/C) of each kick.

    The rising crossings are fitted with one period and one offset for each stretch between kicks,
    leaving out the first crossings after a kick while the swing recovers.
    """
    rises = _finite("crossings", rises)
    kicks = np.sort(_finite("kick times", kicks))
    if not charge or not math.isfinite(charge):
        raise JitterError("kick charge must be finite and non-zero")
    if rises.ndim != 1 or rises.size < 4 or np.any(np.diff(rises) <= 0):
        raise JitterError("need four or more rising crossings in order")
    period = float(np.median(np.diff(rises)))
    if kicks[0] < rises[0] + 2 * period or kicks[-1] > rises[-1] - (skip + 2) * period:
        raise JitterError("kicks must fall inside the run with settled crossings on each side")

    segment = np.searchsorted(kicks, rises)
    cycle = np.round((rises - rises[0]) / period).astype(int)
    keep = np.ones(rises.size, dtype=bool)
    for time in kicks:
        after = np.nonzero(rises > time)[0][:skip]
        keep[after] = False
    counts = np.bincount(segment[keep], minlength=kicks.size + 1)
    if np.any(counts < 2):
        raise JitterError("a stretch between kicks holds fewer than two settled crossings")

    # one period and one offset a stretch
    system = np.zeros((int(keep.sum()), kicks.size + 2))
    system[:, 0] = cycle[keep]
    system[np.arange(system.shape[0]), 1 + segment[keep]] = 1.0
    solution, *_ = np.linalg.lstsq(system, rises[keep], rcond=None)
    period, offsets = solution[0], solution[1:]

    shift = np.diff(offsets)
    phase = np.mod((kicks - offsets[:-1]) / period, 1.0)
    order = np.argsort(phase)
    return phase[order], shift[order] / charge, float(period)


def periodic_interpolation(phase, values, points):
    phase = _finite("phase", phase)
    values = _finite("sensitivity", values)
    if phase.shape != values.shape or phase.size < 4:
        raise JitterError("need four or more sensitivity points")
    if np.any(phase < 0) or np.any(phase >= 1) or np.any(np.diff(phase) <= 0):
        raise JitterError("sensitivity phases must rise inside one cycle")
    wrapped = np.concatenate([phase - 1, phase, phase + 1])
    return np.interp(points, wrapped, np.tile(values, 3))


def ring_noise(offsets, sensitivity_phase, sensitivity, bias_phase, frequency, bias_devices, stages=3):
    """One-sided PSD (s^2/Hz) of the free-running ring's time error.

    Every device at bias point j adds white current W_j (its level at the top of the table) and
    flicker F_j(f) to the held node. With h the time shift per charge there, the time error diffuses
    as <h^2 W> and the flicker enters through <h sqrt(F)>, both averaged over the cycle, so
    S_x = (<h^2 W> + <h sqrt(F)>^2)/(2 pi f)^2 for each device. This is the relation of "A general
    theory of phase noise in electrical oscillators" (IEEE JSSC, 1998) written for one-sided current
    PSDs, and it gives Leeson's 2kT/P (f0/2Qf)^2 for the resistor of an LC tank. The three stages
    are alike, so the node's figure is taken three times.
    """
    offsets = _grid(offsets)
    bias_phase = _finite("bias phases", bias_phase)
    if len(bias_devices) != bias_phase.size or bias_phase.size < 4:
        raise JitterError("need one device table for each of four or more bias points")
    if np.any(np.diff(bias_phase) <= 0) or abs(np.mean(np.diff(bias_phase)) * bias_phase.size - 1) > 1e-6:
        raise JitterError("bias points must be evenly spaced over one cycle")
    names = set(bias_devices[0])
    if not names or any(set(table) != names for table in bias_devices):
        raise JitterError("bias points do not hold the same devices")
    h = periodic_interpolation(sensitivity_phase, sensitivity, bias_phase)

    white = 0.0
    flicker = np.zeros_like(offsets)
    for name in sorted(names):
        level = np.array([table[name][0][-1] for table in bias_devices])
        white += np.mean(h ** 2 * level)
        amplitude = np.array([np.sqrt(interpolate(frequency, table[name][1], offsets))
                              for table in bias_devices])
        flicker += (h @ amplitude / h.size) ** 2
    return stages * (white + flicker) / (2 * math.pi * offsets) ** 2


# OTHER SOURCES

def supply_noise(offsets, frequency, psd, kv):
    """Ring time error (s^2/Hz) from vreg noise psd (V^2/Hz) through Kv = d(ln f)/dV."""
    offsets = _grid(offsets)
    kv = float(_finite("Kv", kv, positive=True))
    return kv ** 2 * interpolate(frequency, psd, offsets) / (2 * math.pi * offsets) ** 2


def pump_on_time(overlap, static_error):
    """Width of the pump pulse in lock, the PFD's reset overlap plus the size of the static error.

    The both-on noise is taken over the whole pulse, which overstates the stretch where one side
    alone is on.
    """
    overlap = float(_finite("reset overlap", overlap, positive=True))
    return overlap + abs(float(_finite("static error", static_error)))


def pump_noise(offsets, frequency, white, slow, on_time, icp, reference_hz=50e6):
    """Detector time error (s^2/Hz) from the pump's current noise while both switches are on.

    The white level gives each cycle an independent charge of variance W t/2. Noise slower than
    the reference (slow, the whole PSD on frequency) stands still through the window, so it is
    sampled as it is, times the window squared.
    """
    offsets = _grid(offsets)
    on_time = float(_finite("on time", on_time, positive=True))
    icp = float(_finite("Icp", icp, positive=True))
    white = float(_finite("white current noise", white))
    if white < 0:
        raise JitterError("white current noise must not be negative")
    sampled = 2.0 * (white * on_time / 2) / reference_hz
    still = interpolate(frequency, slow, offsets) * on_time ** 2
    return (sampled + still) / icp ** 2


def reset_level_noise(offsets, frequency, psd, kpd, reference_hz=50e6):
    """Detector time error (s^2/Hz) from noise psd (V^2/Hz) on the level that vp is reset to.

    vp takes the level once a cycle, so noise above half the reference folds into the band.
    """
    offsets = _grid(offsets)
    frequency = _grid(frequency)
    kpd = float(_finite("Kpd", kpd, positive=True))
    psd = _finite("reset level noise", psd)
    if psd.shape != frequency.shape or np.any(psd < 0):
        raise JitterError("reset level noise must match its frequencies and be non-negative")
    above = frequency >= reference_hz / 2
    folded = 0.0
    if np.count_nonzero(above) > 1:
        folded = np.sum((psd[above][1:] + psd[above][:-1]) / 2 * np.diff(frequency[above]))
    return (interpolate(frequency, psd, offsets) + 2.0 * folded / reference_hz) / kpd ** 2


def edge_noise(offsets, stages, temp_c=27.0, reference_hz=50e6):
    """Detector time error (s^2/Hz) from logic edges, each stage a (capacitance, slew) pair.

    Each switching node carries its kT/C doubled for channel noise, read through the edge's slew
    once a reference cycle.
    """
    offsets = _grid(offsets)
    if not stages:
        raise JitterError("no edge stages given")
    variance = 0.0
    for capacitance, slew in stages:
        slew = float(_finite("slew", slew, positive=True))
        variance += 2.0 * ktc_variance(capacitance, temp_c) / slew ** 2
    return np.full_like(offsets, 2.0 * variance / reference_hz)


# LOOP SHAPING AND INTEGRATION

def loop_transfers(loop, offsets):
    """Reference-to-output H and ring-to-output transfer of the fitted loop at offsets in Hz.

    The ring's own time error adds to the divided edge's shift each cycle, so its transfer is
    (z - 1) times the response of d to an input on d.
    """
    offsets = _grid(offsets)
    if offsets[-1] > loop.reference_hz / 2 * (1 + 1e-9):
        raise JitterError("offsets must stay below half the reference")
    a, _, c = loop.matrices()
    z = np.exp(2j * math.pi * offsets / loop.reference_hz)
    systems = z[:, None, None] * np.eye(3) - a
    kick = np.broadcast_to(np.array([1.0, 0.0, 0.0]), (z.size, 3))[..., None]
    own = np.linalg.solve(systems, kick)[..., 0] @ c
    return loop.response(offsets), (z - 1) * own


def control_transfer(loop, offsets, release, carry):
    """Transfer to the divided edge from a sample on vctrl alone, in seconds of detector error.

    The sample lands release after the reference edge, no later than the slave update. vreg follows
    it until the update, which keeps carry of it in the filter. At the update with carry beta it is
    the reference's transfer with its sign turned.
    """
    offsets = _grid(offsets)
    if offsets[-1] > loop.reference_hz / 2 * (1 + 1e-9):
        raise JitterError("offsets must stay below half the reference")
    if not (math.isfinite(release) and 0 <= release <= loop.update):
        raise JitterError(f"release {release!r} must fall between the reference edge and the slave update")
    if not (math.isfinite(carry) and 0 <= carry <= 1):
        raise JitterError(f"carry {carry!r} must lie between 0 and 1")
    a, _, c = loop.matrices()
    period = 1 / loop.reference_hz
    tau = 1 / (2 * math.pi * loop.regulator_hz)
    before = loop.update - release
    tail = period - loop.update
    followed = 1 - math.exp(-before / tau)
    second = math.exp(-tail / tau)

    # ring area until the update, then from the share kept
    area = before - tau * followed
    area += carry * (tail - tau * (1 - second)) + followed * tau * (1 - second)
    vreg = carry * (1 - second) + followed * second

    kick = np.array([-loop.gain * area, carry, vreg])
    z = np.exp(2j * math.pi * offsets / loop.reference_hz)
    systems = z[:, None, None] * np.eye(3) - a
    return np.linalg.solve(systems, np.broadcast_to(kick, (z.size, 3))[..., None])[..., 0] @ c


def integrated(offsets, psd, start=START_HZ, stop=STOP_HZ):
    """rms of a one-sided PSD from start to stop, by the trapezoid rule on a log grid."""
    offsets = _grid(offsets)
    psd = _finite("PSD", psd)
    if psd.shape != offsets.shape or np.any(psd < 0):
        raise JitterError("PSD must match the offsets and be non-negative")
    if not (offsets[0] <= start * (1 + 1e-9) and stop <= offsets[-1] * (1 + 1e-9) and start < stop):
        raise JitterError(f"offsets do not cover {start:g} to {stop:g} Hz")
    fine = np.geomspace(start, stop, 4000)
    values = interpolate(offsets, psd, fine) if np.all(psd > 0) else np.interp(fine, offsets, psd)
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) / 2 * np.diff(fine))))


def phase_noise_dbc(psd, carrier_hz):
    """L(f) in dBc/Hz from a one-sided time-error PSD at a carrier."""
    return 10 * np.log10((2 * math.pi * carrier_hz) ** 2 * np.asarray(psd) / 2)


def budget(offsets, free_running, detector, loop):
    """Output PSDs and rms jitter in ps of each source and of their sum.

    Free-running sources (ring, regulator) see the loop's high pass, and detector time errors
    (filter, comparators, pump, reference) see its low pass. Both map a source name to its PSD on
    offsets.
    """
    if not free_running or not detector or set(free_running) & set(detector):
        raise JitterError("need free-running and detector sources with distinct names")
    reference_transfer, ring_transfer = loop_transfers(loop, offsets)
    shaped = {}
    for sources, transfer in ((free_running, ring_transfer), (detector, reference_transfer)):
        for name, psd in sources.items():
            psd = _finite(f"{name} PSD", psd)
            if psd.shape != np.shape(offsets):
                raise JitterError(f"{name} PSD does not match the offsets")
            shaped[name] = np.abs(transfer) ** 2 * psd
    figures = {f"jitter_{name}_ps": integrated(offsets, psd) * 1e12 for name, psd in shaped.items()}
    figures["model_jitter_ps"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return figures, shaped

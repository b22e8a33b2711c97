"""Phase-domain model of the type-I loop, one update a reference cycle."""

import math
from dataclasses import dataclass, replace

import numpy as np

REFERENCE_HZ = 50e6
SLAVE_START = 10.3e-9        # control line moves once a cycle, from here
REGULATOR_HZ = 40e6
RECORD_MIN = 10              # cycles on either side of a step
GAIN_SEARCH = (0.2, 5.0)     # span of the G fit around the model's G


class ModelError(ValueError):
    pass


# STATIC RELATIONS

def loop_gain(kv, kpd):
    """G in 1/s from Kv in 1/V and Kpd in V/s."""
    return kv * kpd


def static_error(offset, gain):
    """Time error at the detector for a band offset delta (fraction of the target)."""
    if gain <= 0:
        raise ModelError(f"loop gain must be positive, got {gain!r}")
    return -offset / gain


def filter_memory(cp, cm):
    """a: the share of the master's old charge kept when it meets C_P."""
    return cm / (cp + cm)


def slave_share(cm, cs):
    """k: the share of the master's value the slave takes."""
    return cm / (cm + cs)


def static_error_bound(window, tolerance, trip, hysteresis, hit):
    """Largest static error after tracking; every term in seconds."""
    return window * (1 + tolerance) + trip + hysteresis / 2 + hit


def largest_band_step(gain_min, window, tolerance, trip, hysteresis):
    """Largest band step (fraction) for which the tracker does not hunt."""
    margin = window * (1 - tolerance) - trip - hysteresis / 2
    if margin <= 0:
        raise ModelError("the window is used up by tolerance, trip error and hysteresis")
    return 2 * gain_min * margin


# DISCRETE-TIME LOOP

@dataclass(frozen=True)
class Loop:
    gain: float                           # G = Kv Kpd, 1/s
    memory: float = 0.25                  # a
    share: float = 0.75                   # k
    regulator_hz: float = REGULATOR_HZ
    reference_hz: float = REFERENCE_HZ
    update: float = SLAVE_START

    def __post_init__(self):
        period = 1 / self.reference_hz
        if not self.gain > 0:
            raise ModelError(f"loop gain must be positive, got {self.gain!r}")
        if not (0 <= self.memory < 1 and 0 < self.share <= 1):
            raise ModelError(f"filter memory {self.memory!r} or slave share {self.share!r} out of range")
        if not (self.regulator_hz > 0 and 0 <= self.update < period):
            raise ModelError("regulator pole must be positive and the update inside the cycle")

    def matrices(self):
        """State-space form from one reference edge to the next.

        The state is the divided edge's shift d and the deviations s of vctrl and r of vreg, the last
        two in seconds of detector error (volts over Kpd). The input is the reference edge's shift.
        """
        period = 1 / self.reference_hz
        tau = 1 / (2 * math.pi * self.regulator_hz)
        beta = self.share * (1 - self.memory)
        first = math.exp(-self.update / tau)
        second = math.exp(-(period - self.update) / tau)

        # slave update
        # Master and slave end every slave phase equal, so the filter is a single pole of k(1 - a).
        s_next = np.array([beta, 1 - beta, 0.0])
        s_input = -beta

        # regulator over the cycle
        r_mid = np.array([0.0, 1 - first, first])
        area_first = np.array([0.0, self.update - tau * (1 - first), tau * (1 - first)])
        tail = period - self.update
        area_second = s_next * (tail - tau * (1 - second)) + r_mid * tau * (1 - second)
        area_second_input = s_input * (tail - tau * (1 - second))
        r_next = s_next * (1 - second) + r_mid * second
        r_input = s_input * (1 - second)

        # divided edge
        area = area_first + area_second
        d_next = np.array([1.0, 0.0, 0.0]) - self.gain * area
        d_input = -self.gain * area_second_input

        a = np.vstack([d_next, s_next, r_next])
        b = np.array([d_input, s_input, r_input])
        c = np.array([1.0, 0.0, 0.0])
        return a, b, c

    def response(self, frequency):
        """Closed-loop transfer from reference phase to divided phase at frequencies in Hz."""
        a, b, c = self.matrices()
        z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) / self.reference_hz)
        systems = z[:, None, None] * np.eye(3) - a
        return np.linalg.solve(systems, np.broadcast_to(b, (z.size, 3))[..., None])[..., 0] @ c

    def poles(self):
        return np.linalg.eigvals(self.matrices()[0])

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))

    def transient(self, cycles, start=0.0, offset=0.0, step=0.0):
        """Detector error e at each reference edge.

        The loop starts with the control line at V_mid and e = start, the band is off by offset
        (fraction), and the reference moves late by step at the first edge.
        """
        if cycles < 1:
            raise ModelError("at least one cycle is needed")
        a, b, c = self.matrices()
        drift = np.array([-offset / self.reference_hz, 0.0, 0.0])
        state = np.array([start, 0.0, 0.0])
        errors = []
        for _ in range(cycles):
            errors.append(c @ state - step)
            state = a @ state + b * step + drift
        return np.array(errors)

    def step_response(self, step=1e-9, cycles=100):
        """Detector error e at each reference edge after the reference moves late by step."""
        return self.transient(cycles, step=step)


def fitted_loop(params, gain):
    """The loop with the filter, regulator pole and update time of a fitted parameter set."""
    names = ("filter_cp", "filter_cm", "filter_cs", "regulator_pole", "filter_slave_start")
    missing = [name for name in names if name not in params]
    if missing:
        raise ModelError(f"parameter set lacks {missing}")
    cp, cm, cs = params["filter_cp"], params["filter_cm"], params["filter_cs"]
    return Loop(gain, filter_memory(cp, cm), slave_share(cm, cs), regulator_hz=params["regulator_pole"],
                update=params["filter_slave_start"])


def frequency_grid(reference_hz=REFERENCE_HZ, points=4000):
    return np.geomspace(reference_hz * 1e-4, reference_hz / 2, points)


def peaking_db(loop):
    if not loop.stable():
        raise ModelError(f"loop with G = {loop.gain:g}/s is unstable")
    magnitude = np.abs(loop.response(frequency_grid(loop.reference_hz)))
    return float(20 * np.log10(magnitude.max()))


def bandwidth(loop):
    """-3 dB frequency of the closed loop in Hz."""
    if not loop.stable():
        raise ModelError(f"loop with G = {loop.gain:g}/s is unstable")
    grid = frequency_grid(loop.reference_hz)
    level = 20 * np.log10(np.abs(loop.response(grid)))
    below = np.nonzero(level < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB point below half the reference")
    k = below[0]
    fraction = (-3.0103 - level[k - 1]) / (level[k] - level[k - 1])
    return float(np.exp(np.log(grid[k - 1]) + fraction * (np.log(grid[k]) - np.log(grid[k - 1]))))


def gain_span(memory=0.25, share=0.75, bandwidth_min=2e6, peaking_max=1.5, **options):
    """G from the bandwidth floor to the peaking ceiling, by bisection on G."""
    def solve(test, low, high):
        for _ in range(40):
            middle = math.sqrt(low * high)
            if test(middle):
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    def loop(gain):
        return Loop(gain, memory, share, **options)

    lowest = solve(lambda g: bandwidth(loop(g)) >= bandwidth_min, 1e5, 5e7)
    highest = solve(lambda g: not loop(g).stable() or peaking_db(loop(g)) > peaking_max, 1e5, 5e7)
    return lowest, highest


# RESPONSE FROM A SIMULATED STEP

def divided_step(errors, step, settled):
    """Divided-edge shift per reference cycle, in shares of the step.

    errors are the detector errors at the reference edges from the first moved edge on, and settled
    is the error before the step; the reference moves late by step.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 8 or not np.all(np.isfinite(errors)):
        raise ModelError("need eight or more finite errors after the step")
    if not (math.isfinite(step) and step != 0 and math.isfinite(settled)):
        raise ModelError(f"step {step!r} and settled error {settled!r} must be finite, the step non-zero")
    return (errors - settled) / step + 1.0


def step_closed_loop(shifts, frequency, reference_hz=REFERENCE_HZ, tolerance=0.02):
    """Closed-loop transfer at frequencies in Hz from the divided-edge step response.

    The impulse response is the first difference of the step response, which must have settled to the
    whole step at the end of the record.
    """
    shifts = np.asarray(shifts, dtype=float)
    if abs(shifts[-4:].mean() - 1.0) > tolerance or np.ptp(shifts[-4:]) > tolerance:
        raise ModelError(f"the step response ends at {shifts[-1]:.3f} of the step, not settled")
    impulse = np.diff(np.concatenate([[0.0], shifts]))
    cycles = np.arange(impulse.size)
    z = np.exp(-2j * math.pi * np.outer(np.atleast_1d(frequency), cycles) / reference_hz)
    return z @ impulse


def figures_from_step(shifts, reference_hz=REFERENCE_HZ):
    """-3 dB bandwidth (Hz) and peaking (dB) of a closed loop from its divided-edge step response."""
    grid = frequency_grid(reference_hz)
    level = 20 * np.log10(np.abs(step_closed_loop(shifts, grid, reference_hz)))
    below = np.nonzero(level < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB point below half the reference")
    k = below[0]
    fraction = (-3.0103 - level[k - 1]) / (level[k] - level[k - 1])
    width = float(np.exp(np.log(grid[k - 1]) + fraction * (np.log(grid[k]) - np.log(grid[k - 1]))))
    return width, float(max(level.max(), 0.0))


# STEP AGAINST THE MODEL

def _record(values, name, shortest=RECORD_MIN):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < shortest:
        raise ModelError(f"{name} needs {shortest} or more cycles, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a non-finite error")
    return values


def _step(step):
    if not (math.isfinite(step) and step != 0):
        raise ModelError(f"step {step!r} must be finite and non-zero")
    return step


def step_gap(modelled, measured, step):
    """Largest gap between the model's and a measured step record, in % of the step."""
    measured = _record(measured, "the measured step")
    modelled = _record(modelled, "the model's step", measured.size)
    return float(100 * np.max(np.abs(modelled[:measured.size] - measured)) / abs(_step(step)))


def drift_free_step(before, after):
    """Errors after a step less the line through the errors before it.

    before and after are the detector errors at consecutive reference edges, the last before the
    step and the first after it. The line is fitted against cycle index and extrapolated.
    """
    before = _record(before, "the record before the step")
    after = _record(after, "the record after the step")
    slope, offset = np.polyfit(np.arange(before.size), before, 1)
    cycles = before.size + np.arange(after.size)
    return after - (offset + slope * cycles)


def fitted_gain(record, step, loop, search=GAIN_SEARCH):
    """G whose step response meets a drift-free step record best in least squares.

    The other settings come from loop, whose G centres the search. A grid over the span finds the
    best cell and a golden-section search refines it. A best G on an end of the grid is refused,
    because the true G may lie beyond it (an open loop fits the lowest G).
    """
    record = _record(record, "the step record")
    step = _step(step)

    def misfit(gain):
        return float(np.sum((replace(loop, gain=gain).step_response(step, record.size) - record) ** 2))

    grid = loop.gain * np.geomspace(*search, 49)
    best = int(np.argmin([misfit(gain) for gain in grid]))
    if best in (0, grid.size - 1):
        raise ModelError(f"the step fits G best at {grid[best]:.3g}/s, an end of the search "
                         f"from {grid[0]:.3g} to {grid[-1]:.3g}/s")

    low, high = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(50):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    return 0.5 * (low + high)


def gain_gap(fitted, modelled):
    """Gap of the fitted G from the model's G, in % of the model's."""
    if not (math.isfinite(fitted) and math.isfinite(modelled) and fitted > 0 and modelled > 0):
        raise ModelError(f"G of {fitted!r} and {modelled!r}/s must both be positive")
    return 100 * abs(fitted / modelled - 1)

"""Phase-domain model of the type-I loop, one update a reference cycle."""

import math
from dataclasses import dataclass

import numpy as np

REFERENCE_HZ = 50e6
SLAVE_START = 10.3e-9        # control line moves once a cycle, from here
REGULATOR_HZ = 40e6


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

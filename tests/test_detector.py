import numpy as np
import pytest

from aitra.waveform import MeasurementError
from benches.detector import (OVERLAP, cycle_average, detector_pulses, line_fit, mismatch_pct,
                              phase_window, sample_at, schedule, settling_memory)


def square(stop, period, high_from, high_to, points=200001):
    t = np.linspace(0.0, stop, points)
    phase = t % period
    return t, np.where((phase >= high_from) & (phase < high_to), 1.8, 0.0)


def test_cycle_average_of_a_pulse_train():
    t, v = square(100e-9, 20e-9, 0.0, 5e-9)
    current = v / 1.8 * 40e-6
    assert cycle_average(t, current, 20e-9, 80e-9) == pytest.approx(10e-6, rel=1e-3)


def test_cycle_average_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 2.0, 2.0, 0.0])
    assert cycle_average(t, x, 0.5, 2.5) == pytest.approx(1.75)


def test_cycle_average_rejects_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        cycle_average(t, t, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        cycle_average(t, t[:-1], 0.1, 0.5)
    bad = t.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        cycle_average(t, bad, 0.1, 0.5)


def test_mismatch_sign_and_size():
    assert mismatch_pct(21e-6, 19e-6) == pytest.approx(10.0)
    assert mismatch_pct(19e-6, 21e-6) == pytest.approx(-10.0)
    with pytest.raises(MeasurementError):
        mismatch_pct(-20e-6, 20e-6)
    with pytest.raises(MeasurementError):
        mismatch_pct(float("nan"), 20e-6)


def test_sample_at_interpolates_and_checks_range():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 3.0, 2.0])
    assert sample_at(t, v, [0.5, 1.5]) == pytest.approx([2.0, 2.5])
    with pytest.raises(MeasurementError):
        sample_at(t, v, [2.5])
    with pytest.raises(MeasurementError):
        sample_at(t[::-1], v, [0.5])


def test_line_fit_slope_sign_and_worst_point():
    errors = np.array([-2, -1, 0, 1, 2]) * 1e-9
    values = 1.4 + 9e6 * errors
    slope, intercept, linearity = line_fit(errors, values)
    assert slope == pytest.approx(9e6)
    assert intercept == pytest.approx(1.4)
    assert linearity == pytest.approx(0.0, abs=1e-6)
    slope, _, _ = line_fit(errors, 1.4 - 9e6 * errors)
    assert slope == pytest.approx(-9e6)

    swing = 9e6 * 4e-9
    bent_high = values + np.array([0, 0, 0, 0, 0.01 * swing])
    bent_low = values + np.array([0.01 * swing, 0, 0, 0, 0])
    for bent in (bent_high, bent_low):
        _, _, linearity = line_fit(errors, bent)
        assert linearity == pytest.approx(0.40, rel=0.02)
    _, _, small = line_fit(errors, values + np.array([0, 0.002 * swing, 0, 0, 0]))
    _, _, large = line_fit(errors, values + np.array([0, 0, 0, 0.02 * swing, 0]))
    assert small < large


def test_line_fit_rejects_bad_input():
    with pytest.raises(MeasurementError):
        line_fit([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        line_fit([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError):
        line_fit([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0])


def test_settling_memory_of_a_known_pole():
    for pole in (0.25, 0.5):
        step = 1.4 + 0.01 * (1 - pole ** np.arange(12))
        assert settling_memory([step]) == pytest.approx(pole, abs=1e-3)


def test_settling_memory_pools_steps_of_both_signs():
    up = 1.4 + 0.01 * (1 - 0.4 ** np.arange(10))
    down = 1.41 - 0.02 * (1 - 0.4 ** np.arange(10))
    assert settling_memory([up, down]) == pytest.approx(0.4, abs=1e-3)


def test_settling_memory_rejects_flat_or_short_steps():
    with pytest.raises(MeasurementError):
        settling_memory([np.full(8, 1.4)])
    with pytest.raises(MeasurementError):
        settling_memory([np.array([1.0, 1.2, 1.2])])
    with pytest.raises(MeasurementError):
        settling_memory([np.array([1.0, 1.2, float("nan"), 1.2])])


def test_phase_window_measures_from_the_rising_edge():
    period = 20e-9
    t = np.linspace(0.0, 200e-9, 400001)
    ref = np.where(t % period < 10e-9, 1.8, 0.0)
    master = np.where((t % period >= 3.3e-9) & (t % period < 9.7e-9), 1.8, 0.0)
    reset = np.where((t % period >= 10.3e-9) & (t % period < 16.7e-9), 1.8, 0.0)
    start, end = phase_window(t, ref, master, 0.9, 15e-9)
    assert start == pytest.approx(3.3e-9, abs=2e-12)
    assert end == pytest.approx(9.7e-9, abs=2e-12)
    start, end = phase_window(t, ref, reset, 0.9, 15e-9)
    assert start == pytest.approx(10.3e-9, abs=2e-12)
    assert end == pytest.approx(16.7e-9, abs=2e-12)


def test_phase_window_rejects_a_missing_phase():
    t = np.linspace(0.0, 100e-9, 100001)
    ref = np.where(t % 20e-9 < 10e-9, 1.8, 0.0)
    with pytest.raises(MeasurementError):
        phase_window(t, ref, np.zeros_like(t), 0.9, 0.0)


def test_detector_pulses_follow_the_sign_of_the_error():
    up, down = detector_pulses(schedule([(1e-9, 1), (-1e-9, 1), (0.0, 1)]))
    late, early, locked = zip(up, down)
    assert late[0][1] - late[0][0] == pytest.approx(1e-9 + OVERLAP)
    assert late[1][1] - late[1][0] == pytest.approx(OVERLAP)
    assert early[0][1] - early[0][0] == pytest.approx(OVERLAP)
    assert early[1][1] - early[1][0] == pytest.approx(1e-9 + OVERLAP)
    assert locked[0] == pytest.approx(locked[1])

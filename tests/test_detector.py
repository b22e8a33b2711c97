import numpy as np
import pytest

from aitra import detector
from aitra.decks import deck_body, temp_key
from aitra.detector import (PERIOD, SAMPLE_AFTER_EDGE, SETTLE_CYCLES, SOURCE_DELAY, TRANSFER_ERRORS,
                            check_started, run_transfer,
                            check_window_started, window_mean, line_fit,
                            lowest_over_temperature, measure, mismatch_pct, phase_window, preset_move,
                            pump_currents, sample_at, settled_samples, settling_memory)
from aitra.sim import SimulationError
from aitra.waveform import MeasurementError


def square(stop, period, high_from, high_to, points=200001):
    t = np.linspace(0.0, stop, points)
    phase = t % period
    return t, np.where((phase >= high_from) & (phase < high_to), 1.8, 0.0)


def test_window_mean_of_a_pulse_train():
    t, v = square(100e-9, 20e-9, 0.0, 5e-9)
    current = v / 1.8 * 40e-6
    assert window_mean(t, current, 20e-9, 80e-9) == pytest.approx(10e-6, rel=1e-3)


def test_window_mean_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 2.0, 2.0, 0.0])
    assert window_mean(t, x, 0.5, 2.5) == pytest.approx(1.75)


def test_window_mean_rejects_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        window_mean(t, t[:-1], 0.1, 0.5)
    bad = t.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        window_mean(t, bad, 0.1, 0.5)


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


def test_deck_body_replaces_defaults_and_drops_includes():
    body = deck_body("detector_transfer", vreg=1.3, e1=-1.5e-9)
    assert ".param vreg=1.3" in body.splitlines()
    assert ".param e1=-1.5e-09" in body.splitlines()
    assert ".param hold_level=83m" in body.splitlines()
    assert ".include" not in body and not body.rstrip().endswith(".end")


def test_deck_body_refuses_unknown_parameters_and_decks():
    with pytest.raises(SimulationError):
        deck_body("detector_transfer", vdd=1.7)
    with pytest.raises(SimulationError):
        deck_body("detector_missing", vreg=1.4)


def started_waveforms(source=0.7, drain=1.2, charge_period=PERIOD):
    t = np.linspace(0.0, 200e-9, 20001)
    charge = np.where((t % charge_period) < charge_period / 2, 0.0, 1.8)
    return t, np.full_like(t, source), np.full_like(t, drain), charge


def test_check_started_passes_running_biases():
    t, source, drain, charge = started_waveforms()
    check_started(t, source, drain, charge, 1.8, 1.42, 40e-9, 180e-9)


@pytest.mark.parametrize("source, drain, charge_period", [
    (0.0, 1.2, PERIOD),      # follower off
    (1.42, 1.2, PERIOD),     # follower source at its gate
    (0.7, 1.8, PERIOD),      # mirror diode at vdd
    (0.7, 1.2, 2 * PERIOD),  # charge phase at half rate
])
def test_check_started_fails_a_dead_bias(source, drain, charge_period):
    t, follower, diode, charge = started_waveforms(source, drain, charge_period)
    with pytest.raises(MeasurementError):
        check_started(t, follower, diode, charge, 1.8, 1.42, 40e-9, 180e-9)


def test_settled_samples_read_the_next_compare_phase():
    # each cycle's update lands at 12 ns and a kick follows at 15 ns; the sample sees only the update
    t, ref = square(6 * PERIOD, PERIOD, SOURCE_DELAY, SOURCE_DELAY + PERIOD / 2)
    cycle, phase = np.divmod(t - SOURCE_DELAY, PERIOD)
    vctrl = 1.4 + 1e-3 * (cycle + (phase >= 12e-9)) + 5e-3 * ((phase >= 15e-9) & (phase < 18e-9))
    samples = settled_samples(t, ref, vctrl, 4, 0.9)
    assert SAMPLE_AFTER_EDGE < PERIOD / 2
    assert samples == pytest.approx(1.4 + 1e-3 * np.arange(1, 5), abs=1e-9)
    with pytest.raises(MeasurementError):
        settled_samples(t, ref, vctrl, 6, 0.9)


class TransferSession:
    class corner:
        vdd = 1.8


def test_transfer_reads_vmid_where_the_comparators_hold_vctrl(monkeypatch):
    # vmid recovers from each reset: 2 mV high until 5 ns, then a ramp down to the cycle's level at 9 ns
    cycles = 2
    count = SETTLE_CYCLES + 5 * cycles
    t, ref = square((count + 2) * PERIOD, PERIOD, SOURCE_DELAY, SOURCE_DELAY + PERIOD / 2, points=400001)
    cycle, phase = np.divmod(t - SOURCE_DELAY, PERIOD)
    excess = np.where(phase < 5e-9, 2e-3, np.clip(2e-3 * (9e-9 - phase) / 4e-9, 0.0, 2e-3))
    vmid = 1.42 + 1e-4 * cycle + excess
    vctrl = 1.43 + 2e-4 * cycle
    flat = np.zeros_like(t)
    columns = [ref, vctrl, flat, flat, flat, flat, flat, flat, flat, vmid, flat, flat]
    monkeypatch.setattr(detector, "waveforms", lambda *args, **kwargs: (t, columns))
    monkeypatch.setattr(detector, "check_started", lambda *args: None)
    monkeypatch.setattr(detector, "check_window_started", lambda *args: None)
    monkeypatch.setattr(detector, "phase_window", lambda *args: (0.0, 0.0))
    hold = {"hold_level": 0.079, "share_cap": 0.7e-12}

    samples, centre, ends, _ = run_transfer(TransferSession(), "transfer", 27.0, 1.42, hold, TRANSFER_ERRORS,
                                            cycles, 50e-12)
    assert SAMPLE_AFTER_EDGE < 5e-9
    edges = np.arange(1, count + 1)
    assert centre == pytest.approx(1.42 + 1e-4 * edges + 2e-3, abs=2e-6)
    assert samples - centre == pytest.approx(0.01 + 1e-4 * edges - 2e-3, abs=2e-6)
    assert list(ends) == [SETTLE_CYCLES - 1 + cycles * k for k in range(6)]


def window_start_waveforms(na=0.75, vmid=1.42, w2=0.083):
    t = np.linspace(0.0, 200e-9, 2001)
    return t, np.full_like(t, vmid), np.full_like(t, na), np.full_like(t, w2)


def test_check_window_started_passes_a_running_window_block():
    t, vmid, na, w2 = window_start_waveforms()
    check_window_started(t, vmid, na, w2, 0.083, 40e-9, 180e-9)


@pytest.mark.parametrize("na, vmid, w2", [
    (0.0, 1.42, 0.083),   # bias core off
    (0.75, 0.0, 0.083),   # buffer dead
    (0.75, 1.8, 0.083),   # buffer at the rail
    (0.75, 1.42, 0.0),    # window reference empty
])
def test_check_window_started_fails_a_dead_window_block(na, vmid, w2):
    t, vmid_wave, na_wave, w2_wave = window_start_waveforms(na, vmid, w2)
    with pytest.raises(MeasurementError):
        check_window_started(t, vmid_wave, na_wave, w2_wave, 0.083, 40e-9, 180e-9)


def test_temperature_keys():
    assert [temp_key(temp) for temp in (-40.0, 27.0, 125.0)] == ["m40c", "27c", "125c"]


def test_lowest_over_temperature_in_both_orders():
    assert lowest_over_temperature({-40.0: 14.2, 27.0: 17.0, 125.0: 15.1}) == pytest.approx(14.2)
    assert lowest_over_temperature({-40.0: 15.1, 27.0: 17.0, 125.0: 14.2}) == pytest.approx(14.2)
    assert lowest_over_temperature({125.0: 16.0, 27.0: 13.9, -40.0: 16.5}) == pytest.approx(13.9)


def test_lowest_over_temperature_needs_every_temperature():
    with pytest.raises(MeasurementError):
        lowest_over_temperature({-40.0: 14.2, 27.0: 17.0})
    with pytest.raises(MeasurementError):
        lowest_over_temperature({-40.0: 14.2, 27.0: float("nan"), 125.0: 15.0})


def held_run(rise, locked=25, held=110, up_level=1.8):
    """vmid at 1.42 V with a small ripple, rising linearly by rise over the held cycles."""
    t = np.linspace(0.0, (locked + held) * PERIOD, (locked + held) * 400 + 1)
    hold = SOURCE_DELAY + locked * PERIOD
    ripple = 0.5e-3 * np.sin(2 * np.pi * t / PERIOD)
    ramp = rise * np.clip((t - hold) / (held * PERIOD - 2 * PERIOD), 0.0, 1.0)
    up = np.where(t > hold, up_level, 0.0)
    return t, 1.42 + ripple + ramp, up


def test_preset_move_of_a_known_drift_in_both_signs():
    for rise in (28e-3, -28e-3):
        t, vmid, up = held_run(rise)
        assert preset_move(t, vmid, up, 1.8, 25, 110) == pytest.approx(abs(rise), rel=0.03)
    t, vmid, up = held_run(0.0)
    assert preset_move(t, vmid, up, 1.8, 25, 110) < 0.05e-3


def test_preset_move_fails_without_a_held_up_or_a_settled_start():
    t, vmid, up = held_run(5e-3, up_level=0.0)
    with pytest.raises(MeasurementError):
        preset_move(t, vmid, up, 1.8, 25, 110)
    t, vmid, up = held_run(5e-3)
    start = 1.42 + 0.01 * np.clip(t / (25 * PERIOD), 0.0, 1.0)
    with pytest.raises(MeasurementError):
        preset_move(t, np.where(t < 25 * PERIOD, start, vmid + 0.01), up, 1.8, 25, 110)


class NoSimulation:
    class corner:
        temp = 27.0
        vdd = 1.8

    def run(self, *args, **kwargs):
        raise AssertionError("measure must refuse its input before simulating")


@pytest.mark.parametrize("vmid", [
    1.42,
    {27.0: 1.42},
    {-40.0: 1.45, 27.0: 1.42, 85.0: 1.40},
])
def test_measure_needs_vmid_at_every_temperature(vmid):
    with pytest.raises(SimulationError):
        pump_currents(NoSimulation(), vmid)
    with pytest.raises(SimulationError):
        measure(NoSimulation(), vmid, {}, {})


def test_transfer_deck_lets_w2_go_before_the_errors():
    body = deck_body("detector_transfer", settle=SETTLE_CYCLES)
    values = {}
    for line in body.splitlines():
        name, _, value = line.partition("=")
        if name in (".param servo_start", ".param release", ".param settle"):
            values[name.split()[1]] = float(value)
    assert values["servo_start"] < values["release"] < values["settle"] - 1

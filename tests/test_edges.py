import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from aitra.waveform import MeasurementError
from edges import dead_zone, high_time, input_error, net_width, overlap_time, rising_edges, transfer_fit

NS = 1e-9


def pulse(t, start, width, high=1.8):
    return np.where((t >= start) & (t < start + width), high, 0.0)


@pytest.fixture
def grid():
    return np.linspace(0, 20 * NS, 200001)


def test_high_time_of_known_pulse(grid):
    v = pulse(grid, 5 * NS, 2 * NS)
    assert high_time(grid, v, 0.9, 1 * NS, 15 * NS) == pytest.approx(2 * NS, abs=1e-12)


def test_high_time_counts_a_pulse_cut_by_the_window(grid):
    v = pulse(grid, 5 * NS, 4 * NS)
    assert high_time(grid, v, 0.9, 7 * NS, 15 * NS) == pytest.approx(2 * NS, abs=1e-12)
    assert high_time(grid, 1.8 - v, 0.9, 1 * NS, 15 * NS) == pytest.approx(10 * NS, abs=1e-12)


def test_net_width_sign_follows_which_pulse_is_longer(grid):
    up = pulse(grid, 5 * NS, 1.5 * NS)
    dn = pulse(grid, 6 * NS, 0.5 * NS)
    assert net_width(grid, up, dn, 0.9, 1 * NS, 15 * NS) == pytest.approx(1 * NS, abs=1e-12)
    assert net_width(grid, dn, up, 0.9, 1 * NS, 15 * NS) == pytest.approx(-1 * NS, abs=1e-12)


def test_overlap_is_the_reset_pulse(grid):
    up = pulse(grid, 5 * NS, 1.3 * NS)
    dn = pulse(grid, 6 * NS, 0.3 * NS)
    assert overlap_time(grid, up, dn, 0.9, 1 * NS, 15 * NS) == pytest.approx(0.3 * NS, abs=1e-12)
    assert overlap_time(grid, dn, up, 0.9, 1 * NS, 15 * NS) == pytest.approx(0.3 * NS, abs=1e-12)


def test_input_error_is_div_minus_ref(grid):
    ref = pulse(grid, 5 * NS, 10 * NS)
    div = pulse(grid, 5.4 * NS, 10 * NS)
    assert input_error(grid, ref, div, 0.9, 1 * NS, 12 * NS) == pytest.approx(0.4 * NS, abs=1e-12)
    assert input_error(grid, div, ref, 0.9, 1 * NS, 12 * NS) == pytest.approx(-0.4 * NS, abs=1e-12)
    with pytest.raises(MeasurementError):
        input_error(grid, ref, np.zeros_like(grid), 0.9, 1 * NS, 12 * NS)


def test_rising_edges_in_window(grid):
    v = np.where((grid % (2 * NS)) < NS, 0.0, 1.8)
    assert rising_edges(grid, v, 0.9, 0.5 * NS, 10.5 * NS) == 5


def test_transfer_fit_finds_gain_and_offset():
    errors = np.array([-3, -2, -1, -0.5, 0, 0.5, 1, 2, 3]) * NS
    nets = 0.5 * errors + 0.02 * NS
    slope, offset = transfer_fit(errors, nets)
    assert slope == pytest.approx(0.5, rel=1e-6)
    assert offset == pytest.approx(0.02 * NS, rel=1e-6)


def test_dead_zone_is_the_widest_flat_error():
    errors = np.array([-1, -0.2, -0.05, 0.05, 0.1, 1]) * NS
    nets = np.array([-1, -0.2, 0.0, 0.0, 0.1, 1]) * NS
    assert dead_zone(errors, nets) == pytest.approx(0.05 * NS)
    nets[4] = 0.0
    assert dead_zone(errors, nets) == pytest.approx(0.1 * NS)
    assert dead_zone(errors[::-1], nets[::-1]) == pytest.approx(0.1 * NS)


def test_dead_zone_catches_a_swapped_sign():
    errors = np.array([-1, -0.5, 0.5, 1]) * NS
    assert dead_zone(errors, errors) == 0.0
    assert dead_zone(errors, -errors) == pytest.approx(1 * NS)


def test_garbled_inputs_fail(grid):
    v = pulse(grid, 5 * NS, 2 * NS)
    with pytest.raises(MeasurementError):
        high_time(grid, v, 0.9, 15 * NS, 1 * NS)
    with pytest.raises(MeasurementError):
        high_time(grid, v, 0.9, 1 * NS, 30 * NS)
    with pytest.raises(MeasurementError):
        overlap_time(grid, v, v[:-1], 0.9, 1 * NS, 15 * NS)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        high_time(grid, bad, 0.9, 1 * NS, 15 * NS)
    with pytest.raises(MeasurementError):
        dead_zone([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(MeasurementError):
        transfer_fit(np.array([0.5, 1, 2]) * NS, np.array([0.5, 1, 2]) * NS)
    with pytest.raises(MeasurementError):
        transfer_fit([1, 2, np.nan], [1, 2, 3])

import numpy as np
import pytest

from aitra.edges import dead_zone, high_time, input_error, net_width, overlap_time, rising_edges, transfer_fit
from aitra.waveform import MeasurementError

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


SWEEP_NS = np.array([-3, -2, -1, -0.5, -0.2, -0.1, -0.05, -0.02, -0.01,
                     0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3])


def flat_transfer(errors, low, high, offset=0.0):
    """Unit gain outside low..high, net width held at its value at low inside."""
    nets = errors + offset
    inside = (errors >= low) & (errors <= high)
    nets[inside] = low + offset
    return nets


def test_dead_zone_is_the_width_of_the_flat_part():
    errors = np.array([-1, -0.2, -0.05, 0.05, 0.1, 1]) * NS
    nets = np.array([-1, -0.2, 0.0, 0.0, 0.1, 1]) * NS
    assert dead_zone(errors, nets) == pytest.approx(0.1 * NS)
    nets[4] = 0.0
    assert dead_zone(errors, nets) == pytest.approx(0.15 * NS)
    assert dead_zone(errors[::-1], nets[::-1]) == pytest.approx(0.15 * NS)


def test_offset_line_has_no_dead_zone():
    errors = SWEEP_NS * NS
    for offset in (-3.7e-12, 3.7e-12, -40e-12, 40e-12):
        assert dead_zone(errors, errors + offset) == 0.0
        assert dead_zone(errors[::-1], errors[::-1] + offset) == 0.0


def test_offset_line_measured_at_ss_cold_has_no_dead_zone():
    # edges bench at ss devices, 1.71 V and -40 C: gain 1.00, offset -3.7 ps, a few ps of step noise
    errors = np.array([-2995.778, -1995.448, -1005.836, -501.122, -204.952, -100.298, -52.823, -16.956,
                       -8.435, 6.473, 15.069, 51.286, 100.486, 205.704, 505.101, 1004.081, 2001.391,
                       2997.996]) * 1e-12
    nets = np.array([-3005.284, -2004.795, -1004.059, -506.330, -209.991, -103.354, -54.693, -21.532,
                     -7.582, 0.410, 13.360, 46.173, 95.618, 202.213, 500.662, 996.990, 1993.332,
                     2990.090]) * 1e-12
    assert dead_zone(errors, nets) == 0.0


def test_dead_zone_reads_the_width_on_either_side_of_zero():
    errors = SWEEP_NS * NS
    assert dead_zone(errors, flat_transfer(errors, -0.05 * NS, 0.05 * NS)) == pytest.approx(0.1 * NS)
    assert dead_zone(errors, flat_transfer(errors, -0.1 * NS, 0.1 * NS)) == pytest.approx(0.2 * NS)
    assert dead_zone(errors, flat_transfer(errors, -0.1 * NS, 0.01 * NS)) == pytest.approx(0.11 * NS)
    assert dead_zone(errors, flat_transfer(errors, -0.01 * NS, 0.1 * NS)) == pytest.approx(0.11 * NS)
    assert dead_zone(errors[::-1], flat_transfer(errors, -0.01 * NS, 0.1 * NS)[::-1]) == pytest.approx(0.11 * NS)


def test_dead_zone_with_an_offset_and_shifted_arms():
    errors = SWEEP_NS * NS
    width = 0.1 * NS
    nets = np.where(np.abs(errors) <= width / 2, 0.0, errors - np.sign(errors) * width / 2) - 5e-12
    assert dead_zone(errors, nets) == pytest.approx(width)


def test_dead_zone_ignores_a_flat_part_away_from_zero():
    errors = SWEEP_NS * NS
    assert dead_zone(errors, flat_transfer(errors, 0.1 * NS, 0.2 * NS)) == 0.0
    assert dead_zone(errors, flat_transfer(errors, -0.2 * NS, -0.1 * NS)) == 0.0


def test_dead_zone_catches_a_swapped_sign():
    errors = np.array([-1, -0.5, 0.5, 1]) * NS
    assert dead_zone(errors, errors) == 0.0
    assert dead_zone(errors, -errors) == pytest.approx(2 * NS)


def test_dead_zone_refuses_a_garbled_transfer():
    errors = SWEEP_NS * NS
    with pytest.raises(MeasurementError):
        dead_zone(errors, errors[:-1])
    with pytest.raises(MeasurementError):
        dead_zone(np.append(errors, errors[0]), np.append(errors, errors[0]))
    with pytest.raises(MeasurementError):
        dead_zone(errors, np.where(errors == errors[4], np.nan, errors))
    with pytest.raises(MeasurementError):
        dead_zone(errors, errors + 5 * NS)
    with pytest.raises(MeasurementError):
        dead_zone(errors + 3.5 * NS, errors + 3.5 * NS)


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

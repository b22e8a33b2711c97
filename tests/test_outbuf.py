import numpy as np
import pytest

from aitra.outbuf import closed_windows, edges_inside, reference_edge_errors, runt_count, started, toggles
from aitra.waveform import MeasurementError

VDD = 1.8
RING = 1 / 800e6
REF = 20e-9


def wave(pulses, stop, points=200001, peak=VDD):
    """Square pulses given as (start, stop) pairs, with 10 ps edges."""
    t = np.linspace(0, stop, points)
    v = np.zeros_like(t)
    for start, end in pulses:
        v = np.maximum(v, peak * np.clip(np.minimum(t - start, end - t) / 10e-12 + 0.5, 0, 1))
    return t, v


def ring_pulses(start, count, period=RING):
    return [(start + k * period, start + (k + 0.5) * period) for k in range(count)]


def test_clean_ring_clock_has_no_runt():
    t, v = wave(ring_pulses(1e-9, 30), 45e-9)
    assert runt_count(t, v, VDD, (RING, REF)) == 0


def test_short_high_pulse_is_a_runt():
    pulses = ring_pulses(1e-9, 10) + [(20e-9, 20e-9 + 0.2 * RING)]
    t, v = wave(pulses, 30e-9)
    assert runt_count(t, v, VDD, (RING, REF)) == 1


def test_short_low_gap_is_a_runt():
    pulses = [(1e-9, 1e-9 + 0.5 * RING), (1e-9 + 0.6 * RING, 1e-9 + 1.1 * RING)]
    t, v = wave(pulses, 10e-9)
    assert runt_count(t, v, VDD, (RING, REF)) == 1


def test_pulse_short_of_the_rail_is_a_runt():
    t, v = wave(ring_pulses(1e-9, 5), 20e-9)
    _, low = wave([(12e-9, 12.6e-9)], 20e-9, peak=0.4 * VDD)
    _, mid = wave([(15e-9, 15.6e-9)], 20e-9, peak=0.7 * VDD)
    assert runt_count(t, np.maximum(v, np.maximum(low, mid)), VDD, (RING, REF)) == 2


def test_reference_pulses_and_a_cut_one():
    whole = [(2e-9 + k * REF, 12e-9 + k * REF) for k in range(3)]
    t, v = wave(whole, 70e-9)
    assert runt_count(t, v, VDD, (RING, REF)) == 0
    assert runt_count(t, v, VDD, (REF, RING)) == 0
    t, v = wave(whole + [(62e-9, 65e-9)], 70e-9)
    assert runt_count(t, v, VDD, (RING, REF)) == 1
    assert runt_count(t, v, VDD, (REF, RING)) == 1


def test_runt_count_rejects_garbled_input():
    t, v = wave(ring_pulses(1e-9, 5), 10e-9, points=1001)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        runt_count(t, bad, VDD, (RING, REF))
    with pytest.raises(MeasurementError):
        runt_count(t[::-1], v, VDD, (RING, REF))
    with pytest.raises(MeasurementError):
        runt_count(t, v, VDD, ())


def test_edges_inside_counts_both_directions():
    t, v = wave(ring_pulses(1e-9, 10), 20e-9)
    # pulses at 1 ns + k * 1.25 ns: edges in 5.9 to 8.6 ns are 6.0, 6.625, 7.25, 7.875, 8.5
    assert edges_inside(t, v, VDD, [(5.9e-9, 8.6e-9)]) == 5
    assert edges_inside(t, v, VDD, [(14e-9, 19e-9)]) == 0
    with pytest.raises(MeasurementError):
        edges_inside(t, v, VDD, [(8e-9, 6e-9)])


def test_reference_edges_pass_through():
    ref = 3e-9 + REF * np.arange(10)
    out = ref + 300e-12
    assert reference_edge_errors(out, ref, 0, 300e-9) == 0


def test_reference_edge_missing_misplaced_or_extra():
    ref = 3e-9 + REF * np.arange(10)
    out = ref + 300e-12
    assert reference_edge_errors(np.delete(out, 4), ref, 0, 300e-9) == 1
    moved = out.copy()
    moved[6] += 200e-12
    assert reference_edge_errors(moved, ref, 0, 300e-9) == 1
    extra = np.sort(np.append(out, ref[2] + 8e-9))
    assert reference_edge_errors(extra, ref, 0, 300e-9) == 1


def test_reference_edge_before_the_reference_is_an_error():
    ref = 3e-9 + REF * np.arange(10)
    # ten reference edges unmatched, and nine early output edges stray inside the window
    assert reference_edge_errors(ref - 300e-12, ref, 0, 300e-9) == 19


def test_reference_edge_errors_reject_bad_input():
    ref = 3e-9 + REF * np.arange(10)
    with pytest.raises(MeasurementError):
        reference_edge_errors(ref, ref, 250e-9, 300e-9)
    with pytest.raises(MeasurementError):
        reference_edge_errors(np.array([np.nan]), ref, 0, 300e-9)


def test_toggles_cover_sixteen_phases_each_way():
    whole = 12e-9
    rises, falls = toggles(60e-9, whole, RING / 16, 16)
    rise_phase = np.round(((rises - 60e-9) / RING) % 1.0, 6)
    fall_phase = np.round(((falls - 60e-9) / RING) % 1.0, 6)
    assert np.unique(rise_phase).size == 16
    assert np.unique(fall_phase).size == 16
    assert not set(rise_phase) & set(fall_phase)
    assert np.all(falls - rises == pytest.approx(whole + RING / 32))
    with pytest.raises(MeasurementError):
        toggles(60e-9, 12e-9, 0, 16)


def test_pd_and_bypass_share_out_the_eighths():
    step = RING / 8
    pd_rises, pd_falls = toggles(500e-9, 40e-9, step, 4, stride=2)
    pd_end = 500e-9 + 4 * (80e-9 + 2 * step)
    bypass_rises, bypass_falls = toggles(pd_end + step, 45e-9, step, 4, stride=2)
    rise_phase = np.round(((np.append(pd_rises, bypass_rises) - 500e-9) / RING) % 1.0, 6)
    fall_phase = np.round(((np.append(pd_falls, bypass_falls) - 500e-9) / RING) % 1.0, 6)
    assert sorted(rise_phase) == pytest.approx(np.arange(8) / 8)
    assert sorted(fall_phase) == pytest.approx((np.arange(8) + 0.5) / 8)
    assert np.all(pd_falls - pd_rises == pytest.approx(40e-9 + step / 2))


def test_closed_windows_follow_gate_falls_and_pd_rises():
    plan = {"plan_gate_step": RING / 16, "plan_mode_step": RING / 8, "plan_gate_start": 100e-9, "plan_gate_whole": 12.5e-9,
            "plan_gate_end": 500e-9, "plan_pd_start": 512e-9, "plan_pd_whole": 40e-9}
    windows = closed_windows(plan, RING)
    assert len(windows) == 20
    allowance = 3 * RING + 1e-9
    first_fall = 100e-9 + 12.5e-9 + RING / 32
    assert windows[0] == pytest.approx((first_fall + allowance, 100e-9 + 25e-9 + RING / 16))
    assert windows[15][1] == pytest.approx(500e-9)
    assert windows[16] == pytest.approx((512e-9 + allowance, 512e-9 + 40e-9 + RING / 16))
    assert all(stop > start for start, stop in windows)


def test_start_check_needs_cleared_flops_and_a_swinging_clock():
    good = {"started_ring_on": 0.0, "started_ring_sync": 0.0, "started_ref_on": 0.0, "started_out": 0.0,
            "started_rclk_min": 0.0, "started_rclk_max": VDD}
    assert started(good, VDD)
    assert not started(dict(good, started_ring_on=VDD), VDD)
    assert not started(dict(good, started_rclk_max=0.5 * VDD), VDD)
    with pytest.raises(MeasurementError):
        started({"started_out": 0.0}, VDD)

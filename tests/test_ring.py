import numpy as np
import pytest

from benches.ring import centre_at, code_levels, figures, window_gap

VOLTAGES = np.array([-0.1, 0.0, 0.1])


def ideal_table(top=1000.0, ratio=2.2, kv=1.0):
    """Capacitor-limited bands: f = top / (1 + a code) scaled by exp(kv dV)."""
    a = (ratio - 1.0) / 63.0
    codes = np.arange(64)[:, None]
    return top / (1.0 + a * codes) * np.exp(kv * VOLTAGES[None, :])


def brute_gap(rows, window_v):
    grid = np.arange(600.0, 800.0, 0.001)
    covered = np.zeros(grid.size, dtype=bool)
    mid = rows[:, 1]
    up = np.log(rows[:, 2] / mid) / 0.1
    down = np.log(mid / rows[:, 0]) / 0.1
    for f, u, d in zip(mid, up, down):
        covered |= (grid >= f * np.exp(-d * window_v)) & (grid <= f * np.exp(u * window_v))
    longest = run = 0
    for flag in covered:
        run = 0 if flag else run + 1
        longest = max(longest, run)
    return longest * 0.001


def test_known_bands():
    result = figures({27.0: ideal_table()}, window_mv=13.0)
    a = 1.2 / 63.0
    assert result["osc_step_max_pct"] == pytest.approx(a * 100, rel=1e-6)
    assert result["osc_range_ratio"] == pytest.approx(2.2, rel=1e-6)
    assert result["osc_tune_min_pct"] == pytest.approx((np.exp(0.1) - np.exp(-0.1)) * 100, rel=1e-6)
    assert result["osc_fmax_mhz"] == pytest.approx(1000 * np.exp(0.1), rel=1e-6)
    assert result["osc_fmin_mhz"] == pytest.approx(1000 / 2.2 * np.exp(-0.1), rel=1e-6)
    assert result["kv_max_per_v"] == pytest.approx(1.0, rel=1e-6)
    assert result["kv_min_per_v"] == pytest.approx(1.0, rel=1e-6)
    assert result["osc_reversals"] == 0
    assert result["osc_window_gap_pct"] == 0


def test_overlap_in_steps():
    rows = ideal_table()
    mid = rows[:, 1]
    expected = np.min((rows[1:, 2] - rows[:-1, 0]) / (mid[:-1] - mid[1:]))
    assert figures({27.0: rows})["osc_overlap_min_steps"] == pytest.approx(expected, rel=1e-9)
    assert expected > 5


def test_window_gap_matches_brute_force():
    rows = ideal_table(kv=0.2)
    expected = brute_gap(rows, 0.013) / 700 * 100
    assert expected > 0.3
    assert figures({27.0: rows})["osc_window_gap_pct"] == pytest.approx(expected, abs=0.002)


def test_window_gap_of_ranges_short_of_target():
    assert window_gap([650.0], [820.0]) == pytest.approx(50.0)
    assert window_gap([580.0], [760.0]) == pytest.approx(40.0)
    assert window_gap([580.0, 700.0], [690.0, 810.0]) == pytest.approx(10.0)
    assert window_gap([700.0, 580.0], [810.0, 690.0]) == pytest.approx(10.0)
    assert window_gap([580.0, 690.0], [700.0, 810.0]) == 0


def test_swapped_bands_count_as_reversal():
    rows = ideal_table()
    rows[[10, 11]] = rows[[11, 10]]
    assert figures({27.0: rows})["osc_reversals"] == 1


def test_worst_over_temperatures_in_both_orders():
    cold = ideal_table(top=1100.0, ratio=2.3, kv=1.2)
    hot = ideal_table(top=900.0, ratio=2.1, kv=0.8)
    for table in ({-40.0: cold, 125.0: hot}, {125.0: hot, -40.0: cold}):
        result = figures(table)
        assert result["kv_max_per_v"] == pytest.approx(1.2, rel=1e-6)
        assert result["kv_min_per_v"] == pytest.approx(0.8, rel=1e-6)
        assert result["osc_range_ratio"] == pytest.approx(2.1, rel=1e-6)
        assert result["osc_step_max_pct"] == pytest.approx(1.3 / 63 * 100, rel=1e-6)
        assert result["osc_fmax_mhz"] == pytest.approx(900 * np.exp(0.08), rel=1e-6)
        assert result["osc_fmin_mhz"] == pytest.approx(1100 / 2.3 * np.exp(-0.12), rel=1e-6)
        assert result["osc_tune_min_pct"] == pytest.approx((np.exp(0.08) - np.exp(-0.08)) * 100, rel=1e-6)


def test_missing_or_garbled_tables_fail():
    with pytest.raises(ValueError):
        figures({})
    rows = ideal_table()
    rows[5, 1] = np.nan
    with pytest.raises(ValueError):
        figures({27.0: rows})
    with pytest.raises(ValueError):
        figures({27.0: ideal_table()[:, :2]})
    rows = ideal_table()
    rows[3, 0] = 0.0
    with pytest.raises(ValueError):
        figures({27.0: rows})
    with pytest.raises(ValueError):
        figures({27.0: ideal_table(top=3000.0)})
    with pytest.raises(ValueError):
        window_gap([700.0], [690.0])


def test_band_code_bits():
    assert code_levels(1, 1.8) == [1.8, 0, 0, 0, 0, 0]
    assert code_levels(32, 1.8) == [0, 0, 0, 0, 0, 1.8]
    with pytest.raises(ValueError):
        code_levels(64, 1.8)


def test_vmid_per_temperature():
    assert centre_at(None, 27.0) == 1.4
    assert centre_at(1.38, -40.0) == 1.38
    assert centre_at({-40.0: 1.42, 125.0: 1.37}, 125.0) == 1.37
    with pytest.raises(ValueError):
        centre_at({-40.0: 1.42}, 27.0)

import numpy as np
import pytest

from aitra.regulator import bandwidth, peaking_db, rejection_db, step_gap_pct
from aitra.waveform import MeasurementError

FREQS = 5e6 * np.array([1, 2, 4, 8, 16, 32])


def test_bandwidth_of_single_pole():
    for corner in (30e6, 60e6):
        gains = 1.0 / (1.0 + 1j * FREQS / corner)
        assert bandwidth(FREQS, gains) == pytest.approx(corner, rel=0.08)


def test_bandwidth_is_relative_to_low_frequency_gain():
    gains = 0.9 / (1.0 + 1j * FREQS / 40e6)
    assert bandwidth(FREQS, gains) == pytest.approx(40e6, rel=0.08)


def test_peaking():
    gains = np.array([1.0, 1.1, 1.4, 0.9, 0.5, 0.2])
    assert peaking_db(gains) == pytest.approx(20 * np.log10(1.4))
    assert peaking_db(1.0 / (1.0 + 1j * FREQS / 40e6)) == 0


def test_rejection_sign():
    t = np.linspace(0, 1.1e-6, 40001)
    supply = 1.8 + 0.02 * np.sin(2 * np.pi * 1e6 * t)
    output = 1.4 + 0.001 * np.sin(2 * np.pi * 1e6 * t + 1.0) + 0.01 * np.sin(2 * np.pi * 2.1e9 * t)
    assert rejection_db(t, supply, output, 1e6, 0.1e-6, 1.1e-6) == pytest.approx(26.02, abs=0.1)
    assert rejection_db(t, output, supply, 1e6, 0.1e-6, 1.1e-6) == pytest.approx(-26.02, abs=0.1)


def test_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        bandwidth(FREQS, np.ones(FREQS.size))
    with pytest.raises(MeasurementError):
        bandwidth(FREQS[::-1], 1.0 / (1.0 + 1j * FREQS / 40e6))
    with pytest.raises(MeasurementError):
        bandwidth(FREQS, np.ones(3))
    flat = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        rejection_db(flat, np.ones_like(flat), np.ones_like(flat), 1e6, 0, 1e-6)


def test_step_gap_ignores_ripple_and_levels():
    grid = np.linspace(0, 100e-9, 5001)
    settle = 1 - np.exp(-np.clip(grid - 40e-9, 0, None) / 2e-9)
    fast = 1.40 + 0.02 * settle + 0.01 * np.sin(2 * np.pi * 800e6 * grid)
    slow = 1.43 + 0.02 * (1 - np.exp(-np.clip(grid - 40e-9, 0, None) / 4e-9))
    assert step_gap_pct(grid, fast, fast + 0.03, 40e-9, 0.02) == pytest.approx(0, abs=0.5)
    gap = step_gap_pct(grid, fast, slow, 40e-9, 0.02)
    assert gap == step_gap_pct(grid, slow, fast, 40e-9, 0.02)
    assert 15 < gap < 30
    with pytest.raises(MeasurementError):
        step_gap_pct(grid[:20], fast[:20], slow[:20], 40e-9, 0.02)

import numpy as np
import pytest

from aitra.loop import average_power_mw, lock_figures, pair_edges, spur_dbc
from aitra.waveform import MeasurementError

REF = 20e-9


def test_static_error_sign_and_size():
    ref = np.arange(60) * REF
    late = ref + 1.2e-9
    figures = lock_figures(ref, late)
    assert figures["locked"] == 1.0
    assert figures["phase_error_ns"] == pytest.approx(1.2, abs=1e-6)
    assert lock_figures(ref, ref - 0.7e-9)["phase_error_ns"] == pytest.approx(-0.7, abs=1e-6)


def test_frequency_error_is_not_lock():
    ref = np.arange(60) * REF
    fast = np.arange(60) * REF * (1 - 2e-3)
    assert lock_figures(ref, fast)["locked"] == 0.0


def test_drifting_phase_is_not_lock():
    ref = np.arange(60) * REF
    drifting = ref + np.linspace(0, 60e-12, 60)
    figures = lock_figures(ref, drifting)
    assert figures["locked"] == 0.0
    assert figures["phase_drift_ps"] > 20


def test_pairing_picks_nearest_edge():
    ref = np.array([0.0, 20e-9, 40e-9])
    div = np.array([-1e-9, 19.5e-9, 41e-9, 60e-9])
    _, errors = pair_edges(ref, div)
    assert errors == pytest.approx([-1e-9, -0.5e-9, 1e-9])


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError):
        lock_figures(np.arange(5) * REF, np.arange(5) * REF)


def phase_modulated(beta, carrier=800e6, offset=50e6, stop=1.6e-6, step=2.5e-11):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * carrier * t + beta * np.sin(2 * np.pi * offset * t)
    return t, 0.9 + 0.9 * np.sin(phase)


def test_spur_of_known_modulation():
    # narrow-band PM: each sideband is beta/2 against the carrier
    for beta in (0.02, 0.04):
        t, v = phase_modulated(beta)
        assert spur_dbc(t, v, 800e6, 50e6) == pytest.approx(20 * np.log10(beta / 2), abs=0.3)


def test_spur_of_clean_carrier_is_low():
    t, v = phase_modulated(0.0)
    assert spur_dbc(t, v, 800e6, 50e6) < -80


def test_spur_window_too_short_fails():
    t, v = phase_modulated(0.02, stop=0.1e-6)
    with pytest.raises(MeasurementError):
        spur_dbc(t, v, 800e6, 50e6)


def test_power_of_known_current():
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert average_power_mw(t, current, 1.8, 0.0, 1e-6) == pytest.approx(3.6, rel=1e-2)
    assert average_power_mw(t, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(5.4, rel=1e-3)
    with pytest.raises(MeasurementError):
        average_power_mw(t, current, 1.8, 2e-6, 3e-6)

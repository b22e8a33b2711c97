import pytest

from aitra.waveform import MeasurementError
from benches.aitra_bench import half_windows


def detector_figures(iwin=(11.0, 11.8, 12.4), kpd=(18.0, 17.0, 15.0)):
    figures = {}
    for key, current, gain in zip(("m40c", "27c", "125c"), iwin, kpd):
        figures[f"iwin_{key}_ua"] = current
        figures[f"kpd_window_{key}_mv_per_ns"] = gain
    return figures


def test_half_window_known_answer():
    # 22.1 mV at 17 mV/ns is 1.30 ns; the other temperatures scale the trips by their window current
    half_mv, figures = half_windows(detector_figures(), 22.1, 27.0)
    assert figures["window_half_ns"] == pytest.approx(1.30)
    assert figures["window_half_27c_ns"] == pytest.approx(1.30)
    assert half_mv[-40.0] == pytest.approx(22.1 * 11.0 / 11.8)
    assert figures["window_half_m40c_ns"] == pytest.approx(22.1 * 11.0 / 11.8 / 18.0)
    assert figures["window_half_125c_ns"] == pytest.approx(22.1 * 12.4 / 11.8 / 15.0)


def test_half_window_at_the_corner_temperature_takes_its_own_trips():
    _, figures = half_windows(detector_figures(), 22.1, 125.0)
    assert figures["window_half_ns"] == pytest.approx(22.1 / 15.0)
    assert figures["window_half_27c_ns"] == pytest.approx(22.1 * 11.8 / 12.4 / 17.0)


def test_doubled_window_copy_doubles_the_half_window():
    # a slip that doubles the pump's window copy doubles the current and the trips that follow it
    _, single = half_windows(detector_figures(), 22.1, 27.0)
    doubled_mv, doubled = half_windows(detector_figures(iwin=(22.0, 23.6, 24.8)), 44.2, 27.0)
    assert doubled["window_half_ns"] == pytest.approx(2.60)
    for key in ("m40c", "27c", "125c"):
        assert doubled[f"window_half_{key}_ns"] == pytest.approx(2 * single[f"window_half_{key}_ns"])
    assert doubled_mv[125.0] == pytest.approx(2 * 22.1 * 12.4 / 11.8)


def test_half_window_follows_kpd_and_its_temperature():
    _, figures = half_windows(detector_figures(kpd=(18.0, 8.5, 15.0)), 22.1, 27.0)
    assert figures["window_half_ns"] == pytest.approx(2.60)
    _, swapped = half_windows(detector_figures(kpd=(15.0, 17.0, 18.0)), 22.1, 27.0)
    assert swapped["window_half_m40c_ns"] == pytest.approx(22.1 * 11.0 / 11.8 / 15.0)


@pytest.mark.parametrize("change", [
    {"iwin_125c_ua": 0.0},
    {"kpd_window_m40c_mv_per_ns": -17.0},
    {"iwin_27c_ua": float("nan")},
])
def test_half_window_refuses_bad_figures(change):
    figures = detector_figures()
    figures.update(change)
    with pytest.raises(MeasurementError):
        half_windows(figures, 22.1, 27.0)


def test_half_window_needs_every_temperature_and_real_trips():
    figures = detector_figures()
    del figures["kpd_window_125c_mv_per_ns"]
    with pytest.raises(KeyError):
        half_windows(figures, 22.1, 27.0)
    with pytest.raises(MeasurementError):
        half_windows(detector_figures(), 0.0, 27.0)

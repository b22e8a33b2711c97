import pytest

from aitra import detector, window
from aitra.pump_window import window_current
from aitra.waveform import MeasurementError


class PumpSession:
    class corner:
        name = "tt"
        temp = 27.0


@pytest.mark.parametrize("iwin, expected", [(11.77e-6, 11.77), (23.54e-6, 23.54)])
def test_window_current_comes_from_the_pump(monkeypatch, iwin, expected):
    # a doubled window copy in the pump doubles the current that the window bench works from
    calls = []
    monkeypatch.setattr(window, "vmid_at", lambda session, temps: {temps[0]: 1.42})
    monkeypatch.setattr(detector, "run_currents",
                        lambda session, temp, vreg, vmid: calls.append((temp, vreg, vmid)) or (46e-6, 46e-6, iwin))
    assert window_current(PumpSession()) == pytest.approx(expected)
    assert calls == [(27.0, 1.42, 1.42)]
    assert window_current(PumpSession(), vmid=1.40) == pytest.approx(expected)
    assert calls[-1] == (27.0, 1.40, 1.40)


@pytest.mark.parametrize("iwin", [0.0, -1e-6, float("nan")])
def test_window_current_refuses_a_dead_copy(monkeypatch, iwin):
    monkeypatch.setattr(window, "vmid_at", lambda session, temps: {temps[0]: 1.42})
    monkeypatch.setattr(detector, "run_currents", lambda session, temp, vreg, vmid: (46e-6, 46e-6, iwin))
    with pytest.raises(MeasurementError):
        window_current(PumpSession())

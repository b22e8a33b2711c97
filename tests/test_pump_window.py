import pytest

from aitra import detector, window
from aitra.pump_window import detector_figures, window_current, window_hold_start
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


# DETECTOR BENCH WITH THE WINDOW'S HOLD

CAPACITORS = (0.5692e-12, 9.245e-15)


def test_detector_holds_w2_from_the_window_current_at_each_temperature(monkeypatch):
    currents = {-40.0: (46e-6, 45e-6, 11.0e-6), 27.0: (46e-6, 46e-6, 11.8e-6), 125.0: (47e-6, 46e-6, 12.4e-6)}
    calls = []
    monkeypatch.setattr(detector, "pump_currents", lambda session, vmid, vreg, fit_only: currents)
    monkeypatch.setattr(window, "capacitors", lambda session: CAPACITORS)
    monkeypatch.setattr(detector, "measure", lambda *args: calls.append(args) or {"kpd_mv_per_ns": 17.0})
    vmid = {-40.0: 1.45, 27.0: 1.42, 125.0: 1.39}
    assert detector_figures(PumpSession(), vmid) == {"kpd_mv_per_ns": 17.0}
    (_, given_vmid, given_currents, holds, vreg, fit_only), = calls
    assert given_vmid == vmid and given_currents is currents and vreg is None and not fit_only
    for temp, (_, _, iwin) in currents.items():
        assert holds[temp] == window.window_hold(iwin * 1e6, CAPACITORS)


def test_loop_hold_comes_from_the_window_current_at_v_mid(monkeypatch):
    calls = []
    monkeypatch.setattr(detector, "run_currents",
                        lambda session, temp, vreg, vmid: calls.append((temp, vreg, vmid)) or (46e-6, 46e-6, 11.8e-6))
    monkeypatch.setattr(window, "capacitors", lambda session: CAPACITORS)
    assert window_hold_start(PumpSession(), 1.42) == window.window_hold(11.8e-6 * 1e6, CAPACITORS)
    assert calls == [(27.0, 1.42, 1.42)]

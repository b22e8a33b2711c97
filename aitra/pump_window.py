"""Runs that join the charge pump to the window block: the detector bench with the w2 hold that the
pump's window current sets, that current alone, and the loop decks' hold from it."""

from aitra import detector, window
from aitra.waveform import MeasurementError


def detector_figures(session, vmid, vreg=None, fit_only=False):
    """The detector bench's figures (detector.measure), with w2 held at each temperature from the
    window current that the pump gives there and the corner's window capacitors."""
    currents = detector.pump_currents(session, vmid, vreg, fit_only)
    capacitors = window.capacitors(session)
    holds = {temp: window.window_hold(iwin * 1e6, capacitors) for temp, (_, _, iwin) in currents.items()}
    return detector.measure(session, vmid, currents, holds, vreg, fit_only)


def window_current(session, vmid=None):
    """The charge pump's window current at the corner's temperature, with vreg and vp at V_mid, in uA."""
    temp = session.corner.temp
    if vmid is None:
        vmid = window.vmid_at(session, (temp,))[temp]
    _, _, iwin = detector.run_currents(session, temp, vmid, vmid)
    if not iwin > 0:
        raise MeasurementError(f"window current {iwin * 1e6:.3f} uA from the charge pump")
    return iwin * 1e6


def window_hold_start(session, vmid):
    """Starting level and share capacitance of the loop decks' servo on w2, from the window current
    that the pump gives with vreg at V_mid and the corner's window capacitors."""
    _, _, iwin = detector.run_currents(session, session.corner.temp, vmid, vmid)
    return window.window_hold(iwin * 1e6, window.capacitors(session))

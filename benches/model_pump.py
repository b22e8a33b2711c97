"""The model's loop response with its pump refitted from this run's detector bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra import fit, pump_window, window  # noqa: E402
from aitra.model_runs import loop_bandwidth  # noqa: E402
from aitra.sim import ROOT, Session, corner_from_env  # noqa: E402


def measure(session):
    temp = session.corner.temp
    vmid = window.vmid_at(session, (temp,))[temp]
    detector = pump_window.detector_figures(
        session, {other: vmid for other in window.TEMPERATURES}, fit_only=True)
    base = fit.read(ROOT / "model" / f"params_{session.corner.name}.sp")
    path = session.workdir / f"params_{session.corner.name}_pump.sp"
    fit.write(fit.pump_refit(base, detector), session.corner,
              f"blocks bench, with the pump and filter from the detector bench of {session.workdir.name}", path)
    figures = loop_bandwidth(session, params_path=path)
    figures["kpd_mv_per_ns"] = detector["kpd_mv_per_ns"]
    return figures


if __name__ == "__main__":
    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "model_pump" / corner.name, corner=corner,
                      cells=["pfd", "chargepump", "sampfilt", "wincomp"])
    for name, value in measure(session).items():
        print(f"{name} = {value:.6g}")

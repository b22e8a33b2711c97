"""Charge pump and sampling filter bench: Icp, Kpd, offset, memory and phase edges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.pump_window import detector_figures  # noqa: E402
from aitra.sim import ROOT, Session, corner_from_env  # noqa: E402
from aitra.window import vmid_at  # noqa: E402

if __name__ == "__main__":
    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "pump" / corner.name, corner=corner,
                      cells=["pfd", "chargepump", "sampfilt", "wincomp"])
    for name, value in detector_figures(session, vmid_at(session)).items():
        print(f"{name} = {value:.6g}")

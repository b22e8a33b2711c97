"""Window comparator bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.pump_window import window_current  # noqa: E402
from aitra.sim import Session, corner_from_env  # noqa: E402
from aitra.window import kick, measure, mismatch_sample  # noqa: E402

if __name__ == "__main__":
    corner = corner_from_env()
    seed = os.environ.get("SIGNOFF_SEED") or os.environ.get("AITRA_SEED") or ""
    folder = f"{corner.name}_{seed}" if seed else corner.name
    build = Path(__file__).resolve().parent.parent / "build" / "window"
    mode = sys.argv[1:]
    if mode not in ([], ["kick"], ["nominal"]):
        sys.exit(f"usage: window.py [kick|nominal], not {' '.join(mode)}")
    if mode == ["kick"]:
        session = Session(workdir=build / f"kick_{corner.name}", corner=corner,
                          cells=["chargepump", "wincomp", "sampfilt"])
        figures = kick(session, window_current(session))
    else:
        session = Session(workdir=build / folder, corner=corner, cells=["chargepump", "wincomp"])
        if "SIGNOFF_DIR" not in os.environ and seed:
            mismatch_sample(session, seed, os.environ.get("AITRA_MISMATCH_FACTORS", ""))
        # nominal: the trip search alone, as the slow, cold crossing's row reads it
        figures = measure(session, window_current(session), sample=bool(seed) or mode == ["nominal"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

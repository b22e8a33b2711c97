"""Runs of the phase-domain model: loop response, cold start and temperature ramp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.model_runs import BUILD_DIR, fit_corner, run_model  # noqa: E402
from aitra.sim import Session, corner_from_env  # noqa: E402

if __name__ == "__main__":
    corner = corner_from_env()
    if sys.argv[1:] == ["fit"]:
        session = Session(workdir=BUILD_DIR / corner.name / "blocks", corner=corner)
        print(f"wrote {fit_corner(session)}")
    elif sys.argv[1:]:
        raise SystemExit("usage: python3 benches/model.py [fit]")
    else:
        session = Session(workdir=BUILD_DIR / corner.name / "runs", corner=corner, cells=[])
        for key, value in run_model(session).items():
            print(f"{key} = {value:.6g}")

"""Regulator into the running ring: closed-loop bandwidth and supply rejection."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.regulator import measure  # noqa: E402
from aitra.sim import ROOT, Session, SimulationError, corner_from_env  # noqa: E402
from aitra.waveform import MeasurementError  # noqa: E402

if __name__ == "__main__":
    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "regulator" / corner.name, corner=corner,
                      cells=["regulator", "vco"])
    start = time.time()
    try:
        result = measure(session)
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"regulator bench failed: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"# regulator bench took {time.time() - start:.0f} s at {corner.name}", file=sys.stderr)

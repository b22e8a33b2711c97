"""Output buffer bench: runt pulses, gated edges and bypass edges over control toggles."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.outbuf import measure  # noqa: E402
from aitra.sim import Session, corner_from_env  # noqa: E402

if __name__ == "__main__":
    corner = corner_from_env()
    session = Session(workdir=Path(__file__).resolve().parent.parent / "build" / "outbuf" / corner.name,
                      corner=corner, cells=["outbuf"])
    for name, value in measure(session).items():
        print(f"{name} = {value:.6g}")

"""Reference buffer and phase-frequency detector bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.edges import measure  # noqa: E402
from aitra.sim import ROOT, Session, corner_from_env  # noqa: E402

if __name__ == "__main__":
    corner = corner_from_env()
    cells = ["refbuf", "pfd", "chargepump"]
    figures = measure(Session(workdir=ROOT / "build" / "edges" / corner.name, corner=corner, cells=cells))
    for name, value in figures.items():
        print(f"{name} = {value:g}")

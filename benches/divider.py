"""Level shifter and divider bench: division counts over ratio, frequency and temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.divider import measure  # noqa: E402
from aitra.sim import ROOT, Session, corner_from_env  # noqa: E402

if __name__ == "__main__":
    corner = corner_from_env()
    fastest = float(sys.argv[1]) if len(sys.argv) > 1 else 1400.0
    figures = measure(Session(workdir=ROOT / "build" / "edges" / f"divider_{corner.name}", corner=corner,
                              cells=["levelshift", "divider"]), fmax_mhz=fastest)
    for name, value in figures.items():
        print(f"{name} = {value:g}")

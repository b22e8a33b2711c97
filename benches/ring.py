"""Oscillator bands: regulator and ring over every code, three control voltages and three temperatures."""

import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.ring import band_switch, measure  # noqa: E402
from aitra.sim import CELLS, ROOT, Session, SimulationError, corner_from_env  # noqa: E402
from aitra.waveform import MeasurementError  # noqa: E402
from aitra.window import vmid_at  # noqa: E402


def bench_cells():
    wanted = ["regulator", "vco", "levelshift", "outbuf", "wincomp"]
    return [cell for cell in wanted if cell in CELLS and (ROOT / "spice" / f"{cell}.sp").exists()]


def main(mode):
    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "ring" / corner.name, corner=corner, cells=bench_cells())
    workers = int(os.environ.get("AITRA_WORKERS", "1"))
    start = time.time()
    try:
        if mode == "switch":
            vmid = vmid_at(session, (corner.temp,))[corner.temp]
            hit, shifts = band_switch(session, vmid)
            print("# shifts over the phases (ns): " + " ".join(f"{shift:.4f}" for shift in shifts))
            print(f"band_switch_hit_ns = {hit:.6g}")
        else:
            vmid = vmid_at(session)
            result = measure(session, vmid=vmid, window_mv=float(os.environ.get("AITRA_WINDOW_MV", "18")),
                             real_load=False, workers=workers)
            (session.workdir / "ring_table.json").write_text(json.dumps(result["table"], default=float))
            for name, value in result.items():
                if name != "table":
                    print(f"{name} = {value:.6g}")
    except (SimulationError, MeasurementError, ValueError) as error:
        sys.exit(f"ring bench failed: {error}")
    print(f"# ring bench took {time.time() - start:.0f} s at {corner.name}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "sweep")

"""Closed loop on behavioural blocks, with any subset of cells taken from transistors."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.behavioural import measure  # noqa: E402
from aitra.sim import CELLS, ROOT, Session, corner_from_env  # noqa: E402

if __name__ == "__main__":
    corner = corner_from_env()
    chosen = os.environ.get("AITRA_MODEL_CELLS", ",".join(CELLS))
    model_cells = [cell for cell in chosen.split(",") if cell]
    unknown = set(model_cells) - set(CELLS)
    if unknown:
        raise SystemExit(f"unknown cells: {sorted(unknown)}")
    transistor_cells = [cell for cell in CELLS if cell not in model_cells]
    label = "model" if not transistor_cells else "mixed_" + "_".join(transistor_cells)
    session = Session(workdir=ROOT / "build" / "model" / corner.name / label, corner=corner,
                      cells=transistor_cells)
    band = int(os.environ["AITRA_BAND"]) if "AITRA_BAND" in os.environ else None
    for key, value in measure(session, model_cells, band=band).items():
        print(f"{key} = {value:.6g}")

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.reset import ResetTestError, run  # noqa: E402
from aitra.sim import ROOT  # noqa: E402

if __name__ == "__main__":
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    try:
        figures = run(workdir)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"reset test failed: {error}")
    for name in ("unknown_outputs", "samples"):
        print(f"{name} = {figures[name]}")

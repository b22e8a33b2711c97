"""Reset test of the logic's RTL under Icarus: its build, run and summary."""

import re
import subprocess

from aitra.sim import ROOT

SOURCES = ROOT / "rtl" / "aitra_logic.f"
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
RUN_LIMIT = 120
FIGURE = re.compile(r"^(unknown_outputs|samples) = (\d+)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def rtl_sources(listing=SOURCES):
    paths = [ROOT / line.strip() for line in listing.read_text().splitlines() if line.strip()]
    missing = [str(path) for path in paths if not path.exists()]
    if not paths or missing:
        raise ResetTestError(f"RTL list {listing} is empty or names missing files: {missing}")
    return paths


def parse_output(text):
    """Figures of the testbench's log; a run that did not reach its summary fails."""
    figures = {name: int(value) for name, value in FIGURE.findall(text)}
    if set(figures) != {"unknown_outputs", "samples"}:
        raise ResetTestError("the reset testbench printed no summary")
    if figures["samples"] == 0:
        raise ResetTestError("the reset testbench took no samples")
    return figures


def run(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset_tb.vvp"
    if image.exists():
        image.unlink()
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH)]
                           + [str(path) for path in rtl_sources()],
                           capture_output=True, text=True, timeout=RUN_LIMIT)
    if build.returncode != 0 or not image.exists():
        raise ResetTestError(f"iverilog failed: {build.stderr.strip()}")
    proc = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          timeout=RUN_LIMIT, cwd=workdir)
    (workdir / "reset_tb.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ResetTestError(f"vvp exited with {proc.returncode}: {proc.stderr.strip()}")
    return parse_output(proc.stdout)

"""The logic through OpenROAD-flow-scripts' stock flow on sky130hd, and its figures.

Runs the flow from Verilog to a routed, filled layout in build/flow (or the folder that signoff
gives), then prints the worst setup and hold slack over the slow and fast corners, the violations
left after detailed routing, and the area and cell count, as 'name = value' lines. A figure that
the flow's reports do not give fails the run; none is read as zero.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM, NICKNAME = "sky130hd", "aitra"


class FlowError(RuntimeError):
    pass


def work_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts' Makefile")
    work.mkdir(parents=True, exist_ok=True)
    # Yosys's abc hangs on a long TMPDIR
    env = os.environ | {"TMPDIR": "/tmp", "AITRA_ROOT": str(ROOT)}
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        proc = subprocess.run(command, cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"the flow exited {proc.returncode}; see {log}\n{tail}")
    return log


def metrics(work):
    """The flow's own metrics of the finished design, from its final report."""
    path = work / "logs" / PLATFORM / NICKNAME / "base" / "6_report.json"
    if not path.exists():
        raise FlowError(f"the flow wrote no final metrics: {path}")
    return json.loads(path.read_text())


def route_violations(work):
    """Violations that the detailed router left, from its log's last count."""
    path = work / "logs" / PLATFORM / NICKNAME / "base" / "5_2_route.log"
    if not path.exists():
        raise FlowError(f"no detailed routing log: {path}")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", path.read_text())
    if not counts:
        raise FlowError(f"{path.name} gives no count of violations")
    return int(counts[-1])


def figure(values, key):
    if key not in values:
        raise FlowError(f"the final metrics give no {key}")
    value = values[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"the final metrics give {key} = {value!r}, not a number")
    return float(value)


def figures(work):
    values = metrics(work)
    return {
        "setup_slack_ns": figure(values, "finish__timing__setup__ws"),
        "hold_slack_ns": figure(values, "finish__timing__hold__ws"),
        "route_violations": float(route_violations(work)),
        "area_um2": figure(values, "finish__design__instance__area__stdcell"),
        "cells": figure(values, "finish__design__instance__count__stdcell"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    work = work_folder()
    before, started = os.times(), time.time()
    try:
        run_flow(work, max(1, args.cores))
        found = figures(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"# flow: {(time.time() - started) / 60:.1f} wall and {cpu / 60:.1f} CPU minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

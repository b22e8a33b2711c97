"""Deck bodies from the plain decks in benches/, run names at a temperature, and the behavioural
ring core's library."""

import os
import re
import subprocess

from aitra.sim import ROOT, SimulationError

DECKS = ROOT / "benches"


def temp_key(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c"


def deck_body(name, **values):
    """A bench deck's text with the given .param defaults replaced, without its title, includes
    and .end, which the session supplies."""
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise SimulationError(f"bench deck missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path} has no title line")
    body, missing = [], set(values)
    for line in lines[1:]:
        if line.startswith(".include") or line.strip().lower() == ".end":
            continue
        match = re.match(r"\.param (\w+)=", line)
        if match and match.group(1) in values:
            line = f".param {match.group(1)}={values[match.group(1)]:.9g}"
            missing.discard(match.group(1))
        body.append(line)
    if missing:
        raise SimulationError(f"{path} has no parameter {', '.join(sorted(missing))}")
    return "\n".join(body)


def ring_core_library(session):
    """model/ring_core.va compiled into the run folder."""
    target = session.workdir / "ring_core.osdi"
    partial = session.workdir / f"ring_core.{os.getpid()}.{id(session)}.osdi"
    proc = subprocess.run(["openvaf", str(ROOT / "model" / "ring_core.va"), "-o", str(partial)],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not partial.exists():
        raise SimulationError(f"openvaf failed on ring_core.va: {proc.stderr.strip()}")
    os.replace(partial, target)
    return target

"""Deck bodies from the plain decks in benches/, run names at a temperature, the model's parameter
files and its compiled Verilog-A."""

import os
import re
import subprocess
from pathlib import Path

from aitra.sim import ROOT, SimulationError

DECKS = ROOT / "benches"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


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


# MODEL FILES

def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_params(path):
    """Numeric .param values of an include file, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].split("$")[0].strip()
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
            values[name.lower()] = spice_number(value)
    if not values:
        raise ValueError(f"no parameters in {path}")
    return values


def compile_models(build, names):
    """OSDI libraries of the model, rebuilt where missing or older than the source."""
    build.mkdir(parents=True, exist_ok=True)
    libraries = []
    for name in names:
        source = ROOT / "model" / f"{name}.va"
        target = build / f"{name}.osdi"
        if not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
            # Build beside the target and rename, so that a run in progress never loads half a file.
            partial = build / f"{name}.{os.getpid()}.osdi"
            proc = subprocess.run(["openvaf", str(source), "-o", str(partial)], capture_output=True, text=True)
            if proc.returncode != 0 or not partial.exists():
                raise SimulationError(f"openvaf failed on {source}: {proc.stderr.strip()}")
            os.replace(partial, target)
        libraries.append(target)
    return libraries

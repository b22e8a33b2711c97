"""Corner set-up and ngspice runs for the Aitra benches."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["refbuf", "pfd", "chargepump", "sampfilt", "regulator",
         "vco", "levelshift", "divider", "wincomp", "outbuf"]


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str = "tt"
    process: str = "tt"
    vdd: float = 1.8
    temp: float = 27.0
    res: str = "typical"
    cap: str = "typical"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27.0, "typical", "typical"),
    "ss": Corner("ss", "ss", 1.71, 125.0, "high", "high"),
    "ff": Corner("ff", "ff", 1.89, -40.0, "low", "low"),
}


def corner_from_env(default="tt"):
    """The corner signoff asks for, or a named corner when run by hand."""
    if "SIGNOFF_CORNER" not in os.environ:
        return CORNERS[os.environ.get("AITRA_CORNER", default)]
    level = {"typ": "typical", "high": "high", "low": "low"}
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ["SIGNOFF_PROCESS"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        res=level[os.environ.get("SIGNOFF_RES", "typ")],
        cap=level[os.environ.get("SIGNOFF_CAP", "typ")],
    )


def write_header(corner, path):
    """Model header equal in content to the one signoff writes, for runs outside signoff."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = pdk / "libs.tech" / "combined"
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    fet = corner.process
    lines = [
        f"* {corner.name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{fet}.spice",
        f".include {combined}/continuous/parameters_res_{'nom' if corner.res == 'typical' else corner.res}.spice",
        f".include {combined}/continuous/parameters_cap_{'nom' if corner.cap == 'typical' else corner.cap}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{fet}.spice",
        f".include {combined}/corners/{fet}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    for check in lines[6:]:
        if check.startswith(".include") and not Path(check.split()[1]).exists():
            raise SimulationError(f"model file missing: {check.split()[1]}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_netlist(path, cells=CELLS):
    """All leaf cells, as signoff gives them to a command bench."""
    text = []
    for cell in cells:
        source = ROOT / "spice" / f"{cell}.sp"
        if not source.exists():
            raise SimulationError(f"cell netlist missing: {source}")
        text.append(f"* {cell}\n" + source.read_text())
    Path(path).write_text("\n".join(text))
    return Path(path)


class Session:
    """Where a bench runs: header, netlist and a working folder."""

    def __init__(self, workdir=None, corner=None, cells=CELLS):
        if "SIGNOFF_DIR" in os.environ:
            # under signoff the corner, models and cells are always its own
            self.corner = corner_from_env()
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner = corner or corner_from_env()
            self.workdir = Path(workdir or ROOT / "build" / "bench" / self.corner.name).resolve()
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.header = write_header(self.corner, self.workdir / "header.spice")
            self.netlist = write_netlist(self.workdir / "cells.spice", cells)
        self.workdir.mkdir(parents=True, exist_ok=True)

    def deck(self, name, body, temp=None):
        """A runnable deck: title, models, cells, then the bench body."""
        header = self.header.read_text()
        if temp is not None:
            header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
        path = self.workdir / f"{name}.sp"
        path.write_text(f"* aitra {name}\n{header}\n.include {self.netlist}\n{body}\n.end\n")
        return path

    def run(self, name, body, temp=None, timeout=1800):
        """Run a deck in batch; returns the printed 'name = value' figures."""
        path = self.deck(name, body, temp)
        log = self.workdir / f"{name}.log"
        try:
            proc = subprocess.run(["ngspice", "-b", str(path)], cwd=self.workdir,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
        log.write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {proc.returncode}; see {log}")
        for line in (proc.stdout + proc.stderr).splitlines():
            if FIGURE.match(line) or "warning" in line.lower():
                continue
            if NGSPICE_FAULT.search(line):
                raise SimulationError(f"{name}: {line.strip()}; see {log}")
        return parse_figures(proc.stdout)


# print gives "name = value"; meas adds "from= ... to= ..." or "at= ..." after the value
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s*$|\s+(?:from|at|targ|trig)\s*=.*$)")


NGSPICE_FAULT = re.compile(r"(?i)(^\s*error\b|\berror\s*:|failed|timestep too small|singular matrix|aborted)")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wrdata(path):
    """Columns of an ngspice wrdata file, as one time array and one array a vector."""
    import numpy as np
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"waveform file missing or empty: {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise SimulationError(f"unexpected wrdata layout in {path}: {data.shape}")
    # ngspice can write a breakpoint twice; keep the later sample of a repeated time
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]

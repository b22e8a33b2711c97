"""Corner set-up and ngspice runs for the Aitra benches."""

import fcntl
import hashlib
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["refbuf", "pfd", "chargepump", "sampfilt", "regulator",
         "vco", "levelshift", "divider", "wincomp", "outbuf"]
TOP = ROOT / "spice" / "aitra_pll.sp"
# The drawn ring's extraction with its fingers merged (make extract), which signoff also simulates
EXTRACTED = {"vco": ROOT / "build" / "extracted" / "vco_merged.spice"}
RING_LOAD = ROOT / "benches" / "ring_load.sp"


class SimulationError(RuntimeError):
    pass


# LANES
# Every ngspice run of every bench takes a lane, a lock file in the system's temporary folder, so that
# the runs of all the benches that signoff starts side by side, and of the fault runs in its copies of
# the project, never outnumber the cores. Runs side by side slow each other through the shared cache
# and memory: one window trip deck took 50 CPU s alone, 61 with four copies at once, 80 with eight and
# 101 with sixteen, within one quarter hour on this 8-core machine, and sixteen at once did less work
# an hour than eight. A lane a core, unless AITRA_LANES says otherwise.
LANES_DIR = Path(tempfile.gettempdir()) / f"aitra-lanes-{os.getuid()}"
LANE_POLL = 0.5  # seconds between tries while every lane is taken


def lane_count():
    if "AITRA_LANES" in os.environ:
        count = int(os.environ["AITRA_LANES"])
        if count < 1:
            raise SimulationError(f"AITRA_LANES={count} leaves no lane")
        return count
    return max(1, len(os.sched_getaffinity(0)))


@contextmanager
def lane(folder=None, first=False):
    """Hold one lane for the length of the block, waiting while all are taken.

    A run that goes first (the loop's long decks, which end last) leaves a marker while it waits, and
    other runs take no lane while a marker stands, so that the window bench's many short runs don't
    hold the long decks back. A marker whose process has gone is removed.
    """
    folder = Path(folder or LANES_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    count = lane_count()
    marker = waiting_marker(folder) if first else None
    try:
        while True:
            if first or not first_waiting(folder):
                for index in random.sample(range(count), count):
                    handle = open(folder / f"lane_{index}.lock", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    if marker is not None:
                        drop_marker(marker)
                        marker = None
                    try:
                        yield index
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(LANE_POLL)
    finally:
        if marker is not None:
            drop_marker(marker)


def waiting_marker(folder):
    """A locked marker file for a run that goes first; it is locked before it takes its name, so that
    no one reads it as left over."""
    partial = folder / f"first_{os.getpid()}_{threading.get_ident()}.partial"
    handle = open(partial, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    path = partial.with_suffix(".wait")
    os.replace(partial, path)
    return handle, path


def drop_marker(marker):
    handle, path = marker
    path.unlink(missing_ok=True)
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


def first_waiting(folder):
    """Whether a run that goes first is waiting for a lane."""
    for path in Path(folder).glob("first_*.wait"):
        try:
            handle = open(path, "r")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return True
        path.unlink(missing_ok=True)
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
    return False


def pool_size(wanted):
    """Workers for a bench's own pool. Under signoff the lanes share the machine among the benches,
    so a bench may queue as many runs as there are lanes; by hand it takes the cores that the load
    leaves, at least one."""
    if "AITRA_JOBS" in os.environ:
        cores = int(os.environ["AITRA_JOBS"])
    elif "SIGNOFF_DIR" in os.environ:
        cores = lane_count()
    else:
        cores = len(os.sched_getaffinity(0)) - int(os.getloadavg()[0])
    return max(1, min(int(wanted), cores))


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


def write_spiceinit(path):
    """The kit's ngspice set-up, which signoff also gives its runs, for a run folder outside it.

    ngspice reads .spiceinit from the folder it runs in. Without the kit's ngbehavior=hsa the
    devices' nf and W read differently, and the detector's Kpd came out 1.2% low at tt.
    """
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    source = pdk / "libs.tech" / "ngspice" / "spinit"
    if not source.exists():
        raise SimulationError(f"the kit's ngspice set-up is missing: {source}")
    lines = [line for line in source.read_text().splitlines() if line.strip() and not line.startswith("*")]
    Path(path).write_text("\n".join(lines + ["set num_threads=1"]) + "\n")
    return Path(path)


def pass_devices(netlist):
    """Instance names, lower case, of the vco's pass device fingers: the PMOS gated by its gate port."""
    names, inside = [], False
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "vco"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[2] == "gate" and "pfet" in words[5]:
            names.append(words[0])
    if not names:
        raise SimulationError(f"{netlist}: no pass device in the vco")
    return names


def write_netlist(path, cells=CELLS):
    """All leaf cells, as signoff gives them to a command bench."""
    text = []
    for cell in cells:
        source = EXTRACTED.get(cell, ROOT / "spice" / f"{cell}.sp")
        if not source.exists():
            raise SimulationError(f"cell netlist missing: {source}"
                                  + (" (make extract)" if cell in EXTRACTED else ""))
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
            write_spiceinit(self.workdir / ".spiceinit")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = {}
        self.lock = threading.Lock()
        self.top = TOP

    def deck(self, name, body, temp=None):
        """A runnable deck: title, models, cells, then the bench body."""
        header = self.header.read_text()
        if temp is not None:
            header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
        path = self.workdir / f"{name}.sp"
        path.write_text(f"* aitra {name}\n{header}\n.include {self.netlist}\n.include {RING_LOAD}\n{body}\n.end\n")
        return path

    def run(self, name, body, temp=None, timeout=1800):
        """Run a deck in batch; returns the printed 'name = value' figures."""
        return self.execute(name, self.deck(name, body, temp), timeout)

    def run_deck(self, name, template, params=None, temp=None, outputs=None, timeout=1800, includes=(), first=False):
        """Run a plain deck from benches/ with some .param defaults replaced.

        outputs renames the files that the deck writes, so that runs of one deck can share a folder.
        """
        text = Path(template).read_text()
        for key, value in (params or {}).items():
            pattern = re.compile(rf"(?m)^(\.param\s+{re.escape(key)}\s*=\s*)\S+\s*$")
            text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.12g}"
                                       if isinstance(value, float) else f"{match.group(1)}{value}", text)
            if count != 1:
                raise SimulationError(f"{template}: .param {key} found {count} times, not once")
        for old, new in (outputs or {}).items():
            if old not in text:
                raise SimulationError(f"{template}: no output {old}")
            text = text.replace(old, new)
        models = self.workdir / f"{name}_models.spice"
        header = self.header.read_text()
        if temp is not None:
            header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
        extra = "".join(f".include {path}\n" for path in includes)
        models.write_text(f"{header}\n.include {self.netlist}\n.include {RING_LOAD}\n.include {self.top}\n{extra}")
        text, count = re.subn(r"(?m)^\.include models\.spice\s*$", f".include {models}", text)
        if count != 1:
            raise SimulationError(f"{template}: expected one '.include models.spice'")
        path = self.workdir / f"{name}.sp"
        path.write_text(text)
        return self.execute(name, path, timeout, first)

    def execute(self, name, path, timeout, first=False):
        """Run a deck, or take the result of a run of the same deck that another bench has made."""
        store = shared_store()
        key = None if store is None else run_key(path, self.workdir)
        if key is None:
            return self.simulate(name, path, timeout, first)
        store.mkdir(parents=True, exist_ok=True)
        entry = store / key
        with open(store / f"{key}.lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            if not (entry / "done").exists():
                figures = self.simulate(name, path, timeout, first)
                keep_run(entry, name, self.workdir, key_outputs(path))
                return figures
        return self.reuse(name, entry)

    def reuse(self, name, entry):
        """Copy a shared run's log and outputs into this run folder and read its figures."""
        made_as = (entry / "name").read_text().strip()
        text = (entry / "log").read_text()
        for output in (entry / "outputs").iterdir():
            shutil.copyfile(output, self.workdir / output.name)
        (self.workdir / f"{name}.log").write_text(
            text + f"\n* {name}: the run of the same deck made as {made_as}, shared ({entry.name})\n")
        progress(f"{self.corner.name} {name}: shared with the run of the same deck made as {made_as}")
        with self.lock:
            self.cpu_seconds[name] = 0.0
        return parse_figures(text)

    def simulate(self, name, path, timeout, first=False):
        log = self.workdir / f"{name}.log"
        queued = time.time()
        with lane(first=first), open(log, "w") as output:
            started = time.time()
            progress(f"{self.corner.name} {name}: started")
            proc = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.workdir,
                                    stdout=output, stderr=subprocess.STDOUT, text=True)
            timer = threading.Timer(timeout, proc.kill)
            timer.start()
            done = threading.Event()
            watcher = threading.Thread(target=watch_transient, args=(f"{self.corner.name} {name}", log, done),
                                       daemon=True)
            watcher.start()
            try:
                # wait4 gives this run's own CPU time, which a pool's shared rusage can't
                _, status, usage = os.wait4(proc.pid, 0)
            finally:
                timer.cancel()
                done.set()
        proc.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        progress(f"{self.corner.name} {name}: ended, exit {proc.returncode}, {seconds:.1f} CPU s, "
                 f"{time.time() - started:.0f} s wall")
        with self.lock:
            self.cpu_seconds[name] = seconds
        text = log.read_text()
        with open(log, "a") as output:
            output.write(f"\n* {name}: {seconds:.1f} CPU s, {time.time() - started:.1f} s wall, "
                         f"{started - queued:.1f} s waiting for a lane\n")
        if time.time() - started >= timeout:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s")
        if proc.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {proc.returncode}; see {log}")
        for line in text.splitlines():
            if FIGURE.match(line) or "warning" in line.lower():
                continue
            if NGSPICE_FAULT.search(line):
                raise SimulationError(f"{name}: {line.strip()}; see {log}")
        return parse_figures(text)

    def cpu_minutes(self, prefix=""):
        with self.lock:
            return sum(seconds for name, seconds in self.cpu_seconds.items() if name.startswith(prefix)) / 60


# SHARED RUNS
# Several benches run the same standard decks at a corner (V_mid, the detector's transfer and
# currents, the regulator's tones, the ring table). A run is kept under a key of everything that
# ngspice reads for it: the deck's text, with each file that it includes from outside the kit
# replaced by the key of that file's text without its comment lines, the compiled models it loads,
# the run folder's ngspice set-up and the simulator's version. A bench whose deck has the key of a
# kept run copies that run's log and output files instead of running it again; a deck whose output
# files can't all be named from its text, or that reads a file that is missing, always runs. The runs
# are kept for one signoff run only (shared_store).
INCLUDE = re.compile(r"(?im)^(\s*\.(?:include|inc|lib)\s+)(\"?)([^\s\"]+)\2(.*)$")
LOADS = re.compile(r"(?im)^\s*(?:pre_osdi|osdi)\s+(\S+)\s*$")
REDIRECT = re.compile(r">\s*([^\s>=]+)\s*$")
WRITERS = {"print", "echo", "eprvcd", "eprint", "write", "fprint"}
COMPARISONS = {"stop", "if", "elseif", "while", "dowhile", "let", "meas", ".meas", ".measure", "set", ".param"}
SHARED_NAME = "shared-runs"


def shared_store():
    """Where a run keeps its shared runs: beside the bench folders of one signoff run, which signoff
    empties as each run starts, or where AITRA_SHARED_RUNS names; by hand, nowhere."""
    if "AITRA_SHARED_RUNS" in os.environ:
        return Path(os.environ["AITRA_SHARED_RUNS"])
    if "SIGNOFF_DIR" in os.environ:
        # SIGNOFF_DIR is <run>/spec/<bench>/<corner>
        return Path(os.environ["SIGNOFF_DIR"]).resolve().parents[2] / SHARED_NAME
    return None


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()


_VERSION = []


def simulator_version():
    if not _VERSION:
        proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        _VERSION.append(proc.stdout.strip())
    return _VERSION[0]


def expanded_lines(path, folder, seen=frozenset()):
    """The deck's lines with continuations joined and comments dropped, each file that it includes
    from outside the kit expanded in place; a compiled model it loads stands as its content's hash.
    None where a file that it reads is missing."""
    path = Path(path)
    if not path.is_file() or path in seen:
        return None
    seen = seen | {path}
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("*") or not raw.strip():
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    out = []
    for line in lines:
        include, load = INCLUDE.match(line), LOADS.match(line)
        if include:
            target = Path(include.group(3))
            target = target if target.is_absolute() else (path.parent / target)
            if not target.exists():
                target = Path(folder) / include.group(3)
            target = target.resolve()
            if kit_root() in target.parents:
                out.append(line)
                continue
            inner = expanded_lines(target, folder, seen)
            if inner is None:
                return None
            out += inner
        elif load:
            target = Path(load.group(1))
            target = target if target.is_absolute() else Path(folder) / target
            if not target.is_file():
                return None
            out.append(f"osdi {target.name} {hashlib.sha256(target.read_bytes()).hexdigest()}")
        else:
            out.append(line)
    return out


def instance_subcircuit(line):
    """The subcircuit that an X line instantiates: its last word before any parameter."""
    words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
    return words[-1].lower() if words else None


def text_key(path, folder):
    """Key of a deck: its lines outside subcircuits, and the text of every subcircuit that they reach,
    so that the cells a netlist holds but the deck never places don't enter it."""
    lines = expanded_lines(path, folder)
    if lines is None:
        return None
    top, circuits, current = [], {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            circuits.setdefault(current, []).append([line])
        elif words[0] == ".ends" and current is not None:
            circuits[current][-1].append(line)
            current = None
        elif current is not None:
            circuits[current][-1].append(line)
        else:
            top.append(line)
    reached, queue = set(), [instance_subcircuit(line) for line in top if line[:1] in "xX"]
    while queue:
        name = queue.pop()
        if name is None or name in reached or name not in circuits:
            continue
        reached.add(name)
        for body in circuits[name]:
            queue += [instance_subcircuit(line) for line in body[1:] if line[:1] in "xX"]
    parts = top + [line for name in sorted(reached) for body in circuits[name] for line in body]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def key_outputs(path):
    """The files that a deck writes, as named in its text, or None where one can't be named: a line
    that ends in '> NAME' and is neither an output command nor a comparison makes it unnamed."""
    names, lines = [], []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif not raw.startswith("*"):
            lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if not words:
            continue
        command = words[0].lower()
        if command == "wrdata" and len(words) > 1:
            names.append(words[1])
            continue
        redirect = REDIRECT.search(line)
        if redirect is None or command in COMPARISONS:
            continue
        if command not in WRITERS:
            return None
        names.append(redirect.group(1))
    if any("/" in name or "$" in name or "{" in name for name in names):
        return None
    return names


def run_key(path, folder):
    """The key of a run of this deck in this folder, or None if it can't be kept."""
    if key_outputs(path) is None:
        return None
    deck = text_key(path, folder)
    if deck is None:
        return None
    init = Path(folder) / ".spiceinit"
    setup = init.read_text() if init.is_file() else ""
    return hashlib.sha256("\n".join([deck, setup, simulator_version()]).encode()).hexdigest()[:32]


def keep_run(entry, name, folder, outputs):
    """Keep a finished run's log and outputs under its key; written aside, then moved in whole."""
    partial = entry.with_name(entry.name + f".{os.getpid()}.{threading.get_ident()}")
    shutil.rmtree(partial, ignore_errors=True)
    (partial / "outputs").mkdir(parents=True)
    for output in outputs:
        source = Path(folder) / output
        if not source.is_file():
            shutil.rmtree(partial)
            return
        shutil.copyfile(source, partial / "outputs" / output)
    shutil.copyfile(Path(folder) / f"{name}.log", partial / "log")
    (partial / "name").write_text(f"{name} in {folder}\n")
    (partial / "done").write_text("")
    shutil.rmtree(entry, ignore_errors=True)
    os.replace(partial, entry)


# PROGRESS
# On standard error, so that the figures that signoff parses on standard output stay clean.
PROGRESS_EVERY = 60.0  # seconds between reports of the simulated time of a running transient
REFERENCE_VALUE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def progress(text):
    print(f"# {time.strftime('%H:%M:%S')} {text}", file=sys.stderr, flush=True)


def simulated_time(log):
    """The last simulated time that ngspice's progress lines in a run's log give, or None."""
    try:
        with open(log, "rb") as handle:
            handle.seek(0, os.SEEK_END)
            handle.seek(max(0, handle.tell() - 4096))
            tail = handle.read().decode(errors="replace")
    except OSError:
        return None
    found = REFERENCE_VALUE.findall(tail)
    return float(found[-1]) if found else None


def watch_transient(label, log, done, every=PROGRESS_EVERY):
    """Report a running transient's simulated time about once a minute until done is set."""
    while not done.wait(every):
        reached = simulated_time(log)
        if reached is not None:
            progress(f"{label}: {reached * 1e9:.1f} ns simulated")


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

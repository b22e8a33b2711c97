"""The logic closed around the phase-domain model: each run's stimulus and deck, and the checks of its
cases on the run's trace."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from aitra import decks
from aitra.sim import ROOT, lane
from aitra.vcd import read_vcd

DECK = ROOT / "benches" / "logic.sp"
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
RTL_LIST = ROOT / "rtl" / "aitra_logic.f"
COSIM_TOP = ROOT / "rtl" / "aitra_logic_cosim.sv"
MODEL = ROOT / "model" / "aitra_model.sp"
VERILOG_A = ["phase_pump", "phase_ring", "sampling_filter", "supply_pole", "window_trip"]

PERIOD = 20e-9
STEP = 250e-12
RESET_RELEASE = 46e-9
RUN_LIMIT = 900
REGISTERS = {"CTRL": 0, "RATIO": 1, "STATUS": 2, "BAND": 3}
CORNER_TEMPERATURE = {"tt": 27.0, "ss": 125.0, "ff": -40.0}

STATE = ["state3", "state2", "state1", "state0"]
BAND = ["band5", "band4", "band3", "band2", "band1", "band0"]
RATIO = ["n4", "n3", "n2", "n1", "n0"]
STATE_POWER, STATE_SETTLE, STATE_TRIAL, STATE_CLOSE, STATE_ACQUIRE, STATE_LOCKED = 2, 3, 4, 5, 6, 7
GATE_CYCLES = 64
RESULT_CYCLES = 5   # from the gate's close to the edge that reads its count, at a 50 MHz divided clock
TRIALS = 6
HOLD_AFTER_LOAD = 8 / 400e6      # 8 cycles of a ring slower than any band

class LogicBenchError(RuntimeError):
    pass


# PARAMETERS

def read_params(path):
    try:
        values = decks.read_params(path)
    except ValueError as error:
        raise LogicBenchError(str(error)) from error
    if "ring_period_room" not in values or "pump_kpd_room" not in values:
        raise LogicBenchError(f"{path} holds no parameters of the phase-domain model")
    return values


def params_path(corner):
    override = os.environ.get(f"AITRA_LOGIC_PARAMS_{corner.upper()}")
    path = Path(override).resolve() if override else ROOT / "model" / f"params_{corner}.sp"
    if not path.exists():
        raise LogicBenchError(f"no model parameters for corner {corner}: {path}")
    return path


def overrides(run, params):
    """Parameter lines that a run sets after the corner's file."""
    lines = {}
    scale = run.get("ring_scale")
    if "code_zero_slow_pct" in run:
        # Code 0 is placed just slow of the target, where the search must end at code 0.
        target = run["ratio"] / PERIOD * (1 - run["code_zero_slow_pct"] / 100)
        scale = ring_hz(params, 0, run_temperature(run)) / target
    if scale:
        for name, value in params.items():
            if re.fullmatch(r"ring_(period|step\d)_(cold|room|hot)", name):
                lines[name] = value * scale
    if "window_narrowing_mv" in run:
        # Both trips are distances from V_mid, so moving both inward narrows the window.
        narrowing = run["window_narrowing_mv"] * 1e-3
        lines["window_trip_high"] = params["window_trip_high"] - narrowing
        lines["window_trip_low"] = params["window_trip_low"] - narrowing
    if run.get("detector_unwrap"):
        lines["detector_unwrap"] = 1
    if run.get("lowest_kpd"):
        lowest = min(params[f"pump_kpd_{where}"] for where in ("cold", "room", "hot"))
        for where in ("cold", "room", "hot"):
            lines[f"pump_kpd_{where}"] = lowest
    return lines


def run_temperature(run, at=0):
    """Temperature of a run at its start, or at its end with at=-1."""
    return run.get("temperature", [[0.0, CORNER_TEMPERATURE[run["corner"]]]])[at][1]


def temperature_weights(temp):
    cold, room, hot = -40.0, 27.0, 125.0
    return ((temp - room) * (temp - hot) / ((cold - room) * (cold - hot)),
            (temp - cold) * (temp - hot) / ((room - cold) * (room - hot)),
            (temp - cold) * (temp - room) / ((hot - cold) * (hot - room)))


def ring_hz(params, code, temp):
    """Ring frequency of a band at V_mid, from the model's table."""
    weights = temperature_weights(temp)
    blend = lambda name: sum(w * params[f"{name}_{where}"]
                             for w, where in zip(weights, ("cold", "room", "hot")))
    period = blend("ring_period") + sum(blend(f"ring_step{bit}") for bit in range(6) if code >> bit & 1)
    return 1e9 / period


# STIMULUS

def edge_index(at_us):
    """Reference edge at or after a time; the model's edges fall on whole periods."""
    return max(1, math.ceil(at_us * 1e-6 / PERIOD - 1e-9))


def pwl(points):
    text = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    return f"PWL({text})"


def steps(initial, changes, edge=100e-12):
    points = [(0.0, initial)]
    level = initial
    for t, value in sorted(changes):
        points += [(t, level), (t + edge, value)]
        level = value
    return points


def stimulus(run):
    """Source lines of a run and the reference edge time of every named event."""
    events = {}
    levels = {name: [] for name in ["write", "addr1", "addr0"] + [f"data{k}" for k in range(8)]}
    for write in run.get("writes", []):
        k = edge_index(write["at_us"])
        if write["event"] in events:
            raise LogicBenchError(f"event {write['event']} named twice")
        events[write["event"]] = k * PERIOD
        start, end = (k - 0.5) * PERIOD, (k + 0.5) * PERIOD
        address = REGISTERS[write["register"]]
        levels["write"] += [(start, 1.0), (end, 0.0)]
        for bit in (1, 0):
            levels[f"addr{bit}"].append((start, float(address >> bit & 1)))
        for bit in range(8):
            levels[f"data{bit}"].append((start, float(write["data"] >> bit & 1)))
    run_level = []
    for stop in run.get("reference_stops", []):
        k = edge_index(stop["at_us"])
        back = k + round(stop["length_us"] * 1e-6 / PERIOD)
        events[stop["event"]] = k * PERIOD
        events[stop["event"] + "_return"] = back * PERIOD
        run_level += [((k - 0.5) * PERIOD, 0.0), ((back - 0.5) * PERIOD, 1.0)]

    temperature = run.get("temperature", [[0.0, run_temperature(run)]])
    shift = run.get("shift", [[0.0, 0.0]])
    lines = [
        f"Vtemp temp 0 {pwl([(t * 1e-6, v) for t, v in temperature])}",
        f"Vshift shift_base 0 {pwl(steps(shift[0][1], [(t * 1e-6, v) for t, v in shift[1:]], 1e-9))}",
        f"Vrst rst_level 0 {pwl(steps(0.0, [(RESET_RELEASE, 1.0)]))}",
        f"Vrun run_level 0 {pwl(steps(1.0, run_level))}",
    ]
    lines += [f"V{name} {name}_level 0 {pwl(steps(0.0, changes))}" for name, changes in levels.items()]
    return lines, events


def case_file(run, params_file, params):
    lines, events = stimulus(run)
    room = params.get("vmid_room", 1.4)
    header = [f".include {params_file}"]
    header += [f".param {name} = {value:.9g}" for name, value in overrides(run, params).items()]
    header += [f".include {MODEL}",
               f".csparam stop_time = {run['stop_us'] * 1e-6:.9g}",
               f".csparam step_time = {STEP:.9g}",
               f".ic v(xmodel.real_part)=1 v(xmodel.imaginary_part)=0 v(vctrl)={room:g} v(vreg)={room:g}"
               f" v(xmodel.master)={room:g} v(xmodel.vp)={room:g}"]
    return "\n".join(header + lines) + "\n", events


# BUILD AND RUN

def build(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / line.strip() for line in RTL_LIST.read_text().splitlines() if line.strip()]
    image = workdir / "aitra_logic_cosim.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in sources]
                          + [str(COSIM_TOP)], capture_output=True, text=True)
    if proc.returncode != 0:
        raise LogicBenchError(f"iverilog failed: {proc.stderr.strip()}")
    for name in VERILOG_A:
        proc = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o",
                               str(workdir / f"{name}.osdi")], capture_output=True, text=True)
        if proc.returncode != 0:
            raise LogicBenchError(f"openvaf failed on {name}.va: {proc.stderr.strip()}")


def simulate(run, workdir):
    """Run one schedule in its own folder; returns the trace, the events and the CPU seconds."""
    folder = workdir / run["name"]
    folder.mkdir(parents=True, exist_ok=True)
    for item in workdir.iterdir():
        if item.suffix in (".osdi", ".vvp"):
            shutil.copy(item, folder / item.name)
    path = params_path(run["corner"])
    params = read_params(path)
    text, events = case_file(run, path, params)
    params = {**params, **overrides(run, params)}
    (folder / "logic_case.sp").write_text(text)
    shutil.copy(DECK, folder / "logic.sp")
    vcd = folder / "logic.vcd"
    if vcd.exists():
        vcd.unlink()
    before = os.times()
    with lane():
        proc = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT)
    after = os.times()
    (folder / "logic.log").write_text(proc.stdout + proc.stderr)
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    if proc.returncode != 0 or not vcd.exists():
        raise LogicBenchError(f"ngspice failed on run {run['name']}; see {folder / 'logic.log'}")
    trace = read_vcd(vcd.read_text())
    if trace.end < run["stop_us"] * 1e-6 * (1 - 1e-3):
        raise LogicBenchError(f"run {run['name']} stopped at {trace.end:.4g} s")
    return trace, events, params, cpu


# CHECKS

def value_at(trace, names, t):
    return trace.word(names, t) if isinstance(names, list) else trace.at(names, t)


def first_change(trace, name, start, end, value):
    """First time in [start, end) at which a signal takes a value, or None."""
    times, values = trace.times(name), trace.values(name)
    picked = times[(times >= start) & (times < end) & (values == value)]
    if value_at(trace, name, start) == value:
        return start
    return float(picked[0]) if picked.size else None


def ever(trace, name, value, start, end):
    return first_change(trace, name, start, end, value) is not None


def state_entries(trace, state, start, end):
    times, values = trace.word_changes(STATE)
    return times[(values == state) & (times >= start) & (times < end)]


def divided_count(trace, start, cycles=GATE_CYCLES):
    edges = trace.edges("div")
    return int(((edges > start) & (edges <= start + cycles * PERIOD)).sum())


def trial_spans(trace, start, end):
    """Entry and exit times of every TRIAL state that begins in [start, end)."""
    times, values = trace.word_changes(STATE)
    exits = np.r_[times[1:], trace.end]
    picked = (values == STATE_TRIAL) & (times >= start) & (times < end)
    return list(zip(times[picked], exits[picked]))


def check_search(trace, params, ratio, start, end, temp, stops=()):
    """Trials of one band search after start: counts against the model's ring and the kept bits.

    A trial that goes back to SETTLE on its band is one that a reference stop ended, and it is
    not counted. A trial whose gate a stop cut must end that way.
    """
    problems = []
    spans = trial_spans(trace, start, end)
    closes = state_entries(trace, STATE_CLOSE, start, end)
    if closes.size != 1:
        return [f"{closes.size} closings"], None
    following = [value_at(trace, BAND, entry) for entry, _ in spans[1:]]
    following.append(value_at(trace, BAND, closes[0]))
    target = ratio / PERIOD
    bit = TRIALS - 1
    for (entry, exit), after in zip(spans, following):
        code = value_at(trace, BAND, entry)
        repeated = value_at(trace, STATE, exit) == STATE_SETTLE and after == code
        stopped = [stop for stop, back in stops if stop < exit and back > entry]
        if repeated and stopped:
            continue
        if repeated:
            problems.append(f"band {code}: trial repeated with no reference stop")
            continue
        if any(stop <= entry + GATE_CYCLES * PERIOD for stop in stopped):
            problems.append(f"band {code}: trial cut by a reference stop was not repeated")
            continue
        if bit < 0:
            problems.append(f"more than {TRIALS} trials")
            break
        count = divided_count(trace, entry)
        expected = GATE_CYCLES * ring_hz(params, code, temp) / target
        if abs(count - expected) > 2.5:
            problems.append(f"band {code}: count {count} against {expected:.1f} from the model")
        kept = after >> bit & 1
        if count >= GATE_CYCLES + 2 and not kept or count <= GATE_CYCLES - 1 and kept:
            problems.append(f"band {code}: count {count} but bit {bit} {'kept' if kept else 'cleared'}")
        bit -= 1
    if bit >= 0:
        problems.append(f"only {TRIALS - 1 - bit} trials")
    return problems, value_at(trace, BAND, closes[0])


def check_locked(trace, start, end):
    """Every rise of lock in the window against the model's own divided count and comparators.

    Over the gate that each rise follows, the model's divided clock must give 64 ± 1 edges and
    neither hi nor lo may be set. Returns the problems and the first rise.
    """
    problems = []
    rises = trace.edges("lock")
    rises = rises[(rises > start + PERIOD) & (rises < end)]
    if not rises.size:
        return ["no lock"], None
    for rise in rises:
        gate_end = rise - RESULT_CYCLES * PERIOD
        gate_start = gate_end - GATE_CYCLES * PERIOD
        count = divided_count(trace, gate_start)
        if abs(count - GATE_CYCLES) > 1:
            problems.append(f"count {count} over the gate before lock at {rise * 1e6:.3f} us")
        for flag in ("hi", "lo"):
            if ever(trace, flag, 1, gate_start, gate_end):
                problems.append(f"{flag} set over the gate before lock at {rise * 1e6:.3f} us")
    return problems, float(rises[0])


def case_register_write_in_pd(trace, events, params, case):
    ratio_time, bad_time, bypass_time, start = (events[name] for name in case["events"])
    probe = lambda t: t + 2 * PERIOD
    problems = []
    if value_at(trace, RATIO, probe(ratio_time)) != 13:
        problems.append("n did not load 13 with power_down set")
    if trace.at("bad_ratio", probe(bad_time)) != 1 or value_at(trace, RATIO, probe(bad_time)) != 13:
        problems.append("a write of 20 was not refused with bad_ratio")
    if trace.at("bypass", probe(bypass_time)) != 1:
        problems.append("bypass did not assert with power_down set")
    if ever(trace, "pd", 0, RESET_RELEASE + PERIOD, start):
        problems.append("pd fell before enable")
    references = trace.edges("ref_on")
    if ((references > bypass_time) & (references < start)).sum() < 5:
        problems.append("ref_on stopped while bypass was set")
    return problems


def case_search_lock(trace, events, params, case):
    start, end = (events[name] for name in case["events"])
    problems = []
    if value_at(trace, RATIO, start + 4 * PERIOD) != case["ratio"]:
        problems.append(f"n is not {case['ratio']}")
    search, _ = check_search(trace, params, case["ratio"], start, end, case["temperature"])
    problems += search
    locked, _ = check_locked(trace, start, end)
    problems += locked
    preset_falls = trace.edges("preset", rising=False)
    preset_falls = preset_falls[(preset_falls > start) & (preset_falls < end)]
    hold_falls = trace.edges("hold", rising=False)
    if preset_falls.size != 1 or not np.isclose(hold_falls, preset_falls[0], atol=1e-12).any():
        problems.append("preset and the divider hold were not released on the same edge")
    if ever(trace, "loss_of_lock", 1, start, end) or ever(trace, "no_band_fits", 1, start, end):
        problems.append("loss_of_lock or no_band_fits set")
    return problems


def case_commanded_change(trace, events, params, case):
    command, end = (events[name] for name in case["events"])
    problems = []
    if trace.at("lock", command - PERIOD / 2) != 1:
        return ["not locked at the command"]
    gate_fall = first_change(trace, "gate_en", command - PERIOD / 2, end, 0)
    hold_rise = first_change(trace, "hold", command - PERIOD / 2, end, 1)
    band_times, _ = trace.word_changes(BAND)
    band_moves = band_times[(band_times > command - PERIOD / 2) & (band_times < end)]
    if gate_fall is None or gate_fall > command + PERIOD:
        problems.append("gate did not close within a cycle of the command")
    elif hold_rise is None or hold_rise < gate_fall + 2 * PERIOD - 1e-9:
        problems.append("divider held less than two cycles after the gate closed")
    elif band_moves.size and band_moves[0] < hold_rise:
        problems.append("band moved before the divider was held")
    if ever(trace, "loss_of_lock", 1, command - PERIOD, end):
        problems.append("loss_of_lock set by a commanded change")
    ratio_times, _ = trace.word_changes(RATIO)
    for t in ratio_times[(ratio_times > command) & (ratio_times < end)]:
        if trace.at("hold", t - 1e-12) != 1 or first_change(trace, "hold", t, t + HOLD_AFTER_LOAD, 0):
            problems.append("n changed less than 8 ring cycles inside the divider hold")
    if value_at(trace, RATIO, end - PERIOD) != case["ratio"]:
        problems.append(f"n is not {case['ratio']} after the change")
    locked, _ = check_locked(trace, command + 2 * PERIOD, end)
    return problems + locked


def case_reference_stop(trace, events, params, case):
    stop, end = (events[name] for name in case["events"])
    back = events["reference_stop_return"]
    problems = []
    if trace.at("lock", stop - PERIOD) != 1:
        return ["not locked when the reference stopped"]
    references = trace.edges("ref_on")
    if ((references > stop - PERIOD / 2) & (references < back - PERIOD / 2)).any():
        problems.append("ref_on did not stop")
    for name, value in (("loss_of_lock", 1), ("gate_en", 0), ("lock", 0)):
        if first_change(trace, name, stop - PERIOD / 2, back - PERIOD / 2, value) is None:
            problems.append(f"{name} did not go to {value} while the reference was stopped")
    if ever(trace, "loss_of_lock", 0, back, end):
        problems.append("loss_of_lock did not stay set")
    locked, relock = check_locked(trace, back, end)
    if trace.at("lock", end - PERIOD) != 1:
        problems.append("no lock again after the reference returned")
    elif relock is not None:
        print(f"  {case['name']}: lock {(relock - back) * 1e6:.2f} us after the reference returned")
    return problems + locked


def case_power_down(trace, events, params, case):
    clear, command = (events[name] for name in case["events"])
    problems = []
    if trace.at("loss_of_lock", clear + 2 * PERIOD) != 0:
        problems.append("loss_of_lock not cleared by writing 1")
    if trace.at("lock", command - PERIOD / 2) != 1:
        return problems + ["not locked at power-down"]
    gate_fall = first_change(trace, "gate_en", command - PERIOD / 2, trace.end, 0)
    pd_rise = first_change(trace, "pd", command - PERIOD / 2, trace.end, 1)
    if gate_fall is None or pd_rise is None:
        return problems + ["gate or pd did not move"]
    lead = (pd_rise - gate_fall) / PERIOD
    if abs(lead - 2) > 0.05:
        problems.append(f"pd came {lead:.2f} reference cycles after the gate closed")
    if ever(trace, "loss_of_lock", 1, clear + 2 * PERIOD, trace.end):
        problems.append("loss_of_lock set by power-down")
    return problems


def case_no_band_fits(trace, events, params, case):
    start, bypass = (events[name] for name in case["events"])
    search, band = check_search(trace, params, case["ratio"], start, bypass, case["temperature"])
    problems = search
    if band is not None and band != case["code"]:
        problems.append(f"search ended at code {band}, not {case['code']}")
    if trace.at("no_band_fits", bypass) != 1 or trace.at("loss_of_lock", bypass) != 1:
        problems.append("no_band_fits and loss_of_lock not both set")
    if ever(trace, "gate_en", 1, start, trace.end) or ever(trace, "lock", 1, start, trace.end):
        problems.append("gate opened or lock asserted")
    if trace.at("bypass", bypass + 2 * PERIOD) != 1:
        problems.append("bypass not asserted")
    references = trace.edges("ref_on")
    if ((references > bypass + 2 * PERIOD) & (references < trace.end)).sum() < 20:
        problems.append("ref_on does not clock the bypass path")
    return problems


def nearest_code(params, ratio, temp):
    """Band whose ring at V_mid comes closest to the target at a temperature, from the model's table."""
    return min(range(64), key=lambda code: abs(ring_hz(params, code, temp) - ratio / PERIOD))


def case_no_toggling(trace, events, params, case):
    start = events[case["events"][0]]
    locked, lock_time = check_locked(trace, start, trace.end)
    if lock_time is None:
        return locked
    problems = list(locked)
    times, values = trace.word_changes(BAND)
    moves = [(t, v - p) for t, v, p in zip(times[1:], values[1:], values[:-1]) if t > lock_time]
    for (_, first), (t, second) in zip(moves, moves[1:]):
        if first * second < 0:
            problems.append(f"band reversed at {t * 1e6:.3f} us")

    # The tracker need take no more steps than the model's ring asks for between the band at lock
    # and the band nearest the target at the final temperature, with one to spare at each end.
    final = nearest_code(params, case["ratio"], case["final_temperature"])
    bound = abs(value_at(trace, BAND, lock_time) - final) + 2
    if len(moves) > bound:
        problems.append(f"{len(moves)} band steps after lock, more than {bound}")
    if ever(trace, "lock", 0, lock_time + PERIOD, trace.end):
        problems.append("lock fell after the first lock")
    if ever(trace, "loss_of_lock", 1, start, trace.end):
        problems.append("loss_of_lock set")
    print(f"  {case['name']}: {len(moves)} band steps after lock, at most {bound}")
    return problems


def case_search_gap(trace, events, params, case):
    starts = [events[name] for name in case["events"]] + [trace.end]
    problems = []
    for name, stop_name, start, end in zip(case["events"], case["stops"], starts, starts[1:]):
        stop, back = events[stop_name], events[stop_name + "_return"]
        if value_at(trace, STATE, stop - PERIOD / 2) != STATE_TRIAL:
            problems.append(f"{name}: the reference stopped outside a trial")
        if trace.at("loss_of_lock", stop - PERIOD) != 0:
            problems.append(f"{name}: loss_of_lock already set before the stop")
        elif first_change(trace, "loss_of_lock", stop - PERIOD / 2, back + 2 * PERIOD, 1) is None:
            problems.append(f"{name}: the watchdog did not fire for the stop")
        search, _ = check_search(trace, params, case["ratio"], start, end, case["temperature"],
                                 [(stop, back)])
        locked, relock = check_locked(trace, back, end)
        problems += [f"{name}: {text}" for text in search + locked]
        if ever(trace, "no_band_fits", 1, start, end):
            problems.append(f"{name}: no_band_fits set")
        if relock is not None:
            print(f"  {case['name']}: {name} locked {(relock - back) * 1e6:.2f} us after the stop")
    return problems


def case_closing_phase(trace, events, params, case):
    starts = [events[name] for name in case["events"]] + [trace.end]
    problems = []
    for name, start, end in zip(case["events"], starts, starts[1:]):
        search, band = check_search(trace, params, case["ratio"], start, end, case["temperature"])
        if band != 0:
            problems.append(f"{name}: search ended at code {band}, not 0")
        locked, _ = check_locked(trace, start, end)
        problems += [f"{name}: {text}" for text in search + locked]
        if trace.at("lock", end - PERIOD) != 1:
            problems.append(f"{name}: not locked")
        wraps = sum(int(((edges > start) & (edges < end)).sum())
                    for edges in (trace.edges("wrapped_up"), trace.edges("wrapped_down")))
        print(f"  {case['name']}: {name} closed with {wraps} period moves of the reference")
        # loss_of_lock is sticky, so each restart is followed by a write that clears it.
        for flag in ("no_band_fits", "loss_of_lock"):
            if ever(trace, flag, 1, start + 0.3e-6, end):
                problems.append(f"{name}: {flag} set")
    return problems


CHECKS = {
    "register_write_in_pd": case_register_write_in_pd,
    "search_lock": case_search_lock,
    "commanded_change": case_commanded_change,
    "reference_stop": case_reference_stop,
    "power_down": case_power_down,
    "no_band_fits": case_no_band_fits,
    "no_toggling": case_no_toggling,
    "closing_phase": case_closing_phase,
    "search_gap": case_search_gap,
}


def load_cases(path=CASES):
    table = tomllib.loads(Path(path).read_text())
    runs = {run["name"]: run for run in table.get("run", [])}
    cases = table.get("case", [])
    for case in cases:
        if case["run"] not in runs or case["check"] not in CHECKS:
            raise LogicBenchError(f"case {case['name']} names an unknown run or check")
    if not cases:
        raise LogicBenchError(f"no cases in {path}")
    return runs, cases

"""Runs of the phase-domain model: loop response, cold start, temperature ramp, its agreement with the
transistor loop, and the parameter set from the block benches."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from aitra import decks, fit, loop, model, pump_window, regulator, ring, window
from aitra.sim import ROOT, SimulationError, lane, read_wrdata
from aitra.waveform import MeasurementError

BENCH_DIR = ROOT / "benches"
MODEL_DIR = ROOT / "model"
BUILD_DIR = ROOT / "build" / "model"
VERILOG_A = ["phase_ring", "phase_pump", "supply_pole", "window_trip", "sampling_filter"]

PERIOD = 1 / model.REFERENCE_HZ
RATIOS = range(12, 17)
SETTLE_CYCLES = 30
RESPONSE_CYCLES = 60
SMALL_STEP = 0.5e-9
STEP_LEAD = 5e-9              # the step lands this long before the first reference edge it moves
SETTLED_SPREAD = 5e-12
ENABLE_WRITE = 150e-9         # the CTRL write that starts the loop ends here in model_logic.sp
COLD_START_STOP = 22e-6
RAMP_LEAD = 25e-6             # cold start at -40 C before the ramp begins
RAMP_TIME = 100e-6
RAMP_RATIOS = (12, 16)
SAMPLE_AFTER_EDGE = 18e-9     # flags are read late in the cycle, after the comparators decide
FAULT = re.compile(r"(?i)(^\s*error\b|\berror\s*:|failed|timestep too small|singular matrix|aborted)")


# FILES AND RUNS

def compile_models(build=BUILD_DIR, names=VERILOG_A):
    return decks.compile_models(build, names)


def parameterise(template, values, params_path, data_path):
    """A bench deck with its .param defaults replaced and its files made absolute."""
    text = template.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        if count != 1:
            raise SimulationError(f"{template.name} has no single .param {name}")
    text = re.sub(r"(?m)^\.include \.\./model/params_\w+\.sp$", f".include {params_path}", text)
    text = text.replace("../model/", f"{MODEL_DIR}/").replace("../build/model/", f"{BUILD_DIR}/")
    text = text.replace("../rtl/", f"{ROOT / 'rtl'}/")
    return re.sub(r"(?m)^(wrdata) \S+", rf"\1 {data_path}", text)


def run_deck(workdir, name, text, timeout=900):
    """Run one deck in batch; returns the CPU seconds that ngspice took."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with lane():
            proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                                  timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(output)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}; see {workdir / name}.log")
    for line in output.splitlines():
        if FAULT.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}; see {workdir / name}.log")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def reference_samples(path, stop, count):
    """Time error at the first count reference edges, and the waveform file's columns."""
    t, columns = read_wrdata(path)
    if len(columns) < 2:
        raise SimulationError(f"{path.name}: phase and shift are not both in the file")
    if t[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path.name}: the transient stopped at {t[-1]:.4g} s of {stop:g} s")
    edges = PERIOD * np.arange(1, count + 1)
    if edges[-1] > t[-1]:
        raise SimulationError(f"{path.name}: reference edge {count} lies past the record's end")
    phase, shift = columns[0], columns[1]
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(shift))):
        raise SimulationError(f"{path.name}: phase or shift holds a non-finite sample")
    errors = -np.interp(edges, t, phase) * PERIOD - np.interp(edges, t, shift) * 1e-9
    return errors, t, columns


# FLAGS AND PHASE OVER A RUN

def lock_time(t, lock, start):
    """Time from start to the first rise of the lock flag."""
    t = np.asarray(t, dtype=float)
    lock = np.asarray(lock, dtype=float)
    if t.ndim != 1 or t.shape != lock.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise SimulationError("lock flag and time must be equal rising arrays")
    after = t >= start
    if not np.any(after) or lock[after][0] > 0.5:
        raise SimulationError("lock is already high when the loop starts")
    rises = np.nonzero(after[1:] & (lock[1:] > 0.5) & (lock[:-1] <= 0.5))[0]
    if rises.size == 0:
        raise SimulationError("lock never rises")
    return float(t[rises[0] + 1] - start)


def cycle_samples(t, wave, start, stop):
    """Values late in every reference cycle that begins inside [start, stop)."""
    first, last = math.ceil(start / PERIOD - 1e-9), math.floor(stop / PERIOD - 1e-9)
    if last < first or stop > t[-1] + 1e-12:
        raise SimulationError(f"no whole cycle between {start:g} s and {stop:g} s of a {t[-1]:g} s record")
    times = PERIOD * np.arange(first, last + 1) + SAMPLE_AFTER_EDGE
    return np.interp(times, t, wave)


def ramp_figures(t, phase, shift, lock, loss, start, stop):
    """Cycles with lock low or loss_of_lock high, and the largest detector error, within [start, stop)."""
    t = np.asarray(t, dtype=float)
    if not all(np.all(np.isfinite(np.asarray(wave, dtype=float))) for wave in (t, phase, shift, lock, loss)):
        raise SimulationError("the ramp record holds a non-finite sample")
    bad = (cycle_samples(t, lock, start, stop) < 0.5) | (cycle_samples(t, loss, start, stop) > 0.5)
    edges = PERIOD * np.arange(math.ceil(start / PERIOD - 1e-9), math.floor(stop / PERIOD - 1e-9) + 1)
    errors = -np.interp(edges, t, phase) * PERIOD - np.interp(edges, t, shift) * 1e-9
    return int(bad.sum()), float(np.abs(errors).max())


# OPERATING POINT

def operating_point(params, temp, ratio, band):
    """Control voltage and detector error at which the forced band runs at ratio times the reference."""
    ring = fit.ring_at(params, temp)
    target = ratio * model.REFERENCE_HZ
    low, high = ring["vmid"] - 0.5, ring["vmid"] + 0.5
    if not fit.ring_frequency(ring, band, low) < target < fit.ring_frequency(ring, band, high):
        raise SimulationError(f"band {band} can't reach {target / 1e6:.0f} MHz within 0.5 V of V_mid")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if fit.ring_frequency(ring, band, middle) < target:
            low = middle
        else:
            high = middle
    vctrl = 0.5 * (low + high)
    kpd = fit.blend(params, "pump_kpd", temp)
    error = (vctrl - ring["vmid"] - params["pump_offset"]) / kpd
    error /= 1 + 0.5 * math.copysign(params["pump_mismatch"], error)
    gain = (ring["kv"] + float(np.dot(fit.code_bits([band])[0], ring["kv_steps"]))
            + ring["bend"] * (vctrl - ring["vmid"])) * kpd
    return {"vctrl": vctrl, "vmid": ring["vmid"], "error": error, "gain": gain, "kpd": kpd}


def forced_band(params, temp, ratio):
    return fit.nearest_band(fit.ring_at(params, temp), ratio * model.REFERENCE_HZ)


# LOOP RESPONSE

def step_run(workdir, params_path, params, ratio, band, temp, step, cycles=RESPONSE_CYCLES,
             settle=SETTLE_CYCLES, name=None):
    """Detector error at every reference edge after a reference step, with the loop started settled."""
    point = operating_point(params, temp, ratio, band)
    phase = -point["error"] / PERIOD
    first = settle + 1
    stop = (first + cycles) * PERIOD + 1e-9
    name = name or f"model_step_n{ratio}_b{band}_{'m' if temp < 0 else ''}{abs(temp):g}c"
    data = Path(workdir) / f"{name}.txt"
    if data.exists():
        data.unlink()
    values = {"ratio": ratio, "band": band, "temperature": f"{temp:g}", "step_ns": f"{step * 1e9:.6g}",
              "step_at": f"{first * PERIOD - STEP_LEAD:.6g}", "stop": f"{stop:.6g}",
              "vstart": f"{point['vctrl']:.9g}", "vmid_start": f"{point['vmid']:.9g}",
              "real_start": f"{math.cos(2 * math.pi * phase):.12g}",
              "imaginary_start": f"{math.sin(2 * math.pi * phase):.12g}"}
    compile_models()
    cpu = run_deck(workdir, name, parameterise(BENCH_DIR / "model_step.sp", values, params_path, data))
    errors, _, _ = reference_samples(data, stop, first + cycles)
    before = errors[settle - 5:settle]
    if np.ptp(before) > SETTLED_SPREAD:
        raise SimulationError(f"{name}: the loop moved {np.ptp(before) * 1e12:.1f} ps before the step")
    return {"errors": errors[settle:], "settled": float(before.mean()), "gain": point["gain"],
            "predicted": point["error"], "cpu_s": cpu}


def step_response(session, band, ratio=16, step=1e-9, cycles=40, temp=None, params_path=None):
    """The model's answer to a reference step at a forced band.

    Returns the detector error (s) at each reference edge from the first moved one, the settled error
    before the step (s) and the CPU seconds. The reference moves late, so the first error is about
    the settled error minus the step.
    """
    temp = session.corner.temp if temp is None else temp
    params_path = Path(params_path or MODEL_DIR / f"params_{session.corner.name}.sp")
    result = step_run(session.workdir, params_path, fit.read(params_path), ratio, band, temp, step,
                      cycles=cycles)
    return {"errors": result["errors"], "settled": result["settled"], "cpu_s": result["cpu_s"]}


def loop_bandwidth(session, params_path=None, temp=None, ratios=RATIOS):
    """Bandwidth and peaking over N, each N at the band nearest its target at the corner's temperature."""
    temp = session.corner.temp if temp is None else temp
    params_path = Path(params_path or MODEL_DIR / f"params_{session.corner.name}.sp")
    params = fit.read(params_path)
    widths, peaks, gains, cpu = [], [], [], 0.0
    for ratio in ratios:
        band = forced_band(params, temp, ratio)
        result = step_run(session.workdir, params_path, params, ratio, band, temp, SMALL_STEP)
        shifts = model.divided_step(result["errors"], SMALL_STEP, result["settled"])
        width, peak = model.figures_from_step(shifts)
        widths.append(width)
        peaks.append(peak)
        gains.append(result["gain"])
        cpu += result["cpu_s"]
    return {
        "model_bw_min_mhz": min(widths) / 1e6,
        "model_bw_max_mhz": max(widths) / 1e6,
        "model_peaking_db": max(peaks),
        "model_gain_min_per_us": min(gains) / 1e6,
        "model_gain_max_per_us": max(gains) / 1e6,
        "model_bandwidth_cpu_s": cpu,
    }


# MODEL AGAINST THE TRANSISTOR LOOP

def model_comparison(session, band, response, params_path):
    """Largest gap between the model's and the settling run's 1 ns step responses, in % of the step."""
    record = step_response(session, band, ratio=loop.RATIO, step=loop.STEP_SIZE, cycles=len(response),
                           params_path=params_path)
    modelled = np.asarray(record["errors"], dtype=float) - record["settled"]
    try:
        return {"step_error_pct": model.step_gap(modelled, response, loop.STEP_SIZE)}
    except model.ModelError as error:
        raise MeasurementError(f"model agreement: {error}") from None


def gain_fit(band, before, after, params_path, temp):
    """G fitted to the transistor step with the model's matrices, against the model's G at the band."""
    params = fit.read(params_path)
    modelled = operating_point(params, temp, loop.RATIO, band)["gain"]
    try:
        record = model.drift_free_step(before, after)
        fitted = model.fitted_gain(record, loop.STEP_SIZE, model.fitted_loop(params, modelled))
        gap = model.gain_gap(fitted, modelled)
    except model.ModelError as error:
        raise MeasurementError(f"G fitted to the transistor step: {error}") from None
    return {"model_gain_per_us": modelled / 1e6, "fitted_gain_per_us": fitted / 1e6, "fitted_gain_gap_pct": gap}


# LOGIC CLOSED AROUND THE MODEL

def build_logic(build=BUILD_DIR):
    """The logic's co-simulation image for Icarus, rebuilt when a source is newer."""
    sources = [ROOT / line.strip() for line in (ROOT / "rtl" / "aitra_logic.f").read_text().splitlines()
               if line.strip()]
    sources.append(ROOT / "rtl" / "aitra_logic_cosim.sv")
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise SimulationError(f"logic sources missing: {missing}")
    build.mkdir(parents=True, exist_ok=True)
    target = build / "logic.vvp"
    if not target.exists() or target.stat().st_mtime < max(path.stat().st_mtime for path in sources):
        partial = build / f"logic.{os.getpid()}.vvp"
        proc = subprocess.run(["iverilog", "-g2012", "-o", str(partial)] + [str(path) for path in sources],
                              capture_output=True, text=True)
        if proc.returncode != 0 or not partial.exists():
            raise SimulationError(f"iverilog failed: {proc.stderr.strip()}")
        os.replace(partial, target)
    return target


def logic_run(workdir, params_path, name, ratio, temperature, stop, ramp_start=1.0):
    data = Path(workdir) / f"{name}.txt"
    if data.exists():
        data.unlink()
    values = {"ratio": ratio, "temperature": f"{temperature:g}", "stop": f"{stop:.6g}",
              "ramp_start": f"{ramp_start:.6g}", "ramp_time": f"{RAMP_TIME:.6g}"}
    compile_models()
    build_logic()
    cpu = run_deck(workdir, name, parameterise(BENCH_DIR / "model_logic.sp", values, params_path, data),
                   timeout=1800)
    t, columns = read_wrdata(data)
    if t[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at {t[-1]:.4g} s of {stop:g} s")
    return t, columns, cpu


def cold_start(session, params_path=None, ratios=RATIOS, temp=None):
    """Time from the enabling register write to lock, band search included, worst over N.

    Every N is run; any N that never locks fails the whole figure, with the list of such N.
    """
    temp = session.corner.temp if temp is None else temp
    params_path = Path(params_path or MODEL_DIR / f"params_{session.corner.name}.sp")
    times, unlocked, cpu = [], [], 0.0
    for ratio in ratios:
        t, columns, seconds = logic_run(session.workdir, params_path, f"model_cold_n{ratio}", ratio, temp,
                                        COLD_START_STOP)
        cpu += seconds
        try:
            times.append(lock_time(t, columns[3], ENABLE_WRITE))
        except SimulationError:
            unlocked.append(ratio)
    if unlocked:
        raise SimulationError(f"no lock within {COLD_START_STOP * 1e6:g} us at N = {unlocked} "
                              f"({cpu:.0f} CPU s)")
    return {"model_lock_us": max(times) * 1e6, "model_lock_min_us": min(times) * 1e6,
            "model_cold_start_cpu_s": cpu}


def temperature_ramp(session, params_path=None, ratios=RAMP_RATIOS):
    """Lock faults and the largest phase error through -40 to 125 to -40 C in 100 us, after a cold start."""
    params_path = Path(params_path or MODEL_DIR / f"params_{session.corner.name}.sp")
    faults, phases, cpu = [], [], 0.0
    for ratio in ratios:
        stop = RAMP_LEAD + RAMP_TIME
        t, columns, seconds = logic_run(session.workdir, params_path, f"model_ramp_n{ratio}", ratio, -40.0,
                                        stop, ramp_start=RAMP_LEAD)
        lock_time(t, columns[3], ENABLE_WRITE)
        count, phase = ramp_figures(t, columns[0], columns[1], columns[3], columns[4], RAMP_LEAD, stop)
        faults.append(count)
        phases.append(phase)
        cpu += seconds
    return {"model_ramp_lock_faults": float(max(faults)), "model_ramp_phase_ns": max(phases) * 1e9,
            "model_ramp_cpu_s": cpu}


def run_model(session, params_path=None):
    """Every figure of the model at the session's corner.

    A run that fails leaves its figures out, so that their rows fail, and its reason is kept under
    the key model_failures (a count) and printed.
    """
    figures, failures = {}, []
    for run in (loop_bandwidth, cold_start, temperature_ramp):
        try:
            figures.update(run(session, params_path))
        except (SimulationError, model.ModelError) as error:
            failures.append(f"{run.__name__}: {error}")
            print(f"model run failed: {run.__name__}: {error}", file=sys.stderr)
    figures["model_failures"] = float(len(failures))
    return figures


# PARAMETER SET FROM THE BLOCK BENCHES

def measure_blocks(session):
    """What the fit needs, from the ring, detector, regulator and window benches at the session's corner."""
    vmid = window.vmid_at(session)
    measured = {"vmid": vmid}
    measured["detector"] = pump_window.detector_figures(session, vmid=vmid)
    measured["ring"] = ring.measure(session, vmid=vmid, real_load=False)["table"]
    measured["regulator"] = regulator.measure(session, load_check=False)
    measured["window"] = window.measure(  # trips and hysteresis
        session, sample=True, iwin_ua=measured["detector"]["iwin_ua"])
    return measured


def fit_corner(session, path=None):
    """Measure the blocks and write the corner's parameter set (model/params_<corner>.sp by default)."""
    measured = measure_blocks(session)
    (session.workdir / "measured.json").write_text(json.dumps(measured, indent=1, default=float))
    params = fit.parameters(measured["ring"], measured["detector"], measured["regulator"], measured["window"],
                            corner_temp=session.corner.temp)
    return fit.write(params, session.corner, ["ring", "detector", "regulator", "window"], path)

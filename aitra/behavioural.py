"""Closed loop on behavioural blocks, with any subset of cells taken from transistors."""

import math
import re
import time

import numpy as np

from aitra import model
from aitra.decks import compile_models, read_params
from aitra.sim import CELLS, ROOT, SimulationError, read_wrdata
from aitra.waveform import MeasurementError, crossings

MODEL_DIR = ROOT / "model"
BUILD_DIR = ROOT / "build" / "model"
VERILOG_A = ["rail_sense", "rail_driver", "charge_pump", "sampling_filter", "regulator_ota",
             "ring_supply", "window_sense"]

REFERENCE_HZ = 50e6
RATIO = 16
START_PHASE = 1e-9           # divided edge late at the first comparison
SOURCE_EDGE = 250e-12        # 0 to 100%, so 200 ps from 10 to 90%
PRESET_LEAD = 2e-9           # preset released this long before the first reference edge
STOP = 1.5e-6
# The step divides none of the logic delays. A step grid that ends a few ulps short of a bridge's
# breakpoint makes ngspice abort with a timestep too small.
STEP = 1.9873e-12
LOCK_CYCLES = 20
COMPARED_CYCLES = 30
PERIOD_LIMIT = 1e-3
DRIFT_LIMIT = 20e-12


def params_file(corner):
    path = MODEL_DIR / f"params_{corner.name}.sp"
    if not path.exists():
        raise SimulationError(f"no model parameters for corner {corner.name}: {path}")
    return path


def checked_code(code):
    if code not in range(64):
        raise SimulationError(f"band code {code!r} outside 0 to 63")
    return code


def band_frequency(params, code):
    """Ring frequency of a band code at V_mid, from the parameter table."""
    code = checked_code(code)
    weights = sum(params[f"vco_w{bit}"] * ((code >> bit) & 1) for bit in range(6))
    return params["vco_f_zero"] * math.exp(-weights)


def band_gain(params, code):
    code = checked_code(code)
    return params["vco_kv_zero"] + sum(params[f"vco_kv{bit}"] * ((code >> bit) & 1) for bit in range(6))


def nearest_band(params, target_hz):
    freqs = [band_frequency(params, code) for code in range(64)]
    if not (math.isfinite(target_hz) and target_hz > 0 and all(math.isfinite(f) and f > 0 for f in freqs)):
        raise MeasurementError(f"no nearest band to {target_hz!r} Hz among the parameter table's bands")
    return min(range(64), key=lambda code: abs(math.log(freqs[code] / target_hz)))


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# DECK

def first_divided_edge(params, ring_hz):
    """Time of the first divided edge at the PFD, from the divider's start count."""
    ring = 0.5 / ring_hz + params["bridge_delay"] + params["logic_edge"] / 2
    shifter = params["bridge_delay"] + params["levelshift_delay"] + params["logic_edge"] / 2
    divider = 2 * params["bridge_delay"] + params["flop_delay"] + params["logic_edge"] / 2
    return ring + (params["divider_start"] - 1) / ring_hz + shifter + divider


def reference_path(params):
    """Delay from the source's start to the buffered reference's mid-level crossing."""
    return (SOURCE_EDGE / 2 + params["bridge_delay"] + params["refbuf_delay"] + params["logic_delay"]
            + params["logic_edge"] / 2)


def deck_body(vdd, params_path, model_cells, band, ratio, source_delay, data_path, libraries,
              stop=STOP, step=STEP):
    includes = [f".include {params_path}"]
    includes += [f".include {MODEL_DIR / cell}.sp" for cell in model_cells]
    levels = []
    for name, bit in zip(["n4", "n3", "n2", "n1", "n0"], bits(ratio, 5)):
        levels.append(f"V{name} {name} 0 {vdd * bit:g}")
    for name, bit in zip([f"band{k}" for k in (5, 4, 3, 2, 1, 0)], bits(band, 6)):
        levels.append(f"V{name} {name} 0 {vdd * bit:g}")
    loads = "\n".join(f"pre_osdi {path}" for path in libraries)
    period = 1 / REFERENCE_HZ
    preset_release = source_delay - PRESET_LEAD
    if preset_release <= 0:
        raise SimulationError("the reference starts too early to release the preset ahead of it")
    return f"""
{chr(10).join(includes)}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd:g}
Vss vss 0 0
Vsource source 0 PULSE(0 {vdd:g} {source_delay:.6g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {period / 2 - SOURCE_EDGE:g} {period:g})
Rsource source ref_in 50

* PRESET LEVELS
Vpd pd 0 0
Vpreset preset 0 PWL(0 {vdd:g} {preset_release:.6g} {vdd:g} {preset_release + 100e-12:.6g} 0)
Vhold hold 0 0
Vbypass bypass 0 0
Vgate gate_en 0 {vdd:g}
{chr(10).join(levels)}

* REFERENCE AND DETECTOR
Xrefbuf vdd vss pd ref_in ref ref_on refbuf
Xpfd vdd vss ref div hold up dn pfd
Xchargepump vdd vss pd preset ref vreg up dn vp iwin chargepump
Xsampfilt vdd vss pd preset ref vmid vp vctrl sampfilt

* REGULATED RING
Xregulator vdd vss pd vctrl vreg pass_gate regulator
Xvco vdd vss pass_gate vreg band5 band4 band3 band2 band1 band0 ring vco

* FEEDBACK
Xlevelshift vdd vss vreg ring div_in levelshift
Xdivider vdd vss n4 n3 n2 n1 n0 hold div_in div divider

* WINDOW AND OUTPUT
Xwincomp vdd vss pd ref vctrl vmid iwin hi lo wincomp
Xoutbuf vdd vss vreg ring ref_on gate_en bypass pd clk_out outbuf
Cload clk_out 0 20f
Chi hi 0 5f
Clo lo 0 5f

* WIRE ESTIMATES BETWEEN BLOCKS
Cw_ref ref vss 25f
Cw_div div vss 10f
Cw_up up vss 5f
Cw_dn dn vss 5f
Cw_vp vp vss 5f
Cw_vctrl vctrl vss 10f
Cw_vmid vmid vss 10f
Cw_ring ring vss 8f
Cw_div_in div_in vss 5f
Cw_iwin iwin vss 5f
Cw_ref_on ref_on vss 15f

.options method=trap
.control
{loads}
set num_threads=1
tran {step:g} {stop:g}
wrdata {data_path} v(ref) v(div) v(vctrl) v(vreg) v(clk_out) v(hi) v(lo)
quit
.endc
"""


# MEASUREMENTS

def distinct_times(t, *waves):
    """Drop repeated time points, which breakpoints leave in wrdata output."""
    t = np.asarray(t, dtype=float)
    keep = np.r_[np.diff(t) > 0, True]
    return (t[keep],) + tuple(np.asarray(w, dtype=float)[keep] for w in waves)


def time_average(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or t[-1] <= t[0]:
        raise MeasurementError("need two or more samples over a positive span")
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def phase_errors(ref_edges, div_edges, period):
    """Divided edge minus the nearest reference edge, for every divided edge with a partner."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 2:
        raise MeasurementError("fewer than two edges on the reference or the divided clock")
    nearest = np.abs(div_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    error = div_edges - ref_edges[nearest]
    paired = np.abs(error) < period / 2
    if paired.sum() < 2:
        raise MeasurementError("no divided edge lies within half a period of a reference edge")
    return div_edges[paired], error[paired], ref_edges[nearest[paired]]


def lock_figures(ref_edges, div_edges, period, cycles=LOCK_CYCLES):
    """Period match and phase drift over the last cycles, and when the phase settled."""
    times, error, partners = phase_errors(ref_edges, div_edges, period)
    if times.size < cycles + 1:
        raise MeasurementError(f"only {times.size} paired edges, {cycles + 1} needed")
    tail = slice(-cycles - 1, None)
    divided_period = (times[-1] - times[-cycles - 1]) / cycles
    reference_period = (partners[-1] - partners[-cycles - 1]) / cycles
    drift = float(error[tail].max() - error[tail].min())
    final = float(error[tail].mean())
    outside = np.nonzero(np.abs(error - final) > DRIFT_LIMIT)[0]
    settled = times[outside[-1] + 1] if outside.size and outside[-1] + 1 < times.size else times[0]
    mismatch = divided_period / reference_period - 1
    return {
        "period_mismatch": float(mismatch),
        "phase_drift": drift,
        "static_phase": final,
        "initial_phase": float(error[0]),
        "settle_time": float(settled),
        "locked": float(abs(mismatch) < PERIOD_LIMIT and drift < DRIFT_LIMIT),
    }


# BENCH

def measure(session, model_cells=CELLS, stop=STOP, step=STEP, band=None):
    unknown = set(model_cells) - set(CELLS)
    if unknown:
        raise SimulationError(f"unknown cells: {sorted(unknown)}")
    model_cells = [cell for cell in CELLS if cell in model_cells]
    netlist = session.netlist.read_text().lower()
    for cell in model_cells:
        if re.search(rf"(?m)^\s*\.subckt\s+{cell}\s", netlist):
            raise SimulationError(f"{cell} is in the session netlist and in the model set")

    path = params_file(session.corner)
    params = read_params(path)
    libraries = compile_models(BUILD_DIR, VERILOG_A)
    target = RATIO * REFERENCE_HZ
    if band is None:
        band = nearest_band(params, target)
    elif band not in range(64):
        raise SimulationError(f"band code {band!r} outside 0 to 63")
    ring_hz = band_frequency(params, band)
    offset = ring_hz / target - 1
    gain = band_gain(params, band) * params["chargepump_icp"] / params["filter_cp"]

    source_delay = first_divided_edge(params, ring_hz) - START_PHASE - reference_path(params)
    if source_delay <= 0:
        raise SimulationError("the first divided edge comes before a reference edge can precede it")

    name = "behavioural_loop"
    data = session.workdir / f"{name}.txt"
    if data.exists():
        data.unlink()
    body = deck_body(session.corner.vdd, path, model_cells, band, RATIO, source_delay, data, libraries,
                     stop, step)
    start = time.monotonic()
    session.run(name, body)
    elapsed = time.monotonic() - start

    t, (ref, div, vctrl, vreg, clk_out, hi, lo) = read_wrdata(data)
    t, ref, div, vctrl, vreg, clk_out, hi, lo = distinct_times(t, ref, div, vctrl, vreg, clk_out, hi, lo)

    # ngspice can abort a transient and still exit cleanly
    if t[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: transient stopped at {t[-1]:.4g} s of {stop:g} s; see {name}.log")
    level = session.corner.vdd / 2
    period = 1 / REFERENCE_HZ
    ref_edges = crossings(t, ref, level)
    div_edges = crossings(t, div, level)
    figures = lock_figures(ref_edges, div_edges, period)
    _, errors, _ = phase_errors(ref_edges, div_edges, period)
    if errors.size < COMPARED_CYCLES:
        raise MeasurementError(f"only {errors.size} paired edges to compare with the model")
    loop = model.Loop(gain, model.filter_memory(params["filter_cp"], params["filter_cm"]),
                      model.slave_share(params["filter_cm"], params["filter_cs"]))
    expected = loop.transient(COMPARED_CYCLES, start=errors[0], offset=offset)
    gap = float(np.abs(errors[:COMPARED_CYCLES] - expected).max())
    tail = t > t[-1] - LOCK_CYCLES * period
    out_edges = crossings(t[tail], clk_out[tail], level)
    if out_edges.size < 3:
        raise MeasurementError("clk_out does not toggle in the last cycles")

    return {
        "locked": figures["locked"],
        "period_mismatch_ppm": figures["period_mismatch"] * 1e6,
        "phase_drift_ps": figures["phase_drift"] * 1e12,
        "static_phase_ns": figures["static_phase"] * 1e9,
        "predicted_phase_ns": model.static_error(offset, gain) * 1e9,
        "initial_phase_ns": figures["initial_phase"] * 1e9,
        "settle_ns": figures["settle_time"] * 1e9,
        "model_gap_ps": gap * 1e12,
        "band": float(band),
        "band_offset_pct": offset * 100,
        "vctrl_v": time_average(t[tail], vctrl[tail]),
        "vreg_v": time_average(t[tail], vreg[tail]),
        "window_hi": float(hi[tail].max() > level),
        "window_lo": float(lo[tail].max() > level),
        "clk_out_mhz": (out_edges.size - 1) / (out_edges[-1] - out_edges[0]) / 1e6,
        "run_seconds": elapsed,
    }

"""Oscillator bands: regulator and ring over every code, three control voltages and three temperatures."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.sim import ROOT, CELLS, Session, SimulationError, read_wrdata  # noqa: E402
from aitra.waveform import frequency  # noqa: E402

VMID = 1.4
SPAN = 0.1
LEVELS = {"low": -SPAN, "mid": 0.0, "high": SPAN}
TEMPERATURES = (-40.0, 27.0, 125.0)
CODES = 64
TARGET_LOW = 600.0
TARGET_HIGH = 800.0
STOP = 24e-9
SETTLE = 12e-9
STEP = 25e-12  # 50 steps a cycle at 800 MHz


# FREQUENCY TABLE TO FIGURES

def _checked_table(table):
    if not table:
        raise ValueError("empty frequency table")
    checked = {}
    for temp, rows in table.items():
        rows = np.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 2:
            raise ValueError(f"table at {temp} C must be codes x 3 voltages, got {rows.shape}")
        if not np.all(np.isfinite(rows)) or np.any(rows <= 0):
            raise ValueError(f"table at {temp} C holds a missing or non-positive frequency")
        checked[temp] = rows
    return checked


def window_gap(low, high, start=TARGET_LOW, stop=TARGET_HIGH):
    """Largest stretch of start..stop covered by no interval [low_k, high_k]."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size == 0 or np.any(high < low):
        raise ValueError("window intervals must be equal, non-empty and ordered")
    order = np.argsort(low)
    reach = start
    gap = 0.0
    for a, b in zip(low[order], high[order]):
        if a > reach:
            gap = max(gap, min(a, stop) - reach)
        reach = max(reach, b)
        if reach >= stop:
            break
    gap = max(gap, stop - reach)
    return max(gap, 0.0)


def band_figures(rows, window_v, span=SPAN):
    """Figures of one temperature; rows are codes by (V_mid - span, V_mid, V_mid + span) in MHz."""
    low, mid, high = rows[:, 0], rows[:, 1], rows[:, 2]
    faster, slower = mid[:-1], mid[1:]

    steps = np.abs(faster / slower - 1.0) * 100.0
    reversals = int(np.sum(slower >= faster))

    ordered = slower < faster
    if not np.any(ordered):
        raise ValueError("no pair of adjacent bands is in order")
    overlap = (rows[1:, 2] - rows[:-1, 0])[ordered] / (faster - slower)[ordered]

    # Bands in use: V_mid frequency within one band step of the target range
    kv = np.log(high / low) / (2.0 * span)
    margin = 1.0 + np.max(steps) / 100.0
    near = (mid >= TARGET_LOW / margin) & (mid <= TARGET_HIGH * margin)
    if not np.any(near):
        raise ValueError("no band lies near 600 to 800 MHz at V_mid")

    up = np.log(high / mid) / span
    down = np.log(mid / low) / span
    gap = window_gap(mid * np.exp(-down * window_v), mid * np.exp(up * window_v))

    return {
        "fmin": float(np.min(low)),
        "fmax": float(np.max(high)),
        "step": float(np.max(steps)),
        "tune": float(np.min((high - low) / mid * 100.0)),
        "overlap": float(np.min(overlap)),
        "reversals": reversals,
        "gap": float(gap / 700.0 * 100.0),
        "kv_max": float(np.max(kv[near])),
        "kv_min": float(np.min(kv[near])),
        "range": float(np.max(mid) / np.min(mid)),
    }


def figures(table, window_mv=13.0, span=SPAN):
    """Worst over temperatures of the band figures; table maps temperature to codes x 3 voltages in MHz."""
    if not window_mv > 0 or not span > window_mv / 1000.0:
        raise ValueError("window must be positive and inside the control span")
    each = [band_figures(rows, window_mv / 1000.0, span) for rows in _checked_table(table).values()]

    def worst(key, pick):
        return pick(item[key] for item in each)

    return {
        "osc_fmin_mhz": worst("fmin", max),
        "osc_fmax_mhz": worst("fmax", min),
        "osc_step_max_pct": worst("step", max),
        "osc_tune_min_pct": worst("tune", min),
        "osc_overlap_min_steps": worst("overlap", min),
        "osc_reversals": float(worst("reversals", max)),
        "osc_window_gap_pct": worst("gap", max),
        "kv_max_per_v": worst("kv_max", max),
        "kv_min_per_v": worst("kv_min", min),
        "osc_range_ratio": worst("range", min),
    }


# BENCH DECK

def code_levels(code, vdd):
    if not 0 <= code < CODES:
        raise ValueError(f"band code {code} out of range")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(6)]


def ring_load(session, real=True):
    """Level shifter and output buffer on ring where their cells exist, otherwise the same gate load."""
    netlist = session.netlist.read_text().lower()
    if real and ".subckt levelshift" in netlist and ".subckt outbuf" in netlist:
        return "\n".join([
            "XLS vdd vss vreg ring div_in levelshift",
            "CDIV div_in vss 5f",
            "VREF ref 0 0",
            "VOG obgate 0 {vdd}",
            "VBY bypass 0 0",
            "XOB vdd vss vreg ring ref obgate bypass pd clk_out outbuf",
            "CCLK clk_out vss 20f",
        ])
    return "XLA vdd vreg vss ring vco_shift_load\nXLB vdd vreg vss ring vco_buffer_load"


def sweep_deck(session, voltages, tag, real_load=True, codes=range(CODES)):
    vdd = session.corner.vdd
    lines = [
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VPD pd 0 0",
        f"VC vctrl 0 {voltages[0]:.4f}",
    ]
    lines += [f"VB{bit} band{bit} 0 0" for bit in range(6)]
    lines += [
        "XREG vdd vss pd vctrl vreg gate regulator",
        "XVCO vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring vco",
        ring_load(session, real_load),
        # Kick from the balanced operating point, which sits near the running supply current
        "IKICK 0 ring PULSE(0 100u 0 20p 20p 200p 1)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
    ]
    for code in codes:
        for bit, level in enumerate(code_levels(code, vdd)):
            lines.append(f"alter VB{bit} dc={level:g}")
        for index, volt in enumerate(voltages):
            lines += [
                f"alter VC dc={volt:.4f}",
                f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
                f"wrdata {tag}_{code}_{index}.dat v(ring)",
                "destroy all",
            ]
    lines.append(".endc")
    return "\n".join(lines)


def ring_frequency(path, level):
    t, (v,) = read_wrdata(path)
    return frequency(t, v, level, after=SETTLE) / 1e6


def sweep(session, temp, voltages, real_load=True):
    """Frequencies in MHz, codes by voltages, from one ngspice session at one temperature."""
    tag = f"ring_{'m' if temp < 0 else ''}{abs(temp):g}"
    for stale in session.workdir.glob(f"{tag}_*.dat"):
        stale.unlink()
    session.run(tag, sweep_deck(session, voltages, tag, real_load), temp=temp)
    rows = np.zeros((CODES, len(voltages)))
    for code in range(CODES):
        for index, volt in enumerate(voltages):
            rows[code, index] = ring_frequency(session.workdir / f"{tag}_{code}_{index}.dat", volt / 2.0)
    return rows


def centre_at(vmid, temp):
    """V_mid for one temperature from None, one value, or a value per temperature."""
    if vmid is None:
        return VMID
    if isinstance(vmid, dict):
        if temp not in vmid:
            raise ValueError(f"no V_mid given at {temp:g} C")
        return float(vmid[temp])
    return float(vmid)


def load_check(session, vmid, code=0):
    """Frequency with the real level shifter and output buffer against the equal load, in percent."""
    rates = []
    for real in (True, False):
        tag = f"load_{'real' if real else 'equal'}"
        session.run(tag, sweep_deck(session, [vmid], tag, real, codes=[code]), temp=session.corner.temp)
        rates.append(ring_frequency(session.workdir / f"{tag}_{code}_0.dat", vmid / 2.0))
    return 100.0 * (rates[0] / rates[1] - 1.0)


def measure(session, vmid=None, window_mv=13.0, temps=TEMPERATURES, voltages=tuple(LEVELS), real_load=True):
    unknown = [label for label in voltages if label not in LEVELS]
    if unknown or not voltages or not temps:
        raise ValueError(f"voltages must be chosen from {tuple(LEVELS)}, got {voltages}")
    centre = {temp: centre_at(vmid, temp) for temp in temps}
    settings = {temp: [centre[temp] + LEVELS[label] for label in voltages] for temp in temps}

    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = dict(zip(temps, pool.map(lambda temp: sweep(session, temp, settings[temp], real_load), temps)))

    result = {}
    if set(voltages) == set(LEVELS):
        order = [voltages.index(label) for label in LEVELS]
        result.update(figures({temp: rows[temp][:, order] for temp in temps}, window_mv))
    result["table"] = {
        "codes": list(range(CODES)),
        "vmid": centre,
        "voltages": {temp: dict(zip(voltages, settings[temp])) for temp in temps},
        "freq_hz": {temp: {label: (rows[temp][:, index] * 1e6).tolist()
                           for index, label in enumerate(voltages)} for temp in temps},
    }
    return result


def bench_cells():
    wanted = ["regulator", "vco", "levelshift", "outbuf"]
    return [cell for cell in wanted if cell in CELLS and (ROOT / "spice" / f"{cell}.sp").exists()]


if __name__ == "__main__":
    from aitra.sim import corner_from_env

    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "ring" / corner.name, corner=corner, cells=bench_cells())
    start = time.time()
    try:
        result = measure(session, window_mv=float(os.environ.get("AITRA_WINDOW_MV", "13")))
    except (SimulationError, ValueError) as error:
        sys.exit(f"ring bench failed: {error}")
    for name, value in result.items():
        if name != "table":
            print(f"{name} = {value:.6g}")
    print(f"# ring bench took {time.time() - start:.0f} s at {corner.name}", file=sys.stderr)

"""Oscillator bands: regulator and ring over every code, control voltage and temperature, the band
switch, and the bands of a ring table."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from aitra.decks import deck_body
from aitra.sim import SimulationError, read_wrdata
from aitra.waveform import MeasurementError, crossings

VMID = 1.4
SPAN = 0.1
LEVELS = {"low": -SPAN, "mid": 0.0, "high": SPAN}
TEMPERATURES = (-40.0, 27.0, 125.0)
CODES = 64
TARGET_LOW = 600.0
TARGET_HIGH = 800.0
RAMP = 1e-9
RELEASE = 2e-9
START_CYCLES = 4  # cycles after the release before the measured ones
CYCLES = 5
STEPS_PER_CYCLE = 50
SPEED_MARGIN = 1.05
CALIBRATION_STEP = 10e-12
CALIBRATION_SETTLE = 45e-9  # the regulator near dropout at ss settles over tens of ns, and code 0 starts from this run
CALIBRATION_SPAN = 6e-9
DRIFT_LIMIT = 0.002
SWITCH_LATE = 10e-9
BIAS_NODE = "xreg.nbias"
PASS_CURRENT = "i(viring)"  # the vco's vdd pin feeds the pass device, its well and the band drivers (leakage alone here)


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

    # Bands in use: V_mid frequency within one of its own steps of the target range
    kv = np.log(high / low) / (2.0 * span)
    around = 1.0 + np.maximum(np.append(steps, 0.0), np.insert(steps, 0, 0.0)) / 100.0
    near = (mid * around >= TARGET_LOW) & (mid / around <= TARGET_HIGH)
    if not np.any(near):
        raise ValueError("no band lies near 600 to 800 MHz at V_mid")
    steps_in_use = steps[near[:-1] | near[1:]]

    result = {
        "fmin": float(np.min(low)),
        "fmax": float(np.max(high)),
        "step": float(np.max(steps)),
        "step_in_use": float(np.max(steps_in_use)),
        "code0": float(mid[0]),
        "code63": float(mid[-1]),
        "tune": float(np.min((high - low) / mid * 100.0)),
        "overlap": float(np.min(overlap)),
        "reversals": reversals,
        "kv_max": float(np.max(kv[near])),
        "kv_min": float(np.min(kv[near])),
        "range": float(mid[0] / mid[-1]),
    }
    if window_v is not None:
        up = np.log(high / mid) / span
        down = np.log(mid / low) / span
        gap = window_gap(mid * np.exp(-down * window_v), mid * np.exp(up * window_v))
        result["gap"] = float(gap / 700.0 * 100.0)
    return result


def per_temperature(table, window_mv=13.0, span=SPAN):
    """Band figures at each temperature; table maps temperature to codes x 3 voltages in MHz. Without a
    window (None) the coverage gap is left out."""
    if window_mv is not None and (not window_mv > 0 or not span > window_mv / 1000.0):
        raise ValueError("window must be positive and inside the control span")
    window_v = None if window_mv is None else window_mv / 1000.0
    return {temp: band_figures(rows, window_v, span) for temp, rows in _checked_table(table).items()}


def figures(table, window_mv=13.0, span=SPAN):
    """Worst over temperatures of the band figures."""
    each = list(per_temperature(table, window_mv, span).values())

    def worst(key, pick):
        return pick(item[key] for item in each)

    result = {
        "osc_fmin_mhz": worst("fmin", max),
        "osc_fmax_mhz": worst("fmax", min),
        "osc_step_max_pct": worst("step", max),
        "osc_tune_min_pct": worst("tune", min),
        "osc_overlap_min_steps": worst("overlap", min),
        "osc_reversals": float(worst("reversals", max)),
        "kv_max_per_v": worst("kv_max", max),
        "kv_min_per_v": worst("kv_min", min),
        "osc_range_ratio": worst("range", min),
        "osc_step_in_use_max_pct": worst("step_in_use", max),
        "osc_code0_vmid_min_mhz": worst("code0", min),
        "osc_code63_vmid_max_mhz": worst("code63", max),
    }
    if window_mv is not None:
        result["osc_window_gap_pct"] = worst("gap", max)
    return result


def coverage_gap(table, window_mv):
    """Worst window coverage gap (%) over the table's temperatures, each with its own half-window
    in mV, from a frequency table as measure returns it."""
    worst = 0.0
    for temp, per_level in table["freq_hz"].items():
        if temp not in window_mv or not window_mv[temp] > 0:
            raise ValueError(f"no positive half-window at {temp:g} C")
        rows = np.column_stack([per_level[label] for label in LEVELS]) / 1e6
        rows = _checked_table({temp: rows})[temp]
        worst = max(worst, band_figures(rows, window_mv[temp] / 1000.0)["gap"])
    return worst


# BANDS OF A TABLE

def nearest_band(table, temp, target_hz):
    """Band whose frequency at V_mid lies nearest the target, from the ring's own table."""
    freqs = np.array(table["freq_hz"][temp]["mid"], dtype=float)
    codes = list(table["codes"])
    if freqs.size != 64 or len(codes) != 64 or not np.all(np.isfinite(freqs) & (freqs > 0)):
        raise MeasurementError("the ring table needs 64 codes and 64 positive frequencies at V_mid")
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise MeasurementError(f"target frequency {target_hz!r} is not a positive number")
    best = int(np.argmin(np.abs(np.log(freqs / target_hz))))
    return int(codes[best]), float(freqs[best])


def band_gain(table, temp, band):
    """Kv of one band at V_mid, the chord of ln f over V_mid ± 0.1 V."""
    codes = list(table["codes"])
    if band not in codes:
        raise MeasurementError(f"band {band!r} is not in the ring table")
    row = codes.index(band)
    volts = table["voltages"][temp]
    freqs = table["freq_hz"][temp]
    low, high = float(freqs["low"][row]), float(freqs["high"][row])
    span = float(volts["high"]) - float(volts["low"])
    if not (low > 0 and high > 0 and span > 0):
        raise MeasurementError(f"band {band}: frequencies {low:g} and {high:g} Hz over {span:g} V give no Kv")
    gain = math.log(high / low) / span
    if not (math.isfinite(gain) and gain > 0):
        raise MeasurementError(f"band {band}: Kv of {gain:g} /V is not positive")
    return gain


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
            "CROUTE ring vss 8f",  # the route to them, as aitra_pll estimates it
        ])
    return "XLOAD vdd vreg vss ring ring_load"


def bias_deck(session, vmid):
    """Operating point of the regulator into a resistor near the ring's load, for the sweep's presets."""
    return "\n".join([
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VPD pd 0 0",
        f"VC vctrl 0 {vmid:.4f}",
        "XREG vdd vss pd vctrl vreg gate regulator",
        "XVCO vdd vss gate vreg vss vss vss vss vss vss ring vco",
        "RRING ring vss 1g",
        ".control",
        "set num_threads=1",
        "op",
        f"let regulator_bias = v({BIAS_NODE})",
        "let pass_gate = v(gate)",
        "print regulator_bias pass_gate",
        ".endc",
    ])


def regulator_bias(session, temp, vmid):
    """Bias node and pass gate of the regulator at its operating point, in volts."""
    tag = f"bias_{'m' if temp < 0 else ''}{abs(temp):g}"
    figures = session.run(tag, bias_deck(session, vmid), temp=temp)
    bias, gate = figures.get("regulator_bias"), figures.get("pass_gate")
    if bias is None or gate is None or not 0.2 < bias < session.corner.vdd or not 0 < gate < session.corner.vdd:
        raise SimulationError(f"{tag}: regulator bias {bias} and pass gate {gate} are not an operating point")
    return bias, gate


def sweep_deck(session, voltages, tag, real_load=True, codes=range(CODES), bias=(0.68, 1.0)):
    """Every code and control voltage as its own run from a supply ramp, in one session."""
    vdd = session.corner.vdd
    nbias, gate = bias
    lines = [
        f"VDD vdd 0 PWL(0 0 {RAMP:g} {{vdd}})",
        "VSS vss 0 0",
        "VPD pd 0 0",
        f"VC vctrl 0 {voltages[0]:.4f}",
    ]
    lines += [f"VB{bit} band{bit} 0 0" for bit in range(6)]
    lines += [
        "XREG vdd vss pd vctrl vreg gate regulator",
        "VIRING vdd vdd_ring 0",
        "XVCO vdd_ring vss gate vreg band5 band4 band3 band2 band1 band0 ring vco",
        ring_load(session, real_load),
        f"IKICK 0 ring PULSE(0 100u {RAMP:g} 20p 20p 200p 1)",
        "",
        "* PRESETS",
        "* Near dropout the regulator takes over 15 ns to settle from zero, so vreg and the pass gate are",
        "* held at the last run's values until just after the supply ramp and then released.",
        f"VHOLD hold 0 PWL(0 1 {RELEASE:g} 1 {RELEASE + 20e-12:g} 0)",
        f"VPR vreg_preset 0 {voltages[0]:.4f}",
        f"VPG gate_preset 0 {gate:.4f}",
        "SPR vreg vreg_preset hold 0 preset_switch",
        "SPG gate gate_preset hold 0 preset_switch",
        ".model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13",
        f".ic v({BIAS_NODE})={nbias:.4f}",
        "",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"save v(ring) v(vreg) v(gate) {PASS_CURRENT}",
    ]

    def run(index, volt, step, stop, start, data=None):
        lines.extend([
            f"alter VC dc={volt:.4f}",
            f"alter VPR dc={volt:.4f}",
            f"alter VPG dc=$gate_{index}",
            f"tran {step} {stop} 0 {step} uic",
        ])
        if data:
            lines.append(f"wrdata {data} v(ring) v(vreg) {PASS_CURRENT}")
        lines.extend([
            f"meas tran edge_first when v(ring)={volt / 2:.4f} rise=1 td={start}",
            f"meas tran edge_second when v(ring)={volt / 2:.4f} rise=2 td={start}",
            "let cycle = edge_second - edge_first",
            f'set period_{index} = "$&cycle"',
            "let gate_end = v(gate)[length(v(gate)) - 1]",
            f'set gate_{index} = "$&gate_end"',
            "destroy all",
        ])

    # Calibration runs of the first code, which set each voltage's first period and pass gate
    lines += [f"set gate_{index} = {gate:.4f}" for index in range(len(voltages))]
    lines += [f"alter VB{bit} dc={level:g}" for bit, level in enumerate(code_levels(codes[0], vdd))]
    for index, volt in enumerate(voltages):
        run(index, volt, f"{CALIBRATION_STEP:g}", f"{CALIBRATION_SETTLE + CALIBRATION_SPAN:g}", CALIBRATION_SETTLE)

    # Codes run from fast to slow, so each voltage's last period bounds the next one's step
    for code in codes:
        lines.append(f"* code {code}")
        for bit, level in enumerate(code_levels(code, vdd)):
            lines.append(f"alter VB{bit} dc={level:g}")
        for index, volt in enumerate(voltages):
            lines += [
                f"let step = $period_{index}/{STEPS_PER_CYCLE * SPEED_MARGIN:g}",
                f"let stop = {RELEASE:g} + {START_CYCLES + CYCLES + 1.2:g}*$period_{index}",
                f"let start = {RELEASE:g} + {START_CYCLES:g}*$period_{index}",
            ]
            run(index, volt, "$&step", "$&stop", "$&start", f"{tag}_{code}_{index}.dat")
    lines.append(".endc")
    return "\n".join(lines)


def ring_run(path, level, release=RELEASE, cycles=CYCLES, start_cycles=START_CYCLES):
    """Frequency in MHz, mean pass-device current in uA and mean vreg over the last whole cycles of a run."""
    t, columns = read_wrdata(path)
    if len(columns) < 3:
        raise SimulationError(f"{path}: expected ring, vreg and pass current")
    ring, vreg, current = columns[:3]
    edges = crossings(t, ring, level, "rise")
    edges = edges[edges >= release]
    if edges.size < cycles + 1:
        raise SimulationError(f"{path}: ring did not start ({edges.size} rising edges after {release:g} s)")
    edges = edges[-(cycles + 1):]
    if edges[0] < release + (start_cycles - 1) * np.mean(np.diff(edges)):
        raise SimulationError(f"{path}: run too short for the ring to settle before its measured cycles")
    window = (t >= edges[0]) & (t <= edges[-1])
    if np.max(ring[window]) < 0.8 * level * 2 or np.min(ring[window]) > 0.2 * level * 2:
        raise SimulationError(f"{path}: ring swing too small")
    spans = np.diff(edges)
    half = max(spans.size // 2, 1)
    drift = abs(np.mean(spans[-half:]) / np.mean(spans[:half]) - 1.0)
    if drift > DRIFT_LIMIT:
        raise SimulationError(f"{path}: period still moving by {drift * 100:.2f}% at the end of the run")
    if np.min(np.diff(t[window])) < 0 or spans.min() / np.max(np.diff(t[window])) < 0.9 * STEPS_PER_CYCLE:
        raise SimulationError(f"{path}: fewer than {STEPS_PER_CYCLE} steps a cycle")
    span = edges[-1] - edges[0]
    supply = np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
    return cycles / span / 1e6, supply * 1e6, float(np.mean(vreg[window]))


def sweep(session, temp, voltages, real_load=True):
    """Frequency (MHz), pass-device current (uA) and vreg (V), each codes by voltages, at one temperature."""
    tag = f"ring_{'m' if temp < 0 else ''}{abs(temp):g}"
    for stale in session.workdir.glob(f"{tag}_*.dat"):
        stale.unlink()
    bias = regulator_bias(session, temp, voltages[len(voltages) // 2])
    session.run(tag, sweep_deck(session, voltages, tag, real_load, bias=bias), temp=temp)
    shape = (CODES, len(voltages))
    freq, supply, vreg = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    for code in range(CODES):
        for index, volt in enumerate(voltages):
            path = session.workdir / f"{tag}_{code}_{index}.dat"
            freq[code, index], supply[code, index], vreg[code, index] = ring_run(path, volt / 2.0)
    return freq, supply, vreg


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
    temp = session.corner.temp
    bias = regulator_bias(session, temp, vmid)
    rates = []
    for real in (True, False):
        tag = f"load_{'real' if real else 'equal'}"
        session.run(tag, sweep_deck(session, [vmid], tag, real, codes=[code], bias=bias), temp=temp)
        rates.append(ring_run(session.workdir / f"{tag}_{code}_0.dat", vmid / 2.0)[0])
    return 100.0 * (rates[0] / rates[1] - 1.0)


def measure(session, vmid=None, window_mv=13.0, temps=TEMPERATURES, voltages=tuple(LEVELS), real_load=True,
            workers=1):
    unknown = [label for label in voltages if label not in LEVELS]
    if unknown or not voltages or not temps:
        raise ValueError(f"voltages must be chosen from {tuple(LEVELS)}, got {voltages}")
    if workers < 1:
        raise ValueError("need at least one worker")
    centre = {temp: centre_at(vmid, temp) for temp in temps}
    settings = {temp: [centre[temp] + LEVELS[label] for label in voltages] for temp in temps}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = dict(zip(temps, pool.map(lambda temp: sweep(session, temp, settings[temp], real_load), temps)))

    def per_label(temp, part, scale=1.0):
        return {label: (runs[temp][part][:, index] * scale).tolist() for index, label in enumerate(voltages)}

    result = {}
    table = {}
    if set(voltages) == set(LEVELS):
        order = [voltages.index(label) for label in LEVELS]
        rows = {temp: runs[temp][0][:, order] for temp in temps}
        result.update(figures(rows, window_mv))
        each = per_temperature(rows, window_mv)
        table["kv_min"] = {temp: each[temp]["kv_min"] for temp in temps}
        table["kv_max"] = {temp: each[temp]["kv_max"] for temp in temps}
    result["table"] = table
    table.update({
        "codes": list(range(CODES)),
        "vmid": centre,
        "voltages": {temp: dict(zip(voltages, settings[temp])) for temp in temps},
        "freq_hz": {temp: per_label(temp, 0, 1e6) for temp in temps},
        "supply_ua": {temp: per_label(temp, 1) for temp in temps},
        "vreg_v": {temp: per_label(temp, 2) for temp in temps},
    })
    return result


# BAND SWITCH

deck_text = deck_body


def switch_hit(t_switch, before, after, late=SWITCH_LATE):
    """Time shift in seconds of the edges after a band switch against an ideal switch at the same instant.

    before holds the rising edges of the reference run, which never switches, and after those of the
    switched run. Their difference grows linearly from zero at the instant for an ideal switch, so the
    intercept of a line through the late differences is the hit; positive means late edges, a late
    divided clock at the detector. The common regulator drift of both runs cancels.
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    count = min(before.size, after.size)
    before, after = before[:count], after[:count]
    prior = before <= t_switch
    if np.sum(prior) < 3:
        raise MeasurementError("fewer than three edges before the switch")
    period = float(np.mean(np.diff(before[prior][-3:])))
    if np.any(np.abs(after[prior] - before[prior]) > 1e-3 * period):
        raise MeasurementError("switched run departs from the reference before the switch")
    if t_switch - before[prior][-1] > period:
        raise MeasurementError("reference run has no edge within a cycle before the switch")

    tail = before >= t_switch + late
    if np.sum(tail) < 5:
        raise MeasurementError("fewer than five edges long after the switch")
    slope, hit = np.polyfit(before[tail] - t_switch, after[tail] - before[tail], 1)
    if abs(slope) > 0.1:
        raise MeasurementError("periods of the two runs differ by more than a band step allows")
    if abs(hit) > period / 2:
        raise MeasurementError("edges of the two runs do not pair up after the switch")
    return float(hit)


def band_switch(session, vctrl, before=31, after=32, phases=8):
    """Largest band-switch hit in ns over phases of the ring cycle, with each phase's shift."""
    temp = session.corner.temp
    for stale in session.workdir.glob("ring_switch_*.dat"):
        stale.unlink()
    body = deck_text("ring_switch", vctrl=vctrl, before=before, after=after, phases=phases)
    printed = session.run("ring_switch", body, temp=temp)
    level = vctrl / 2.0
    t, (ring,) = read_wrdata(session.workdir / "ring_switch_reference.dat")
    reference = crossings(t, ring, level, "rise")
    shifts = []
    for phase in range(phases):
        key = f"switch_{phase}"
        if key not in printed:
            raise SimulationError(f"ring_switch: no switch instant for phase {phase}")
        t, (ring,) = read_wrdata(session.workdir / f"ring_switch_{phase}.dat")
        shifts.append(switch_hit(printed[key], reference, crossings(t, ring, level, "rise")) * 1e9)
    return float(np.max(np.abs(shifts))), shifts

"""Parameter set of the phase-domain model from a corner's block measurements."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"

TEMPERATURES = (-40.0, 27.0, 125.0)
SUFFIXES = {-40.0: "cold", 27.0: "room", 125.0: "hot"}
LEVELS = ("low", "mid", "high")
BITS = 6
REFERENCE_HZ = 50e6

# Design values that no block bench measures
FILTER_CP = 2.45e-12          # C_P of the sampling filter
FILTER_SHARE = 0.79           # k = C_M / (C_M + C_S)
FILTER_RON = 100.0            # low enough that vp resets fully in the slave phase
PUMP_START = 0.3e-9           # pump charge lands after the reference edge and before the master phase
PUMP_WINDOW = 2e-9
WINDOW_DECIDE = 17e-9

RING_RESIDUAL_LIMIT = 0.03    # largest share of a band's frequency the additive period may miss

# Cells of the behavioural loop at the ring's rate that no bench fits yet
RING_RATE_FIXED = {
    "logic_delay": 20e-12, "flop_delay": 50e-12, "bridge_delay": 1e-12, "logic_edge": 10e-12,
    "driver_rout": 100.0, "refbuf_delay": 150e-12, "refbuf_cin": 20e-15, "pfd_reset_delay": 150e-12,
    "chargepump_window_share": 0.25, "regulator_cgate": 1e-12, "regulator_gain": 1e4,
    "vco_pass_gm": 10e-3, "vco_pass_vt": 0.4, "vco_ring_g": 1.4286e-3, "vco_ring_c": 0.5e-12,
    "vco_average": 0.3e-9, "vco_init_phase": 0.0, "levelshift_delay": 60e-12, "divider_start": 16.0,
    "outbuf_delay": 40e-12, "outbuf_rout": 200.0,
}
REGULATOR_GM_PER_HZ = 35.9e-6 / 40e6   # OTA gm that sets the ring-rate regulator's pole


class FitError(ValueError):
    pass


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


def _field(figures, key):
    if key not in figures:
        raise FitError(f"the bench figures hold no {key}")
    return _finite(figures[key], key)


def _temperature_key(mapping, temp):
    """Entry of a table keyed by temperature, whether the key is a number or its JSON string."""
    for key, value in mapping.items():
        try:
            if float(key) == temp:
                return value
        except (TypeError, ValueError):
            continue
    raise FitError(f"no entry at {temp:g} C")


def code_bits(codes):
    codes = np.asarray(codes, dtype=int)
    return np.array([[(code >> bit) & 1 for bit in range(BITS)] for code in codes], dtype=float)


# RING

def ring_rows(table, temp):
    """Codes, control voltages and frequencies (Hz) of one temperature of the ring table."""
    codes = np.asarray(table.get("codes", []), dtype=int)
    if codes.size < BITS + 1 or np.any((codes < 0) | (codes >= 2 ** BITS)):
        raise FitError("the ring table needs at least seven codes from 0 to 63")
    voltages = _temperature_key(table["voltages"], temp)
    rows = _temperature_key(table["freq_hz"], temp)
    volts = np.array([_finite(voltages[level], f"voltage {level}") for level in LEVELS])
    columns = [[_finite(value, "frequency") for value in rows[level]] for level in LEVELS]
    if any(len(column) != codes.size for column in columns):
        raise FitError(f"the ring table at {temp:g} C has a column that is not one value a code")
    freqs = np.array(columns).T
    if np.any(freqs <= 0):
        raise FitError(f"the ring table at {temp:g} C holds a non-positive frequency")
    if not volts[0] < volts[1] < volts[2]:
        raise FitError(f"control voltages at {temp:g} C are not in order: {volts}")
    return codes, volts, freqs


def fit_ring_temperature(codes, volts, freqs):
    """Additive period over the band bits at V_mid, and the tuning slope and bend.

    The ring's period grows with each band capacitor, so the period at V_mid is fitted as the code 0
    period plus one step a bit. The tuning ln f(V) is a parabola through the three voltages.
    """
    design = np.column_stack([np.ones(codes.size), code_bits(codes)])
    period_ns = 1e9 / freqs[:, 1]
    coefficients, *_ = np.linalg.lstsq(design, period_ns, rcond=None)
    residual = float(np.max(np.abs(design @ coefficients / period_ns - 1.0)))

    low, mid, high = np.log(freqs[:, 0]), np.log(freqs[:, 1]), np.log(freqs[:, 2])
    below, above = volts[1] - volts[0], volts[2] - volts[1]
    up, down = (high - mid) / above, (mid - low) / below
    slope = (up * below + down * above) / (below + above)
    bend = 2 * (up - down) / (below + above)
    kv, *_ = np.linalg.lstsq(design, slope, rcond=None)
    return {
        "period": float(coefficients[0]),
        "steps": [float(step) for step in coefficients[1:]],
        "kv": float(kv[0]),
        "kv_steps": [float(step) for step in kv[1:]],
        "bend": float(np.mean(bend)),
        "vmid": float(volts[1]),
        "residual": residual,
    }


def ring_frequency(ring, code, vreg):
    """Frequency (Hz) of one fitted temperature at a band code and ring supply."""
    bits = code_bits([code])[0]
    period = ring["period"] + float(np.dot(bits, ring["steps"]))
    kv = ring["kv"] + float(np.dot(bits, ring["kv_steps"]))
    x = vreg - ring["vmid"]
    return 1e9 / period * math.exp(kv * x + 0.5 * ring["bend"] * x * x)


def ring_gain(ring, code):
    """d(ln f)/dV at V_mid for one fitted temperature and code."""
    return ring["kv"] + float(np.dot(code_bits([code])[0], ring["kv_steps"]))


def codes_in_use(ring, low_hz=600e6, high_hz=800e6, margin=1.06):
    """Codes whose frequency at V_mid lies within a largest band step of the output range."""
    return [code for code in range(2 ** BITS)
            if low_hz / margin <= ring_frequency(ring, code, ring["vmid"]) <= high_hz * margin]


def nearest_band(ring, target_hz):
    target_hz = _finite(target_hz, "target frequency")
    freqs = [ring_frequency(ring, code, ring["vmid"]) for code in range(2 ** BITS)]
    if target_hz <= 0 or not all(math.isfinite(freq) and freq > 0 for freq in freqs):
        raise FitError(f"no nearest band to {target_hz:g} Hz: the target or a band's frequency is not positive")
    return min(range(2 ** BITS), key=lambda code: abs(math.log(freqs[code] / target_hz)))


# DETECTOR, FILTER, REGULATOR, WINDOW

def kpd_key(temp):
    """The detector bench's name for Kpd at one temperature."""
    return f"kpd_{'m' if temp < 0 else ''}{abs(temp):g}c_mv_per_ns"


def pump_gains(detector):
    """Kpd in V/s at the three temperatures; the corner's own value where only that was measured."""
    gains = {}
    for temp in TEMPERATURES:
        key = kpd_key(temp)
        value = detector.get(key, detector.get("kpd_mv_per_ns"))
        if value is None:
            raise FitError("the detector figures hold no Kpd")
        value = _finite(value, key) * 1e6
        if value <= 0:
            raise FitError(f"Kpd must be positive, got {value:g} V/s")
        gains[temp] = value
    return gains


def filter_capacitors(memory, cp=FILTER_CP, share=FILTER_SHARE):
    """C_P, C_M and C_S whose single pole beta = k (1 - a) leaves the measured memory 1 - beta."""
    memory = _finite(memory, "filter memory")
    beta = 1.0 - memory
    if not 0 < beta < share:
        raise FitError(f"a filter memory of {memory:.3f} can't be met with k = {share}")
    kept = 1.0 - beta / share
    cm = cp * kept / (1.0 - kept)
    cs = cm * (1.0 - share) / share
    return cp, cm, cs


def window_trips(window):
    hysteresis = _field(window, "hysteresis_mv") * 1e-3
    high = _field(window, "window_hi_mv") * 1e-3
    low = -_field(window, "window_lo_mv") * 1e-3
    if high <= 0 or low <= 0 or hysteresis < 0:
        raise FitError(f"window trips {high:g} V, {-low:g} V and hysteresis {hysteresis:g} V are out of order")
    return high + hysteresis / 2, low + hysteresis / 2, hysteresis


# PARAMETER SET

def fit_rings(table):
    """The ring law at each fitted temperature, refused where the additive period misses a band."""
    rings = {temp: fit_ring_temperature(*ring_rows(table, temp)) for temp in TEMPERATURES}
    worst = max(ring["residual"] for ring in rings.values())
    if worst > RING_RESIDUAL_LIMIT:
        raise FitError(f"the additive period misses a band by {worst * 100:.1f}%")
    return rings


def parameters(table, detector, regulator, window, corner_temp=None):
    """Model parameters by name; with corner_temp, also the cells at the ring's rate at that temperature."""
    rings = fit_rings(table)
    params = {
        "model_f_ref": REFERENCE_HZ,
        "model_period": 1 / REFERENCE_HZ,
        "model_edge": 10e-12,
        "model_bridge_delay": 1e-12,
        "model_logic_delay": 10e-12,
    }
    for temp, ring in rings.items():
        suffix = SUFFIXES[temp]
        params[f"ring_period_{suffix}"] = ring["period"]
        params[f"ring_kv_{suffix}"] = ring["kv"]
        params[f"ring_bend_{suffix}"] = ring["bend"]
        params[f"vmid_{suffix}"] = ring["vmid"]
        for bit in range(BITS):
            params[f"ring_step{bit}_{suffix}"] = ring["steps"][bit]
            params[f"ring_kv{bit}_{suffix}"] = ring["kv_steps"][bit]

    for temp, gain in pump_gains(detector).items():
        params[f"pump_kpd_{SUFFIXES[temp]}"] = gain
    params["pump_mismatch"] = _field(detector, "cp_mismatch_pct") / 100
    params["pump_offset"] = _field(detector, "filter_offset_mv") * 1e-3
    params["pump_start"] = PUMP_START
    params["pump_window"] = PUMP_WINDOW

    cp, cm, cs = filter_capacitors(_field(detector, "filter_memory"))
    params.update(filter_cp=cp, filter_cm=cm, filter_cs=cs, filter_ron=FILTER_RON)
    edges = [_field(detector, f"phase_{name}_ns") * 1e-9
             for name in ("master_start", "master_end", "reset_start", "reset_end")]
    if not PUMP_START + PUMP_WINDOW < edges[0] < edges[1] <= edges[2] < edges[3] < 1 / REFERENCE_HZ:
        raise FitError(f"filter phase edges out of order: {[round(edge * 1e9, 2) for edge in edges]} ns")
    params.update(filter_master_start=edges[0], filter_master_end=edges[1],
                  filter_slave_start=edges[2], filter_slave_end=edges[3])

    pole = _field(regulator, "reg_bw_mhz") * 1e6
    if pole <= 0:
        raise FitError("the regulator bandwidth must be positive")
    params["regulator_pole"] = pole

    high, low, hysteresis = window_trips(window)
    params.update(window_trip_high=high, window_trip_low=low, window_hysteresis=hysteresis,
                  window_decide=WINDOW_DECIDE)
    if corner_temp is not None:
        params.update(ring_rate_parameters(params, rings, corner_temp))
    return params


def ring_rate_parameters(params, rings, temp):
    """Parameters of the behavioural cells at the ring's rate, at one of the fitted temperatures."""
    if temp not in rings:
        raise FitError(f"the ring is fitted at {sorted(rings)} C, not {temp:g} C")
    ring, suffix = rings[temp], SUFFIXES[temp]
    values = dict(RING_RATE_FIXED)
    values["chargepump_icp"] = params[f"pump_kpd_{suffix}"] * params["filter_cp"]
    values["regulator_gm"] = REGULATOR_GM_PER_HZ * params["regulator_pole"]
    values["vco_v_mid"] = values["window_v_mid"] = ring["vmid"]

    # The ring-rate cell multiplies its frequency by one factor a bit, so ln f is refitted over the bands
    # in use, where that cell runs. Where those bands leave a bit unexercised (at ss and 125 C the
    # slowest band in use is below code 32), the range widens a step at a time until every bit is.
    margin = 1.06
    codes = codes_in_use(ring, margin=margin)
    design = np.column_stack([np.ones(len(codes)), -code_bits(codes)])
    while np.linalg.matrix_rank(design) < BITS + 1 and margin < 2.0:
        margin *= 1.06
        codes = codes_in_use(ring, margin=margin)
        design = np.column_stack([np.ones(len(codes)), -code_bits(codes)])
    if np.linalg.matrix_rank(design) < BITS + 1:
        raise FitError(f"the bands within a factor 2 of 600 to 800 MHz at {temp:g} C do not exercise every band bit")
    logs = np.log([ring_frequency(ring, code, ring["vmid"]) for code in codes])
    coefficients, *_ = np.linalg.lstsq(design, logs, rcond=None)
    values["vco_f_zero"] = float(math.exp(coefficients[0]))
    for bit in range(BITS):
        values[f"vco_w{bit}"] = float(coefficients[bit + 1])
        values[f"vco_kv{bit}"] = ring["kv_steps"][bit]
    values["vco_kv_zero"] = ring["kv"]

    # The ring-rate comparator keeps the window's mean half-width and moves each side by an offset.
    half = params["window_hysteresis"] / 2
    high, low = params["window_trip_high"] - half, params["window_trip_low"] - half
    values["window_delta"] = (high + low) / 2
    values["window_offset_high"] = high - values["window_delta"]
    values["window_offset_low"] = low - values["window_delta"]
    return values


GROUPS = [
    ("REFERENCE AND EVENTS", ("model_",)),
    ("RING", ("ring_",)),
    ("V_MID", ("vmid_",)),
    ("DETECTOR AND PUMP", ("pump_",)),
    ("SAMPLING FILTER", ("filter_",)),
    ("REGULATOR", ("regulator_",)),
    ("WINDOW COMPARATORS", ("window_",)),
    ("CELLS AT THE RING'S RATE", ("logic_", "flop_", "bridge_", "driver_", "refbuf_", "pfd_", "chargepump_",
                                  "vco_", "levelshift_", "divider_", "outbuf_")),
]


def render(params, corner, sources):
    """Text of a parameter include file; its first line says how it was made."""
    lines = [f"* Generated by aitra/fit.py from the {corner} block benches ({sources}); rerun the fit, do not edit."]
    done = set()
    for title, prefixes in GROUPS:
        names = [name for name in params if name.startswith(prefixes)]
        if not names:
            continue
        lines += ["", f"* {title}"]
        lines += [f".param {name} = {params[name]:.9g}" for name in names]
        done.update(names)
    missing = set(params) - done
    if missing:
        raise FitError(f"parameters outside every group: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def write(params, corner, sources, path=None):
    """Write the include file; corner is a name or a Corner, sources a phrase or a list of bench names."""
    name = getattr(corner, "name", corner)
    if not isinstance(sources, str):
        sources = ", ".join(sources)
    path = Path(path or MODEL_DIR / f"params_{name}.sp")
    path.write_text(render(params, name, sources))
    return path


def read(path):
    """Numeric parameters of a file that render wrote."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"no parameter file {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.startswith(".param"):
            continue
        parts = line[6:].split("=")
        if len(parts) != 2:
            raise FitError(f"unreadable line in {path}: {line!r}")
        values[parts[0].strip()] = _finite(parts[1].strip(), parts[0].strip())
    if not values:
        raise FitError(f"no parameters in {path}")
    return values


def temperature_weights(temp):
    """Weights of the cold, room and hot points in the model's quadratic over temperature."""
    points = TEMPERATURES
    t = min(max(temp, points[0]), points[-1])
    weights = []
    for i, own in enumerate(points):
        others = [point for j, point in enumerate(points) if j != i]
        weights.append((t - others[0]) * (t - others[1]) / ((own - others[0]) * (own - others[1])))
    return weights


def blend(params, name, temp):
    return sum(weight * params[f"{name}_{SUFFIXES[point]}"]
               for weight, point in zip(temperature_weights(temp), TEMPERATURES))


def ring_at(params, temp):
    """The ring law at any temperature, as the oscillator module blends it."""
    return {
        "period": blend(params, "ring_period", temp),
        "steps": [blend(params, f"ring_step{bit}", temp) for bit in range(BITS)],
        "kv": blend(params, "ring_kv", temp),
        "kv_steps": [blend(params, f"ring_kv{bit}", temp) for bit in range(BITS)],
        "bend": blend(params, "ring_bend", temp),
        "vmid": blend(params, "vmid", temp),
    }


# PUMP AND FILTER FROM A NEW DETECTOR RUN

PUMP_PARAMETERS = ("pump_kpd_", "pump_mismatch", "pump_offset", "filter_cp", "filter_cm", "filter_cs",
                   "filter_master_", "filter_slave_")


def pump_refit(base, detector):
    """The committed parameter set with its pump and filter taken from a new detector run.

    The ring, regulator and window keep the values that the blocks bench fitted, so a change in the
    pump or filter reaches the model's rows alone. A temperature whose Kpd the detector run did not
    measure keeps its committed Kpd.
    """
    table = {name: value for name, value in base.items()}
    for temp, gain in pump_gains(detector).items():
        if kpd_key(temp) in detector:
            table[f"pump_kpd_{SUFFIXES[temp]}"] = gain
    table["pump_mismatch"] = detector["cp_mismatch_pct"] / 100
    table["pump_offset"] = detector["filter_offset_mv"] * 1e-3
    cp, cm, cs = filter_capacitors(detector["filter_memory"])
    table.update(filter_cp=cp, filter_cm=cm, filter_cs=cs)
    edges = [detector[f"phase_{name}_ns"] * 1e-9 for name in ("master_start", "master_end", "reset_start", "reset_end")]
    table.update(filter_master_start=edges[0], filter_master_end=edges[1],
                 filter_slave_start=edges[2], filter_slave_end=edges[3])
    missing = [name for name in table if name.startswith(PUMP_PARAMETERS) and name not in base]
    if missing:
        raise FitError(f"the committed set lacks {missing}")
    return table


def merge_tables(tables):
    """One ring table from tables measured one temperature at a time."""
    merged = {"codes": None, "vmid": {}, "voltages": {}, "freq_hz": {}}
    for table in tables:
        if merged["codes"] is None:
            merged["codes"] = list(table["codes"])
        elif list(table["codes"]) != merged["codes"]:
            raise FitError("ring tables of different codes")
        for key in ("vmid", "voltages", "freq_hz"):
            merged[key].update(table[key])
    return merged


CORNER_TEMPERATURES = {"tt": 27.0, "ss": 125.0, "ff": -40.0}


def main(argv):
    if len(argv) != 3 or argv[2] not in CORNER_TEMPERATURES:
        raise SystemExit("usage: python3 -m aitra.fit MEASURED.json tt|ss|ff")
    measured = json.loads(Path(argv[1]).read_text())
    ring = measured["ring"]
    table = merge_tables(ring.values()) if "codes" not in ring else ring
    params = parameters(table, measured["detector"], measured["regulator"], measured["window"],
                        CORNER_TEMPERATURES[argv[2]])
    worst = max(ring["residual"] for ring in fit_rings(table).values())
    path = write(params, argv[2], "ring, detector, regulator and window benches")
    print(f"wrote {path}; additive period within {worst * 100:.2f}% of every band")


if __name__ == "__main__":
    main(sys.argv)

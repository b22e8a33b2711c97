"""Regulator into the running ring: closed-loop bandwidth, supply rejection and the fitted ring load."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from aitra.decks import ring_core_library
from aitra.sim import ROOT, SimulationError, pool_size, read_wrdata
from aitra.waveform import MeasurementError, checked, frequency, tone

VMID = 1.4
BASE = 5e6
TONES = (1, 2, 4, 8, 16, 32, 64, 128)  # multiples of BASE
TONE_AMPLITUDE = 2e-3
SETTLE = 60e-9
STEP = 20e-12
RAMP = 5e-9
RIPPLE = 1e6
RIPPLE_AMPLITUDE = 20e-3
RIPPLE_SETTLE = 100e-9
CODES = (0, 63)
LOAD_CODE = 32
LOAD_SPAN = 0.1
LOAD_STEP = 20e-3
LOAD_SETTLE = 80e-9
LOAD_AFTER = 60e-9


# TONE MEASUREMENTS

def bandwidth(freqs, gains):
    """Frequency where |gain| first falls 3 dB below its lowest-frequency value."""
    freqs = np.asarray(freqs, dtype=float)
    gains = np.abs(np.asarray(gains))
    if freqs.ndim != 1 or freqs.shape != gains.shape or freqs.size < 2:
        raise MeasurementError("need matching frequencies and gains")
    if np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(gains)) or gains[0] <= 0:
        raise MeasurementError("frequencies must rise and gains be finite")
    level = 20 * np.log10(gains / gains[0])
    below = np.nonzero(level <= -3.0)[0]
    if below.size == 0:
        raise MeasurementError("gain stays within 3 dB up to the highest tone")
    k = below[0]
    a, b = np.log10(freqs[k - 1]), np.log10(freqs[k])
    fraction = (-3.0 - level[k - 1]) / (level[k] - level[k - 1])
    return float(10 ** (a + fraction * (b - a)))


def peaking_db(gains):
    gains = np.abs(np.asarray(gains))
    return float(max(0.0, 20 * np.log10(np.max(gains) / gains[0])))


def rejection_db(t, supply, output, freq, start, stop):
    ripple_in = abs(tone(t, supply, freq, start, stop))
    ripple_out = abs(tone(t, output, freq, start, stop))
    if ripple_in < 1e-9 or ripple_out < 1e-9:
        raise MeasurementError("no ripple found at the test frequency")
    return float(20 * np.log10(ripple_in / ripple_out))


# BENCH DECKS

def band_sources(code, vdd):
    return "\n".join(f"VB{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0:g}" for bit in range(6))


def start_check(settle, ring=True):
    """Control lines that fail the run unless vreg follows vctrl and the ring swings by settle."""
    swing = "(start_ring_high - start_ring_low gt 0.5 * start_vreg)" if ring else "1"
    return [
        f"meas tran start_vreg avg v(vreg) from={settle * 0.8:g} to={settle:g}",
        f"meas tran start_vctrl avg v(vctrl) from={settle * 0.8:g} to={settle:g}",
        *([f"meas tran start_ring_low min v(ring) from={settle * 0.8:g} to={settle:g}",
           f"meas tran start_ring_high max v(ring) from={settle * 0.8:g} to={settle:g}"] if ring else []),
        f"let start_ok = (abs(start_vreg - start_vctrl) lt 0.05) and {swing}",
        "print start_ok",
        "if start_ok",
        f"  echo \"start: regulator following vctrl{' and ring running' if ring else ''}\"",
        "else",
        "  echo \"start failed: vreg $&start_vreg against vctrl $&start_vctrl, ring $&start_ring_low to $&start_ring_high\"",
        "end",
    ]


def loop_deck(vdd_source, vctrl_source, code, vdd, stop, name, ring="vco", settle=SETTLE, probes="v(ring)"):
    ring_lines = {
        "vco": ["XVCO vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring vco",
                "XLOAD vdd vreg vss ring ring_load",
                # A kick stands in for the noise that starts a ring whose stages are all alike
                "IKICK 0 ring PULSE(0 100u 10n 20p 20p 200p 1)"],
        "fitted": ["XVCO vdd vss gate vreg offset run excess vco_settling",
                   "VOFFSET offset 0 0",
                   "VRUN run 0 0"],
    }[ring]
    return "\n".join([
        vdd_source,
        "VSS vss 0 0",
        "VPD pd 0 0",
        vctrl_source,
        band_sources(code, vdd),
        "XREG vdd vss pd vctrl vreg gate regulator",
        *ring_lines,
        ".options method=trap klu",
        ".control",
        *(["pre_osdi ring_core.osdi"] if ring == "fitted" else []),
        "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {STEP:g} uic",
        *start_check(settle, ring == "vco"),
        f"wrdata {name}.dat v(vdd) v(vctrl) v(vreg) {probes}",
        ".endc",
    ])


def supply_ramp(vdd):
    return f"VDD vdd 0 PWL(0 0 {RAMP:g} {vdd:g})"


def checked_start(printed, name):
    if printed.get("start_ok") != 1.0:
        raise SimulationError(f"{name}: the start check failed or did not run")


def tone_response(session, code):
    stack = []
    node = "vctrl"
    for index, multiple in enumerate(TONES):
        stack.append(f"VT{index} {node} t{index} SIN(0 {TONE_AMPLITUDE:g} {multiple * BASE:g})")
        node = f"t{index}"
    stack.append(f"VC {node} 0 {VMID:g}")
    name = f"regulator_tones_{code}"
    stop = SETTLE + 1.0 / BASE
    deck = loop_deck(supply_ramp(session.corner.vdd), "\n".join(stack), code, session.corner.vdd, stop, name)
    checked_start(session.run(name, deck), name)
    t, (_, vctrl, vreg, ring) = read_wrdata(session.workdir / f"{name}.dat")
    if np.ptp(ring[t > SETTLE]) < 0.5 * VMID:
        raise MeasurementError(f"ring is not oscillating at code {code}")
    freqs = np.array([multiple * BASE for multiple in TONES])
    gains = np.array([tone(t, vreg, f, SETTLE, stop) / tone(t, vctrl, f, SETTLE, stop) for f in freqs])
    return freqs, gains


def supply_rejection(session, code):
    vdd = session.corner.vdd
    name = f"regulator_supply_{code}"
    stop = RIPPLE_SETTLE + 1.0 / RIPPLE
    source = f"{supply_ramp(vdd)}\nVRIPPLE vdd_ripple 0 SIN(0 {RIPPLE_AMPLITUDE:g} {RIPPLE:g})".replace(
        "VDD vdd 0", "VDD vdd vdd_ripple")
    deck = loop_deck(source, f"VC vctrl 0 {VMID:g}", code, vdd, stop, name)
    checked_start(session.run(name, deck), name)
    t, (supply, _, vreg, ring) = read_wrdata(session.workdir / f"{name}.dat")
    if np.ptp(ring[t > RIPPLE_SETTLE]) < 0.5 * VMID:
        raise MeasurementError(f"ring is not oscillating at code {code}")
    return rejection_db(t, supply, vreg, RIPPLE, RIPPLE_SETTLE, stop)


# FITTED RING LOAD

def ring_point(session, code, vctrl):
    """Ring frequency, vreg and pass-device current at one control voltage."""
    vdd = session.corner.vdd
    name = f"regulator_ring_{code}_{vctrl * 1000:.0f}"
    stop = SETTLE + 40e-9
    deck = loop_deck(supply_ramp(vdd), f"VC vctrl 0 {vctrl:g}", code, vdd, stop, name, probes="v(ring) i(vdd)")
    checked_start(session.run(name, deck), name)
    t, (_, _, vreg, ring, supply) = read_wrdata(session.workdir / f"{name}.dat")
    after = t >= SETTLE
    return (frequency(t, ring, float(np.mean(vreg[after])) / 2, after=SETTLE), float(np.mean(vreg[after])),
            float(np.mean(-supply[after])))


def fitted_load(session, code=LOAD_CODE, centre=VMID):
    """Parameters of model/ring_core.va for one band, from the transistor ring at three control voltages."""
    points = [ring_point(session, code, centre + offset) for offset in (-LOAD_SPAN, 0.0, LOAD_SPAN)]
    fit = {}
    for label, (freq, vreg, _) in zip(("low", "mid", "high"), points):
        fit[f"f_{label}"] = freq
        fit[f"v_{label}"] = vreg
    # the bias and OTA current at vdd is not the ring's, so take the pass device's share by difference
    fit["i_mid"] = points[1][2] - bias_current(session)
    if not (fit["v_low"] < fit["v_mid"] < fit["v_high"] and fit["f_low"] < fit["f_mid"] < fit["f_high"]
            and fit["i_mid"] > 0):
        raise MeasurementError(f"transistor ring at code {code} gives no usable fit: {fit}")
    fit["c_ring"] = fit["i_mid"] / (fit["f_mid"] * fit["v_mid"])
    return fit


def bias_current(session):
    """Supply current of the regulator alone, its pass device off."""
    vdd = session.corner.vdd
    name = "regulator_bias"
    body = "\n".join([
        supply_ramp(vdd), "VSS vss 0 0", "VPD pd 0 0", f"VC vctrl 0 {VMID:g}",
        "XREG vdd vss pd vctrl vreg gate regulator", "RREG vreg 0 1e9",
        ".options method=trap klu", ".control", "set num_threads=1",
        f"tran 50p {SETTLE:g} 0 50p uic",
        f"meas tran bias_current avg i(vdd) from={SETTLE * 0.8:g} to={SETTLE:g}",
        ".endc",
    ])
    printed = session.run(name, body)
    if "bias_current" not in printed:
        raise SimulationError(f"{name}: no current measured")
    return -printed["bias_current"]


def load_step(session, fit, ring, code=LOAD_CODE):
    """vreg after a vctrl step, into the transistor ring or into its fitted load."""
    vdd = session.corner.vdd
    name = f"regulator_step_{ring}"
    # A stop time on the 20 ps grid made the fitted run end in a timestep too small, so it is moved off it
    stop = LOAD_SETTLE + LOAD_AFTER + 0.37e-9
    vctrl = f"VC vctrl 0 PWL(0 {VMID:g} {LOAD_SETTLE:g} {VMID:g} {LOAD_SETTLE + 50e-12:g} {VMID + LOAD_STEP:g})"
    probes = "v(ring)" if ring == "vco" else "v(excess)"
    body = loop_deck(supply_ramp(vdd), vctrl, code, vdd, stop, name, ring=ring, settle=LOAD_SETTLE, probes=probes)
    if ring == "fitted":
        model = " ".join(f"{key}={value:.9g}" for key, value in fit.items())
        body = (f".include {ROOT / 'model' / 'vco_settling.sp'}\n"
                f".model ring_core_fit ring_core {model} ratio=16 f_ref=50e6\n{body}")
    checked_start(session.run(name, body), name)
    t, (_, _, vreg, _) = read_wrdata(session.workdir / f"{name}.dat")
    grid = np.linspace(LOAD_SETTLE - 15e-9, stop, 3000)
    return grid, np.interp(grid, t, vreg)


def load_gap_pct(session):
    """Largest gap between vreg's steps into the transistor ring and into the fitted load, in % of the step."""
    fit = fitted_load(session)
    ring_core_library(session)
    grid, transistor = load_step(session, fit, "vco")
    _, fitted = load_step(session, fit, "fitted")
    return step_gap_pct(grid, transistor, fitted, LOAD_SETTLE, LOAD_STEP)


def step_gap_pct(grid, first, second, step_at, size, average=2e-9):
    """Largest gap between two step responses on one even grid, each from its level before the step.

    Both are compared after two passes of a running average, because the ring's vreg ripple is not
    in the fitted load and one pass leaves a tenth of it.
    """
    grid, first = checked(grid, first)
    _, second = checked(grid, second)
    width = int(round(average / (grid[1] - grid[0])))
    inside = (grid > grid[0] + 2 * average) & (grid < grid[-1] - 2 * average)
    before = inside & (grid < step_at - average)
    if width < 2 or np.count_nonzero(before) < 2 or np.count_nonzero(inside & (grid > step_at)) < 2:
        raise MeasurementError("the step record is too short for its averages")
    kernel = np.ones(width) / width
    moved = []
    for wave in (first, second):
        smooth = np.convolve(np.convolve(wave, kernel, mode="same"), kernel, mode="same")
        moved.append(smooth - np.mean(smooth[before]))
    return float(100.0 * np.max(np.abs(moved[0][inside] - moved[1][inside])) / size)


def measure(session, load_check=True):
    with ThreadPoolExecutor(max_workers=pool_size(3)) as pool:
        responses = [pool.submit(tone_response, session, code) for code in CODES]
        rejection = pool.submit(supply_rejection, session, CODES[0])
        gap = pool.submit(load_gap_pct, session) if load_check else None
        results = [job.result() for job in responses]
        psrr = rejection.result()
        figures = {
            "reg_bw_mhz": min(bandwidth(freqs, gains) for freqs, gains in results) / 1e6,
            "reg_peaking_db": max(peaking_db(gains) for _, gains in results),
            "reg_psrr_db": psrr,
        }
        if gap is not None:
            figures["reg_fitted_load_gap_pct"] = gap.result()
    return figures


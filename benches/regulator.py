"""Regulator into the running ring: closed-loop bandwidth and supply rejection."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.sim import ROOT, Session, SimulationError, read_wrdata  # noqa: E402
from aitra.waveform import MeasurementError, checked  # noqa: E402

VMID = 1.4
BASE = 5e6
TONES = (1, 2, 4, 8, 16, 32, 64, 128)  # multiples of BASE
TONE_AMPLITUDE = 2e-3
SETTLE = 30e-9
STEP = 20e-12
RIPPLE = 1e6
RIPPLE_AMPLITUDE = 20e-3
RIPPLE_SETTLE = 100e-9
CODES = (0, 63)


# TONE MEASUREMENTS

def tone(t, v, freq, start, stop):
    """Complex amplitude of one tone over whole cycles from start to stop."""
    t, v = checked(t, v, minimum=16)
    if freq <= 0 or start < t[0] or stop > t[-1] * (1 + 1e-9) or stop <= start:
        raise MeasurementError("tone window lies outside the waveform")
    cycles = np.floor((stop - start) * freq + 1e-6)
    if cycles < 1:
        raise MeasurementError("tone window is shorter than one cycle")
    stop = start + cycles / freq
    grid = np.linspace(start, stop, int(cycles * 400) + 1)[:-1]
    samples = np.interp(grid, t, v)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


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


def loop_deck(vdd_source, vctrl_source, code, vdd, stop, name):
    return "\n".join([
        vdd_source,
        "VSS vss 0 0",
        "VPD pd 0 0",
        vctrl_source,
        band_sources(code, vdd),
        "XREG vdd vss pd vctrl vreg gate regulator",
        "XVCO vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring vco",
        "XLA vdd vreg vss ring vco_shift_load",
        "XLB vdd vreg vss ring vco_buffer_load",
        "IKICK 0 ring PULSE(0 100u 0 20p 20p 200p 1)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"wrdata {name}.dat v(vdd) v(vctrl) v(vreg) v(ring)",
        ".endc",
    ])


def tone_response(session, code):
    stack = []
    node = "vctrl"
    for index, multiple in enumerate(TONES):
        stack.append(f"VT{index} {node} t{index} SIN(0 {TONE_AMPLITUDE:g} {multiple * BASE:g})")
        node = f"t{index}"
    stack.append(f"VC {node} 0 {VMID:g}")
    name = f"regulator_tones_{code}"
    stop = SETTLE + 1.0 / BASE
    deck = loop_deck("VDD vdd 0 {vdd}", "\n".join(stack), code, session.corner.vdd, stop, name)
    session.run(name, deck)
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
    source = f"VDD vdd 0 SIN({vdd:g} {RIPPLE_AMPLITUDE:g} {RIPPLE:g})"
    deck = loop_deck(source, f"VC vctrl 0 {VMID:g}", code, vdd, stop, name)
    session.run(name, deck)
    t, (supply, _, vreg, ring) = read_wrdata(session.workdir / f"{name}.dat")
    if np.ptp(ring[t > RIPPLE_SETTLE]) < 0.5 * VMID:
        raise MeasurementError(f"ring is not oscillating at code {code}")
    return rejection_db(t, supply, vreg, RIPPLE, RIPPLE_SETTLE, stop)


def measure(session):
    with ThreadPoolExecutor(max_workers=2) as pool:
        responses = [pool.submit(tone_response, session, code) for code in CODES]
        rejection = pool.submit(supply_rejection, session, CODES[0])
        results = [job.result() for job in responses]
        psrr = rejection.result()
    return {
        "reg_bw_mhz": min(bandwidth(freqs, gains) for freqs, gains in results) / 1e6,
        "reg_peaking_db": max(peaking_db(gains) for _, gains in results),
        "reg_psrr_db": psrr,
    }


if __name__ == "__main__":
    from aitra.sim import corner_from_env

    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "regulator" / corner.name, corner=corner,
                      cells=["regulator", "vco"])
    start = time.time()
    try:
        result = measure(session)
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"regulator bench failed: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"# regulator bench took {time.time() - start:.0f} s at {corner.name}", file=sys.stderr)

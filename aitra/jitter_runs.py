"""Runs of the jitter estimate: the ring's impulse sensitivity, device noise at bias points, and the
budget through the fitted loop."""

import json
import os
import re

import numpy as np

from aitra import jitter
from aitra.fit import REFERENCE_HZ
from aitra.model import fitted_loop
from aitra.sim import ROOT, SimulationError, pass_devices, read_wrdata
from aitra.waveform import MeasurementError, crossings

BENCHES = ROOT / "benches"
TARGET_HZ = 800e6
RATIO = round(TARGET_HZ / REFERENCE_HZ)
CARRIER_TOLERANCE = 0.05
VREG = 1.45
CODES = 64

SEARCH_STOP = 25e-9
SEARCH_AFTER = 12e-9
KV_STEP = 0.02

KICKS = 32
KICK_CYCLES = 6                  # ring cycles from one kick to the next
KICK_CURRENT = 100e-6
KICK_EDGE = 20e-12
KICK_WIDTH = 1e-12               # ngspice holds a pulse of zero width high for good
WARM_UP = 25e-9
STEPS_PER_CYCLE = 200
BIAS_POINTS = 16
REGULATION_V = 0.02

RESET_OVERLAP = 0.3e-9           # up and down overlap in lock, the PFD's reset path
C_IN = 39e-15                    # wincomp XCIN1 to XCIN4, four 2.15 um squares drawn, and bp's 2 fF wire
CHAINS = 2                       # the hi and lo comparators' signal chains
CHAIN_RELEASE = 2e-9             # chains let go of vctrl after the rising reference edge
VMID_RANGE = (1.2, 1.7)

# Logic edges as (node capacitance, slew at the threshold). These are stated estimates, not
# simulated: the reference buffer's first stage follows the 50 ohm source's 200 ps edge, and every
# later stage, the level shifter, the divider's last flop and the PFD's flop switch in about 70 ps.
REFERENCE_EDGES = [(20e-15, 9e9)] + [(10e-15, 20e9)] * 3
DIVIDER_EDGES = [(10e-15, 20e9)] * 8


# DECKS

def deck_body(name, values):
    """A bench deck with its .param defaults replaced, less its title and its models line."""
    path = BENCHES / f"{name}.sp"
    if not path.exists():
        raise SimulationError(f"bench deck missing: {path}")
    lines = path.read_text().splitlines()
    unused = dict(values)
    body = []
    for line in lines[1:]:
        if line.strip().lower() in (".include models.spice", ".end"):
            continue
        if line.lower().startswith(".param"):
            for key in list(unused):
                line, count = re.subn(rf"^(\.param\s+{key}\s*=\s*)\S+$", rf"\g<1>{unused[key]:.9g}", line)
                if count:
                    unused.pop(key)
        body.append(line)
    if unused:
        raise SimulationError(f"{name}: no .param default for {sorted(unused)}")
    return "\n".join(body)


def band_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"band code {code} out of range")
    return {f"b{bit}": (code >> bit) & 1 for bit in range(6)}


def ring_run(session, tag, code, vreg, stop, kick=0.0, kick_period=1e-9, step=None):
    values = dict(band_bits(code), vreg_v=vreg, kick_a=kick, kick_edge=KICK_EDGE, kick_width=KICK_WIDTH,
                  kick_start=WARM_UP, kick_period=kick_period, step=step or 25e-12, stop=stop)
    data = session.workdir / "jitter_ring.dat"
    if data.exists():
        data.unlink()
    session.run(tag, deck_body("jitter_ring", values))
    t, (ring, node1, node2, supply) = read_wrdata(data)
    data.rename(session.workdir / f"{tag}.dat")
    return t, ring, node1, node2, -supply


def ring_rate(session, code, vreg):
    tag = f"jitter_rate_{code}_{vreg * 1000:.0f}mv"
    t, ring, *_ = ring_run(session, tag, code, vreg, SEARCH_STOP)
    started(t, ring, vreg, SEARCH_AFTER)
    rises = crossings(t, ring, vreg / 2)
    rises = rises[rises > SEARCH_AFTER]
    if rises.size < 4:
        raise MeasurementError(f"ring at code {code} made only {rises.size} cycles")
    return (rises.size - 1) / (rises[-1] - rises[0])


def started(t, ring, vreg, after):
    swing = np.ptp(ring[t > after])
    if swing < 0.6 * vreg:
        raise MeasurementError(f"ring swing {swing:.3f} V after {after * 1e9:g} ns: it did not start")


def search_band(session, vreg, target=TARGET_HZ):
    """Largest code still at or above the target, by the logic's own binary search."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if ring_rate(session, trial, vreg) >= target:
            code = trial
    return code


# IMPULSE SENSITIVITY

def kick_run(session, code, vreg, rate):
    """Sensitivity from two kick trains of opposite charge, bias points and the ring's mean current.

    The two trains are averaged, which cancels the part of the shift that grows with the square
    of the charge. That part moved the sensitivity's mean by a fifth at 2 fC.
    """
    period = 1.0 / rate
    kick_period = (KICK_CYCLES + 1.0 / KICKS) * period
    stop = WARM_UP + KICKS * kick_period + (KICK_CYCLES - 1) * period
    kicks = WARM_UP + KICK_EDGE + KICK_WIDTH / 2 + kick_period * np.arange(KICKS)
    trains = []
    for sign, tag in ((1, "jitter_kicks_in"), (-1, "jitter_kicks_out")):
        t, ring, node1, node2, supply = ring_run(session, tag, code, vreg, stop, sign * KICK_CURRENT,
                                                 kick_period, period / STEPS_PER_CYCLE)
        started(t, ring, vreg, WARM_UP / 2)
        rises = crossings(t, ring, vreg / 2)
        rises = rises[rises > WARM_UP / 2]
        charge = sign * KICK_CURRENT * (KICK_EDGE + KICK_WIDTH)
        trains.append(jitter.sensitivity_from_kicks(rises, kicks, charge))
    (phase, into, period), (other_phase, out_of, _) = trains
    sensitivity = (into + jitter.periodic_interpolation(other_phase, out_of, phase)) / 2

    # bias points and mean current from settled cycles before the first kick
    first = rises[rises < WARM_UP - 4 * period][-1]
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = first + bias_phase * period
    bias = [(float(np.interp(m, t, ring)), float(np.interp(m, t, node1)), float(np.interp(m, t, node2)))
            for m in moments]
    span = (t >= first) & (t <= first + 3 * period)
    current = float(np.trapezoid(supply[span], t[span]) / (t[span][-1] - t[span][0]))
    return {"phase": phase, "sensitivity": sensitivity, "period": period,
            "bias_phase": bias_phase, "bias": bias, "current": current}


# DEVICE NOISE

def noise_run(session, deck, tag, values, check=None):
    """Device noise table of one deck; check names a printed operating-point figure to return."""
    data = session.workdir / f"{deck}.dat"
    if data.exists():
        data.unlink()
    printed = session.run(tag, deck_body(deck, values))
    if not data.exists():
        raise SimulationError(f"{tag}: ngspice wrote no noise table")
    frequency, devices = jitter.read_noise(data.rename(session.workdir / f"{tag}.dat"))
    if check is None:
        return frequency, devices
    if check not in printed:
        raise SimulationError(f"{tag}: no {check} printed")
    return frequency, devices, printed[check]


def ring_bias_noise(session, code, vreg, bias):
    tables = []
    frequency = None
    for index, (ring, node1, node2) in enumerate(bias):
        values = dict(band_bits(code), vreg_v=vreg, v_ring=ring, v_n1=node1, v_n2=node2)
        grid, devices = noise_run(session, "jitter_ring_noise", f"jitter_ring_noise_{index}", values)
        if frequency is not None and not np.array_equal(grid, frequency):
            raise SimulationError("noise grids differ between bias points")
        frequency = grid
        tables.append(devices)
    return frequency, tables


def summed(devices):
    white = sum(value[0] for value in devices.values())
    flicker = sum(value[1] for value in devices.values())
    return white, flicker


# BUDGET

def cpu_seconds():
    """CPU time of this process and of the ngspice runs it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def measure(session, params, loop_gain, kpd_mv_per_ns, static_error, vreg=VREG, code=None):
    """Jitter estimate at the session's corner.

    params is the corner's model parameter set, loop_gain G = Kv Kpd in 1/s, and static_error the
    settled detector error in seconds.
    """
    if not loop_gain > 0 or not kpd_mv_per_ns > 0:
        raise ValueError("loop gain and Kpd must be positive")
    kpd = kpd_mv_per_ns * 1e6
    loop = fitted_loop(params, loop_gain)
    cp, cm, cs = params["filter_cp"], params["filter_cm"], params["filter_cs"]
    on_time = jitter.pump_on_time(RESET_OVERLAP, static_error)
    temp = session.corner.temp
    start = cpu_seconds()

    # band, carrier and supply gain
    if code is None:
        code = search_band(session, vreg)
    rate = ring_rate(session, code, vreg)
    if abs(rate / TARGET_HZ - 1) > CARRIER_TOLERANCE:
        raise MeasurementError(f"band {code} runs at {rate / 1e6:.1f} MHz, too far from the carrier")
    kv = np.log(ring_rate(session, code, vreg + KV_STEP) / ring_rate(session, code, vreg - KV_STEP)) / (2 * KV_STEP)

    # ring sensitivity and device noise
    kicks = kick_run(session, code, vreg, rate)
    frequency, tables = ring_bias_noise(session, code, vreg, kicks["bias"])
    offsets = np.geomspace(jitter.START_HZ, jitter.STOP_HZ, 200)
    ring = jitter.ring_noise(offsets, kicks["phase"], kicks["sensitivity"], kicks["bias_phase"],
                             frequency, tables)

    # regulator at vreg
    values = dict(band_bits(code), vctrl_v=vreg, iring=kicks["current"])
    grid, devices, settled = noise_run(session, "jitter_regulator_noise", "jitter_regulator_noise", values,
                                       "vreg_dc")
    if abs(settled - vreg) > REGULATION_V:
        raise MeasurementError(f"regulator holds vreg at {settled:.3f} V for {vreg:.3f} V: not regulating")
    passing = tuple(f"xvco.{name}." for name in pass_devices(session.netlist))
    white, flicker = summed(jitter.select_devices(devices, ("xreg.",) + passing))
    regulator = jitter.supply_noise(offsets, grid, white + flicker, kv)

    # charge pump with both switches on
    icp = kpd * cp
    values = dict(vreg_v=vreg, vmid_v=vreg, icp=icp)
    grid, devices, net = noise_run(session, "jitter_pump_noise", "jitter_pump_noise", values, "net_current")
    if abs(net) > 0.5 * icp:
        raise MeasurementError(f"pump nets {net * 1e6:.1f} uA with both switches on: a side is not biased")
    white, flicker = summed(jitter.select_devices(devices, ("xcp.",)))
    pump = jitter.pump_noise(offsets, grid, white[-1], white + flicker, on_time, icp)

    # generated V_mid, the level vp is reset to
    values = dict(vctrl_v=vreg, iwin=icp / 4)
    grid, devices, level = noise_run(session, "jitter_vmid_noise", "jitter_vmid_noise", values, "vmid_dc")
    if not VMID_RANGE[0] < level < VMID_RANGE[1]:
        raise MeasurementError(f"generated V_mid sits at {level:.3f} V")
    white, flicker = summed(jitter.select_devices(devices, ("xwin.",)))
    reference_level = jitter.reset_level_noise(offsets, grid, white + flicker, kpd)

    # filter and comparator switches and logic edges, analytic
    sampled = jitter.filter_noise(offsets, cp, cm, cs, kpd, temp_c=temp)
    comparators = jitter.comparator_noise(offsets, loop, C_IN, cm, cs, kpd, CHAIN_RELEASE, CHAINS,
                                          temp_c=temp)
    edges = jitter.edge_noise(offsets, REFERENCE_EDGES + DIVIDER_EDGES, temp_c=temp)

    detector = {"filter": sampled, "comparators": comparators, "pump": pump, "vmid": reference_level,
                "reference": edges}
    figures, shaped = jitter.budget(offsets, {"ring": ring, "regulator": regulator}, detector, loop)
    figures.update({
        "jitter_band": float(code),
        "jitter_carrier_mhz": rate / 1e6,
        "jitter_kvreg_per_v": kv,
        "jitter_ring_ua": kicks["current"] * 1e6,
        "jitter_pump_on_ns": on_time * 1e9,
        "jitter_cpu_s": cpu_seconds() - start,
    })

    spectra = {
        "corner": session.corner.name, "carrier_hz": rate, "loop_gain": loop_gain, "kpd": kpd,
        "static_error": static_error, "regulator_hz": loop.regulator_hz, "update": loop.update,
        "offsets": offsets.tolist(),
        "free": {"ring": ring.tolist(), "regulator": regulator.tolist()},
        "detector": {name: psd.tolist() for name, psd in detector.items()},
        "shaped": {name: psd.tolist() for name, psd in shaped.items()},
        "isf": {"phase": kicks["phase"].tolist(), "sensitivity": kicks["sensitivity"].tolist()},
        "figures": figures,
    }
    (session.workdir / "jitter_spectra.json").write_text(json.dumps(spectra))
    return figures

"""Transistor loop at one corner: presets, a 1 ns start error, lock, spur, phase and power."""

import numpy as np

from aitra.loop import average_power_mw, lock_figures, spur_dbc
from aitra.sim import ROOT, SimulationError, read_wrdata
from aitra.waveform import MeasurementError, crossings, frequency

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
SOURCE_DELAY = 1e-9
START_CYCLES = 15
SETTLE = 0.5e-6
WINDOW = 0.6e-6
START_ERROR = 1e-9
REFERENCE_BUFFER_DELAY = 0.32e-9  # refbuf's delay at tt; only aims the start


def ratio_bits(ratio):
    if not 12 <= ratio <= 16:
        raise ValueError(f"ratio {ratio} outside 12 to 16")
    return [(ratio >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def band_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"band code {code} outside 0 to 63")
    return [(code >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]


def deck_body(vdd, band, ratio, hold_release, preset_release, stop, step, probes):
    levels = []
    for name, bit in zip(["n4", "n3", "n2", "n1", "n0"], ratio_bits(ratio)):
        levels.append(f"V{name} {name} 0 {vdd * bit:g}")
    for name, bit in zip(["band5", "band4", "band3", "band2", "band1", "band0"], band_bits(band)):
        levels.append(f"V{name} {name} 0 {vdd * bit:g}")
    wrdata = " ".join(probes)
    return f"""
.include {ROOT}/spice/aitra_pll.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd:g}
Vss vss 0 0
Vsource source 0 PULSE(0 {vdd:g} {SOURCE_DELAY:g} 200p 200p 9.8n 20n)
Rsource source ref_in 50

* PRESET CODES
Vpd pd 0 0
Vbypass bypass 0 0
Vgate gate_en 0 {vdd:g}
Vhold hold 0 PWL(0 {vdd:g} {hold_release:g} {vdd:g} {hold_release + 100e-12:g} 0)
Vpreset preset 0 PWL(0 {vdd:g} {preset_release:g} {vdd:g} {preset_release + 100e-12:g} 0)
{chr(10).join(levels)}

Xpll vdd vss ref_in pd preset hold bypass gate_en n4 n3 n2 n1 n0
+ band5 band4 band3 band2 band1 band0 clk_out ref_on hi lo aitra_pll
Cload clk_out 0 20f

.save {wrdata}
.options method=trap
.control
set num_threads=1
set numdgt=12
tran {step:g} {stop:g} 0 {step:g}
wrdata loop.txt {wrdata}
.endc
"""


PROBES = ["v(xpll.ref)", "v(xpll.div)", "v(clk_out)", "i(vdd)", "v(xpll.vctrl)", "v(xpll.vreg)",
          "v(xpll.vmid)", "v(xpll.vp)"]


def first_edge_after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise MeasurementError(f"no edge after {time:g} s")
    return float(later[0])


def divider_latency(session, ring_hz, vreg, ratio=16):
    """Delay from the first ring edge after hold falls to the first divided edge, and the next period."""
    vdd = session.corner.vdd
    period = 1.0 / ring_hz
    edge = 0.15 * period
    release = 20 * period + 0.3 * period
    levels = "\n".join(f"V{name} {name} 0 {vdd * bit:g}"
                        for name, bit in zip(["n4", "n3", "n2", "n1", "n0"], ratio_bits(ratio)))
    body = f"""
Vdd vdd 0 {vdd:g}
Vreg vreg 0 {vreg:g}
Vring ring 0 PULSE(0 {vreg:g} 0 {edge:g} {edge:g} {period / 2 - edge:g} {period:g})
Vhold hold 0 PWL(0 {vdd:g} {release:g} {vdd:g} {release + 100e-12:g} 0)
{levels}
Xlevelshift vdd 0 vreg ring div_in levelshift
Xdivider vdd 0 n4 n3 n2 n1 n0 hold div_in div divider
Cpfd div 0 10f
.options method=trap
.control
set num_threads=1
set numdgt=12
tran {period / 50:g} {release + 2.5 * ratio * period:g} 0 {period / 50:g}
wrdata latency.txt v(ring) v(div)
.endc
"""
    session.run("latency", body)
    t, (ring, div) = read_wrdata(session.workdir / "latency.txt")
    ring_edge = first_edge_after(crossings(t, ring, vreg / 2), release)
    div_edges = crossings(t, div, vdd / 2)
    div_edges = div_edges[div_edges > release]
    if div_edges.size < 2:
        raise MeasurementError("the divider gave fewer than two edges after hold")
    return float(div_edges[0] - ring_edge), float(div_edges[1] - div_edges[0])


def run(session, band, ring_hz, vmid, ratio=16):
    """Start the loop in band at about a 1 ns error and measure it; ring_hz is that band's rate at V_mid."""
    vdd = session.corner.vdd
    step = 1.0 / (50.0 * ratio * REFERENCE_HZ)
    ring_period = 1.0 / ring_hz

    # HOLD RELEASE FOR A 1 NS START ERROR
    # The ring's phase at release is unknown here, so the first divided edge lands within half a
    # ring period of the aim; the run reports the error it actually started from.
    latency, first_period = divider_latency(session, ring_hz, vmid, ratio)
    if abs(first_period * ring_hz - ratio) > 0.01 * ratio:
        raise MeasurementError(f"divider gave {first_period * ring_hz:.2f} ring periods, not {ratio}")
    ref_edge = SOURCE_DELAY + START_CYCLES * PERIOD + REFERENCE_BUFFER_DELAY
    hold_release = ref_edge + START_ERROR - latency - 0.5 * ring_period
    preset_release = ref_edge + 17.5e-9
    stop = preset_release + SETTLE + WINDOW

    # WHOLE RUN
    body = deck_body(vdd, band, ratio, hold_release, preset_release, stop, step, PROBES)
    session.run("loop", body, timeout=3300)
    t, (ref, div, out, supply, vctrl, vreg, vmid_wave, vp) = read_wrdata(session.workdir / "loop.txt")

    ref_edges = crossings(t, ref, vdd / 2)
    div_edges = crossings(t, div, vdd / 2)
    first_div = first_edge_after(div_edges, hold_release)
    start_ref = ref_edges[np.argmin(np.abs(ref_edges - first_div))]
    measure_from = stop - WINDOW
    figures = lock_figures(ref_edges[ref_edges >= measure_from], div_edges[div_edges >= measure_from - PERIOD])
    figures["start_error_ns"] = float(first_div - start_ref) * 1e9
    figures["spur_dbc"] = spur_dbc(t, out, ratio * REFERENCE_HZ, REFERENCE_HZ, measure_from, stop)
    figures["power_mw"] = average_power_mw(t, -supply, vdd, measure_from, stop)
    inside = t >= measure_from
    figures["vctrl_v"] = float(np.mean(vctrl[inside]))
    figures["vmid_v"] = float(np.mean(vmid_wave[inside]))
    figures["vreg_v"] = float(np.mean(vreg[inside]))
    figures["vctrl_ripple_mv"] = float(np.ptp(vctrl[inside])) * 1e3
    figures["clk_out_mhz"] = frequency(t, out, vdd / 2, after=measure_from) / 1e6
    np.savez_compressed(session.workdir / "loop_waves.npz", t=t, ref=ref, div=div, out=out,
                        vctrl=vctrl, vreg=vreg, vmid=vmid_wave, vp=vp)
    return figures

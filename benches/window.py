"""Window comparator bench: trip points, trip error, hysteresis and V_mid."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.sim import Session, corner_from_env, read_wrdata
from aitra.waveform import MeasurementError

# DESIGN VALUES
REFERENCE_PERIOD = 20e-9
WINDOW_CAP_SIDE_UM = 16.59  # C_w, square cap_mim_m3_1
UNIT_CAP_SIDE_UM = 2.0  # C_off, one of the four units of C_in
MIRROR_RATIO = 0.25  # iwin to each window source
STEP_RATIO = 0.25  # C_off / C_in
ICP_TT_UA = 32.0  # the charge pump at tt, 27 C (detector bench)
OVERDRIVE_TT_V = 0.887  # vmid minus the replica's threshold at tt, 27 C

# SWEEP
STEP_MV = 0.1
SPAN_MV = 3.0
SETTLE_CYCLES = 60
TEMPERATURES = (-40.0, 27.0, 125.0)


def nominal_window_mv(iwin_ua, window_cap_f, unit_cap_f, period=REFERENCE_PERIOD):
    """Design half-width: iwin/4 drawn through C_w and two C_off once a period, scaled by C_off/C_in."""
    if min(iwin_ua, window_cap_f, unit_cap_f, period) <= 0:
        raise MeasurementError("window current, capacitors and period must be positive")
    step = MIRROR_RATIO * iwin_ua * 1e-6 * period / (window_cap_f + 2 * unit_cap_f)
    return STEP_RATIO * step * 1e3


def trip_band(levels, flags):
    """Levels of the first and the last change of state in one sweep.

    Near its trip point the comparator may decide either way for a few cycles; the band
    between the first and the last change is kept rather than hidden, and a comparator
    still changing at the end of the sweep gives a band that reaches the end.
    """
    levels = np.asarray(levels, dtype=float)
    flags = np.asarray(flags)
    if levels.ndim != 1 or levels.shape != flags.shape or levels.size < 3:
        raise MeasurementError("levels and flags must be equal 1-D arrays of 3 or more cycles")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(flags, (0, 1))):
        raise MeasurementError("levels must be finite and flags 0 or 1")
    changes = np.nonzero(flags[1:] != flags[:-1])[0]
    if changes.size == 0:
        raise MeasurementError("the comparator never switched in the sweep")
    first, last = changes[0], changes[-1]
    return (0.5 * (levels[first] + levels[first + 1]), 0.5 * (levels[last] + levels[last + 1]))


def window_figures(hi_up, hi_down, lo_down, lo_up, nominal_mv):
    """Trip points, half-width, worst trip error, hysteresis and dither band, all in mV.

    Each argument is the (first, last) band of one sweep; the hi trips lie above vmid and
    the lo trips below it.
    """
    hi_up, hi_down, lo_down, lo_up = (np.asarray(band, dtype=float) for band in
                                      (hi_up, hi_down, lo_down, lo_up))
    window_hi = float(np.mean(np.concatenate([hi_up, hi_down])))
    window_lo = float(np.mean(np.concatenate([lo_down, lo_up])))
    errors = np.concatenate([np.abs(hi_up - nominal_mv), np.abs(hi_down - nominal_mv),
                             np.abs(-lo_down - nominal_mv), np.abs(-lo_up - nominal_mv)])
    bands = [hi_up, hi_down, lo_down, lo_up]
    return {
        "window_hi_mv": window_hi,
        "window_lo_mv": window_lo,
        "window_half_mv": 0.5 * (window_hi - window_lo),
        "trip_error_mv": float(errors.max()),
        "hysteresis_mv": float(max(abs(hi_up.mean() - hi_down.mean()), abs(lo_up.mean() - lo_down.mean()))),
        "dither_mv": float(max(abs(band[1] - band[0]) for band in bands)),
    }


def sample_cycles(t, wave, times):
    if times.max() > t[-1] or times.min() < t[0]:
        raise MeasurementError("sample time outside the waveform")
    return np.interp(times, t, wave)


def flags_at(t, wave, times, vdd):
    values = sample_cycles(t, wave, times)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise MeasurementError("comparator output between the rails at a sample")
    return (values > 0.5 * vdd).astype(int)


# DECKS
def ref_source(vdd, start):
    return f"""
Vrefsrc refsrc 0 PULSE(0 {vdd:g} {start:g} 200p 200p 9.8n 20n)
Rref refsrc refin 50
XBN1 refmid refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 ref refmid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 ref refmid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def bias_deck(vdd, iwin_ua):
    return f"""
Vdd vdd 0 {vdd:g}
Vpd pd 0 PWL(0 {vdd:g} 20n {vdd:g} 20.2n 0)
{ref_source(vdd, 1e-9)}
Vvctrl vctrl 0 1.4
Iwin vdd iwin {iwin_ua:g}u
Xwin vdd 0 pd ref vctrl vmid iwin hi lo wincomp
Ithr 0 gth 0.5u
XTH gth gth 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.6 ps=1.6
Vcw cw 0 DC 0 AC 1
XCW cw 0 sky130_fd_pr__cap_mim_m3_1 w={WINDOW_CAP_SIDE_UM} l={WINDOW_CAP_SIDE_UM}
Vcu cu 0 DC 0 AC 1
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w={UNIT_CAP_SIDE_UM} l={UNIT_CAP_SIDE_UM}
.options method=trap
.control
set num_threads=1
tran 0.2n 1u
meas tran vmid avg v(vmid) from=800n to=1u
meas tran vth avg v(gth) from=800n to=1u
echo vmid_v = $&vmid
echo vth_v = $&vth
ac lin 1 1meg 1meg
let cw = abs(imag(i(vcw)))/(2*pi*1e6)
let cu = abs(imag(i(vcu)))/(2*pi*1e6)
echo cw = $&cw
echo cu = $&cu
.endc
"""


def sweep_deck(vdd, iwin_ua, levels_mv, data):
    points = [f"0 {levels_mv[0] * 1e-3:.6e}"]
    for k in range(1, len(levels_mv)):
        start = k * REFERENCE_PERIOD + 13e-9
        points.append(f"{start:.4e} {levels_mv[k - 1] * 1e-3:.6e}")
        points.append(f"{start + 0.5e-9:.4e} {levels_mv[k] * 1e-3:.6e}")
    stop = len(levels_mv) * REFERENCE_PERIOD + 18e-9
    return f"""
Vdd vdd 0 {vdd:g}
Vpd pd 0 PWL(0 {vdd:g} 20n {vdd:g} 20.2n 0)
{ref_source(vdd, 0.0)}
Iwin vdd iwin {iwin_ua:g}u
Evmid vmidcopy 0 vmid 0 1
Vstep vctrlsrc vmidcopy PWL({' '.join(points)})
Rvctrl vctrlsrc vctrl 200
Cvctrl vctrl 0 1p
Xwin vdd 0 pd ref vctrl vmid iwin hi lo wincomp
.options method=trap
.control
set num_threads=1
tran 0.2n {stop:.4e}
wrdata {data} v(vctrl) v(vmid) v(hi) v(lo)
.endc
"""


def bias(session, iwin_ua):
    vdd = session.corner.vdd
    figures = session.run("window_bias", bias_deck(vdd, iwin_ua))
    for name in ("vmid_v", "vth_v", "cw", "cu"):
        if name not in figures:
            raise MeasurementError(f"window bias run gave no {name}")
    if not 1.0 < figures["vmid_v"] < 1.7:
        raise MeasurementError(f"vmid {figures['vmid_v']:.3f} V: the bias did not start")
    return figures


def sweep_levels(nominal_mv):
    ramp = np.arange(-SPAN_MV, SPAN_MV + STEP_MV / 2, STEP_MV)
    settle = np.zeros(SETTLE_CYCLES)
    hi_up = nominal_mv + ramp
    hi_down = hi_up[::-1]
    lo_down = -nominal_mv - ramp
    lo_up = lo_down[::-1]
    return settle, [hi_up, hi_down, lo_down, lo_up]


def measure(session, iwin_ua=None):
    vdd = session.corner.vdd
    first = bias(session, iwin_ua or ICP_TT_UA / 4)
    if iwin_ua is None:
        overdrive = first["vmid_v"] - first["vth_v"]
        iwin_ua = ICP_TT_UA / 4 * overdrive / OVERDRIVE_TT_V
    nominal = nominal_window_mv(iwin_ua, first["cw"], first["cu"])

    settle, sweeps = sweep_levels(nominal)
    levels = np.concatenate([settle] + sweeps)
    data = session.workdir / "window_sweep.data"
    if data.exists():
        data.unlink()
    session.run("window_sweep", sweep_deck(vdd, iwin_ua, levels, data))
    t, (vctrl, vmid, hi, lo) = read_wrdata(data)
    keep = np.append(np.diff(t) > 0, True)  # ngspice repeats a time point at some breakpoints
    t, vctrl, vmid, hi, lo = t[keep], vctrl[keep], vmid[keep], hi[keep], lo[keep]

    # per-cycle decision: level just before the falling reference edge that follows the update
    cycles = np.arange(1, levels.size + 1)
    decide = cycles * REFERENCE_PERIOD + 9.5e-9
    read = cycles * REFERENCE_PERIOD + 16e-9
    measured = (sample_cycles(t, vctrl, decide) - sample_cycles(t, vmid, decide)) * 1e3
    hi_flags = flags_at(t, hi, read, vdd)
    lo_flags = flags_at(t, lo, read, vdd)

    trips = []
    start = settle.size
    for sweep, flags in zip(sweeps, (hi_flags, hi_flags, lo_flags, lo_flags)):
        span = slice(start, start + sweep.size)
        trips.append(trip_band(measured[span], flags[span]))
        start += sweep.size

    figures = window_figures(*trips, nominal)
    figures["window_nominal_mv"] = nominal
    figures["iwin_ua"] = float(iwin_ua)
    figures["vmid_v"] = float(np.mean(vmid[t > SETTLE_CYCLES * REFERENCE_PERIOD]))

    # V_mid across the temperature range at this corner's process and supply
    for temp in TEMPERATURES:
        body = bias_deck(vdd, iwin_ua)
        value = session.run(f"window_bias_{temp:g}c", body, temp=temp).get("vmid_v")
        if value is None:
            raise MeasurementError(f"no vmid at {temp:g} C")
        figures[f"vmid_{'m' if temp < 0 else ''}{abs(temp):g}c_v"] = value
    return figures


if __name__ == "__main__":
    corner = corner_from_env()
    session = Session(workdir=Path(__file__).resolve().parent.parent / "build" / "window" / corner.name,
                      corner=corner, cells=["wincomp"])
    iwin = os.environ.get("AITRA_IWIN_UA")
    for name, value in measure(session, float(iwin) if iwin else None).items():
        print(f"{name} = {value:.6g}")

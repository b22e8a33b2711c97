"""Reference buffer and phase-frequency detector bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.sim import ROOT, Session, corner_from_env, read_wrdata
from aitra.waveform import MeasurementError, crossings

# BENCH
PERIOD = 20e-9
EDGE = 200e-12
SOURCE_OHMS = 50
FIRST_EDGE = 10e-9
REF_LOAD = 100e-15  # pump, filter and comparators beside the detector
REF_ON_LOAD = 30e-15  # logic clock and output buffer reference path
SWITCH_LOAD = 5e-15  # pump input inverters, used when the pump netlist is absent
PUMP_VREG = 1.4
PUMP_IWIN = 0.6
TEMPERATURES = (-40.0, 125.0)

# SWEEPS
# The first swept cycle sits at zero error and gives the reset pulse and the offset.
DUTY_CYCLES = 6
PD_CYCLES = 6
WARMUP_CYCLES = 2
ERRORS_NS = (0.0, -3.0, -2.0, -1.0, -0.5, -0.2, -0.1, -0.05, -0.02, -0.01,
             0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 3.0)
GAIN_FROM_NS = 0.5


# MEASUREMENTS
def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop."""
    if not stop > start:
        raise MeasurementError("window must have stop after start")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or start < t[0] or stop > t[-1]:
        raise MeasurementError("window lies outside the waveform")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    events = sorted([(x, 1) for x in rises if start < x < stop] + [(x, 0) for x in falls if start < x < stop])
    high = np.interp(start, t, v) > level
    since = start
    total = 0.0
    for when, rising in events:
        if rising == high:
            raise MeasurementError("edges out of order in the window")
        if high:
            total += when - since
        high = bool(rising)
        since = when
    if high:
        total += stop - since
    return total


def overlap_time(t, a, b, level, start, stop):
    """Time that a and b are both above level; the detector's reset pulse."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape:
        raise MeasurementError("waveforms differ in length")
    return high_time(t, np.minimum(a, b), level, start, stop)


def net_width(t, up, dn, level, start, stop):
    """up high time minus dn high time in one detector cycle."""
    return high_time(t, up, level, start, stop) - high_time(t, dn, level, start, stop)


def input_error(t, ref, div, level, start, stop):
    """e at the detector inputs: div rising edge minus ref rising edge, one of each in the window."""
    ref_edges = crossings(t, ref, level, "rise")
    div_edges = crossings(t, div, level, "rise")
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    div_edges = div_edges[(div_edges > start) & (div_edges < stop)]
    if ref_edges.size != 1 or div_edges.size != 1:
        raise MeasurementError(f"{ref_edges.size} ref and {div_edges.size} div edges in one cycle")
    return float(div_edges[0] - ref_edges[0])


def rising_edges(t, v, level, start, stop):
    edges = crossings(t, v, level, "rise")
    return int(np.sum((edges > start) & (edges < stop)))


def transfer_fit(errors, nets, from_error=GAIN_FROM_NS * 1e-9):
    """Slope and offset of net width against error, fitted where |e| >= from_error."""
    errors, nets = _checked_transfer(errors, nets)
    use = np.abs(errors) >= from_error
    if np.sum(errors[use] > 0) < 1 or np.sum(errors[use] < 0) < 1:
        raise MeasurementError("the fit needs errors of both signs")
    slope, offset = np.polyfit(errors[use], nets[use], 1)
    return float(slope), float(offset)


def dead_zone(errors, nets, share=0.5):
    """Largest |e| whose net width has the wrong sign or less than share of e; 0 when none."""
    errors, nets = _checked_transfer(errors, nets)
    worst = 0.0
    for error, net in zip(errors, nets):
        if error != 0 and net * np.sign(error) < share * abs(error):
            worst = max(worst, abs(error))
    return worst


def _checked_transfer(errors, nets):
    errors = np.asarray(errors, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if errors.ndim != 1 or errors.shape != nets.shape or np.sum(errors != 0) < 3:
        raise MeasurementError("errors and nets must be equal 1-D arrays with 3 or more nonzero errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(nets))):
        raise MeasurementError("transfer holds a non-finite point")
    return errors, nets


# DECKS
def _reference_source(name, node, vdd, delay):
    return (f"V{name} {name}_src 0 PULSE(0 {vdd:g} {delay:g} {EDGE:g} {EDGE:g} "
            f"{PERIOD / 2 - EDGE:g} {PERIOD:g})\n"
            f"R{name} {name}_src {node} {SOURCE_OHMS}\n")


def _divided_source(vdd, errors):
    """PWL through 50 ohm, one rising edge a cycle at the reference edge plus e."""
    points = [(0.0, 0.0)]
    for k, error in enumerate(errors):
        rise = FIRST_EDGE + k * PERIOD + error
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    text = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    return f"Vdiv div_src 0 PWL({text})\nRdiv div_src div_in {SOURCE_OHMS}\n"


def _detector_load(session, vdd):
    if (ROOT / "spice" / "chargepump.sp").exists() and "chargepump" in session.netlist.read_text():
        return (f"Vpump_vreg pump_vreg 0 {PUMP_VREG}\nVpump_vp pump_vp 0 {PUMP_VREG}\n"
                f"Vpump_iwin pump_iwin 0 {PUMP_IWIN}\n"
                "Xpump vdd 0 0 ref pump_vreg up dn pump_vp pump_iwin chargepump\n")
    return f"Cup up 0 {SWITCH_LOAD:g}\nCdn dn 0 {SWITCH_LOAD:g}\n"


def reference_run(session, temp):
    vdd = session.corner.vdd
    pd_at = FIRST_EDGE + (DUTY_CYCLES + 1) * PERIOD + 0.6 * PERIOD
    stop = pd_at + (PD_CYCLES + 1.5) * PERIOD
    body = f"""
Vdd vdd 0 {vdd:g}
{_reference_source("ref", "ref_in", vdd, FIRST_EDGE - EDGE / 2)}
Vpd pd 0 PWL(0 0 {pd_at:g} 0 {pd_at + 100e-12:g} {vdd:g})
Xbuf vdd 0 pd ref_in ref ref_on refbuf
Xpfd vdd 0 ref ref up dn pfd
Cref ref 0 {REF_LOAD:g}
Cref_on ref_on 0 {REF_ON_LOAD:g}
Cup up 0 {SWITCH_LOAD:g}
Cdn dn 0 {SWITCH_LOAD:g}
.options method=trap
.control
set num_threads=1
set numdgt=12
tran 20p {stop:g} 0 100p
wrdata {session.workdir}/refbuf_{temp:g}.txt v(ref_in) v(ref) v(ref_on)
echo "reference_run = 1"
.endc
"""
    name = f"refbuf_{temp:g}"
    if session.run(name, body, temp=temp).get("reference_run") != 1:
        raise MeasurementError(f"{name} did not finish")
    t, (ref_in, ref, ref_on) = read_wrdata(session.workdir / f"{name}.txt")
    level = vdd / 2
    start = FIRST_EDGE + PERIOD / 4
    stop_duty = start + DUTY_CYCLES * PERIOD
    duty = high_time(t, ref, level, start, stop_duty) / (stop_duty - start)
    inputs = crossings(t, ref_in, level, "rise")
    outputs = crossings(t, ref, level, "rise")
    inputs = inputs[(inputs > start) & (inputs < stop_duty)]
    outputs = outputs[(outputs > start) & (outputs < stop_duty + PERIOD / 4)]
    if inputs.size != DUTY_CYCLES or outputs.size != DUTY_CYCLES:
        raise MeasurementError(f"{name}: {inputs.size} input and {outputs.size} output edges")
    quiet = pd_at + PERIOD
    return {
        "duty_pct": 100.0 * duty,
        "delay_ps": float(np.mean(outputs - inputs)) * 1e12,
        "ref_on_edges": rising_edges(t, ref_on, level, quiet, quiet + PD_CYCLES * PERIOD),
        "ref_edges": int(np.sum(crossings(t, ref, level, "both") > quiet)),
    }


def leakage_run(session):
    """Reference buffer supply current in power-down with the reference stopped, worst input level."""
    vdd = session.corner.vdd
    body = f"""
Vdd vdd 0 {vdd:g}
Vin ref_in 0 0
Vpd pd 0 {vdd:g}
Xbuf vdd 0 pd ref_in ref ref_on refbuf
.control
set num_threads=1
set numdgt=12
op
let leak_low = -i(Vdd)
print leak_low
alter Vin dc = {vdd:g}
op
let leak_high = -i(Vdd)
print leak_high
.endc
"""
    figures = session.run("refbuf_leakage", body)
    if "leak_low" not in figures or "leak_high" not in figures:
        raise MeasurementError("refbuf_leakage printed no current")
    return max(figures["leak_low"], figures["leak_high"])


def detector_run(session):
    vdd = session.corner.vdd
    errors = [0.0] * WARMUP_CYCLES + [e * 1e-9 for e in ERRORS_NS]
    stop = FIRST_EDGE + len(errors) * PERIOD
    body = f"""
Vdd vdd 0 {vdd:g}
{_reference_source("ref", "ref_in", vdd, FIRST_EDGE - EDGE / 2)}
{_divided_source(vdd, [e - EDGE / 2 for e in errors])}
Xbuf vdd 0 0 ref_in ref ref_on refbuf
Xbuf_div vdd 0 0 div_in div div_on refbuf
Xpfd vdd 0 ref div up dn pfd
Cref ref 0 {REF_LOAD:g}
Cref_on ref_on 0 {REF_ON_LOAD:g}
Cdiv div 0 {REF_LOAD:g}
Cdiv_on div_on 0 {REF_ON_LOAD:g}
{_detector_load(session, vdd)}
.options method=trap trtol=1
.control
set num_threads=1
set numdgt=12
tran 10p {stop:g} 0 50p
wrdata {session.workdir}/pfd.txt v(ref) v(div) v(up) v(dn)
echo "detector_run = 1"
.endc
"""
    if session.run("pfd", body).get("detector_run") != 1:
        raise MeasurementError("pfd did not finish")
    t, (ref, div, up, dn) = read_wrdata(session.workdir / "pfd.txt")
    level = vdd / 2
    nets, resets, actual = [], [], []
    for k in range(len(errors)):
        start = FIRST_EDGE + k * PERIOD - 0.3 * PERIOD
        stop_cycle = start + 0.6 * PERIOD
        actual.append(input_error(t, ref, div, level, start, stop_cycle))
        nets.append(net_width(t, up, dn, level, start, stop_cycle))
        resets.append(overlap_time(t, up, dn, level, start, stop_cycle))
    zero = WARMUP_CYCLES
    measured = np.array(nets[zero + 1:])
    swept = np.array(actual[zero + 1:])
    slope, offset = transfer_fit(swept, measured)
    if resets[zero] <= 0:
        raise MeasurementError("no reset pulse at zero error")
    return {
        "pfd_reset_ps": resets[zero] * 1e12,
        "pfd_offset_ps": (nets[zero] - actual[zero]) * 1e12,
        "pfd_gain": slope,
        "pfd_fit_offset_ps": offset * 1e12,
        "pfd_deadzone_ps": dead_zone(swept, measured) * 1e12,
        "pfd_transfer": list(zip(swept * 1e9, measured * 1e9)),
    }


def measure(session):
    temps = [session.corner.temp] + [x for x in TEMPERATURES if x != session.corner.temp]
    runs = {temp: reference_run(session, temp) for temp in temps}
    corner = runs[session.corner.temp]
    worst_duty = max((run["duty_pct"] for run in runs.values()), key=lambda duty: abs(duty - 50.0))
    detector = detector_run(session)
    detector.pop("pfd_transfer")
    leakage = leakage_run(session)
    return {
        "ref_duty_pct": corner["duty_pct"],
        "ref_duty_worst_pct": worst_duty,
        "ref_delay_ps": corner["delay_ps"],
        "ref_on_edges_in_pd": float(corner["ref_on_edges"]),
        "ref_edges_in_pd": float(max(run["ref_edges"] for run in runs.values())),
        "ref_pd_leak_na": leakage * 1e9,
        **detector,
    }


if __name__ == "__main__":
    corner = corner_from_env()
    cells = ["refbuf", "pfd"] + (["chargepump"] if (ROOT / "spice" / "chargepump.sp").exists() else [])
    figures = measure(Session(workdir=ROOT / "build" / "edges" / corner.name, corner=corner, cells=cells))
    for name, value in figures.items():
        print(f"{name} = {value:g}")

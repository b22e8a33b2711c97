"""Level shifter and divider bench: division counts over ratio, frequency and temperature."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.sim import ROOT, Session, corner_from_env, read_wrdata
from aitra.waveform import MeasurementError, crossings, duty_cycle

# BENCH
RATIOS = (12, 13, 14, 15, 16)
FREQUENCIES_MHZ = (400.0, 600.0, 800.0, 1000.0, 1200.0)
TEMPERATURES = (-40.0, 125.0)
VREG = 1.3  # least swing into the shifter
VREG_SPAN = (1.3, 1.4, 1.5)
EDGE_SHARE = 0.25  # source rise and fall as a share of the period
RING_LOAD = 10e-15  # band capacitors' share seen at the tap and the output buffer
DIV_LOAD = 10e-15  # detector input and route
HOLD_CYCLES = 12  # the twisted-ring counter fills with ones in 8 clocks
DIVISIONS_PER_STEP = 5
SETTLE = 2e-9  # skip div edges this soon after a frequency step
MIN_PAIRS = 3
STEPS_PER_CYCLE = 25
DUTY_MHZ = 800.0
DUTY_CYCLES = 24
WORKERS = 2


# MEASUREMENTS
def division_counts(clock_edges, div_edges):
    """Clock edges in each interval between consecutive div edges, (d_i, d_i+1]."""
    clock_edges = _edges(clock_edges)
    div_edges = _edges(div_edges)
    if div_edges.size < 2:
        raise MeasurementError("fewer than two div edges")
    counts = np.searchsorted(clock_edges, div_edges[1:], side="right") - \
        np.searchsorted(clock_edges, div_edges[:-1], side="right")
    return counts.astype(int)


def segment_miscounts(clock_edges, div_edges, ratio, start, stop, min_pairs=MIN_PAIRS):
    """Wrong divisions among the div periods inside a segment, plus any periods missing."""
    if ratio < 1 or not stop > start:
        raise MeasurementError("ratio must be positive and the segment must have stop after start")
    div_edges = _edges(div_edges)
    inside = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if inside.size < 2:
        return max(min_pairs, 1)
    counts = division_counts(clock_edges, inside)
    return int(np.sum(counts != ratio)) + max(0, min_pairs - counts.size)


def edge_delays(clock_edges, div_edges):
    """Time from each div edge back to the latest clock edge before it."""
    clock_edges = _edges(clock_edges)
    div_edges = _edges(div_edges)
    index = np.searchsorted(clock_edges, div_edges, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("a div edge comes before every clock edge")
    return div_edges - clock_edges[index]


def clean_limit(frequencies, miscounts):
    """Highest frequency below which every frequency tried divided correctly; 0 when the lowest failed."""
    frequencies = np.asarray(frequencies, dtype=float)
    miscounts = np.asarray(miscounts)
    if frequencies.ndim != 1 or frequencies.shape != miscounts.shape or frequencies.size == 0:
        raise MeasurementError("frequencies and miscounts must be equal 1-D arrays")
    order = np.argsort(frequencies)
    limit = 0.0
    for frequency, count in zip(frequencies[order], miscounts[order]):
        if count:
            break
        limit = frequency
    return float(limit)


def _edges(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError("edges must be a finite 1-D array")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError("edges must rise strictly")
    return values


# DECKS
def ring_source(vreg, segments, hold_cycles):
    """PWL for the ring-like driver: trapezoids from 0 to vreg, given as (frequency, cycles) steps."""
    points = [(0.0, 0.0)]
    now = 0.0
    bounds = []
    first = True
    for frequency, cycles in segments:
        period = 1.0 / frequency
        edge = EDGE_SHARE * period
        if first:
            cycles += hold_cycles
            first = False
        bounds.append(now)
        for _ in range(int(cycles)):
            points += [(now + 1e-12, 0.0), (now + edge, vreg), (now + period / 2, vreg),
                       (now + period / 2 + edge, 0.0)]
            now += period
        points.append((now, 0.0))
    bounds.append(now)
    return " ".join(f"{time:.7g} {value:g}" for time, value in points[1:]), bounds


def _driver(vreg_node):
    # a ring stage at twice minimum length, driving the tap the way the ring does
    return (f"Xdrv_p ring src {vreg_node} {vreg_node} sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1\n"
            "Xdrv_n ring src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1\n"
            f"Cring ring 0 {RING_LOAD:g}\n")


def _bits(ratio, vdd):
    return "\n".join(f"Vn{k} n{k} 0 {vdd * ((ratio >> k) & 1):g}" for k in range(5))


def count_run(session, ratio, temp, frequencies_mhz):
    vdd = session.corner.vdd
    segments = [(f * 1e6, DIVISIONS_PER_STEP * ratio) for f in frequencies_mhz]
    pwl, bounds = ring_source(VREG, segments, HOLD_CYCLES)
    hold_off = HOLD_CYCLES / segments[0][0]
    fastest = 1.0 / (max(frequencies_mhz) * 1e6)
    step = fastest / STEPS_PER_CYCLE
    name = f"divide_{ratio}_{temp:g}"
    body = f"""
Vdd vdd 0 {vdd:g}
Vreg vreg 0 {VREG:g}
Vsrc src 0 PWL({pwl})
{_driver("vreg")}
Vhold hold 0 PWL(0 {vdd:g} {hold_off:g} {vdd:g} {hold_off + 100e-12:g} 0)
{_bits(ratio, vdd)}
Xls vdd 0 vreg ring div_in levelshift
Xdiv vdd 0 n4 n3 n2 n1 n0 hold div_in div divider
Cdiv div 0 {DIV_LOAD:g}
.options method=trap
.control
set num_threads=1
set numdgt=12
tran {step:.4g} {bounds[-1]:.6g} 0 {step:.4g}
wrdata {session.workdir}/{name}.txt v(ring) v(div_in) v(div)
echo "count_run = 1"
.endc
"""
    if session.run(name, body, temp=temp).get("count_run") != 1:
        raise MeasurementError(f"{name} did not finish")
    t, (ring, div_in, div) = read_wrdata(session.workdir / f"{name}.txt")
    clock = crossings(t, ring, VREG / 2, "rise")
    shifted = crossings(t, div_in, vdd / 2, "rise")
    edges = crossings(t, div, vdd / 2, "rise")
    if np.any(edges < hold_off):
        raise MeasurementError(f"{name}: div rose while held")
    miscounts, delays = [], {}
    for k, frequency in enumerate(frequencies_mhz):
        start = max(bounds[k], hold_off) + SETTLE
        miscounts.append(segment_miscounts(clock, edges, ratio, start, bounds[k + 1]))
        inside = edges[(edges >= start) & (edges <= bounds[k + 1])]
        if inside.size and shifted.size:
            delays[frequency] = float(np.mean(edge_delays(shifted, inside)))
    return miscounts, delays


def duty_run(session, vreg):
    vdd = session.corner.vdd
    period = 1.0 / (DUTY_MHZ * 1e6)
    name = f"shift_duty_{vreg:g}"
    body = f"""
Vdd vdd 0 {vdd:g}
Vreg vreg 0 {vreg:g}
Vsrc src 0 PULSE(0 {vreg:g} 0 {EDGE_SHARE * period:g} {EDGE_SHARE * period:g} {(0.5 - EDGE_SHARE) * period:g} {period:g})
{_driver("vreg")}
Xls vdd 0 vreg ring div_in levelshift
Xdiv vdd 0 0 0 0 0 0 {vdd:g} div_in div divider
.options method=trap
.control
set num_threads=1
set numdgt=12
tran {period / 100:g} {DUTY_CYCLES * period:g} 0 {period / 100:g}
wrdata {session.workdir}/{name}.txt v(ring) v(div_in)
echo "duty_run = 1"
.endc
"""
    if session.run(name, body).get("duty_run") != 1:
        raise MeasurementError(f"{name} did not finish")
    t, (ring, div_in) = read_wrdata(session.workdir / f"{name}.txt")
    after = 6 * period
    return 100.0 * duty_cycle(t, div_in, vdd / 2, after), 100.0 * duty_cycle(t, ring, vreg / 2, after)


def measure(session, fmax_mhz=1400.0):
    frequencies = sorted({f for f in FREQUENCIES_MHZ if f < fmax_mhz} | {float(fmax_mhz)})
    temps = [session.corner.temp] + [x for x in TEMPERATURES if x != session.corner.temp]
    jobs = [(ratio, temp) for temp in temps for ratio in RATIOS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: count_run(session, job[0], job[1], frequencies), jobs))
        duties = list(pool.map(lambda vreg: duty_run(session, vreg), VREG_SPAN))

    per_frequency = np.zeros(len(frequencies), dtype=int)
    for miscounts, _ in results:
        per_frequency += np.array(miscounts)
    delays = [result[1][DUTY_MHZ] for (ratio, temp), result in zip(jobs, results)
              if temp == session.corner.temp and DUTY_MHZ in result[1]]
    if len(delays) != len(RATIOS):
        raise MeasurementError("div delay missing for some ratio at the corner temperature")
    shifted = {vreg: duty for vreg, (duty, _) in zip(VREG_SPAN, duties)}
    return {
        "div_miscounts": float(per_frequency.sum()),
        "div_fmax_ok_mhz": clean_limit(frequencies, per_frequency),
        "div_fmax_tried_mhz": float(max(frequencies)),
        "div_delay_ps": 1e12 * float(np.mean(delays)),
        "div_delay_spread_ps": 1e12 * float(np.ptp(delays)),
        "ls_duty_pct": shifted[1.4],
        "ls_duty_worst_pct": max(shifted.values(), key=lambda duty: abs(duty - 50.0)),
        "ls_source_duty_pct": duties[VREG_SPAN.index(1.4)][1],
    }


if __name__ == "__main__":
    corner = corner_from_env()
    figures = measure(Session(workdir=ROOT / "build" / "edges" / f"divider_{corner.name}", corner=corner,
                              cells=["levelshift", "divider"]))
    for name, value in figures.items():
        print(f"{name} = {value:g}")

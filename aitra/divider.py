"""Level shifter and divider: division counts, edge delays and duty cycles, and their runs."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from aitra.sim import ROOT, pool_size, read_wrdata
from aitra.waveform import MeasurementError, crossings, duty_cycle

# BENCH
RATIOS = (12, 13, 14, 15, 16)
END_RATIOS = (12, 16)  # taps 6 and 8, the two ends of the count, at the other temperatures
FREQUENCIES_MHZ = (400.0, 800.0, 1200.0)
TEMPERATURES = (-40.0, 125.0)
VREG = 1.3  # least swing into the shifter
VREG_SPAN = (1.3, 1.4, 1.5)
HOLD_CYCLES = 12  # the twisted-ring counter fills with ones in 8 clocks
DIVISIONS_PER_STEP = 4  # four div edges a step give MIN_PAIRS whole divisions
SETTLE = 2e-9  # skip div edges this soon after a frequency step
MIN_PAIRS = 3
DUTY_MHZ = 800.0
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
DECK = ROOT / "benches" / "divider.sp"
SEGMENTS = 4
BOUNDS = tuple(f"bound{k}" for k in range(SEGMENTS + 1))


def segment_frequencies(fmax_mhz, frequencies_mhz=FREQUENCIES_MHZ, segments=SEGMENTS):
    """The deck's frequency steps: the bench's list below the ring's fastest band, that band last."""
    if not fmax_mhz > 0:
        raise MeasurementError("the fastest ring frequency must be positive")
    below = sorted(f for f in frequencies_mhz if f < fmax_mhz)[-(segments - 1):]
    steps = below + [float(fmax_mhz)]
    return steps + [steps[-1]] * (segments - len(steps))


def latch_started(figures, ratio, vdd):
    """Ratio latch equal to the ratio's bits, counter filled and div low by the end of the hold."""
    names = ("started_l4", "started_l1", "started_l0", "started_p1", "started_p2", "started_div_max")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"start-up figures missing: {', '.join(missing)}")
    bits = {"started_l4": (ratio >> 4) & 1, "started_l1": (ratio >> 1) & 1, "started_l0": ratio & 1}
    latched = all(abs(figures[name] - vdd * bit) < 0.1 * vdd for name, bit in bits.items())
    filled = figures["started_p1"] > 0.9 * vdd and figures["started_p2"] < 0.1 * vdd
    return latched and filled and figures["started_div_max"] < 0.1 * vdd


def deck_run(session, name, ratio, temp, frequencies_mhz, vreg=VREG, divisions=DIVISIONS_PER_STEP):
    vdd = session.corner.vdd
    params = {"vdd": vdd, "vreg": vreg, "ratio": ratio, "hold_cycles": HOLD_CYCLES, "divisions": divisions}
    params.update({f"f{k + 1}": f * 1e6 for k, f in enumerate(frequencies_mhz)})
    data = session.workdir / f"{name}.txt"
    if data.exists():
        data.unlink()
    figures = session.run_deck(name, DECK, params, temp=temp, outputs={"divider.txt": data.name})
    if figures.get("divider_run") != 1:
        raise MeasurementError(f"{name} did not finish")
    missing = [key for key in BOUNDS + ("release",) if key not in figures]
    if missing:
        raise MeasurementError(f"{name}: plan figures missing: {', '.join(missing)}")
    if not latch_started(figures, ratio, vdd):
        raise MeasurementError(f"{name}: ratio latch or counter did not start")
    t, waves = read_wrdata(data)
    return figures, t, waves


def count_run(session, ratio, temp, frequencies_mhz):
    vdd = session.corner.vdd
    name = f"divide_{ratio}_{temp:g}"
    figures, t, (ring, div_in, div) = deck_run(session, name, ratio, temp, frequencies_mhz)
    bounds = [figures[key] for key in BOUNDS]
    hold_off = figures["release"]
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
    name = f"shift_duty_{vreg:g}"
    figures, t, (ring, div_in, _) = deck_run(session, name, 16, None, [DUTY_MHZ] * SEGMENTS, vreg, divisions=1)
    after = figures["release"] + 6 / (DUTY_MHZ * 1e6)
    return 100.0 * duty_cycle(t, div_in, vdd / 2, after), 100.0 * duty_cycle(t, ring, vreg / 2, after)


def measure(session, fmax_mhz=1400.0):
    frequencies = segment_frequencies(fmax_mhz)
    temps = [session.corner.temp] + [x for x in TEMPERATURES if x != session.corner.temp]
    jobs = [(ratio, temp) for temp in temps for ratio in (RATIOS if temp == session.corner.temp else END_RATIOS)]
    with ThreadPoolExecutor(max_workers=pool_size(WORKERS)) as pool:
        results = list(pool.map(lambda job: count_run(session, job[0], job[1], frequencies), jobs))
        duties = list(pool.map(lambda vreg: duty_run(session, vreg), VREG_SPAN))

    distinct = sorted(set(frequencies))
    per_frequency = np.zeros(len(distinct), dtype=int)
    for miscounts, _ in results:
        for frequency, count in zip(frequencies, miscounts):
            per_frequency[distinct.index(frequency)] += count
    delays = [result[1][DUTY_MHZ] for (ratio, temp), result in zip(jobs, results)
              if temp == session.corner.temp and DUTY_MHZ in result[1]]
    if len(delays) != len(RATIOS):
        raise MeasurementError("div delay missing for some ratio at the corner temperature")
    shifted = {vreg: duty for vreg, (duty, _) in zip(VREG_SPAN, duties)}
    return {
        "div_miscounts": float(per_frequency.sum()),
        "div_fmax_ok_mhz": clean_limit(distinct, per_frequency),
        "div_fmax_tried_mhz": float(max(distinct)),
        "div_delay_ps": 1e12 * float(np.mean(delays)),
        "div_delay_spread_ps": 1e12 * float(np.ptp(delays)),
        "ls_duty_pct": shifted[1.4],
        "ls_duty_worst_pct": max(shifted.values(), key=lambda duty: abs(duty - 50.0)),
        "ls_source_duty_pct": duties[VREG_SPAN.index(1.4)][1],
    }


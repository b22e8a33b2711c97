"""Each block's shortest bench at the crossings of process, supply, temperature, resistors and capacitors."""

import argparse
import subprocess
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra import detector, divider, edges, outbuf, pump_window, regulator, ring, window
from aitra.sim import ROOT, Corner, Session

# CROSSINGS
CROSSINGS = (
    Corner("ss_cold", "ss", 1.71, -40.0, "typical", "typical"),
    Corner("ff_hot", "ff", 1.71, 125.0, "typical", "typical"),
    Corner("ss_low_rc", "ss", 1.71, 125.0, "low", "low"),
    Corner("ff_high_rc", "ff", 1.89, -40.0, "high", "high"),
)
RING_TOP_MHZ = 1300.0  # fastest band the divider and the buffer must follow
KPD_FLOOR = 14.0  # mV/ns, the project's Kpd row
DUTY_SPAN = 3.0  # reference duty cycle, percent either side of 50
PD_REF_CYCLES = 6


# RESULTS
class Row:
    def __init__(self, block, figure, value, limit, passed, note=""):
        self.block, self.figure, self.value = block, figure, value
        self.limit, self.passed, self.note = limit, passed, note

    def cells(self, crossing):
        value = "" if self.value is None else f"{self.value:.4g}"
        verdict = "pass" if self.passed else "fail"
        return [self.block, crossing, self.figure, value, self.limit, verdict + (f" ({self.note})" if self.note else "")]


def at_most(block, figure, value, limit):
    return Row(block, figure, value, f"≤ {limit:g}", value <= limit)


def at_least(block, figure, value, limit):
    return Row(block, figure, value, f"≥ {limit:g}", value >= limit)


def within(block, figure, value, low, high):
    return Row(block, figure, value, f"{low:g} to {high:g}", low <= value <= high)


# CHECKS
def reference_and_detector(session, context):
    run = edges.reference_run(session, session.corner.temp)
    pfd = edges.detector_run(session)
    return [
        within("refbuf", "duty cycle (%)", run["duty_pct"], 50 - DUTY_SPAN, 50 + DUTY_SPAN),
        at_most("refbuf", "ref edges in power-down", run["ref_edges"], 0),
        at_least("refbuf", "ref_on rising edges in power-down", run["ref_on_edges"], PD_REF_CYCLES - 1),
        at_most("pfd", "dead zone (ps)", pfd["pfd_deadzone_ps"], 0),
        within("pfd", "gain (net width over error)", pfd["pfd_gain"], 0.9, 1.1),
    ]


def window_centre(session, context):
    context["vmid"] = window.vmid_at(session, (session.corner.temp,))[session.corner.temp]
    return [within("wincomp", "V_mid (V)", context["vmid"], 1.0, 1.7)]


def detector_gain(session, context):
    vmid, temp = context["vmid"], session.corner.temp
    hold = pump_window.window_hold_start(session, vmid)
    kpd, _ = detector.kpd_step(session, "crossing_kpd", temp, vmid, hold)
    return [at_least("chargepump", "Kpd at V_mid (mV/ns)", kpd, KPD_FLOOR)]


def ring_ends(session, context):
    vmid, temp = context["vmid"], session.corner.temp
    bias = ring.regulator_bias(session, temp, vmid)
    rates = {}

    # one deck a code, because each deck sizes its runs from its first code's period
    for code in (0, 63):
        tag = f"crossing_ring_{code}"
        session.run(tag, ring.sweep_deck(session, [vmid], tag, False, codes=[code], bias=bias), temp=temp)
        rates[code] = ring.ring_run(session.workdir / f"{tag}_{code}_0.dat", vmid / 2)[0]
    fastest, slowest = rates[0], rates[63]
    context["ring_top_mhz"] = fastest
    return [at_least("vco", "code 0 at V_mid (MHz)", fastest, 800),
            at_most("vco", "code 63 at V_mid (MHz)", slowest, 600)]


def regulator_start(session, context):
    vdd, vmid = session.corner.vdd, context["vmid"]
    name = "crossing_regulator"
    deck = regulator.loop_deck(regulator.supply_ramp(vdd), f"VC vctrl 0 {vmid:.4f}", 0, vdd,
                               regulator.SETTLE, name)
    printed = session.run(name, deck)
    regulator.checked_start(printed, name)
    error = abs(printed["start_vreg"] - printed["start_vctrl"]) * 1e3
    return [at_most("regulator", "vreg minus vctrl after the start (mV)", error, 50)]


def window_trip(session, context):
    iwin_ua = pump_window.window_current(session, context.get("vmid"))
    cw, cu = window.capacitors(session)
    nominal = window.nominal_window_mv(iwin_ua, cw, cu)
    bands, _ = window.trip_search(session, iwin_ua, nominal)
    figures = window.window_figures(*bands, nominal)
    return [at_most("wincomp", "trip error at nominal (mV)", figures["trip_error_mv"], 1.5)]


def divider_counts(session, context):
    top = max(RING_TOP_MHZ, context.get("ring_top_mhz", 0.0))
    misses = 0
    frequencies = divider.segment_frequencies(top)
    for ratio in divider.END_RATIOS:
        counts, _ = divider.count_run(session, ratio, session.corner.temp, frequencies)
        misses += sum(counts)
    return [at_most("divider", f"miscounts, N = 12 and 16, to {top:.0f} MHz", misses, 0)]


def output_buffer(session, context):
    figures = outbuf.run(session, RING_TOP_MHZ * 1e6)
    label = f"{RING_TOP_MHZ:.0f}mhz"
    return [at_most("outbuf", f"runts at {RING_TOP_MHZ:.0f} MHz", figures[f"runt_count_{label}"], 0),
            at_most("outbuf", f"gated edges at {RING_TOP_MHZ:.0f} MHz", figures[f"gated_edges_{label}"], 0),
            at_most("outbuf", "bypass errors", figures[f"bypass_errors_{label}"], 0)]


# window_centre comes first: the detector, ring and regulator take their V_mid from it
CHECKS = (
    ("refbuf and pfd", reference_and_detector, ["refbuf", "pfd", "chargepump"]),
    ("V_mid", window_centre, ["wincomp"]),
    ("Kpd", detector_gain, ["refbuf", "pfd", "chargepump", "sampfilt", "wincomp"]),
    ("ring ends", ring_ends, ["regulator", "vco", "levelshift", "outbuf"]),
    ("regulator start", regulator_start, ["regulator", "vco"]),
    ("window trip", window_trip, ["chargepump", "wincomp"]),
    ("divider", divider_counts, ["levelshift", "divider"]),
    ("output buffer", output_buffer, ["outbuf"]),
)


def run_crossing(corner, folder, only=None):
    rows = []
    context = {}
    for title, check, cells in CHECKS:
        if only and title not in only and title != "V_mid":
            continue
        session = Session(workdir=folder / corner.name / check.__name__, corner=corner, cells=cells)
        started = time.time()
        try:
            rows += check(session, context)
        except Exception as error:  # a check that can't run is recorded as a failure
            detail = traceback.format_exception_only(type(error), error)[-1].strip()
            rows.append(Row(title, "run", None, "runs", False, detail[:160]))
        print(f"# {corner.name} {title}: {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    return rows


def table(results, commit, when):
    lines = [f"Run {when} on commit {commit}.", "",
             "| block | crossing | figure | value | row | result |", "|---|---|---|---|---|---|"]
    for crossing, rows in results:
        for row in rows:
            lines.append("| " + " | ".join(row.cells(crossing)) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", nargs="*", help="check titles to run, V_mid always")
    parser.add_argument("--crossing", nargs="*", help="crossing names to run")
    parser.add_argument("--table", type=Path, help="also write the markdown table here")
    parser.add_argument("--commit", help="commit of the circuits, for a run in an exported tree")
    parser.add_argument("--jobs", type=int, default=1,
                        help="crossings run side by side, each in its own folder and one ngspice run at a time")
    args = parser.parse_args()
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                           text=True).stdout.strip() or "unknown"
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    folder = ROOT / "build" / "crossings"
    chosen = [corner for corner in CROSSINGS if not args.crossing or corner.name in args.crossing]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = [pool.submit(run_crossing, corner, folder, args.only) for corner in chosen]
        results = [(corner.name, run.result()) for corner, run in zip(chosen, runs)]
    text = table(results, commit, when)
    print(text)
    if args.table:
        args.table.write_text(text)
    failed = sum(not row.passed for _, rows in results for row in rows)
    print(f"crossing_failures = {failed}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

"""Write doc/results.md and the results tables of the datasheet and the README from a sign-off run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

BEGIN = "<!-- Begin of the table written by doc/results.py: edits between these markers are lost. -->"
END = "<!-- End of the table written by doc/results.py. -->"
NOTES = "<!-- Notes written by hand: doc/results.py keeps everything below this line as it stands. -->"

# SOURCES
EXTRACTED = "extracted ring"
WHOLE = "extracted ring, other blocks schematic"
TRIPS = "schematic, ring core fitted to the extracted ring"
SCHEMATIC = "schematic"
MODEL = "model"

# The modes bench loads clk_out alone, so the power-down rows hold ref_on's stage but no logic clock load.
POWER_DOWN = "supply current in power-down, ref_on running with nothing on it outside the top"

# ROWS OF THE DATASHEET, IN ITS ORDER
ROWS = [
    ("Oscillator", [
        ("range_low", "slowest band at the lowest control voltage, worst over temperature", EXTRACTED),
        ("range_high", "fastest band at the highest control voltage, worst over temperature", EXTRACTED),
        ("band_step", "largest step between adjacent bands at V_mid", EXTRACTED),
        ("band_tuning", "least tuning of a band over the control range", EXTRACTED),
        ("band_overlap", "least overlap of adjacent bands", EXTRACTED),
        ("band_order", "adjacent bands out of frequency order", EXTRACTED),
        ("window_coverage", "largest gap in 600 to 800 MHz that no band reaches within the window", EXTRACTED),
        ("divider_range", "wrong divisions for N = 12 to 16 up to the ring's highest frequency", SCHEMATIC),
        ("regulator_rejection", "ring supply rejection at 1 MHz", SCHEMATIC),
        ("regulator_fitted_load", "vreg's step into the ring against the fitted ring load", SCHEMATIC),
    ]),
    ("Detector, filter and window", [
        ("kpd_min", "detector gain, lowest over temperature", SCHEMATIC),
        ("pump_mismatch", "up against down pump current", SCHEMATIC),
        ("filter_offset", "filter offset that the comparators can't see", SCHEMATIC),
        ("filter_reset_end", "end of the filter's reset after the rising reference edge", SCHEMATIC),
        ("vmid_preset_move", "move of vmid while preset", SCHEMATIC),
        ("window_half", "comparator half-window in detector time", SCHEMATIC),
        ("window_trip", "trip error under mismatch, 20 samples", SCHEMATIC),
        ("window_cold", "trip error at ss, 1.71 V, -40 °C", SCHEMATIC),
        ("window_kick", "comparators' move of the control line's mean", SCHEMATIC),
    ]),
    ("Loop dynamics", [
        ("bandwidth_low", "closed-loop bandwidth, lowest over N", MODEL),
        ("bandwidth_high", "closed-loop bandwidth, highest over N", MODEL),
        ("peaking", "closed-loop peaking, worst over N", MODEL),
        ("model_bandwidth_pump", "lowest bandwidth with the pump refitted", "model, pump refitted from the schematic"),
        ("cold_start", "cold start to lock, band search included, worst N", MODEL),
        ("ramp_lock", "cycles unlocked in the -40 to 125 to -40 °C ramp in 100 µs", MODEL),
        ("ramp_phase", "largest static phase error in the same ramp", MODEL),
        ("jitter", "rms jitter, 100 kHz to 25 MHz, at 800 MHz", MODEL),
        ("jitter_stretch", "the same estimate against the stretch goal", MODEL),
    ]),
    ("Transistor loop", [
        ("lock_typical", "settled lock of the transistor loop", WHOLE),
        ("lock_corners", "settled lock of the transistor loop", WHOLE),
        ("static_phase", "static phase error at the detector, preset band", WHOLE),
        ("reference_spur", "reference spur at the output, preset band", WHOLE),
        ("power", "supply power in lock at 800 MHz into 20 fF", WHOLE),
        ("model_agreement", "model against transistors, 1 ns step", WHOLE),
        ("model_gain_fit", "G fitted to the transistor step against the model's", WHOLE),
        ("phase_at_trip_high", "static phase error at the hi trip, hit and trip error included", TRIPS),
        ("phase_at_trip_low", "static phase error at the lo trip, hit and trip error included", TRIPS),
        ("spur_at_trips", "reference spur 0.1 ns inside either trip, the worse", TRIPS),
    ]),
    ("Output and power-down", [
        ("no_runt", "output runts over enable and bypass toggles", SCHEMATIC),
        ("gated_output", "output edges while the gate is closed", SCHEMATIC),
        ("bypass", "reference edges missing or misplaced in bypass", WHOLE),
        ("power_down", POWER_DOWN, WHOLE),
        ("power_down_corners", POWER_DOWN, WHOLE),
        ("power_down_vreg", "vreg in power-down", WHOLE),
        ("power_down_vreg_hot", "vreg in power-down at 125 °C", WHOLE),
    ]),
    ("Logic", [
        ("logic_bench", "failed checks of the logic bench around the model", "RTL with the model"),
        ("logic_cases", "cases run by the logic bench", "RTL with the model"),
        ("reset_known", "logic outputs unknown after reset", "RTL"),
        ("setup_slack", "worst setup slack, slow and fast views", "routed logic layout"),
        ("hold_slack", "worst hold slack, slow and fast views", "routed logic layout"),
        ("routed_clean", "violations after detailed routing", "routed logic layout"),
    ]),
]

HEADLINE = [
    ("range_low", "slowest band, lowest control voltage"),
    ("range_high", "fastest band, highest control voltage"),
    ("jitter", "rms jitter, 100 kHz to 25 MHz"),
    ("cold_start", "cold start to lock, worst N"),
    ("reference_spur", "reference spur, preset band"),
    ("spur_at_trips", "reference spur near the trips"),
    ("power", "power at 800 MHz into 20 fF"),
    ("static_phase", "static phase error, preset band"),
    ("phase_at_trip_high", "phase error at the hi trip"),
    ("phase_at_trip_low", "phase error at the lo trip"),
]

# FIGURES BEYOND THE ROWS
EXTRA = {
    "Oscillator and detector (bench blocks)": [
        ("blocks", "osc_code0_vmid_min_mhz", "code 0 at V_mid, slowest temperature (MHz)", "plan ≥ 824"),
        ("blocks", "osc_code63_vmid_max_mhz", "code 63 at V_mid, fastest temperature (MHz)", "plan ≤ 582"),
        ("blocks", "osc_range_ratio", "band range at V_mid, lowest over temperature", "plan ≥ 2.15"),
        ("blocks", "osc_step_in_use_max_pct", "largest band step in use (%)", "plan ≤ 2.0"),
        ("blocks", "kv_min_per_v", "least Kv in use (1/V)", ""),
        ("blocks", "kv_max_per_v", "largest Kv in use (1/V)", "plan ≤ 1.1"),
        ("blocks", "kpd_mv_per_ns", "Kpd at the corner's temperature (mV/ns)", "plan ≈ 17 at tt"),
        ("blocks", "loop_gain_min_per_us", "least G = Kv·Kpd (10⁶/s)", "plan ≥ 10.5"),
        ("blocks", "loop_gain_max_per_us", "largest G = Kv·Kpd (10⁶/s)", "plan ≤ 16.5"),
        ("blocks", "icp_ua", "pump current (µA)", ""),
        ("blocks", "window_half_ns", "half-window in detector time (ns)", "plan 1.30 ± 5%"),
        ("blocks", "reg_bw_mhz", "regulator bandwidth (MHz)", "plan ≥ 40"),
        ("blocks", "model_lock_min_us", "cold start to lock, best N (µs)", ""),
        ("blocks", "blocks_minutes", "bench wall time (minutes)", ""),
        ("blocks", "blocks_cpu_minutes", "bench CPU time (minutes)", ""),
    ],
    "Loop (bench loop)": [
        ("loop", "preset_band", "preset band", ""),
        ("loop", "start_error_ns", "start error of the whole loop (ns)", "1 or more"),
        ("loop", "vmid_move_mv", "vmid's move over the window (mV)", "≤ 0.2"),
        ("loop", "w2_move_pct", "w2's move over the window (%)", "≤ 0.5"),
        ("loop", "phase_drift_ps", "phase drift over the window (ps)", "≤ 20"),
        ("loop", "vctrl_ripple_mv", "vctrl ripple (mV peak to peak)", ""),
        ("loop", "power_mw", "supply power in lock (mW)", "≤ 14 at tt"),
        ("loop", "model_gain_per_us", "model's G at the preset band (10⁶/s)", ""),
        ("loop", "fitted_gain_per_us", "G fitted to the transistor step (10⁶/s)", ""),
        ("loop", "trip_error_hi_ns", "hi trip on the trip deck, before hit and ε (ns)", ""),
        ("loop", "trip_error_lo_ns", "lo trip on the trip deck, before hit and ε (ns)", ""),
        ("loop", "band_switch_hit_ns", "band-switch hit (ns)", "plan 0.15"),
        ("loop", "trip_epsilon_ns", "window_trip limit over Kpd, ε (ns)", ""),
        ("loop", "window_centre_ns", "window's centre on the trip decks (ns)", ""),
        ("loop", "trips_hi_spur_error_ns", "static phase of the hi trip deck's spur stretch (ns)", ""),
        ("loop", "trips_hi_spur_dbc", "spur there (dBc)", "≤ -32"),
        ("loop", "trips_lo_spur_error_ns", "static phase of the lo trip deck's spur stretch (ns)", ""),
        ("loop", "trips_lo_spur_dbc", "spur there (dBc)", "≤ -32"),
        ("loop", "loop_minutes", "bench wall time (minutes)", ""),
        ("loop", "loop_cpu_minutes", "bench CPU time (minutes)", ""),
    ],
}

UNITS = {"us": "µs", "uA": "µA"}


def read_rows(folder):
    path = folder / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"no sign-off table at {path}")
    rows = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], {})[record["where"]] = (float(record["value"]), record["netlist"])
    return rows


def read_bench(folder, bench, corner):
    logs = [folder / "spec" / bench / corner / name for name in ("command.log", "run.log")]
    log = next((path for path in logs if path.exists()), None)
    if log is None:
        return {}
    return read_log(log)


def read_log(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_samples(folder, spec):
    """A mismatch row's figures from its bench's sample logs, for a run whose table holds none."""
    bench, key = spec["figure"].split(".", 1)
    where = {}
    for log in sorted((folder / "spec" / bench).glob("*_sample_*/command.log")):
        corner, _, number = log.parent.name.partition("_sample_")
        value = read_log(log).get(key)
        if value is not None:
            where[f"{corner} sample {number}"] = (value, "–")
    return where


def read_specs(config):
    text = tomllib.loads((ROOT / config).read_text())
    specs = list(text.get("spec", []))
    for include in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        specs += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return {spec["name"]: spec for spec in specs}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


def unit_of(spec):
    unit = spec.get("unit", "")
    return UNITS.get(unit, unit)


def margin(spec, value):
    """Distance to the nearer limit, positive when met, and that distance over the limit's size."""
    candidates = []
    if "min" in spec:
        candidates.append((value - spec["min"], spec["min"]))
    if "max" in spec:
        candidates.append((spec["max"] - value, spec["max"]))
    distance, limit = min(candidates)
    share = 100.0 * distance / abs(limit) if limit else None
    return distance, share


def cell(value):
    if value is None:
        return "–"
    return f"{value:.4g}"


def margin_text(distance, share, where):
    amount = "0" if distance == 0 else f"{distance:+.3g}"
    if share is not None and distance != 0:
        amount += f" ({share:+.1f}%)"
    return f"{amount} at {where}" if where else amount


def judge(name, spec, where, pending):
    """Per-corner cells, the worst margin and the status of one row."""
    values = {key: value for key, (value, _) in where.items()}
    cells = [cell(values.get(corner)) for corner in CORNERS]
    if values and not any(corner in values for corner in CORNERS):
        if len(values) == 1:
            # a row held at one corner with its own conditions, such as ss at -40 C
            (label, value), = values.items()
            cells = [f"{cell(value)} at {label}", "", ""]
        else:
            spread = list(values.values())
            counted = f"{len(spread)} of {spec['samples']}" if "samples" in spec else f"{len(spread)}"
            cells = [f"{cell(min(spread))} to {cell(max(spread))} over {counted} samples", "", ""]
    margins = {label: margin(spec, value) for label, value in values.items()}
    worst = None
    if margins:
        label = min(margins, key=lambda key: margins[key][0])
        distance, share = margins[label]
        # a corner is named only where it alone sets the margin
        alone = len(margins) > 1 and sum(other[0] == distance for other in margins.values()) == 1
        worst = (distance, share, label if alone or len(values) == 1 and label not in CORNERS else "")
    listed = re.search(rf"(?m)^aitra:spec:{re.escape(name)}\s", pending)
    if worst is None:
        status = "pending, no figure" if listed else "no figure"
        worst_text = "–"
    else:
        worst_text = margin_text(*worst)
        if worst[0] >= 0:
            status = "met"
        elif spec.get("stretch"):
            status = "stretch, not met"
        else:
            status = "pending" if listed else "not met"
    if listed and worst is not None and worst[0] >= 0:
        status = "met, pending"
    return cells, worst_text, status


def ordered(specs):
    """The datasheet's rows with their group, then every other row of the configuration."""
    placed = {name for _, rows in ROWS for name, _, _ in rows}
    groups = [(title, list(rows)) for title, rows in ROWS]
    rest = [(name, spec.get("about", ""), "") for name, spec in specs.items() if name not in placed]
    if rest:
        groups.append(("Other rows", rest))
    return groups


def rows_table(rows, specs, pending):
    lines = [
        "| row | limit | tt | ss | ff | worst margin | netlist | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for _, group in ordered(specs):
        for name, _, _ in group:
            if name not in specs:
                continue
            spec, where = specs[name], rows.get(name, {})
            cells, worst, status = judge(name, spec, where, pending)
            netlist = next(iter(where.values()))[1] if where else "–"
            unit = unit_of(spec)
            label = f"{name} ({unit})" if unit else name
            lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells)
                         + f" | {worst} | {netlist} | {status} |")
    return lines


def datasheet_table(rows, specs, pending, tag):
    lines = [
        "| figure | row | limit | tt | ss | ff | worst margin | source | run | status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for title, group in ordered(specs):
        lines.append(f"| **{title}** | | | | | | | | | |")
        for name, text, source in group:
            if name not in specs:
                continue
            spec = specs[name]
            cells, worst, status = judge(name, spec, rows.get(name, {}), pending)
            unit = unit_of(spec)
            figure = f"{text} ({unit})" if unit else text
            lines.append(f"| {figure} | `{name}` | {limit_text(spec)} | " + " | ".join(cells)
                         + f" | {worst} | {source or '–'} | {tag} | {status} |")
    return lines


def headline_table(rows, specs, pending):
    lines = ["| figure | limit | tt | ss | ff | worst margin |", "|---|---|---|---|---|---|"]
    for name, text in HEADLINE:
        spec = specs[name]
        cells, worst, _ = judge(name, spec, rows.get(name, {}), pending)
        unit = unit_of(spec)
        figure = f"{text} ({unit})" if unit else text
        lines.append(f"| {figure} | {limit_text(spec)} | " + " | ".join(cells) + f" | {worst} |")
    return lines


def between(path, lines):
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{path} needs exactly one of each marker line:\n{BEGIN}\n{END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail


def results_text(folder, rows, specs, pending, run, out):
    if not out.exists() or NOTES not in out.read_text():
        sys.exit(f"{out} has no notes marker, so its hand-written notes would be lost:\n{NOTES}")
    notes = out.read_text().split(NOTES, 1)[1]
    lines = [
        f"<!-- Generated by doc/results.py from {run}, down to the notes marker; do not edit above it. -->",
        "# Results",
        "",
        f"Every figure in the tables below comes from {run}. Each row of the sign-off configuration is "
        "listed with its limit, and its worst margin is the distance to the nearer limit over the corners "
        "where the row applies, in the row's unit and as a share of the limit, positive where the row is "
        "met. A row marked pending stands in the pending list with its reason, and a dash marks a figure "
        "that the run did not give. The netlist column is signoff's own record, which reads schematic "
        "where the run simulated the drawn ring's extraction with the other blocks as schematics.",
        "",
        "## Rows",
        "",
    ]
    lines += rows_table(rows, specs, pending)
    for title, figures in EXTRA.items():
        lines += ["", f"## {title}", "", "| figure | plan | tt | ss | ff |", "|---|---|---|---|---|"]
        for bench, key, label, plan in figures:
            values = [read_bench(folder, bench, corner).get(key) for corner in CORNERS]
            lines.append(f"| {label} | {plan} | " + " | ".join(cell(value) for value in values) + " |")
    return "\n".join(lines) + "\n\n" + NOTES + notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/signoff/aitra", help="the sign-off run's folder")
    parser.add_argument("--config", default="signoff/aitra.toml")
    parser.add_argument("--run", required=True, help="words that name the run, e.g. its command, date and commit")
    parser.add_argument("--tag", required=True, help="the run's short name for the datasheet's run column")
    parser.add_argument("--out", default="doc/results.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()

    folder = ROOT / args.folder
    rows = read_rows(folder)
    specs = read_specs(args.config)
    for name, spec in specs.items():
        if "samples" in spec and name not in rows:
            rows[name] = read_samples(folder, spec)
    pending = (ROOT / "signoff" / "pending").read_text()
    naming = [f"Every figure in this table comes from {args.run}."]

    # Every file is read and checked before any is written, so that a missing marker changes none.
    outputs = {
        ROOT / args.out: results_text(folder, rows, specs, pending, args.run, ROOT / args.out),
        ROOT / args.datasheet: between(ROOT / args.datasheet,
                                       naming + [""] + datasheet_table(rows, specs, pending, args.tag)),
        ROOT / args.readme: between(ROOT / args.readme, naming + [""] + headline_table(rows, specs, pending)),
    }
    for path, text in outputs.items():
        path.write_text(text)


if __name__ == "__main__":
    main()

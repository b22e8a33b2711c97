"""Write doc/results.md from a sign-off run's tables and bench logs."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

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
        ("blocks", "blocks_minutes", "bench wall time (minutes)", ""),
    ],
    "Loop (bench loop)": [
        ("loop", "preset_band", "preset band", ""),
        ("loop", "start_error_ns", "start error of the whole loop (ns)", "1 or more"),
        ("loop", "vmid_move_mv", "vmid's move over the window (mV)", "≤ 0.2"),
        ("loop", "w2_move_pct", "w2's move over the window (%)", "≤ 0.5"),
        ("loop", "phase_drift_ps", "phase drift over the window (ps)", "≤ 20"),
        ("loop", "vctrl_ripple_mv", "vctrl ripple (mV peak to peak)", ""),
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
        ("loop", "trips_hi_start_error_ns", "static phase of the hi trip deck's stretch before its ramp (ns)", ""),
        ("loop", "trips_hi_stretch_spur_dbc", "spur there (dBc)", ""),
        ("loop", "trips_lo_start_error_ns", "static phase of the lo trip deck's stretch before its ramp (ns)", ""),
        ("loop", "trips_lo_stretch_spur_dbc", "spur there (dBc)", ""),
        ("loop", "loop_minutes", "bench wall time (minutes)", ""),
        ("loop", "loop_cpu_minutes", "bench CPU time (minutes)", ""),
    ],
}


def read_rows(folder):
    path = folder / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"no sign-off table at {path}")
    rows = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], {})[record["where"]] = (float(record["value"]), record["unit"], record["netlist"])
    return rows


def read_bench(folder, bench, corner):
    logs = [folder / "spec" / bench / corner / name for name in ("command.log", "run.log")]
    log = next((path for path in logs if path.exists()), None)
    if log is None:
        return {}
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def limits(config):
    text = (ROOT / config).read_text()
    for include in re.findall(r'^include\s*=\s*"([^"]+)"', text, re.M):
        text += (ROOT / include).read_text()
    bounds = {}
    for block in text.split("[[spec]]")[1:]:
        name = re.search(r'^name\s*=\s*"([^"]+)"', block, re.M).group(1)
        low = re.search(r"^min\s*=\s*([-\d.e]+)", block, re.M)
        high = re.search(r"^max\s*=\s*([-\d.e]+)", block, re.M)
        stretch = re.search(r"^stretch\s*=\s*true", block, re.M)
        parts = []
        if low:
            parts.append(f"≥ {low.group(1)}")
        if high:
            parts.append(f"≤ {high.group(1)}")
        bounds[name] = " and ".join(parts) + (" (stretch)" if stretch else "")
    return bounds


def cell(value):
    if value is None:
        return "–"
    return f"{value:.4g}"


def write(folder, config, run, out):
    rows = read_rows(folder)
    bounds = limits(config)
    pending = (ROOT / "signoff" / "pending").read_text()
    lines = [
        f"<!-- Generated by doc/results.py from {run}; do not edit. -->",
        "# Results",
        "",
        f"Every figure below comes from {run}. A row marked pending stands in the pending list with its reason. A dash marks a figure that the run did not give, and the rows table holds only the rows that signoff's table lists. The netlist column is signoff's own record; where the run simulated the drawn ring's extraction with the other blocks as schematics, signoff records schematic.",
        "",
        "## Rows",
        "",
        "| row | limit | tt | ss | ff | netlist | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, where in rows.items():
        values = {key: value for key, (value, _, _) in where.items()}
        unit = next(iter(where.values()))[1]
        netlist = next(iter(where.values()))[2]
        per_corner = [cell(values.get(corner)) for corner in CORNERS]
        if not any(corner in values for corner in CORNERS):
            # mismatch samples: the spread over the samples, in the first column
            spread = list(values.values())
            per_corner = [f"{cell(min(spread))} to {cell(max(spread))} over {len(spread)} samples", "", ""]
        status = "pending" if re.search(rf"(?m)^aitra:spec:{re.escape(name)}\s", pending) else ""
        label = f"{name} ({unit})" if unit else name
        lines.append(f"| {label} | {bounds.get(name, '')} | " + " | ".join(per_corner) + f" | {netlist} | {status} |")
    for title, figures in EXTRA.items():
        lines += ["", f"## {title}", "", "| figure | plan | tt | ss | ff |", "|---|---|---|---|---|"]
        for bench, key, label, plan in figures:
            values = [read_bench(folder, bench, corner).get(key) for corner in CORNERS]
            lines.append(f"| {label} | {plan} | " + " | ".join(cell(value) for value in values) + " |")
    out.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/signoff/aitra")
    parser.add_argument("--config", default="signoff/aitra.toml")
    parser.add_argument("--run", required=True, help="words that name the run, e.g. its command, date and commit")
    parser.add_argument("--out", default="doc/results.md")
    args = parser.parse_args()
    write(ROOT / args.folder, args.config, args.run, ROOT / args.out)


if __name__ == "__main__":
    main()

"""Tuning curves and the lock transient at tt, drawn from the last signoff run's bench folders."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aitra.loop import pair_edges  # noqa: E402
from aitra.waveform import crossings  # noqa: E402


def tuning_curves(table_path, out):
    table = json.loads(Path(table_path).read_text())
    codes = np.array(table["codes"])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    styles = {"low": ":", "mid": "-", "high": "--"}
    colours = {"-40": "tab:blue", "27": "tab:green", "125": "tab:red"}
    for temp, rows in table["freq_hz"].items():
        key = f"{float(temp):g}"
        for level, freqs in rows.items():
            axes.plot(codes, np.array(freqs) / 1e6, styles.get(level, "-"), color=colours.get(key, "k"),
                      lw=1, label=f"{key} °C, {level}" if level == "mid" else None)
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring bands at tt: V_mid solid, -0.1 V dotted, +0.1 V dashed (extracted ring)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(waves_path, out, vdd=1.8):
    waves = np.load(waves_path)
    t = waves["t"]
    ref_edges = crossings(t, waves["ref"], vdd / 2)
    div_edges = crossings(t, waves["div"], vdd / 2)
    start = div_edges[0] if div_edges.size else t[0]
    ref_edges = ref_edges[ref_edges > start]
    times, errors = pair_edges(ref_edges, div_edges)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    upper.plot(t * 1e6, waves["vctrl"], lw=0.8, label="vctrl")
    upper.plot(t * 1e6, waves["vmid"], lw=0.8, label="vmid")
    upper.set_ylabel("V")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.plot(times * 1e6, errors * 1e9, ".-", ms=2, lw=0.8)
    lower.set_ylabel("phase error (ns)")
    lower.set_xlabel("time (µs)")
    lower.grid(alpha=0.3)
    upper.set_title("Whole transistor loop at tt, N = 16, preset band, 1 ns step (extracted ring)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "aitra" / "spec"
    images = ROOT / "doc" / "img"
    images.mkdir(exist_ok=True)
    tuning_curves(runs / "blocks" / "tt" / "ring_table.json", images / "tuning_curves.png")
    lock_transient(runs / "loop" / "tt" / "loop_whole_waves.npz", images / "lock_transient.png")

"""Phase noise by source at the output, drawn from a jitter bench run's spectra."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aitra.jitter import phase_noise_dbc  # noqa: E402

COLOURS = {"ring": "tab:blue", "regulator": "tab:red", "filter": "tab:green", "comparators": "tab:olive",
           "pump": "tab:purple", "vmid": "tab:orange", "reference": "tab:gray"}


def phase_noise(spectra_path, out):
    spectra = json.loads(Path(spectra_path).read_text())
    offsets = np.array(spectra["offsets"])
    carrier = spectra["carrier_hz"]
    figures = spectra["figures"]

    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=90)
    total = np.zeros_like(offsets)
    for name, psd in spectra["shaped"].items():
        psd = np.array(psd)
        total += psd
        axes.semilogx(offsets, phase_noise_dbc(psd, carrier), color=COLOURS.get(name, "k"), lw=1.2,
                      label=f"{name}, {figures[f'jitter_{name}_ps']:.2f} ps")
    axes.semilogx(offsets, phase_noise_dbc(total, carrier), "k", lw=1.8,
                  label=f"sum, {figures['model_jitter_ps']:.2f} ps rms")
    axes.semilogx(offsets, phase_noise_dbc(np.array(spectra["free"]["ring"]), carrier), ":",
                  color=COLOURS["ring"], lw=1, label="ring, free running")

    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise at {carrier / 1e6:.0f} MHz, {spectra['corner']}, "
                   f"G = {spectra['loop_gain'] / 1e6:.1f}/us (estimate, schematic)", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "jitter" / "tt" / "jitter_spectra.json"
    phase_noise(source, ROOT / "doc" / "img" / "phase_noise.png")

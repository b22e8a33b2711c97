"""Jitter estimate from the ring's impulse sensitivity, device noise at bias points and the fitted loop."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra import fit, jitter, model_runs  # noqa: E402
from aitra.jitter_runs import RATIO, measure  # noqa: E402
from aitra.sim import ROOT, Session, SimulationError, corner_from_env  # noqa: E402
from aitra.waveform import MeasurementError  # noqa: E402

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, help="parameter set, by default model/params_<corner>.sp")
    parser.add_argument("--gain", type=float, help="G = Kv Kpd in 1/s, by default the model's at the band")
    parser.add_argument("--kpd", type=float, help="Kpd in mV/ns, by default the model's")
    parser.add_argument("--vreg", type=float, help="ring supply in V, by default the model's V_mid")
    parser.add_argument("--code", type=int, help="band, by default the model's nearest to 800 MHz")
    args = parser.parse_args()
    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "jitter" / corner.name, corner=corner,
                      cells=["vco", "regulator", "chargepump", "wincomp"])
    wall = time.time()
    try:
        params = fit.read(args.params or ROOT / "model" / f"params_{corner.name}.sp")
        code = args.code if args.code is not None else model_runs.forced_band(params, corner.temp, RATIO)
        point = model_runs.operating_point(params, corner.temp, RATIO, code)
        gain = args.gain or point["gain"]
        kpd = args.kpd or point["kpd"] / 1e6
        vreg = args.vreg or point["vmid"]
        print(f"# band {code}, G {gain:.4g}/s, Kpd {kpd:.4g} mV/ns, vreg {vreg:.4f} V, "
              f"the model's static error {point['error'] * 1e9:.3f} ns", file=sys.stderr)
        result = measure(session, params, gain, kpd, point["error"], vreg, code)
    except (SimulationError, MeasurementError, jitter.JitterError, ValueError) as error:
        sys.exit(f"jitter bench failed: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"# jitter bench took {time.time() - wall:.0f} s at {corner.name}", file=sys.stderr)

"""Aitra benches at one corner: blocks, the transistor loop, and the modes."""

import argparse
import importlib
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from aitra.modes import bypass_errors, mean_current_ua
from aitra.sim import ROOT, Session, read_wrdata
from aitra.waveform import crossings

TEMPERATURES = (-40.0, 27.0, 125.0)
TARGET_HZ = 800e6
WINDOW_NS = 1.35  # comparator half-window in detector time, a capacitor ratio times T_ref


def bench(name):
    return importlib.import_module(name)


def vmid_at(session, temps=TEMPERATURES):
    """V_mid as the window comparator generates it, at each temperature."""
    values = {}
    for temp in temps:
        body = f"""
Vdd vdd 0 {session.corner.vdd:g}
Vsource source 0 PULSE(0 {session.corner.vdd:g} 1n 200p 200p 9.8n 20n)
Rsource source ref 50
Vvctrl vctrl 0 1.4
Iwin vdd iwin 8u
Xwin vdd 0 0 ref vctrl vmid iwin hi lo wincomp
.options method=trap
.control
set num_threads=1
set numdgt=12
tran 50p 400n
meas tran vmid_v avg v(vmid) from=300n to=400n
.endc
"""
        values[temp] = session.run(f"vmid_{temp:g}", body, temp=temp)["vmid_v"]
    return values


def nearest_band(table, vmid, temp, target_hz):
    """Band whose frequency at V_mid lies nearest the target, from the ring's own table."""
    codes = np.array(table["codes"])
    freqs = np.array(table["freq_hz"][temp]["mid"])
    best = int(np.argmin(np.abs(freqs - target_hz)))
    return int(codes[best]), float(freqs[best])


def blocks(session, figures):
    vmid = vmid_at(session)
    for temp, value in vmid.items():
        figures[f"vmid_{'m' if temp < 0 else ''}{abs(temp):g}c_v"] = value

    vmid_corner = vmid[session.corner.temp] if session.corner.temp in vmid else vmid[27.0]
    detector = bench("detector").measure(session, vreg=vmid_corner, vmid=vmid_corner)
    figures.update(detector)
    window_mv = WINDOW_NS * detector["kpd_mv_per_ns"]
    figures["window_half_nominal_mv"] = window_mv

    # The sweep loads the ring with the vco's own copies of the next stages' inputs, three times
    # faster than the real cells, and one band checks the two against each other.
    ring = bench("ring").measure(session, vmid=vmid, window_mv=window_mv, real_load=False)
    (session.workdir / "ring_table.json").write_text(json.dumps(ring["table"], default=float))
    figures["ring_load_error_pct"] = bench("ring").load_check(session, vmid_corner)
    figures.update({k: v for k, v in ring.items() if k != "table"})
    figures["loop_gain_min_per_us"] = ring["kv_min_per_v"] * detector["kpd_mv_per_ns"]
    figures["loop_gain_max_per_us"] = ring["kv_max_per_v"] * detector["kpd_mv_per_ns"]
    figures.update(bench("regulator").measure(session))

    fmax_mhz = max(max(max(row) for row in per_temp.values()) for per_temp in ring["table"]["freq_hz"].values()) / 1e6
    figures.update(bench("divider").measure(session, fmax_mhz=fmax_mhz))

    figures.update(bench("edges").measure(session))


def loop(session, figures):
    temp = session.corner.temp
    vmid = vmid_at(session, (temp,))
    ring = bench("ring").measure(session, vmid=vmid, temps=(temp,), voltages=("mid",), real_load=False)
    band, ring_hz = nearest_band(ring["table"], vmid[temp], temp, TARGET_HZ)
    figures["preset_band"] = band
    figures["preset_band_mhz"] = ring_hz / 1e6
    figures.update(bench("loop").run(session, band, ring_hz, vmid[temp]))


def modes(session, figures):
    vdd = session.corner.vdd
    body = f"""
.include {ROOT}/spice/aitra_pll.sp
Vdd vdd 0 {vdd:g}
Vss vss 0 0
Vsource source 0 PULSE(0 {vdd:g} 1n 200p 200p 9.8n 20n)
Rsource source ref_in 50
Vpd pd 0 PWL(0 {vdd:g} 600n {vdd:g} 600.1n 0)
Vbypass bypass 0 PWL(0 0 200n 0 200.1n {vdd:g})
Vgate gate_en 0 0
Vpreset preset 0 {vdd:g}
Vhold hold 0 {vdd:g}
Vn4 n4 0 {vdd:g}
Vn3 n3 0 0
Vn2 n2 0 0
Vn1 n1 0 0
Vn0 n0 0 0
Vband5 band5 0 0
Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Xpll vdd vss ref_in pd preset hold bypass gate_en n4 n3 n2 n1 n0
+ band5 band4 band3 band2 band1 band0 clk_out ref_on hi lo aitra_pll
Cload clk_out 0 20f
.options method=trap
.control
set num_threads=1
set numdgt=12
tran 20p 1u 0 50p
wrdata modes.txt v(ref_on) v(clk_out) i(vdd)
.endc
"""
    session.run("modes", body)
    t, (ref_on, out, supply) = read_wrdata(session.workdir / "modes.txt")
    figures["pd_current_ua"] = mean_current_ua(t, -supply, 100e-9, 200e-9)
    ref_edges = crossings(t, ref_on, vdd / 2)
    out_edges = crossings(t, out, vdd / 2)
    figures["bypass_errors"] = float(
        bypass_errors(ref_edges, out_edges, 250e-9, 600e-9, 3e-9)
        + bypass_errors(ref_edges, out_edges, 700e-9, 1e-6, 3e-9))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "loop", "modes"])
    args = parser.parse_args()
    session = Session(workdir=ROOT / "build" / args.bench / __import__("aitra.sim").sim.corner_from_env().name)
    figures = {}
    start = time.time()
    {"blocks": blocks, "loop": loop, "modes": modes}[args.bench](session, figures)
    figures[f"{args.bench}_minutes"] = (time.time() - start) / 60
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()

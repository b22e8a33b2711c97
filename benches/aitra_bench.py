"""Aitra benches at one corner: blocks, the transistor loop, and the modes."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra import (divider, edges, fit, jitter_runs, loop, model_runs, modes, pump_window, regulator,  # noqa: E402
                   ring, trips, window)
from aitra.decks import temp_key  # noqa: E402
from aitra.sim import ROOT, Session, corner_from_env, pool_size  # noqa: E402
from aitra.waveform import MeasurementError  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
TARGET_HZ = 800e6


# BLOCKS

def run_blocks(session, figures):
    vmid = window.vmid_at(session)
    for temp, value in vmid.items():
        figures[f"vmid_{temp_key(temp)}_v"] = value
    workers = pool_size(4)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        detector_job = pool.submit(pump_window.detector_figures, session, vmid=vmid)
        ring_job = pool.submit(ring.measure, session, vmid=vmid, window_mv=None,
                               real_load=False, workers=pool_size(3))
        regulator_job = pool.submit(regulator.measure, session)
        edges_job = pool.submit(edges.measure, session)
        detector = detector_job.result()
        bands = ring_job.result()
        regulator_figures = regulator_job.result()
        edge_figures = edges_job.result()

    figures.update(detector)
    (session.workdir / "ring_table.json").write_text(json.dumps(bands["table"], default=float))
    figures.update({key: value for key, value in bands.items() if key != "table"})
    figures.update(loop.loop_gains(bands["table"], detector))
    figures.update(regulator_figures)
    figures.update(edge_figures)

    # the trips that the fit reads, from this run's window current
    window_trips = window.measure(session, sample=True, iwin_ua=detector["iwin_ua"])
    half_mv, half_ns = window.half_windows(detector, window_trips["window_half_mv"], session.corner.temp)
    figures.update(half_ns)
    figures["osc_window_gap_pct"] = ring.coverage_gap(bands["table"], half_mv)

    fastest = max(max(max(row) for row in per_temp.values()) for per_temp in bands["table"]["freq_hz"].values())
    figures.update(divider.measure(session, fmax_mhz=fastest / 1e6))
    figures.update(model_figures(session, bands["table"], detector, regulator_figures, vmid, window_trips))


def model_figures(session, table, detector, regulator_figures, vmid, window_trips):
    """The model fitted to this corner's blocks, its runs, and at tt the jitter budget."""
    params = fit.parameters(table, detector, regulator_figures, window_trips)
    path = session.workdir / f"params_{session.corner.name}.sp"
    fit.write(params, session.corner, ["blocks bench"], path)
    figures = model_runs.run_model(session, params_path=path)
    if session.corner.name == "tt":
        temp = 27.0
        band, _ = ring.nearest_band(table, temp, TARGET_HZ)
        gain = ring.band_gain(table, temp, band) * detector[f"kpd_{temp_key(temp)}_mv_per_ns"] * 1e6

        # The loop bench's static error is not at hand in this bench, so the model's at this band stands in.
        static_error = model_runs.operating_point(params, temp, jitter_runs.RATIO, band)["error"]
        figures.update(jitter_runs.measure(session, params, gain, detector["kpd_mv_per_ns"], static_error,
                                           vreg=vmid[temp], code=band))
    return figures


# LOOP

def run_loop(session, figures):
    temp = session.corner.temp
    vmid = window.vmid_at(session, (temp,))[temp]
    bands = ring.measure(session, vmid={temp: vmid}, temps=(temp,), real_load=False)
    (session.workdir / "ring_table.json").write_text(json.dumps(bands["table"], default=float))
    band, ring_hz = ring.nearest_band(bands["table"], temp, TARGET_HZ)
    figures["preset_band"] = band
    figures["preset_band_mhz"] = ring_hz / 1e6
    kv = ring.band_gain(bands["table"], temp, band)
    figures["preset_band_kv_per_v"] = kv
    hit_ns, _ = ring.band_switch(session, vmid)
    figures["band_switch_hit_ns"] = hit_ns
    hold = pump_window.window_hold_start(session, vmid)

    # The model's block runs and then the trip ramps, which take their Kpd, go beside the whole deck.
    with ThreadPoolExecutor(max_workers=1) as pool:
        side_job = pool.submit(fit_and_trips, session, bands["table"], band, vmid, kv, hold, hit_ns)
        whole = loop.run_whole(session, band, ring_hz, vmid, hold)
        params_path, fitted, trip_figures = side_job.result()
    response = whole.pop("step_response")
    before, after = whole.pop("errors_before_step"), whole.pop("errors_after_step")
    figures.update(whole)
    figures.update(fitted)
    figures.update(trip_figures)
    figures.update(model_runs.model_comparison(session, band, response, params_path))
    figures.update(model_runs.gain_fit(band, before, after, params_path, temp))


# One band step moves the static phase by about 1 ns at tt: a code up (a slower band) takes it from
# +0.15 ns towards the hi trip, a code down towards the lo trip, where the trip decks read their spur.
EDGE_STEPS = {"hi": 1, "lo": -1}
# Each side starts 1 ns towards its own static phase: from +1 ns the lo side still drifted 25 ps over
# its window after the 24 settling cycles.
EDGE_START_ERRORS = {"hi": 1e-9, "lo": -1e-9}
EDGE_FIGURES = ("phase_error_ns", "spur_dbc", "vctrl_ripple_mv", "vmid_move_mv", "w2_move_pct", "phase_drift_ps",
                "count_errors", "locked", "clk_out_mhz", "power_mw")


def run_loop_edge(session, figures):
    """The whole transistor loop with its band one step off the preset on each side, so that its static
    phase sits towards a trip: its spur, against the trip decks' figures near that static phase."""
    temp = session.corner.temp
    vmid = window.vmid_at(session, (temp,))[temp]
    bands = ring.measure(session, vmid={temp: vmid}, temps=(temp,), real_load=False)
    preset, _ = ring.nearest_band(bands["table"], temp, TARGET_HZ)
    codes = list(bands["table"]["codes"])
    hold = pump_window.window_hold_start(session, vmid)
    figures["preset_band"] = preset

    def one(side):
        band = preset + EDGE_STEPS[side]
        if band not in codes:
            raise MeasurementError(f"band {band}, one step off the preset {preset}, is not in the ring table")
        ring_hz = float(bands["table"]["freq_hz"][temp]["mid"][codes.index(band)])
        edge = Session(workdir=session.workdir / f"edge_{side}", corner=session.corner)
        whole = loop.run_whole(edge, band, ring_hz, vmid, hold, start_error=EDGE_START_ERRORS[side])
        with session.lock:
            session.cpu_seconds.update({f"edge_{side}_{name}": value for name, value in edge.cpu_seconds.items()})
        return {f"edge_{side}_band": band, f"edge_{side}_band_mhz": ring_hz / 1e6,
                **{f"edge_{side}_{key}": whole[key] for key in EDGE_FIGURES}}

    with ThreadPoolExecutor(max_workers=2) as pool:
        for result in pool.map(one, EDGE_STEPS):
            figures.update(result)


def fit_and_trips(session, table, band, vmid, kv, hold, hit_ns):
    """The model's parameters from this corner's block runs, then the trip ramps on the settling form."""
    params_path, fitted = corner_fit(session, table, vmid)
    kpd_window = fitted["kpd_window_mv_per_ns"] * 1e6
    half_window = window.nominal_window_mv(fitted["iwin_ua"], *window.capacitors(session)) * 1e-3 / kpd_window
    ring_core = trips.ring_fit(table, session.corner.temp, band)
    trip_figures = trips.run_trips(session, ring_core, hold, kpd_window, kv * fitted["kpd_mv_per_ns"] * 1e6, hit_ns,
                                   half_window, memory=fitted["filter_memory"])
    return params_path, fitted, trip_figures


def corner_fit(session, table, vmid):
    """Model parameters from the loop bench's own block runs at the corner's temperature.

    The step runs at the corner's temperature only, so the table and V_mid of that temperature stand
    in for the other two, where the model's temperature weights give them no say. The step run forces
    its band and never reads hi or lo, so the comparators keep their design trips here.
    """
    temp = session.corner.temp
    same = {key: {other: value[temp] for other in TEMPERATURES} if isinstance(value, dict) and temp in value
            else value for key, value in table.items()}
    detector = pump_window.detector_figures(session, vmid={other: vmid for other in TEMPERATURES}, fit_only=True)
    regulator_figures = regulator.measure(session, load_check=False)
    params = fit.parameters(same, detector, regulator_figures, window.design_window(session, detector["iwin_ua"]))
    path = session.workdir / f"params_{session.corner.name}.sp"
    fit.write(params, session.corner, ["loop bench"], path)
    return path, {"kpd_mv_per_ns": detector["kpd_mv_per_ns"], "reg_bw_mhz": regulator_figures["reg_bw_mhz"],
                  "kpd_window_mv_per_ns": detector["kpd_window_mv_per_ns"],
                  "filter_memory": detector["filter_memory"], "iwin_ua": detector["iwin_ua"]}


# MODES

def run_modes(session, figures):
    figures.update(modes.measure(session))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "loop", "loop-edge", "modes"])
    parser.add_argument("--workdir", type=Path, help="run folder, by default build/BENCH/CORNER")
    args = parser.parse_args()
    session = Session(workdir=args.workdir or ROOT / "build" / args.bench / corner_from_env().name)
    figures = {}
    start = time.time()
    benches = {"blocks": run_blocks, "loop": run_loop, "loop-edge": run_loop_edge, "modes": run_modes}
    benches[args.bench](session, figures)
    label = args.bench.replace("-", "_")
    figures[f"{label}_minutes"] = (time.time() - start) / 60
    figures[f"{label}_cpu_minutes"] = session.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()

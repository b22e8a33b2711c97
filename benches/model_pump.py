"""The model's loop response with its pump refitted from this run's detector bench."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from aitra import fit, pump_window, window  # noqa: E402
from aitra.sim import ROOT, Session, corner_from_env  # noqa: E402

PUMP_PARAMETERS = ("pump_kpd_", "pump_mismatch", "pump_offset", "filter_cp", "filter_cm", "filter_cs",
                   "filter_master_", "filter_slave_")


def pump_refit(base, detector):
    """The committed parameter set with its pump and filter taken from a new detector run.

    The ring, regulator and window keep the values that the blocks bench fitted, so a change in the
    pump or filter reaches the model's rows alone. A temperature whose Kpd the detector run did not
    measure keeps its committed Kpd.
    """
    table = {name: value for name, value in base.items()}
    for temp, gain in fit.pump_gains(detector).items():
        if fit.kpd_key(temp) in detector:
            table[f"pump_kpd_{fit.SUFFIXES[temp]}"] = gain
    table["pump_mismatch"] = detector["cp_mismatch_pct"] / 100
    table["pump_offset"] = detector["filter_offset_mv"] * 1e-3
    cp, cm, cs = fit.filter_capacitors(detector["filter_memory"])
    table.update(filter_cp=cp, filter_cm=cm, filter_cs=cs)
    edges = [detector[f"phase_{name}_ns"] * 1e-9 for name in ("master_start", "master_end", "reset_start", "reset_end")]
    table.update(filter_master_start=edges[0], filter_master_end=edges[1],
                 filter_slave_start=edges[2], filter_slave_end=edges[3])
    missing = [name for name in table if name.startswith(PUMP_PARAMETERS) and name not in base]
    if missing:
        raise fit.FitError(f"the committed set lacks {missing}")
    return table


def measure(session):
    temp = session.corner.temp
    vmid = window.vmid_at(session, (temp,))[temp]
    detector = pump_window.detector_figures(
        session, {other: vmid for other in window.TEMPERATURES}, fit_only=True)
    base = fit.read(ROOT / "model" / f"params_{session.corner.name}.sp")
    path = session.workdir / f"params_{session.corner.name}_pump.sp"
    fit.write(pump_refit(base, detector), session.corner,
              f"blocks bench, with the pump and filter from the detector bench of {session.workdir.name}", path)
    figures = importlib.import_module("model").loop_bandwidth(session, params_path=path)
    figures["kpd_mv_per_ns"] = detector["kpd_mv_per_ns"]
    return figures


if __name__ == "__main__":
    corner = corner_from_env()
    session = Session(workdir=ROOT / "build" / "model_pump" / corner.name, corner=corner,
                      cells=["pfd", "chargepump", "sampfilt", "wincomp"])
    for name, value in measure(session).items():
        print(f"{name} = {value:.6g}")

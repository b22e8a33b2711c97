import shutil

import numpy as np
import pytest

from aitra import fit, model
from aitra.model import ModelError
from aitra.sim import CORNERS, Session, SimulationError
from benches import model as runs

REF = 20e-9


# STEP RESPONSE TO BANDWIDTH

def test_step_figures_match_the_discrete_loop():
    for gain in (1.0e7, 1.6e7, 2.0e7):
        loop = model.Loop(gain)
        shifts = model.divided_step(loop.step_response(1e-9, 120), 1e-9, 0.0)
        width, peak = model.figures_from_step(shifts)
        assert width == pytest.approx(model.bandwidth(loop), rel=1e-6)
        assert peak == pytest.approx(max(model.peaking_db(loop), 0.0), abs=1e-6)


def test_step_sign_and_settled_offset():
    loop = model.Loop(1.2e7)
    late = loop.step_response(0.5e-9, 100) + 0.7e-9
    shifts = model.divided_step(late, 0.5e-9, 0.7e-9)
    assert shifts[0] == pytest.approx(0.0, abs=1e-12)
    assert shifts[-1] == pytest.approx(1.0, abs=1e-6)
    early = loop.step_response(-0.5e-9, 100) + 0.7e-9
    assert model.divided_step(early, -0.5e-9, 0.7e-9) == pytest.approx(shifts)


def test_unsettled_or_short_step_fails():
    loop = model.Loop(1.2e7)
    errors = loop.step_response(1e-9, 12)
    with pytest.raises(ModelError):
        model.figures_from_step(model.divided_step(errors[:10], 1e-9, 0.0))
    with pytest.raises(ModelError):
        model.divided_step(errors[:5], 1e-9, 0.0)
    with pytest.raises(ModelError):
        model.divided_step(errors, 0.0, 0.0)
    with pytest.raises(ModelError):
        model.divided_step(np.full(20, np.nan), 1e-9, 0.0)


# FLAGS AND PHASE

def flag(t, rise):
    return (t >= rise).astype(float)


def test_lock_time_from_the_enabling_write():
    t = np.linspace(0, 20e-6, 20001)
    assert runs.lock_time(t, flag(t, 13.2e-6), 0.15e-6) == pytest.approx(13.05e-6, abs=2e-9)


def test_lock_that_never_rises_or_is_high_at_start_fails():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(SimulationError):
        runs.lock_time(t, np.zeros_like(t), 0.15e-6)
    with pytest.raises(SimulationError):
        runs.lock_time(t, np.ones_like(t), 0.15e-6)
    with pytest.raises(SimulationError):
        runs.lock_time(t[:10], np.zeros(9), 0.0)


def ramp_record(drop_cycles=(), loss_cycles=(), peak=0.0, peak_cycle=0, cycles=200):
    t = np.arange(0, cycles * REF, 0.5e-9)
    lock = np.ones_like(t)
    loss = np.zeros_like(t)
    for cycle in drop_cycles:
        lock[(t >= cycle * REF) & (t < (cycle + 1) * REF)] = 0
    for cycle in loss_cycles:
        loss[(t >= cycle * REF) & (t < (cycle + 1) * REF)] = 1
    error = np.full_like(t, 0.3e-9)
    error[np.abs(t - peak_cycle * REF) < 1e-9] = peak
    phase = -error / REF
    return t, phase, np.zeros_like(t), lock, loss


def test_ramp_counts_cycles_with_lock_low_or_loss_high():
    t, phase, shift, lock, loss = ramp_record(drop_cycles=(50, 51, 52), loss_cycles=(52, 90))
    count, worst = runs.ramp_figures(t, phase, shift, lock, loss, 20 * REF, 180 * REF)
    assert count == 4
    assert worst == pytest.approx(0.3e-9, rel=1e-6)
    count, _ = runs.ramp_figures(t, phase, shift, lock, loss, 60 * REF, 180 * REF)
    assert count == 1


def test_ramp_phase_is_the_largest_magnitude():
    for peak in (-1.7e-9, 1.2e-9):
        t, phase, shift, lock, loss = ramp_record(peak=peak, peak_cycle=120)
        _, worst = runs.ramp_figures(t, phase, shift, lock, loss, 20 * REF, 180 * REF)
        assert worst == pytest.approx(abs(peak), rel=1e-6)


def test_ramp_window_past_the_record_fails():
    t, phase, shift, lock, loss = ramp_record()
    with pytest.raises(SimulationError):
        runs.ramp_figures(t, phase, shift, lock, loss, 20 * REF, 400 * REF)


# OPERATING POINT

def test_operating_point_sits_where_the_band_meets_the_target():
    params = fit.read(fit.MODEL_DIR / "params_tt.sp")
    band = runs.forced_band(params, 27.0, 16)
    point = runs.operating_point(params, 27.0, 16, band)
    ring = fit.ring_at(params, 27.0)
    assert fit.ring_frequency(ring, band, point["vctrl"]) == pytest.approx(800e6, rel=1e-9)
    slow = runs.operating_point(params, 27.0, 16, band + 1)
    assert slow["vctrl"] > point["vctrl"]
    assert slow["error"] > point["error"]
    with pytest.raises(SimulationError):
        runs.operating_point(params, 27.0, 16, 63 if band < 32 else 0)


# NGSPICE AGAINST THE DISCRETE-TIME RELATION

@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("openvaf") is None,
                    reason="ngspice and openvaf are needed")
def test_ngspice_bandwidth_matches_the_discrete_loop(tmp_path):
    path = fit.MODEL_DIR / "params_tt.sp"
    params = fit.read(path)
    band = runs.forced_band(params, 27.0, 16)
    result = runs.step_run(tmp_path, path, params, 16, band, 27.0, runs.SMALL_STEP)
    width, _ = model.figures_from_step(model.divided_step(result["errors"], runs.SMALL_STEP, result["settled"]))
    loop = model.Loop(result["gain"], model.filter_memory(params["filter_cp"], params["filter_cm"]),
                      model.slave_share(params["filter_cm"], params["filter_cs"]),
                      regulator_hz=params["regulator_pole"], update=params["filter_slave_start"])
    assert width == pytest.approx(model.bandwidth(loop), rel=0.10)
    assert result["settled"] == pytest.approx(result["predicted"], abs=0.01e-9)


def test_session_corner_sets_the_default_parameter_file(tmp_path):
    session = Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[])
    with pytest.raises(fit.FitError):
        runs.loop_bandwidth(session, params_path=tmp_path / "absent.sp")


def test_failed_run_leaves_its_figures_out(monkeypatch, tmp_path):
    def fails(session, params_path=None):
        raise SimulationError("no lock within 22 us at N = [16]")

    monkeypatch.setattr(runs, "loop_bandwidth", lambda session, params_path=None: {"model_bw_min_mhz": 2.4})
    monkeypatch.setattr(runs, "cold_start", fails)
    monkeypatch.setattr(runs, "temperature_ramp", lambda session, params_path=None: {"model_ramp_phase_ns": 1.5})
    figures = runs.run_model(Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[]))
    assert figures == {"model_bw_min_mhz": 2.4, "model_ramp_phase_ns": 1.5, "model_failures": 1.0}

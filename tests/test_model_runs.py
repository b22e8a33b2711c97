import shutil

import numpy as np
import pytest

from aitra import fit, model
from aitra import model_runs as runs
from aitra.model import ModelError
from aitra.sim import CORNERS, Session, SimulationError
from aitra.waveform import MeasurementError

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


# REFERENCE SAMPLES

def write_waveforms(path, t, *waves):
    """A file laid out as wrdata writes it, with time and value for each vector."""
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(path, np.column_stack(columns))
    return path


def sample_record(tmp_path, cycles=12, step_at=10 * REF - 5e-9, points_per_cycle=20):
    """Phase falls by 0.001 cycle a cycle from -0.02, and the reference moves 1 ns late at step_at."""
    t = np.arange(0, (cycles + 1) * REF + 0.5e-12, REF / points_per_cycle)
    phase = -0.02 - 0.001 * t / REF
    shift = np.where(t >= step_at, 1.0, 0.0)
    return write_waveforms(tmp_path / "model_step.txt", t, phase, shift, np.full_like(t, 1.4), np.full_like(t, 1.4))


def test_reference_samples_of_a_known_record(tmp_path):
    # error at edge k is (0.02 + 0.001 k) of a 20 ns period, less the 1 ns step from edge 10 on
    errors, t, columns = runs.reference_samples(sample_record(tmp_path), 13 * REF, 12)
    edges = np.arange(1, 13)
    expected = (0.4e-9 + 0.02e-9 * edges) - np.where(edges >= 10, 1e-9, 0.0)
    assert errors == pytest.approx(expected, abs=1e-15)
    assert len(columns) == 4 and t[-1] == pytest.approx(13 * REF)


@pytest.mark.parametrize("garble", ["stopped_early", "edges_past_the_end", "nan_phase", "nan_shift",
                                    "one_vector", "missing"])
def test_reference_samples_refuse_a_garbled_record(tmp_path, garble):
    path = sample_record(tmp_path)
    stop, count = 13 * REF, 12
    if garble == "stopped_early":
        stop = 20 * REF
    elif garble == "edges_past_the_end":
        count = 15
    elif garble in ("nan_phase", "nan_shift"):
        data = np.loadtxt(path)
        data[100, 1 if garble == "nan_phase" else 3] = np.nan
        np.savetxt(path, data)
    elif garble == "one_vector":
        data = np.loadtxt(path)
        np.savetxt(path, data[:, :2])
    else:
        path.unlink()
    with pytest.raises(SimulationError):
        runs.reference_samples(path, stop, count)


# WORST CASE OVER N

PARAMS_TT = fit.MODEL_DIR / "params_tt.sp"


def step_result(gain, step, cycles=runs.RESPONSE_CYCLES, settled=-0.3e-9):
    """The step run of the discrete-time loop at one G, as step_run returns it."""
    errors = settled + model.Loop(gain).step_response(step, cycles + 1)
    return {"errors": errors, "settled": settled, "gain": gain, "predicted": settled, "cpu_s": 1.0}


def stub_step_runs(monkeypatch, gains, record=None):
    calls = []

    def step(workdir, params_path, params, ratio, band, temp, step, cycles=runs.RESPONSE_CYCLES, **options):
        calls.append((ratio, band, temp, step))
        result = step_result(gains[ratio], step, cycles)
        if record is not None:
            result["errors"] = record(ratio, result["errors"])
        return result

    monkeypatch.setattr(runs, "step_run", step)
    return calls


GAINS = {12: 1.6e7, 13: 1.1e7, 14: 2.4e7, 15: 1.9e7, 16: 1.3e7}


@pytest.mark.parametrize("gains", [GAINS, dict(zip(GAINS, reversed(GAINS.values())))])
def test_loop_bandwidth_takes_the_worst_over_n(monkeypatch, tmp_path, gains):
    # 1.1e7/s gives 2.93 MHz and no peaking, 2.4e7/s gives 6.39 MHz and 2.76 dB
    calls = stub_step_runs(monkeypatch, gains)
    session = Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[])
    figures = runs.loop_bandwidth(session, params_path=PARAMS_TT)
    assert figures["model_bw_min_mhz"] == pytest.approx(model.bandwidth(model.Loop(1.1e7)) / 1e6, rel=1e-4)
    assert figures["model_bw_min_mhz"] == pytest.approx(2.93, abs=0.01)
    assert figures["model_bw_max_mhz"] == pytest.approx(model.bandwidth(model.Loop(2.4e7)) / 1e6, rel=1e-4)
    assert figures["model_peaking_db"] == pytest.approx(model.peaking_db(model.Loop(2.4e7)), abs=1e-3)
    assert figures["model_peaking_db"] == pytest.approx(2.76, abs=0.01)
    assert figures["model_gain_min_per_us"] == pytest.approx(11.0)
    assert figures["model_gain_max_per_us"] == pytest.approx(24.0)
    assert figures["model_bandwidth_cpu_s"] == pytest.approx(5.0)
    params = fit.read(PARAMS_TT)
    assert calls == [(ratio, runs.forced_band(params, 27.0, ratio), 27.0, runs.SMALL_STEP) for ratio in runs.RATIOS]


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_loop_bandwidth_refuses_a_garbled_step(monkeypatch, tmp_path, garble):
    def record(ratio, errors):
        if ratio != 14:
            return errors
        if garble == "nan":
            errors = errors.copy()
            errors[20] = np.nan
            return errors
        return errors[:5]

    stub_step_runs(monkeypatch, GAINS, record)
    session = Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[])
    with pytest.raises(ModelError):
        runs.loop_bandwidth(session, params_path=PARAMS_TT)


def logic_record(stop, lock_at=None, drop_cycles=(), loss_cycles=(), peak=0.0, peak_cycle=None, error=0.3e-9,
                 step=2e-9, nan_at=None):
    """Columns of the logic run (phase, shift, temperature, lock, loss) with set events."""
    t = np.arange(round(stop / step) + 1) * step
    lock = np.zeros_like(t) if lock_at is None else (t >= lock_at).astype(float)
    loss = np.zeros_like(t)
    for cycle in drop_cycles:
        lock[(t >= cycle * REF) & (t < (cycle + 1) * REF)] = 0.0
    for cycle in loss_cycles:
        loss[(t >= cycle * REF) & (t < (cycle + 1) * REF)] = 1.0
    errors = np.full_like(t, error)
    if peak_cycle is not None:
        errors[round(peak_cycle * REF / step)] = peak
    columns = [-errors / REF, np.zeros_like(t), np.full_like(t, 27.0), lock, loss]
    if nan_at is not None:
        column, cycle = nan_at
        columns[column][round(cycle * REF / step)] = np.nan
    return t, columns


def stub_logic_runs(monkeypatch, records):
    calls = []

    def logic(workdir, params_path, name, ratio, temperature, stop, ramp_start=1.0):
        calls.append((ratio, temperature, stop, ramp_start))
        return (*records[ratio](stop), 2.0)

    monkeypatch.setattr(runs, "logic_run", logic)
    return calls


LOCK_US = {12: 9.5, 13: 14.25, 14: 6.0, 15: 11.0, 16: 7.75}


@pytest.mark.parametrize("lock_us", [LOCK_US, dict(zip(LOCK_US, reversed(LOCK_US.values())))])
def test_cold_start_takes_the_slowest_n(monkeypatch, tmp_path, lock_us):
    # lock times count from the enabling write at 150 ns
    records = {ratio: (lambda stop, us=us: logic_record(stop, lock_at=runs.ENABLE_WRITE + us * 1e-6, step=5e-9))
               for ratio, us in lock_us.items()}
    calls = stub_logic_runs(monkeypatch, records)
    session = Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[])
    figures = runs.cold_start(session, params_path=PARAMS_TT)
    assert figures["model_lock_us"] == pytest.approx(14.25, abs=0.006)
    assert figures["model_lock_min_us"] == pytest.approx(6.0, abs=0.006)
    assert figures["model_cold_start_cpu_s"] == pytest.approx(10.0)
    assert calls == [(ratio, 27.0, runs.COLD_START_STOP, 1.0) for ratio in runs.RATIOS]


@pytest.mark.parametrize("garble", ["never_locks", "locked_at_start", "nan_lock"])
def test_cold_start_fails_an_n_without_lock(monkeypatch, tmp_path, garble):
    def bad(stop):
        if garble == "never_locks":
            return logic_record(stop, step=5e-9)
        if garble == "locked_at_start":
            return logic_record(stop, lock_at=0.0, step=5e-9)
        t, columns = logic_record(stop, lock_at=runs.ENABLE_WRITE + 8e-6, step=5e-9)
        columns[3][:] = np.nan
        return t, columns

    records = {ratio: (lambda stop: logic_record(stop, lock_at=runs.ENABLE_WRITE + 8e-6, step=5e-9))
               for ratio in runs.RATIOS}
    records[15] = bad
    stub_logic_runs(monkeypatch, records)
    session = Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[])
    with pytest.raises(SimulationError, match=r"N = \[15\]"):
        runs.cold_start(session, params_path=PARAMS_TT)


def ramp(**events):
    return lambda stop: logic_record(stop, lock_at=5e-6, **events)


# Cycle 1250 is the ramp's start, so the drop at cycle 1000 and the 3 ns error at cycle 800 lie before it.
MORE_FAULTS = ramp(drop_cycles=(1000, 2000, 2001, 2002), peak=0.9e-9, peak_cycle=1500)
WORSE_PHASE = ramp(drop_cycles=(4000,), loss_cycles=(4500,), peak=-1.6e-9, peak_cycle=5000)
EARLY_PEAK = ramp(peak=3e-9, peak_cycle=800)


@pytest.mark.parametrize("first, last, faults, phase_ns", [(MORE_FAULTS, WORSE_PHASE, 3.0, 1.6),
                                                          (WORSE_PHASE, MORE_FAULTS, 3.0, 1.6),
                                                          (EARLY_PEAK, MORE_FAULTS, 3.0, 0.9)])
def test_temperature_ramp_takes_the_worst_over_n(monkeypatch, tmp_path, first, last, faults, phase_ns):
    calls = stub_logic_runs(monkeypatch, dict(zip(runs.RAMP_RATIOS, (first, last))))
    session = Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[])
    figures = runs.temperature_ramp(session, params_path=PARAMS_TT)
    assert figures["model_ramp_lock_faults"] == faults
    assert figures["model_ramp_phase_ns"] == pytest.approx(phase_ns, rel=1e-6)
    stop = runs.RAMP_LEAD + runs.RAMP_TIME
    assert calls == [(ratio, -40.0, stop, runs.RAMP_LEAD) for ratio in runs.RAMP_RATIOS]


@pytest.mark.parametrize("garble", ["nan_phase_first", "nan_phase_last", "nan_lock", "nan_loss", "never_locks"])
def test_temperature_ramp_refuses_a_garbled_record(monkeypatch, tmp_path, garble):
    records = {12: MORE_FAULTS, 16: WORSE_PHASE}
    if garble == "never_locks":
        records[16] = lambda stop: logic_record(stop)
    else:
        column = {"nan_phase_first": 0, "nan_phase_last": 0, "nan_lock": 3, "nan_loss": 4}[garble]
        records[12 if garble == "nan_phase_first" else 16] = ramp(nan_at=(column, 3000))
    stub_logic_runs(monkeypatch, records)
    session = Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[])
    with pytest.raises(SimulationError):
        runs.temperature_ramp(session, params_path=PARAMS_TT)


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


def marked_parameters(tmp_path, corner):
    """A copy of the corner's parameter file in a model folder of its own, with one marked value."""
    folder = tmp_path / "model"
    folder.mkdir()
    path = folder / f"params_{corner}.sp"
    path.write_text((fit.MODEL_DIR / f"params_{corner}.sp").read_text() + ".param model_marker = 4.25\n")
    return path


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_session_corner_sets_the_default_parameter_file(monkeypatch, tmp_path, corner):
    path = marked_parameters(tmp_path, corner)
    monkeypatch.setattr(runs, "MODEL_DIR", path.parent)
    session = Session(workdir=tmp_path / "runs", corner=CORNERS[corner], cells=[])
    read = []

    def step(workdir, params_path, params, ratio, band, temp, step, cycles=runs.RESPONSE_CYCLES, **options):
        read.append((params_path, params["model_marker"], temp))
        return step_result(1.3e7, step, cycles)

    def logic(workdir, params_path, name, ratio, temperature, stop, ramp_start=1.0):
        read.append((params_path, None, temperature))
        return (*logic_record(stop, lock_at=5e-6), 0.0)

    monkeypatch.setattr(runs, "step_run", step)
    monkeypatch.setattr(runs, "logic_run", logic)
    runs.step_response(session, 20)
    runs.loop_bandwidth(session, ratios=(16,))
    runs.cold_start(session, ratios=(16,))
    runs.temperature_ramp(session, ratios=(16,))
    temp = CORNERS[corner].temp
    assert read == [(path, 4.25, temp), (path, 4.25, temp), (path, None, temp), (path, None, -40.0)]


def test_missing_default_parameter_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "MODEL_DIR", tmp_path)
    session = Session(workdir=tmp_path / "runs", corner=CORNERS["tt"], cells=[])
    with pytest.raises(fit.FitError):
        runs.loop_bandwidth(session)
    with pytest.raises(fit.FitError):
        runs.step_response(session, 20)


def test_failed_run_leaves_its_figures_out(monkeypatch, tmp_path):
    def fails(session, params_path=None):
        raise SimulationError("no lock within 22 us at N = [16]")

    monkeypatch.setattr(runs, "loop_bandwidth", lambda session, params_path=None: {"model_bw_min_mhz": 2.4})
    monkeypatch.setattr(runs, "cold_start", fails)
    monkeypatch.setattr(runs, "temperature_ramp", lambda session, params_path=None: {"model_ramp_phase_ns": 1.5})
    figures = runs.run_model(Session(workdir=tmp_path, corner=CORNERS["tt"], cells=[]))
    assert figures == {"model_bw_min_mhz": 2.4, "model_ramp_phase_ns": 1.5, "model_failures": 1.0}


# MODEL AGAINST THE SETTLING RUN

SETTLED = 0.4e-9
CYCLES = 12
AGREEMENT_LIMIT_PCT = 20.0


class ModelStep:
    """Stand-in for the model's step run that returns a set record and keeps each call."""

    def __init__(self, relative, settled=SETTLED):
        self.errors = settled + np.asarray(relative, dtype=float)
        self.settled = settled
        self.calls = []

    def __call__(self, session, band, **options):
        self.calls.append(dict(options, band=band))
        return {"errors": self.errors, "settled": self.settled, "cpu_s": 0.0}


def compare(monkeypatch, modelled, response, settled=SETTLED):
    stub = ModelStep(modelled, settled)
    monkeypatch.setattr(runs, "step_response", stub)
    figures = runs.model_comparison(None, 21, list(response), "params_tt.sp")
    return figures["step_error_pct"], stub


def geometric(ratio, cycles=CYCLES):
    return -1e-9 * ratio ** np.arange(cycles)


def test_model_comparison_of_known_records(monkeypatch):
    # 0.75^2 - 0.5^2 = 0.3125 of the 1 ns step is the largest gap
    pct, stub = compare(monkeypatch, geometric(0.5), geometric(0.5))
    assert pct == pytest.approx(0.0, abs=1e-9)
    assert stub.calls == [{"band": 21, "ratio": 16, "step": 1e-9, "cycles": CYCLES, "params_path": "params_tt.sp"}]
    assert compare(monkeypatch, geometric(0.5), geometric(0.75))[0] == pytest.approx(31.25, rel=1e-9)
    assert compare(monkeypatch, geometric(0.75), geometric(0.5))[0] == pytest.approx(31.25, rel=1e-9)
    assert compare(monkeypatch, geometric(0.5), -geometric(0.5))[0] == pytest.approx(200.0, rel=1e-9)


def test_model_comparison_removes_the_settled_error(monkeypatch):
    for settled in (-0.7e-9, 0.0, 0.9e-9):
        assert compare(monkeypatch, geometric(0.5), geometric(0.5), settled)[0] == pytest.approx(0.0, abs=1e-9)


def discrete_step(gain, cycles=CYCLES):
    return model.Loop(gain).step_response(1e-9, cycles)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_model_comparison_fails_a_loop_off_by_2_or_of_reversed_sign(monkeypatch, scale):
    gain = 17.4e6
    response = discrete_step(gain * scale) if scale > 0 else -discrete_step(gain)
    assert compare(monkeypatch, discrete_step(gain), discrete_step(gain))[0] < 1e-6
    assert compare(monkeypatch, discrete_step(gain), response)[0] > AGREEMENT_LIMIT_PCT


@pytest.mark.xfail(strict=True, reason="the step agreement reads about 11% at 0.85 G and 10% at 1.15 G, "
                                       "inside its 20% limit; the fitted-G row (model_gain_fit) catches them")
@pytest.mark.parametrize("scale", [0.85, 1.15])
def test_model_comparison_fails_a_loop_15_percent_off(monkeypatch, scale):
    gain = 17.4e6
    pct, _ = compare(monkeypatch, discrete_step(gain), discrete_step(gain * scale))
    assert pct > AGREEMENT_LIMIT_PCT


@pytest.mark.parametrize("garble", ["short_response", "short_model", "nan_response", "nan_model", "nan_settled"])
def test_model_comparison_refuses_a_garbled_record(monkeypatch, garble):
    modelled, response, settled = geometric(0.5), geometric(0.6), SETTLED
    if garble == "short_response":
        modelled, response = geometric(0.5, 9), geometric(0.6, 9)
    elif garble == "short_model":
        modelled = geometric(0.5, CYCLES - 1)
    elif garble == "nan_response":
        response[7] = np.nan
    elif garble == "nan_model":
        modelled[3] = np.nan
    else:
        settled = float("nan")
    with pytest.raises(MeasurementError):
        compare(monkeypatch, modelled, response, settled)

import math
from dataclasses import replace

import numpy as np
import pytest

from aitra import fit, model
from aitra.waveform import MeasurementError
from benches import aitra_bench

ROOM = 27.0
VOLTS = {"low": 1.32, "mid": 1.42, "high": 1.52}
STEP_RATIO = 1.013


def band_table(mid_hz, kv=1.1, codes=None, temp=ROOM):
    """Ring table at one temperature whose bands all tune with the same Kv about V_mid."""
    mid_hz = [float(value) for value in mid_hz]
    freqs = {level: [f * math.exp(kv * (volts - VOLTS["mid"])) for f in mid_hz] for level, volts in VOLTS.items()}
    return {"codes": list(range(len(mid_hz))) if codes is None else list(codes),
            "voltages": {temp: dict(VOLTS)}, "freq_hz": {temp: freqs}}


def falling_bands():
    """1.05 GHz at code 0, 1.3% slower a code."""
    return [1.05e9 / STEP_RATIO ** code for code in range(64)]


# LOOP GAINS

def gain_inputs(kv_min, kv_max, kpd):
    temps = aitra_bench.TEMPERATURES
    detector = {f"kpd_{aitra_bench.temp_key(temp)}_mv_per_ns": value for temp, value in zip(temps, kpd)}
    return {"kv_min": dict(zip(temps, kv_min)), "kv_max": dict(zip(temps, kv_max))}, detector


def test_loop_gains_of_known_kv_and_kpd():
    # G in 10^6/s is Kv in /V times Kpd in mV/ns; lowest at -40 C, highest at 125 C
    table, detector = gain_inputs((0.9, 1.0, 1.2), (1.1, 1.25, 1.5), (15.0, 17.0, 16.0))
    figures = aitra_bench.loop_gains(table, detector)
    for key, (low, high) in {"m40c": (13.5, 16.5), "27c": (17.0, 21.25), "125c": (19.2, 24.0)}.items():
        assert figures[f"loop_gain_{key}_min_per_us"] == pytest.approx(low)
        assert figures[f"loop_gain_{key}_max_per_us"] == pytest.approx(high)
    assert figures["loop_gain_min_per_us"] == pytest.approx(13.5)
    assert figures["loop_gain_max_per_us"] == pytest.approx(24.0)


def test_loop_gains_pick_the_worst_in_either_order():
    # lowest at 125 C, highest at -40 C
    table, detector = gain_inputs((1.2, 1.0, 0.9), (1.5, 1.25, 1.1), (16.0, 17.0, 15.0))
    figures = aitra_bench.loop_gains(table, detector)
    assert figures["loop_gain_min_per_us"] == pytest.approx(13.5)
    assert figures["loop_gain_max_per_us"] == pytest.approx(24.0)


@pytest.mark.parametrize("garble", ["nan_kpd", "nan_kv", "negative_kpd", "missing_kpd", "missing_temperature"])
def test_loop_gains_refuse_garbled_figures(garble):
    table, detector = gain_inputs((0.9, 1.0, 1.2), (1.1, 1.25, 1.5), (15.0, 17.0, 16.0))
    if garble == "nan_kpd":
        detector["kpd_125c_mv_per_ns"] = float("nan")
    elif garble == "nan_kv":
        table["kv_max"][-40.0] = float("nan")
    elif garble == "negative_kpd":
        detector["kpd_27c_mv_per_ns"] = -17.0
    elif garble == "missing_kpd":
        del detector["kpd_m40c_mv_per_ns"]
    else:
        del table["kv_min"][125.0]
    with pytest.raises(MeasurementError):
        aitra_bench.loop_gains(table, detector)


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
    monkeypatch.setattr(aitra_bench.bench("model"), "step_response", stub)
    figures = aitra_bench.model_comparison(None, 21, list(response), "params_tt.sp")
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


# STEP AGREEMENT

G0 = 15e6
STEP = 1e-9
AFTER = 15
GAIN_LIMIT_PCT = 10.0


def loop_at(scale=1.0):
    return model.Loop(G0 * scale, memory=0.25, share=0.75)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_step_gap_fails_a_loop_off_by_2_or_of_reversed_sign(scale):
    modelled = loop_at().step_response(STEP, AFTER)
    measured = loop_at(scale).step_response(STEP, AFTER) if scale > 0 else -modelled
    assert model.step_gap(modelled, modelled, STEP) == pytest.approx(0.0, abs=1e-9)
    assert model.step_gap(modelled, measured, STEP) > AGREEMENT_LIMIT_PCT


def test_step_gap_reads_a_longer_model_record_over_the_measured_cycles():
    # 0.75^2 - 0.5^2 = 0.3125 of the step at the third cycle
    assert model.step_gap(geometric(0.5, 20), geometric(0.75, 12), STEP) == pytest.approx(31.25, rel=1e-9)
    assert model.step_gap(geometric(0.5), geometric(0.75), -STEP) == pytest.approx(31.25, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "short_model", "nan_measured", "nan_model", "infinite", "zero_step",
                                    "nan_step"])
def test_step_gap_refuses_a_garbled_record(garble):
    modelled, measured, step = loop_at().step_response(STEP, AFTER), loop_at(1.1).step_response(STEP, AFTER), STEP
    if garble == "short":
        modelled, measured = modelled[:9], measured[:9]
    elif garble == "short_model":
        modelled = modelled[:-1]
    elif garble == "nan_measured":
        measured[7] = np.nan
    elif garble == "nan_model":
        modelled[3] = np.nan
    elif garble == "infinite":
        measured[0] = np.inf
    elif garble == "zero_step":
        step = 0.0
    else:
        step = float("nan")
    with pytest.raises(model.ModelError):
        model.step_gap(modelled, measured, step)


# FITTED G

DRIFT = 3e-12                 # a cycle, over the whole record
BEFORE = 10


def drifting_record(response, settled=0.4e-9, before=BEFORE):
    """Errors before and after a step, on a line rising by DRIFT a cycle."""
    line = settled + DRIFT * np.arange(before + len(response))
    return line[:before], line[before:] + response


def shaping_loops():
    return [loop_at(), model.fitted_loop(fit.read(fit.MODEL_DIR / "params_tt.sp"), G0)]


@pytest.mark.parametrize("scale", [0.85, 1.0, 1.15])
@pytest.mark.parametrize("loop", shaping_loops(), ids=["design", "tt"])
def test_fitted_gain_of_a_drifting_record(loop, scale):
    truth = replace(loop, gain=G0 * scale)
    record = model.drift_free_step(*drifting_record(truth.step_response(STEP, AFTER)))
    gain = model.fitted_gain(record, STEP, loop)
    assert gain == pytest.approx(truth.gain, rel=0.01)
    assert (model.gain_gap(gain, loop.gain) > GAIN_LIMIT_PCT) == (scale != 1.0)


def test_fitted_gain_fails_a_reversed_step():
    record = model.drift_free_step(*drifting_record(-loop_at().step_response(STEP, AFTER)))
    assert model.gain_gap(model.fitted_gain(record, STEP, loop_at()), G0) > GAIN_LIMIT_PCT


def test_drift_free_step_removes_the_line_of_the_cycles_before():
    before, after = drifting_record(np.zeros(AFTER), settled=-0.7e-9, before=12)
    assert model.drift_free_step(before, after) == pytest.approx(np.zeros(AFTER), abs=1e-18)
    bent = after + DRIFT * np.arange(AFTER) ** 2
    assert model.drift_free_step(before, bent) == pytest.approx(DRIFT * np.arange(AFTER) ** 2, abs=1e-18)


@pytest.mark.parametrize("garble", ["short_before", "short_after", "nan_before", "nan_after"])
def test_drift_free_step_refuses_a_garbled_record(garble):
    before, after = drifting_record(loop_at().step_response(STEP, AFTER))
    if garble == "short_before":
        before = before[1:]
    elif garble == "short_after":
        after = after[:9]
    elif garble == "nan_before":
        before[4] = np.nan
    else:
        after[6] = np.nan
    with pytest.raises(model.ModelError):
        model.drift_free_step(before, after)


@pytest.mark.parametrize("garble", ["short", "nan", "open_loop", "zero_step"])
def test_fitted_gain_refuses_a_garbled_or_flat_record(garble):
    record, step = loop_at(1.1).step_response(STEP, AFTER), STEP
    if garble == "short":
        record = record[:9]
    elif garble == "nan":
        record[5] = np.nan
    elif garble == "open_loop":
        record = model.drift_free_step(*drifting_record(np.full(AFTER, -STEP)))
    else:
        step = 0.0
    with pytest.raises(model.ModelError):
        model.fitted_gain(record, step, loop_at())


@pytest.mark.parametrize("pair", [(0.0, G0), (G0, -G0), (float("nan"), G0), (G0, float("inf"))])
def test_gain_gap_refuses_a_gain_that_is_not_positive(pair):
    with pytest.raises(model.ModelError):
        model.gain_gap(*pair)

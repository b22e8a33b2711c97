import math
from dataclasses import replace

import numpy as np
import pytest

from aitra import fit, model
from aitra.model import (Loop, ModelError, bandwidth, filter_memory, gain_span, largest_band_step,
                         loop_gain, peaking_db, slave_share, static_error, static_error_bound)

REF = 20e-9


def first_order(gain):
    """The loop with no filter memory, no slave lag and an instant regulator."""
    return Loop(gain, memory=0.0, share=1.0, regulator_hz=1e12, update=0.0)


# STATIC RELATIONS

def test_slow_band_gives_late_divided_edge():
    assert static_error(-0.01, 1e7) == pytest.approx(1e-9)
    assert static_error(0.01, 1e7) == pytest.approx(-1e-9)


def test_static_error_needs_positive_gain():
    with pytest.raises(ModelError):
        static_error(0.01, 0.0)
    with pytest.raises(ModelError):
        static_error(0.01, -1e7)


def test_gain_is_kv_times_kpd():
    assert loop_gain(1.1, 9e6) == pytest.approx(9.9e6)


def test_filter_shares_from_capacitors():
    assert filter_memory(2.5e-12, 0.83e-12) == pytest.approx(0.249, abs=1e-3)
    assert slave_share(0.83e-12, 0.28e-12) == pytest.approx(0.748, abs=1e-3)


def test_error_bound_with_design_values():
    kpd = 8e-3 / 1e-9
    bound = static_error_bound(1.35e-9, 0.05, 1e-3 / kpd, 1.5e-3 / kpd, 0.15e-9)
    assert bound == pytest.approx(1.786e-9, rel=1e-3)
    assert bound < 1.8e-9


def test_error_bound_weights_window_and_hysteresis_differently():
    assert static_error_bound(1e-9, 0.1, 0, 0.4e-9, 0) == pytest.approx(1.3e-9)
    assert static_error_bound(0.4e-9, 0.1, 0, 1e-9, 0) == pytest.approx(0.94e-9)


def test_band_step_limit_with_design_values():
    kpd = 8e-3 / 1e-9
    step = largest_band_step(1e7, 1.35e-9, 0.05, 1e-3 / kpd, 1.5e-3 / kpd)
    assert step == pytest.approx(0.0213, abs=2e-4)


def test_band_step_limit_fails_without_margin():
    with pytest.raises(ModelError):
        largest_band_step(1e7, 0.2e-9, 0.05, 0.1e-9, 0.2e-9)


# DISCRETE-TIME LOOP

def test_first_order_step_response_is_geometric():
    gain = 1e7
    errors = first_order(gain).step_response(1e-9, 10)
    expected = -1e-9 * (1 - gain * REF) ** np.arange(10)
    assert errors == pytest.approx(expected, rel=1e-6)


def test_first_order_bandwidth_matches_closed_form():
    gain = 1e7
    pole = 1 - gain * REF
    cosine = (1 + pole ** 2 - 2 * (gain * REF) ** 2) / (2 * pole)
    expected = math.acos(cosine) / (2 * math.pi * REF)
    assert bandwidth(first_order(gain)) == pytest.approx(expected, rel=1e-3)


def test_tracking_is_unity_at_low_frequency():
    assert abs(Loop(1.14e7).response(1e3)[0]) == pytest.approx(1.0, abs=1e-4)


def test_reference_step_first_shows_as_early_divided_edge():
    errors = Loop(1.14e7).step_response(1e-9, 80)
    assert errors[0] == pytest.approx(-1e-9)
    assert abs(errors[-1]) < 1e-12


def test_transient_settles_at_the_static_error():
    errors = Loop(1e7).transient(300, start=1e-9, offset=-0.005)
    assert errors[0] == pytest.approx(1e-9)
    assert errors[-1] == pytest.approx(static_error(-0.005, 1e7), rel=1e-4)


def test_bandwidth_and_peaking_rise_with_gain():
    gains = [6e6, 9e6, 12e6, 16e6, 20e6]
    widths = [bandwidth(Loop(g)) for g in gains]
    peaks = [peaking_db(Loop(g)) for g in gains]
    assert all(np.diff(widths) > 0)
    assert all(np.diff(peaks) >= 0)


def test_more_filter_memory_gives_more_peaking():
    assert peaking_db(Loop(2e7, memory=0.4)) > peaking_db(Loop(2e7, memory=0.1))


def test_design_range_of_gain():
    assert 2.5e6 < bandwidth(Loop(1.0e7)) < 2.8e6
    assert 3.4e6 < bandwidth(Loop(1.3e7)) < 3.8e6
    assert peaking_db(Loop(1.3e7)) < 0.1


def test_gain_span_ends():
    lowest, highest = gain_span(0.25, 0.75)
    assert bandwidth(Loop(lowest)) == pytest.approx(2e6, rel=1e-3)
    assert peaking_db(Loop(highest)) == pytest.approx(1.5, abs=0.01)
    assert lowest < highest


@pytest.mark.xfail(strict=True, reason="this model gives 1.72 MHz at 7.5e6/s and 1.5 dB only near 2e7/s")
def test_span_quoted_in_the_architecture():
    assert bandwidth(Loop(7.5e6, 0.3, 0.75)) == pytest.approx(2e6, rel=0.05)
    assert peaking_db(Loop(13.5e6, 0.3, 0.75)) == pytest.approx(1.5, abs=0.3)


def test_unstable_loop_is_refused():
    with pytest.raises(ModelError):
        peaking_db(Loop(1.2e8))


def test_bad_loop_settings_are_refused():
    for settings in [dict(gain=0.0), dict(gain=float("nan")), dict(gain=1e7, memory=1.0),
                     dict(gain=1e7, share=0.0), dict(gain=1e7, update=25e-9)]:
        with pytest.raises(ModelError):
            Loop(**settings)


# STEP AGREEMENT

AGREEMENT_LIMIT_PCT = 20.0
CYCLES = 12


def geometric(ratio, cycles=CYCLES):
    return -1e-9 * ratio ** np.arange(cycles)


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

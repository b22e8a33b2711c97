import math
import re
from pathlib import Path

import numpy as np
import pytest

from aitra import loop
from aitra.loop import spur_dbc
from aitra.trips import (BACK_STEP, HOLD_CYCLES, SPUR_CYCLES, SPUR_SETTLE_CYCLES, TRIP_INNER, TRIP_OUTER, TRIP_SLOPE,
                         aim_offset, held_trip, ring_clock, ring_fit, settling_deck, settling_params, spur_reading,
                         spur_stretch, trip_figures, trip_schedule, window_trip_limit_mv)
from aitra.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

GAIN = 16e6    # 1/s
FIT = {"f_mid": 800e6}


# RAMP SCHEDULE

@pytest.mark.parametrize("predicted", [1.3e-9, -1.3e-9])
def test_ramp_spans_the_predicted_trip(predicted):
    plan = trip_schedule(predicted, GAIN, FIT, 16)
    sign = math.copysign(1.0, predicted)
    assert plan["side"] == ("hi" if sign > 0 else "lo")
    assert plan["start_error"] == pytest.approx(predicted - sign * TRIP_INNER)
    assert plan["end_error"] == pytest.approx(predicted + sign * TRIP_OUTER)
    assert plan["slope"] == pytest.approx(sign * TRIP_SLOPE)
    assert plan["cycles"] * abs(plan["slope"]) == pytest.approx(TRIP_INNER + TRIP_OUTER)
    assert plan["ramp_length"] == pytest.approx(plan["cycles"] * loop.PERIOD)


def test_ramp_starts_after_a_settled_stretch_and_stops_past_its_end():
    plan = trip_schedule(1.3e-9, GAIN, FIT, 16)
    start, stop = plan["stretch"]
    assert stop - start >= 4 * loop.PERIOD
    assert start > loop.reference_edge(loop.START_CYCLES + 1)
    assert stop < plan["ramp_at"] < stop + loop.PERIOD
    assert plan["stop"] > plan["ramp_at"] + plan["ramp_length"] + HOLD_CYCLES * loop.PERIOD


def test_slope_keeps_the_late_reading_near_twenty_picoseconds():
    assert HOLD_CYCLES * TRIP_SLOPE <= 0.02e-9 + 1e-15


def test_trip_too_near_zero_for_the_span_is_refused():
    with pytest.raises(MeasurementError):
        trip_schedule(0.2e-9, GAIN, FIT, 16)
    with pytest.raises(MeasurementError):
        trip_schedule(float("nan"), GAIN, FIT, 16)


# AIM OF THE START

def test_aim_is_zero_offset_at_zero_error_on_a_ring_at_its_target():
    assert aim_offset(0.0, GAIN, FIT, 16) == pytest.approx(0.0, abs=1e-12)


def test_late_edge_needs_a_slow_ring():
    # a late divided edge raises vctrl and speeds the ring, so the ring's own offset must slow it
    assert aim_offset(1e-9, GAIN, FIT, 16) < 0 < aim_offset(-1e-9, GAIN, FIT, 16)


def test_aim_balances_the_ring_at_its_error():
    fit = {"f_mid": 790e6}
    error = 1.1e-9
    offset = aim_offset(error, GAIN, fit, 16)
    assert fit["f_mid"] * (1 + offset) * math.exp(GAIN * error) == pytest.approx(16 * loop.REFERENCE_HZ)


def test_ramp_moves_the_offset_between_its_aims():
    plan = trip_schedule(-1.4e-9, GAIN, FIT, 16)
    assert plan["offset_start"] == pytest.approx(aim_offset(-1.4e-9 + TRIP_INNER, GAIN, FIT, 16))
    assert plan["offset_start"] + plan["ramp_slope"] * plan["ramp_length"] == pytest.approx(
        aim_offset(-1.4e-9 - TRIP_OUTER, GAIN, FIT, 16))


def test_aim_refuses_a_gain_that_is_not_positive():
    with pytest.raises(MeasurementError):
        aim_offset(1e-9, -GAIN, FIT, 16)
    with pytest.raises(MeasurementError):
        aim_offset(1e-9, float("nan"), FIT, 16)


# FIGURE

def test_window_trip_limit_is_read_from_the_rows():
    assert window_trip_limit_mv() == pytest.approx(1.5)


def test_figure_adds_hit_and_trip_error_outward_on_both_sides():
    kpd_window = 15e-3 / 1e-9  # 15 mV/ns
    hi = trip_figures("hi", 1.2e-9, 0.2, 1.5, kpd_window)
    lo = trip_figures("lo", -1.55e-9, 0.256, 1.5, kpd_window)
    assert hi["trip_error_hi_ns"] == pytest.approx(1.2)
    assert hi["phase_at_trip_hi_ns"] == pytest.approx(1.2 + 0.2 + 0.1)
    assert lo["trip_error_lo_ns"] == pytest.approx(-1.55)
    assert lo["phase_at_trip_lo_ns"] == pytest.approx(-1.55 - 0.256 - 0.1)


def test_figure_refuses_nan_and_a_dead_detector():
    with pytest.raises(MeasurementError):
        trip_figures("hi", float("nan"), 0.2, 1.5, 15e6)
    with pytest.raises(MeasurementError):
        trip_figures("lo", -1.5e-9, 0.2, 1.5, 0.0)


# READING ON THE RAMP

def ramp_record(plan, trip, stop=None, high_from=None):
    """Reference and divided edges with the error following the plan's ramp, and a flag that reads
    high from the cycle after the error first passes the trip (or from high_from on)."""
    period = loop.PERIOD
    stop = plan["stop"] if stop is None else stop
    ref = loop.REF_START + 0.3e-9 + np.arange(int(stop / period)) * period
    progress = np.clip((ref - plan["ramp_at"]) / plan["ramp_length"], 0, 1)
    error = plan["start_error"] + progress * (plan["end_error"] - plan["start_error"])
    div = ref + error
    past = plan["sign"] * (error - trip) > 0
    t = np.arange(0, ref[-1] + period, 0.5e-9)
    flag = np.zeros_like(t)
    for edge, crossed in zip(ref, past):
        if crossed or (high_from is not None and edge >= high_from):
            flag[t >= edge + 10e-9] = 1.8
    return ref, div, t, flag, error


@pytest.mark.parametrize("predicted", [1.3e-9, -1.3e-9])
def test_held_reading_lies_a_few_ramp_cycles_past_the_trip(predicted):
    plan = trip_schedule(predicted, GAIN, FIT, 16)
    trip = predicted + plan["sign"] * 0.07e-9
    ref, div, t, flag, _ = ramp_record(plan, trip)
    _, error = held_trip(ref, div, t, flag, plan, 0.9)
    late = plan["sign"] * (error - trip)
    assert 2 * TRIP_SLOPE < late <= (HOLD_CYCLES + 1) * TRIP_SLOPE


def test_flag_high_before_the_ramp_fails():
    plan = trip_schedule(1.3e-9, GAIN, FIT, 16)
    ref, div, t, flag, _ = ramp_record(plan, 1.3e-9, high_from=plan["stretch"][0] - loop.PERIOD)
    with pytest.raises(MeasurementError, match="already high"):
        held_trip(ref, div, t, flag, plan, 0.9)


def test_trip_past_the_ramp_fails():
    plan = trip_schedule(-1.3e-9, GAIN, FIT, 16)
    ref, div, t, flag, _ = ramp_record(plan, -1.7e-9)
    with pytest.raises(MeasurementError, match="never held"):
        held_trip(ref, div, t, flag, plan, 0.9)


def test_flag_that_rises_after_the_ramp_ended_fails():
    plan = trip_schedule(1.3e-9, GAIN, FIT, 16)
    ramp_end = plan["ramp_at"] + plan["ramp_length"]
    ref, div, t, flag, _ = ramp_record(plan, 5e-9, high_from=ramp_end + 1.5 * loop.PERIOD)
    with pytest.raises(MeasurementError, match="after its ramp ended"):
        held_trip(ref, div, t, flag, plan, 0.9)


def test_nan_in_the_flag_fails():
    plan = trip_schedule(1.3e-9, GAIN, FIT, 16)
    ref, div, t, flag, _ = ramp_record(plan, 1.3e-9)
    flag[len(flag) // 2] = np.nan
    with pytest.raises(MeasurementError):
        held_trip(ref, div, t, flag, plan, 0.9)


def test_record_cut_before_the_ramp_fails():
    plan = trip_schedule(1.3e-9, GAIN, FIT, 16)
    ref, div, t, flag, _ = ramp_record(plan, 1.3e-9, stop=plan["ramp_at"] + 2 * loop.PERIOD)
    with pytest.raises(MeasurementError, match="before the hi ramp"):
        held_trip(ref, div, t, flag, plan, 0.9)


# DECK

def test_every_parameter_that_the_decks_set_is_in_the_settling_deck():
    text = (ROOT / "benches" / "loop_settling.sp").read_text()
    declared = set(re.findall(r"(?m)^\.param\s+(\w+)\s*=", text))
    fit = {key: 1.0 for key in ("f_low", "f_mid", "f_high", "v_low", "v_mid", "v_high", "i_mid", "c_ring")}
    params = settling_params(fit, 16, 1e-9, {"hold_level": 0.08, "share_cap": 0.7e-12})
    plan = trip_schedule(1.3e-9, GAIN, {"f_mid": 800e6}, 16)
    wanted = set(params) | {"offset_zero", "offset_start", "approach_at", "ramp_at", "ramp_slope", "ramp_length",
                            "stop", "memory", "servo_start", "watch_at", "watch_side", "tstep", "back_step",
                            "spur_stop"}
    assert wanted - declared == set()
    assert {key for key in wanted if key in plan} >= {"offset_zero", "offset_start", "approach_at", "ramp_at"}


# SPUR INSIDE THE TRIP

@pytest.mark.parametrize("predicted", [1.3e-9, -1.3e-9])
def test_step_back_moves_the_equilibrium_inward(predicted):
    plan = trip_schedule(predicted, GAIN, FIT, 16)
    # a late edge needs a slower ring, so moving inward on the hi side raises the offset
    assert plan["back_step"] == pytest.approx(aim_offset(predicted - plan["sign"] * BACK_STEP, GAIN, FIT, 16)
                                              - aim_offset(predicted, GAIN, FIT, 16))
    assert math.copysign(1.0, plan["back_step"]) == plan["sign"]
    assert plan["spur_stop"] > SPUR_SETTLE_CYCLES + SPUR_CYCLES
    held_end = plan["ramp_at"] + plan["ramp_length"] + (HOLD_CYCLES + 3) * loop.PERIOD
    assert plan["stop"] >= held_end + (SPUR_SETTLE_CYCLES + SPUR_CYCLES) * loop.PERIOD


def test_ring_clock_spur_of_a_known_phase_modulation():
    # excess phase of the divided clock a sine of 1e-4 cycles at f_ref: the ring's phase swings
    # 16 times that, beta = 2 pi 16e-4 rad, and each first sideband is beta / 2 of the carrier
    t = np.linspace(0, 400e-9, 4001)
    excess = 1e-4 * np.sin(2 * np.pi * loop.REFERENCE_HZ * t)
    grid, clock = ring_clock(t, excess, 16, 0.0, 100e-9, 300e-9)
    beta = 2 * np.pi * 16e-4
    expected = 20 * np.log10(beta / 2)
    assert spur_dbc(grid, clock, 16 * loop.REFERENCE_HZ, loop.REFERENCE_HZ, 100e-9, 300e-9) == pytest.approx(
        expected, abs=0.1)


def spur_record(plan, error_at, fire_at, cycles=40, hi_from=None):
    """A settled loop after its step back: edges at a fixed error, flat nodes, fired from fire_at."""
    period = loop.PERIOD
    ref = fire_at - 0.5 * period + np.arange(cycles) * period
    div = ref + error_at
    t = np.arange(fire_at - period, ref[-1] + 0.5 * period, 0.25e-9)
    flat = np.full_like(t, 1.2)
    wave = {"fired": (t > fire_at).astype(float), "vmid": flat, "w2": 0.08 + 0 * t, "vreg": flat,
            "hi": 0 * t, "lo": 0 * t, "excess": 1e-4 * np.sin(2 * np.pi * loop.REFERENCE_HZ * t)}
    if hi_from is not None:
        wave["hi"] = np.where(t > hi_from, 1.8, 0.0)
    return t, wave, ref, div


def test_spur_stretch_begins_after_its_settling_cycles():
    plan = trip_schedule(1.3e-9, GAIN, FIT, 16)
    t, wave, ref, _ = spur_record(plan, 1.2e-9, 3e-6)
    start, stop = spur_stretch(t, wave["fired"], ref)
    assert start == pytest.approx(ref[SPUR_SETTLE_CYCLES + 1])
    assert stop - start == pytest.approx(SPUR_CYCLES * loop.PERIOD)
    t, wave, ref, _ = spur_record(plan, 1.2e-9, 3e-6, cycles=SPUR_SETTLE_CYCLES + 5)
    with pytest.raises(MeasurementError, match="record stops"):
        spur_stretch(t, wave["fired"], ref)
    with pytest.raises(MeasurementError, match="never stepped back"):
        spur_stretch(t, 0 * t, ref)


def test_spur_reading_holds_the_stretch_near_the_trip_and_inside_the_window():
    plan = trip_schedule(1.3e-9, GAIN, FIT, 16)
    t, wave, ref, div = spur_record(plan, 1.2e-9, 3e-6)
    reading = spur_reading(t, wave, ref, div, plan, 1.3e-9, 16, 0.0, 0.9)
    assert reading["inside_ns"] == pytest.approx(0.1)
    assert reading["dbc"] == pytest.approx(20 * np.log10(np.pi * 16e-4), abs=0.1)
    # outside the trip, or too far inside it
    with pytest.raises(MeasurementError, match="not within"):
        spur_reading(t, wave, ref, div, plan, 1.15e-9, 16, 0.0, 0.9)
    with pytest.raises(MeasurementError, match="not within"):
        spur_reading(t, wave, ref, div, plan, 1.45e-9, 16, 0.0, 0.9)
    # a flag high on the stretch
    t, wave, ref, div = spur_record(plan, 1.2e-9, 3e-6, hi_from=3e-6 + (SPUR_SETTLE_CYCLES + 5) * loop.PERIOD)
    with pytest.raises(MeasurementError, match="reads high"):
        spur_reading(t, wave, ref, div, plan, 1.3e-9, 16, 0.0, 0.9)


def test_spur_reading_refuses_a_moving_stretch():
    plan = trip_schedule(-1.3e-9, GAIN, FIT, 16)
    t, wave, ref, div = spur_record(plan, -1.2e-9, 3e-6)
    div = div + 5e-12 * np.arange(div.size)
    with pytest.raises(MeasurementError, match="not settled"):
        spur_reading(t, wave, ref, div, plan, -1.3e-9, 16, 0.0, 0.9)


def test_reference_edges_hold_the_time_step_in_the_settling_deck():
    # the breakpoint source's corners, one period of it from its delay, cover 0.3 ns either side of
    # the rising and the falling source edge at 50 ps or less
    text = (ROOT / "benches" / "loop_settling.sp").read_text()
    block = re.search(r"(?ms)^VREFGRID refgrid 0 PWL\((.*?)\)\s*td=\{ref_start - 3e-10\} r=0", text)
    assert block
    times = [float(word[:-1]) for word in re.findall(r"[\d.]+n", block.group(1))]
    assert times == sorted(times) and times[-1] == pytest.approx(20.0)
    for edge in (0.3, 10.3):
        near = [value for value in times if abs(value - edge) <= 0.3 + 1e-9]
        assert near[0] == pytest.approx(edge - 0.3) and near[-1] == pytest.approx(edge + 0.3)
        assert max(np.diff(near)) <= 0.05 + 1e-9


def test_settling_deck_refuses_a_reference_its_breakpoints_do_not_fit():
    from aitra.sim import SimulationError
    with pytest.raises(SimulationError, match="laid out"):
        settling_deck(None, "loop_trips_hi", {"fref": 40e6})


# BEHAVIOURAL RING

def ring_table(band, low=700e6, mid=760e6, high=820e6):
    freqs = {label: [0.0] * 64 for label in ("low", "mid", "high")}
    volts = {label: [value] * 64 for label, value in (("low", 1.32), ("mid", 1.42), ("high", 1.52))}
    for label, value in (("low", low), ("mid", mid), ("high", high)):
        freqs[label][band] = value
    current = {label: [900.0] * 64 for label in ("low", "mid", "high")}
    return {"freq_hz": {27.0: freqs}, "vreg_v": {27.0: volts}, "supply_ua": {27.0: current}}


def test_ring_fit_takes_the_band_row():
    fit = ring_fit(ring_table(12), 27.0, 12)
    assert (fit["f_low"], fit["f_mid"], fit["f_high"]) == (700e6, 760e6, 820e6)
    assert fit["v_mid"] == pytest.approx(1.42)
    assert fit["i_mid"] == pytest.approx(900e-6)
    assert fit["c_ring"] == pytest.approx(900e-6 / (760e6 * 1.42))
    with pytest.raises(MeasurementError):
        ring_fit(ring_table(12, low=820e6, high=700e6), 27.0, 12)
    with pytest.raises(MeasurementError):
        ring_fit(ring_table(12), 27.0, 13)

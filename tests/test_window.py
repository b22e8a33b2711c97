import re

import numpy as np
import pytest

from aitra import window
from aitra.decks import deck_body
from aitra.sim import CORNERS, ROOT, SimulationError
from aitra.waveform import MeasurementError
from aitra.window import (VMID_DECK, compare_charge, cycle_means, flags_at, half_windows, hold_start, kick_figures,
                          mismatch_sample, nominal_window_mv, search_segments, settle_drift, tone_amplitude, trip_band,
                          vmid_at, window_figures, window_half_ns)


def test_nominal_window_is_a_charge_over_capacitance():
    # 5.5 uA / 4 for 20 ns on 0.5692 pF + 2 x 9.245 fF, a quarter of that step
    assert nominal_window_mv(5.5, 0.5692e-12, 9.245e-15) == pytest.approx(11.698, abs=0.01)
    assert nominal_window_mv(11.0, 0.5692e-12, 9.245e-15) == pytest.approx(23.40, abs=0.02)


def test_nominal_window_rejects_bad_values():
    with pytest.raises(MeasurementError):
        nominal_window_mv(-5.5, 0.5692e-12, 9.245e-15)
    with pytest.raises(MeasurementError):
        nominal_window_mv(5.5, 0.0, 9.245e-15)


def test_trip_band_up_and_down():
    levels = np.arange(10.0, 14.01, 0.1)
    flags = (levels > 12.05).astype(int)
    assert trip_band(levels, flags) == pytest.approx((12.05, 12.05), abs=1e-9)
    assert trip_band(levels[::-1], flags[::-1]) == pytest.approx((12.05, 12.05), abs=1e-9)


def test_trip_band_keeps_the_dither():
    levels = np.arange(0.0, 1.0, 0.1)
    flags = np.array([0, 0, 1, 0, 1, 1, 1, 1, 1, 1])
    assert trip_band(levels, flags) == pytest.approx((0.15, 0.35), abs=1e-9)


def test_trip_band_fails_without_a_switch():
    levels = np.arange(0.0, 1.0, 0.1)
    with pytest.raises(MeasurementError):
        trip_band(levels, np.zeros(levels.size, dtype=int))
    with pytest.raises(MeasurementError):
        trip_band(levels, np.ones(levels.size, dtype=int))


def test_trip_band_reaches_a_comparator_that_never_settles():
    levels = np.arange(0.0, 1.0, 0.1)
    flags = np.array([0, 0, 1, 0, 1, 0, 1, 0, 1, 0])
    assert trip_band(levels, flags) == pytest.approx((0.15, 0.85), abs=1e-9)


def test_trip_band_fails_on_garbled_input():
    levels = np.arange(0.0, 1.0, 0.1)
    flags = (levels > 0.5).astype(int)
    with pytest.raises(MeasurementError):
        trip_band(levels[:-1], flags)
    bad = levels.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        trip_band(bad, flags)
    with pytest.raises(MeasurementError):
        trip_band(levels, flags * 2)


def test_window_figures_known_answer():
    figures = window_figures((12.6, 12.6), (12.4, 12.4), (-12.3, -12.3), (-12.5, -12.5), 12.0)
    assert figures["window_hi_mv"] == pytest.approx(12.5)
    assert figures["window_lo_mv"] == pytest.approx(-12.4)
    assert figures["window_half_mv"] == pytest.approx(12.45)
    assert figures["trip_error_mv"] == pytest.approx(0.6)
    assert figures["hysteresis_mv"] == pytest.approx(0.2)
    assert figures["dither_mv"] == pytest.approx(0.0)


def test_window_figures_pick_the_worst_in_both_orders():
    hi_worse = window_figures((13.0, 13.0), (12.9, 12.9), (-12.1, -12.1), (-12.2, -12.2), 12.0)
    lo_worse = window_figures((12.1, 12.1), (12.2, 12.2), (-12.9, -12.9), (-13.0, -13.0), 12.0)
    assert hi_worse["trip_error_mv"] == pytest.approx(1.0)
    assert lo_worse["trip_error_mv"] == pytest.approx(1.0)
    assert hi_worse["trip_error_hi_mv"] == pytest.approx(1.0)
    assert hi_worse["trip_error_lo_mv"] == pytest.approx(0.2)
    assert lo_worse["trip_error_hi_mv"] == pytest.approx(0.2)
    assert lo_worse["trip_error_lo_mv"] == pytest.approx(1.0)
    hi_wide = window_figures((12.5, 12.5), (12.0, 12.0), (-12.1, -12.1), (-12.2, -12.2), 12.0)
    lo_wide = window_figures((12.1, 12.1), (12.2, 12.2), (-12.0, -12.0), (-12.5, -12.5), 12.0)
    assert hi_wide["hysteresis_mv"] == pytest.approx(0.5)
    assert lo_wide["hysteresis_mv"] == pytest.approx(0.5)
    hi_dither = window_figures((12.0, 12.8), (12.0, 12.0), (-12.0, -12.0), (-12.0, -12.0), 12.0)
    lo_dither = window_figures((12.0, 12.0), (12.0, 12.0), (-12.0, -12.0), (-12.8, -12.0), 12.0)
    assert hi_dither["dither_mv"] == pytest.approx(0.8)
    assert lo_dither["dither_mv"] == pytest.approx(0.8)
    assert hi_dither["trip_error_mv"] == pytest.approx(0.8)
    assert lo_dither["trip_error_mv"] == pytest.approx(0.8)


def test_window_figures_see_a_sign_error():
    # a lo trip on the wrong side of vmid is a large error, not a small one
    figures = window_figures((12.0, 12.0), (12.0, 12.0), (12.0, 12.0), (12.0, 12.0), 12.0)
    assert figures["trip_error_mv"] == pytest.approx(24.0)


def test_flags_need_full_swing():
    t = np.linspace(0, 100e-9, 101)
    wave = np.where(t > 50e-9, 1.8, 0.0)
    assert list(flags_at(t, wave, np.array([20e-9, 80e-9]), 1.8)) == [0, 1]
    with pytest.raises(MeasurementError):
        flags_at(t, np.full_like(t, 0.9), np.array([20e-9]), 1.8)
    with pytest.raises(MeasurementError):
        flags_at(t, wave, np.array([200e-9]), 1.8)


def test_window_in_detector_time():
    # 22.1 mV at 17 mV/ns is the 1.30 ns target
    assert window_half_ns(22.1, 17.0) == pytest.approx(1.30)
    assert window_half_ns(22.1, 8.5) == pytest.approx(2.60)
    with pytest.raises(MeasurementError):
        window_half_ns(22.1, 0.0)
    with pytest.raises(MeasurementError):
        window_half_ns(-22.1, 17.0)


def test_search_segments_follow_the_deck():
    # hi tracks from cycle 12 for 8 cycles, then 10 up and 10 down; lo starts at cycle 40
    up, down, lo_down, lo_up = search_segments(12, 8, 10)
    assert (up.start, up.stop) == (21, 31)
    assert (down.start, down.stop) == (31, 41)
    assert (lo_down.start, lo_down.stop) == (49, 59)
    assert (lo_up.start, lo_up.stop) == (59, 69)
    with pytest.raises(MeasurementError):
        search_segments(12, 8, 2)


def test_schedule_lets_w2_go_before_the_staircases():
    segments = search_segments(window.SETTLE_CYCLES, window.TRACK_CYCLES, window.STAIR_CYCLES)
    assert window.SERVO_CYCLE < window.RELEASE_CYCLE < segments[0].start
    assert segments[-1].stop - 1 == window.SETTLE_CYCLES + 2 * (window.TRACK_CYCLES + 2 * window.STAIR_CYCLES)


def test_deck_defaults_follow_the_bench():
    body = deck_body("window_trip")
    for name, value in (("settle", window.SETTLE_CYCLES), ("servo_start", window.SERVO_CYCLE),
                        ("release", window.RELEASE_CYCLE),
                        ("track", window.TRACK_CYCLES), ("step_decay", window.STEP_DECAY),
                        ("stair", window.STAIR_CYCLES)):
        assert f".param {name}={value:g}\n" in body


def test_hold_start_is_the_design_step():
    # 22.19 mV is a quarter of an 88.78 mV step, and iwin/4 for 20 ns over that step is C_w + 2 C_off
    level, share_cap = hold_start(11.77, 22.1943)
    assert level == pytest.approx(window.HOLD_RATIO * 88.777e-3, rel=1e-4)
    assert share_cap == pytest.approx(0.6629e-12, rel=1e-3)
    nominal = nominal_window_mv(5.5, 0.5692e-12, 9.245e-15)
    assert hold_start(5.5, nominal)[1] == pytest.approx(0.5692e-12 + 2 * 9.245e-15, rel=1e-9)
    with pytest.raises(MeasurementError):
        hold_start(11.77, 0.0)


def test_settle_drift_reads_the_staircases_only():
    segments = search_segments(12, 8, 10)
    w2 = np.full(68, 83.0)
    w2[:20] = np.linspace(0.0, 83.0, 20)  # the hold and the tracker are not read
    assert settle_drift(w2, segments) == pytest.approx(0.0)
    w2[20:] += np.linspace(0.0, 0.4, 68 - 20)
    assert settle_drift(w2, segments) == pytest.approx(0.1, rel=1e-9)
    w2[50] = np.nan
    with pytest.raises(MeasurementError):
        settle_drift(w2, segments)


def test_deck_parameters_are_replaced_and_checked():
    body = deck_body("window_trip", iwin=11.5e-6, nominal=24.8e-3)
    assert ".param iwin=1.15e-05" in body
    assert ".param nominal=0.0248" in body
    assert ".include" not in body and "\n.end\n" not in body
    with pytest.raises(SimulationError):
        deck_body("window_trip", no_such_parameter=1.0)
    with pytest.raises(SimulationError):
        deck_body("window_no_such_deck")


class FakeSession:
    def __init__(self, folder, header):
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text(header)
        self.netlist.write_text(".subckt wincomp a b\n.ends wincomp\n.subckt wincomp_chain a b\n.ends wincomp_chain\n")


def test_mismatch_sample_sets_switch_seed_and_groups(tmp_path):
    session = FakeSession(tmp_path, ".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1\n")
    mismatch_sample(session, 7, "all=0,wincomp_chain=1")
    header = session.header.read_text()
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=7" in header
    assert ".param mismatch_factor=0" in header
    assert ".subckt wincomp_chain a b\n.param mismatch_factor=1\n" in session.netlist.read_text()


def test_mismatch_sample_refuses_a_header_without_the_switch(tmp_path):
    with pytest.raises(SimulationError):
        mismatch_sample(FakeSession(tmp_path, ".option seed=1\n"), 7)
    with pytest.raises(SimulationError):
        mismatch_sample(FakeSession(tmp_path, ".param MC_MM_SWITCH=0\n.option seed=1\n"), 7, "wincomp_latch=1")


# BIAS RUN

class BiasSession:
    """Stands in for a session: the bias run prints the given figures."""

    def __init__(self, **printed):
        self.corner = type("Corner", (), {"temp": 27.0})()
        self.printed = printed

    def run(self, name, body, temp=None):
        return dict(self.printed)


SETTLED_BIAS = dict(pd_current=-5e-8, vmid_v=1.419, vmid_pp=8e-5, vmid_first=1.418999, vmid_second=1.419001)


def test_bias_reads_a_settled_run():
    assert window.bias(BiasSession(**SETTLED_BIAS), 11.8)["vmid_v"] == 1.419


@pytest.mark.parametrize("change", [
    dict(vmid_second=1.419030),
    dict(vmid_first=1.419030),
    dict(vmid_first=float("nan")),
    dict(vmid_v=0.9),
    dict(vmid_pp=3e-3),
])
def test_bias_fails_a_run_that_still_moves_or_did_not_start(change):
    with pytest.raises(MeasurementError):
        window.bias(BiasSession(**dict(SETTLED_BIAS, **change)), 11.8)


@pytest.mark.parametrize("missing", ["vmid_first", "vmid_second", "vmid_pp"])
def test_bias_fails_a_run_without_its_figures(missing):
    printed = dict(SETTLED_BIAS)
    printed.pop(missing)
    with pytest.raises(MeasurementError):
        window.bias(BiasSession(**printed), 11.8)


# KICK RUN

PERIOD = 20e-9


def test_cycle_means_of_a_ramp_and_a_square():
    t = np.linspace(0, 4 * PERIOD, 4001)
    assert cycle_means(t, t / PERIOD, PERIOD, 4) == pytest.approx([0.5, 1.5, 2.5, 3.5], abs=1e-6)
    square = np.where((t % PERIOD) < 0.25 * PERIOD, 1.0, 0.0)
    assert cycle_means(t, square, PERIOD, 4) == pytest.approx([0.25] * 4, abs=2e-3)


def test_cycle_means_refuse_a_short_or_garbled_record():
    t = np.linspace(0, 3 * PERIOD, 301)
    with pytest.raises(MeasurementError):
        cycle_means(t, np.ones_like(t), PERIOD, 4)
    bad = np.ones_like(t)
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        cycle_means(t, bad, PERIOD, 2)


def settling_w2(cycles=100, level=80.0):
    return level * (1 - np.exp(-np.arange(cycles) / 13.0))


def test_kick_figures_split_the_offset():
    w2 = settling_w2()
    # 0.02 mV of offset per mV of w2 and a fixed 0.3 mV: 1.6 mV follow w2 at 80 mV
    figures = kick_figures(0.3 + 0.02 * w2, w2, 20, 10)
    assert figures["w2_mv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["kick_w2_mv"] == pytest.approx(1.6, rel=1e-3)
    assert figures["kick_offset_mv"] == pytest.approx(1.9, rel=1e-3)
    # the sign of the part that follows w2 is kept
    figures = kick_figures(0.3 - 0.02 * w2, w2, 20, 10)
    assert figures["kick_w2_mv"] == pytest.approx(-1.6, rel=1e-3)
    figures = kick_figures(np.full(w2.size, 0.05), w2, 20, 10)
    assert figures["kick_w2_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["kick_offset_mv"] == pytest.approx(0.05)
    # the row reads the offset's size, whichever its sign
    figures = kick_figures(np.full(w2.size, -0.34), w2, 20, 10)
    assert figures["kick_size_mv"] == pytest.approx(0.34)
    assert figures["kick_offset_move_mv"] == pytest.approx(0.0, abs=1e-12)


def test_kick_figures_refuse_an_offset_still_moving():
    w2 = settling_w2()
    # 0.01 mV a cycle moves the halves of the last ten cycles 0.05 mV apart
    offset = 0.01 * np.arange(w2.size)
    with pytest.raises(MeasurementError, match="not settled"):
        kick_figures(offset, w2, 20, 10)
    figures = kick_figures(0.002 * np.arange(w2.size), w2, 20, 10)
    assert figures["kick_offset_move_mv"] == pytest.approx(0.01)


def test_kick_figures_refuse_an_unsettled_or_short_run():
    w2 = settling_w2()
    with pytest.raises(MeasurementError):
        kick_figures(np.zeros(30), settling_w2(30), 20, 10)
    with pytest.raises(MeasurementError):
        kick_figures(np.zeros(40), settling_w2(40), 20, 10)
    with pytest.raises(MeasurementError):
        kick_figures(np.zeros(100), np.full(100, 80.0), 20, 10)
    bad = np.zeros(100)
    bad[50] = np.nan
    with pytest.raises(MeasurementError):
        kick_figures(bad, w2, 20, 10)
    with pytest.raises(MeasurementError):
        kick_figures(np.zeros(99), w2, 20, 10)


def test_tone_amplitude_of_a_sine_and_a_square():
    t = np.linspace(0, 10 * PERIOD, 20001)
    sine = 1e-3 * np.sin(2 * np.pi * t / PERIOD + 0.7) + 5e-3
    assert tone_amplitude(t, sine, PERIOD, 5 * PERIOD, 5) == pytest.approx(1e-3, rel=1e-3)
    square = np.where((t % PERIOD) < 0.5 * PERIOD, 1e-3, -1e-3)
    assert tone_amplitude(t, square, PERIOD, 5 * PERIOD, 5) == pytest.approx(4 / np.pi * 1e-3, rel=1e-2)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, sine, PERIOD, 6 * PERIOD, 5)


def test_compare_charge_takes_the_first_half_only():
    t = np.linspace(0, 5 * PERIOD, 50001)
    phase = t % PERIOD
    # 1 uA for 2 ns early in the compare phase, -1 uA for 4 ns in the other half
    current = np.where((phase > 2e-9) & (phase < 4e-9), 1e-6, 0.0)
    current -= np.where((phase > 12e-9) & (phase < 16e-9), 1e-6, 0.0)
    assert compare_charge(t, current, PERIOD, 3) == pytest.approx(2e-15, rel=1e-2)
    assert compare_charge(t, current, PERIOD, 3, 0.5, 1.0) == pytest.approx(-4e-15, rel=1e-2)
    with pytest.raises(MeasurementError):
        compare_charge(t, current, PERIOD, 6)
    with pytest.raises(MeasurementError):
        compare_charge(t, current, PERIOD, 3, 0.6, 0.5)


def test_kick_deck_defaults_follow_the_bench():
    body = deck_body("window_kick")
    assert f".param release={window.KICK_RELEASE_CYCLE:g}\n" in body


# V_MID

ROOM = 27.0


class VmidSession:
    """Stands in for a session: every vmid run prints the given figures."""

    def __init__(self, **printed):
        self.corner = CORNERS["tt"]
        self.printed = printed

    def run(self, name, body, temp=None):
        return dict(self.printed)


def test_vmid_at_reads_a_settled_run():
    session = VmidSession(vmid_v=1.419, vmid_move=3e-6, start_ok=1.0)
    assert vmid_at(session, (ROOM,)) == {ROOM: 1.419}


@pytest.mark.parametrize("printed", [
    dict(vmid_v=1.419, vmid_move=25e-6, start_ok=1.0),
    dict(vmid_v=1.419, vmid_move=-25e-6, start_ok=1.0),
    dict(vmid_v=1.419, vmid_move=float("nan"), start_ok=1.0),
    dict(vmid_v=1.419, start_ok=1.0),
    dict(vmid_v=1.419, vmid_move=0.0, start_ok=0.0),
    dict(vmid_move=0.0, start_ok=1.0),
])
def test_vmid_at_fails_a_run_still_moving_or_not_started(printed):
    with pytest.raises(SimulationError):
        vmid_at(VmidSession(**printed), (ROOM,))


def test_vmid_deck_reads_its_last_two_cycles():
    deck = VMID_DECK.format(vdd=1.8)
    assert "tran 200p 320n 0 200p uic" in deck
    assert "meas tran vmid_v avg v(vmid) from=280n to=320n" in deck
    assert "let vmid_move = vmid_last - vmid_before" in deck


# HALF-WINDOW IN DETECTOR TIME

def detector_figures(iwin=(11.0, 11.8, 12.4), kpd=(18.0, 17.0, 15.0)):
    figures = {}
    for key, current, gain in zip(("m40c", "27c", "125c"), iwin, kpd):
        figures[f"iwin_{key}_ua"] = current
        figures[f"kpd_window_{key}_mv_per_ns"] = gain
    return figures


def test_half_window_known_answer():
    # 22.1 mV at 17 mV/ns is 1.30 ns; the other temperatures scale the trips by their window current
    half_mv, figures = half_windows(detector_figures(), 22.1, 27.0)
    assert figures["window_half_ns"] == pytest.approx(1.30)
    assert figures["window_half_27c_ns"] == pytest.approx(1.30)
    assert half_mv[-40.0] == pytest.approx(22.1 * 11.0 / 11.8)
    assert figures["window_half_m40c_ns"] == pytest.approx(22.1 * 11.0 / 11.8 / 18.0)
    assert figures["window_half_125c_ns"] == pytest.approx(22.1 * 12.4 / 11.8 / 15.0)


def test_half_window_at_the_corner_temperature_takes_its_own_trips():
    _, figures = half_windows(detector_figures(), 22.1, 125.0)
    assert figures["window_half_ns"] == pytest.approx(22.1 / 15.0)
    assert figures["window_half_27c_ns"] == pytest.approx(22.1 * 11.8 / 12.4 / 17.0)


def test_doubled_window_copy_doubles_the_half_window():
    # a slip that doubles the pump's window copy doubles the current and the trips that follow it
    _, single = half_windows(detector_figures(), 22.1, 27.0)
    doubled_mv, doubled = half_windows(detector_figures(iwin=(22.0, 23.6, 24.8)), 44.2, 27.0)
    assert doubled["window_half_ns"] == pytest.approx(2.60)
    for key in ("m40c", "27c", "125c"):
        assert doubled[f"window_half_{key}_ns"] == pytest.approx(2 * single[f"window_half_{key}_ns"])
    assert doubled_mv[125.0] == pytest.approx(2 * 22.1 * 12.4 / 11.8)


def test_half_window_follows_kpd_and_its_temperature():
    _, figures = half_windows(detector_figures(kpd=(18.0, 8.5, 15.0)), 22.1, 27.0)
    assert figures["window_half_ns"] == pytest.approx(2.60)
    _, swapped = half_windows(detector_figures(kpd=(15.0, 17.0, 18.0)), 22.1, 27.0)
    assert swapped["window_half_m40c_ns"] == pytest.approx(22.1 * 11.0 / 11.8 / 15.0)


@pytest.mark.parametrize("change", [
    {"iwin_125c_ua": 0.0},
    {"kpd_window_m40c_mv_per_ns": -17.0},
    {"iwin_27c_ua": float("nan")},
])
def test_half_window_refuses_bad_figures(change):
    figures = detector_figures()
    figures.update(change)
    with pytest.raises(MeasurementError):
        half_windows(figures, 22.1, 27.0)


def test_half_window_needs_every_temperature_and_real_trips():
    figures = detector_figures()
    del figures["kpd_window_125c_mv_per_ns"]
    with pytest.raises(KeyError):
        half_windows(figures, 22.1, 27.0)
    with pytest.raises(MeasurementError):
        half_windows(detector_figures(), 0.0, 27.0)


def test_capacitor_sizes_follow_the_netlist():
    # the window_caps deck draws C_w and C_off at these sizes, so they must be the netlist's own
    netlist = (ROOT / "spice" / "wincomp.sp").read_text()
    sizes = {name: (float(w), float(l)) for name, w, l in
             re.findall(r"^(XCW2|XCIN\d)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", netlist, flags=re.MULTILINE)}
    assert sizes["XCW2"] == (window.WINDOW_CAP_SIDE_UM, window.WINDOW_CAP_SIDE_UM)
    units = [size for name, size in sizes.items() if name.startswith("XCIN")]
    assert len(units) == 4
    assert units == [(window.UNIT_CAP_SIDE_UM, window.UNIT_CAP_SIDE_UM)] * 4

import re
from pathlib import Path

import numpy as np
import pytest

from aitra import loop
from aitra.decks import temp_key
from aitra.loop import (average_power_mw, falls_with_loop, held_flag_error, lock_figures, pair_edges, ring_counts,
                        shrinking, spur_dbc, step_record)
from aitra.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

REF = 20e-9


def test_static_error_sign_and_size():
    ref = np.arange(60) * REF
    late = ref + 1.2e-9
    figures = lock_figures(ref, late)
    assert figures["locked"] == 1.0
    assert figures["phase_error_ns"] == pytest.approx(1.2, abs=1e-6)
    assert lock_figures(ref, ref - 0.7e-9)["phase_error_ns"] == pytest.approx(-0.7, abs=1e-6)


def test_frequency_error_is_not_lock():
    ref = np.arange(60) * REF
    fast = np.arange(60) * REF * (1 - 2e-3)
    assert lock_figures(ref, fast)["locked"] == 0.0


def test_drifting_phase_is_not_lock():
    ref = np.arange(60) * REF
    drifting = ref + np.linspace(0, 60e-12, 60)
    figures = lock_figures(ref, drifting)
    assert figures["locked"] == 0.0
    assert figures["phase_drift_ps"] > 20


def test_pairing_picks_nearest_edge():
    ref = np.array([0.0, 20e-9, 40e-9])
    div = np.array([-1e-9, 19.5e-9, 41e-9, 60e-9])
    _, errors = pair_edges(ref, div)
    assert errors == pytest.approx([-1e-9, -0.5e-9, 1e-9])


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError):
        lock_figures(np.arange(5) * REF, np.arange(5) * REF)


def phase_modulated(beta, carrier=800e6, offset=50e6, stop=1.6e-6, step=2.5e-11):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * carrier * t + beta * np.sin(2 * np.pi * offset * t)
    return t, 0.9 + 0.9 * np.sin(phase)


def test_spur_of_known_modulation():
    # narrow-band PM: each sideband is beta/2 against the carrier
    for beta in (0.02, 0.04):
        t, v = phase_modulated(beta)
        assert spur_dbc(t, v, 800e6, 50e6) == pytest.approx(20 * np.log10(beta / 2), abs=0.3)


def test_spur_of_a_square_clock_is_not_folded():
    # the harmonics of a clock with sharp edges carry k times the modulation and must not fold back
    t = np.arange(0, 220e-9, 1e-12)
    beta = 0.0197
    v = 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * 800e6 * t + beta * np.sin(2 * np.pi * 50e6 * t))))
    assert spur_dbc(t, v, 800e6, 50e6, 10e-9, 210e-9) == pytest.approx(20 * np.log10(beta / 2), abs=0.3)


def test_spur_of_clean_carrier_is_low():
    t, v = phase_modulated(0.0)
    assert spur_dbc(t, v, 800e6, 50e6) < -80


def test_spur_window_too_short_fails():
    t, v = phase_modulated(0.02, stop=0.1e-6)
    with pytest.raises(MeasurementError):
        spur_dbc(t, v, 800e6, 50e6)


def test_power_of_known_current():
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert average_power_mw(t, current, 1.8, 0.0, 1e-6) == pytest.approx(3.6, rel=1e-2)
    assert average_power_mw(t, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(5.4, rel=1e-3)
    with pytest.raises(MeasurementError):
        average_power_mw(t, current, 1.8, 2e-6, 3e-6)


# SPUR WINDOW

def corrected_clock(ripple_v=0.0, kv=1.0, carrier=800e6, offset=50e6, step=2.5e-11, stop=1.2e-6,
                    move=0.3e-9, move_at=0.1e-6, tau=60e-9):
    """A clock whose edges move by a decaying correction and, if asked, a control-line ripple."""
    t = np.arange(0, stop, step)
    correction = np.where(t > move_at, -move * np.exp(-(t - move_at) / tau), 0.0)
    # a ripple of the control line is a frequency ripple of carrier * kv * ripple_v
    beta = carrier * kv * ripple_v / offset
    phase = 2 * np.pi * carrier * (t + correction) + beta * np.sin(2 * np.pi * offset * t)
    return t, 0.9 + 0.9 * np.sin(phase), beta


def test_settled_correction_reads_no_spur():
    t, v, _ = corrected_clock()
    settled = spur_dbc(t, v, 800e6, 50e6, 0.8e-6, 1.04e-6)
    assert settled < -60
    during = spur_dbc(t, v, 800e6, 50e6, 0.1e-6, 0.34e-6)
    assert during > settled + 20


def test_ripple_after_correction_reads_its_sideband():
    for ripple in (0.5e-3, 2e-3):
        t, v, beta = corrected_clock(ripple_v=ripple)
        expected = 20 * np.log10(beta / 2)
        assert spur_dbc(t, v, 800e6, 50e6, 0.8e-6, 1.04e-6) == pytest.approx(expected, abs=0.5)


# STEP, TRIP AND CORRECTION

def test_step_record_is_relative_to_the_settled_error():
    ref = np.arange(40) * REF
    div = ref + 0.4e-9
    div[20:] -= 1e-9 * np.exp(-np.arange(20) / 3.0)
    times, response = step_record(ref, div, 19.5 * REF, 4, 6)
    assert times[0] == pytest.approx(20 * REF)
    assert response[0] == pytest.approx(-1e-9, abs=1e-15)
    assert response[3] == pytest.approx(-np.exp(-1.0) * 1e-9, rel=1e-6)
    with pytest.raises(MeasurementError):
        step_record(ref, div, 37.5 * REF, 4, 6)


def test_flag_error_waits_for_the_held_cycles():
    ref = np.arange(30) * REF
    div = ref + np.linspace(0.5e-9, 2.0e-9, 30)
    flag_times = np.arange(0, 30 * REF, REF / 10)
    flag = np.zeros_like(flag_times)
    flag[(flag_times > 9.5 * REF) & (flag_times < 11.5 * REF)] = 1.8   # two cycles only
    flag[flag_times > 14.5 * REF] = 1.8
    when, error = held_flag_error(ref, div, flag_times, flag, 0.0, 0.9, hold=4)
    assert when == pytest.approx(18 * REF)
    assert error == pytest.approx(div[18] - ref[18])
    assert held_flag_error(ref, div, flag_times, np.zeros_like(flag), 0.0, 0.9) is None


def test_flag_high_from_the_start_is_not_the_trip():
    ref = np.arange(30) * REF
    div = ref + np.linspace(0.5e-9, 2.0e-9, 30)
    flag_times = np.arange(0, 30 * REF, REF / 10)
    flag = np.zeros_like(flag_times)
    flag[flag_times < 6.5 * REF] = 1.8   # left over from the jump
    flag[flag_times > 14.5 * REF] = 1.8
    when, error = held_flag_error(ref, div, flag_times, flag, 0.0, 0.9, hold=4)
    assert when == pytest.approx(18 * REF)
    assert error == pytest.approx(div[18] - ref[18])
    assert held_flag_error(ref, div, flag_times, np.full_like(flag, 1.8), 0.0, 0.9) is None


def test_correction_must_shrink_with_its_sign():
    assert shrinking([-0.3, -0.2, -0.12, -0.07, -0.04])
    assert not shrinking([-0.3, -0.2, 0.05, 0.02, 0.01])
    assert not shrinking([-0.35, -0.3, -0.2, -0.25, -0.1])
    assert not shrinking([0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasurementError):
        shrinking([-0.3, -0.2])


# TWO-RUN FORM

def instance_lines(path, names):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = " ".join(words)
    return found


def test_settling_deck_wires_the_blocks_like_the_top():
    names = {"xrefbuf", "xpfd", "xchargepump", "xsampfilt", "xregulator", "xwincomp"}
    assert instance_lines(ROOT / "benches" / "loop_settling.sp", names) == instance_lines(
        ROOT / "spice" / "aitra_pll.sp", names)


def test_settling_ring_keeps_the_pass_device_and_decoupling():
    names = {"xmp", "xcd"}
    assert instance_lines(ROOT / "model" / "vco_settling.sp", names) == instance_lines(
        ROOT / "spice" / "vco.sp", names)


def test_ring_counts_per_divided_period():
    t = np.arange(0, 200e-9, 10e-12)
    ring = 0.7 + 0.7 * np.sin(2 * np.pi * 800e6 * t)
    div = np.arange(1, 10) * 20e-9 + 0.1e-9
    assert list(ring_counts(t, ring, div, 0, 200e-9, 0.7)) == [16] * 8
    assert list(ring_counts(t, ring, div[::2], 0, 200e-9, 0.7)) == [32] * 4


# SETTLED WINDOWS

def _settled_record(vmid_slope=0.0, w2_slope=0.0, drift=0.0):
    period = 20e-9
    t = np.linspace(0, 12 * period, 12 * 400 + 1)
    ref = np.arange(12) * period + 1e-9
    # an 8 mV dip once a cycle, as the settled loop shows, on a level that may ramp
    dip = 8e-3 * (np.mod(t, period) < 2e-9)
    vmid = 1.4 - dip + vmid_slope * t
    w2 = 0.083 * (1 + 0.08 * np.mod(t, period) / period) + w2_slope * t
    div = ref + 0.1e-9 + drift * np.arange(12) / 11
    return t, vmid, w2, ref, div


def test_settled_window_passes_a_cycle_dip_and_fails_a_ramp():
    from aitra.loop import settled_moves, unsettled
    t, vmid, w2, ref, div = _settled_record()
    moves = settled_moves(t, vmid, w2, vmid, ref, div, ref[0], ref[-1])
    assert moves["vmid_move_mv"] < 1e-6 and moves["w2_move_pct"] < 1e-6
    assert unsettled(moves) == []
    # 0.3 mV over ten periods of vmid, 1% of w2, 30 ps of drift: each fails alone
    for key, kwargs in (("vmid_move_mv", {"vmid_slope": 0.3e-3 / 200e-9}),
                        ("w2_move_pct", {"w2_slope": 0.083 * 0.01 / 200e-9}),
                        ("phase_drift_ps", {"drift": 30e-12})):
        record = _settled_record(**kwargs)
        faults = unsettled(settled_moves(*record[:3], record[1], ref, record[4],
                                         ref[0], ref[-1]))
        assert len(faults) == 1 and faults[0].startswith(key)
    # vreg's cycle ripple and move are printed and held only through the phase drift
    t, vmid, w2, ref, div = _settled_record()
    vreg = 1.42 + 0.07 * (np.mod(t, 20e-9) < 5e-9) + 2e-3 * t / t[-1]
    moves = settled_moves(t, vmid, w2, vreg, ref, div, ref[0], ref[-1])
    assert 1.5 < moves["vreg_move_mv"] < 2.0 and unsettled(moves) == []


def test_settled_window_refuses_nan_and_short_windows():
    from aitra.loop import period_means, unsettled
    t, vmid, w2, ref, div = _settled_record()
    with pytest.raises(MeasurementError):
        period_means(t, vmid, ref, ref[0], ref[1])
    assert unsettled({"vmid_move_mv": float("nan"), "w2_move_pct": 0.0, "phase_drift_ps": 0.0})


# LOCK AFTER THE STEP

def test_step_must_fall_with_the_loop():
    from aitra.model import Loop
    closed = Loop(15e6).step_response(1e-9, 15)
    assert falls_with_loop(closed, 1e-9)
    # an open loop whose ring drifts 5 ps a cycle toward zero keeps most of the step
    assert not falls_with_loop(-1e-9 + 5e-12 * np.arange(15), 1e-9)
    # a correction of the wrong sign
    assert not falls_with_loop(-closed, 1e-9)
    with pytest.raises(MeasurementError):
        falls_with_loop(closed[:4], 1e-9)
    with pytest.raises(MeasurementError):
        falls_with_loop(np.append(closed[:-1], np.nan), 1e-9)


def device_sizes(path, subckt):
    """(model, w, l) of each device in one subcircuit of a netlist, in order."""
    sizes, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(word.split("=") for word in words[6:] if "=" in word)
            sizes.append((words[5], params["w"], params["l"]))
    return sizes


def capacitor_value(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            return words[3]
    raise AssertionError(f"{name} not in {path}")


def test_bench_ring_load_copies_the_vco_dummies_and_the_route():
    """benches/ring_load.sp copies what the drawn cell's dummies on n1 and n2 copy, and aitra_pll's route."""
    vco = ROOT / "spice" / "vco.sp"
    load = ROOT / "benches" / "ring_load.sp"
    dummies = sorted(device_sizes(vco, "vco_shift_load") + device_sizes(vco, "vco_buffer_load"))
    assert sorted(device_sizes(load, "ring_load")) == dummies
    route = capacitor_value(ROOT / "spice" / "aitra_pll.sp", "Cw_ring")
    assert capacitor_value(load, "CROUTE") == route
    assert f'"CROUTE ring vss {route}"' in (ROOT / "aitra" / "ring.py").read_text()


# LOOP GAINS

def gain_inputs(kv_min, kv_max, kpd):
    temps = loop.TEMPERATURES
    detector = {f"kpd_{temp_key(temp)}_mv_per_ns": value for temp, value in zip(temps, kpd)}
    return {"kv_min": dict(zip(temps, kv_min)), "kv_max": dict(zip(temps, kv_max))}, detector


def test_loop_gains_of_known_kv_and_kpd():
    # G in 10^6/s is Kv in /V times Kpd in mV/ns; lowest at -40 C, highest at 125 C
    table, detector = gain_inputs((0.9, 1.0, 1.2), (1.1, 1.25, 1.5), (15.0, 17.0, 16.0))
    figures = loop.loop_gains(table, detector)
    for key, (low, high) in {"m40c": (13.5, 16.5), "27c": (17.0, 21.25), "125c": (19.2, 24.0)}.items():
        assert figures[f"loop_gain_{key}_min_per_us"] == pytest.approx(low)
        assert figures[f"loop_gain_{key}_max_per_us"] == pytest.approx(high)
    assert figures["loop_gain_min_per_us"] == pytest.approx(13.5)
    assert figures["loop_gain_max_per_us"] == pytest.approx(24.0)


def test_loop_gains_pick_the_worst_in_either_order():
    # lowest at 125 C, highest at -40 C
    table, detector = gain_inputs((1.2, 1.0, 0.9), (1.5, 1.25, 1.1), (16.0, 17.0, 15.0))
    figures = loop.loop_gains(table, detector)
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
        loop.loop_gains(table, detector)

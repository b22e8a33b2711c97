import math

import numpy as np
import pytest

from aitra import fit
from aitra.fit import FitError

VMID = {-40.0: 1.45, 27.0: 1.42, 125.0: 1.39}
PERIOD = {-40.0: 0.95, 27.0: 1.0, 125.0: 1.08}
STEPS = [0.02, 0.04, 0.08, 0.16, 0.32, 0.64]
KV = {-40.0: 0.8, 27.0: 0.9, 125.0: 1.0}
KV_STEPS = [0.0, 0.0, 0.01, 0.0, 0.02, 0.05]
BEND = -0.5
DETECTOR = {"kpd_mv_per_ns": 17.0, "cp_mismatch_pct": 2.0, "filter_offset_mv": -0.2, "filter_memory": 0.45,
            "phase_master_start_ns": 3.5, "phase_master_end_ns": 9.8, "phase_reset_start_ns": 10.4,
            "phase_reset_end_ns": 14.2}
REGULATOR = {"reg_bw_mhz": 45.0}
WINDOW = {"window_hi_mv": 21.0, "window_lo_mv": -22.0, "hysteresis_mv": 1.0}


def law(temp, code, volts):
    bits = [(code >> bit) & 1 for bit in range(6)]
    period = PERIOD[temp] + sum(b * s for b, s in zip(bits, STEPS))
    kv = KV[temp] + sum(b * s for b, s in zip(bits, KV_STEPS))
    x = volts - VMID[temp]
    return 1e9 / period * math.exp(kv * x + 0.5 * BEND * x * x)


def table(codes=range(64)):
    result = {"codes": list(codes), "vmid": dict(VMID), "voltages": {}, "freq_hz": {}}
    for temp, mid in VMID.items():
        volts = {"low": mid - 0.1, "mid": mid, "high": mid + 0.1}
        result["voltages"][temp] = volts
        result["freq_hz"][temp] = {level: [law(temp, code, v) for code in codes] for level, v in volts.items()}
    return result


# RING

def test_ring_law_recovered():
    codes, volts, freqs = fit.ring_rows(table(), 27.0)
    ring = fit.fit_ring_temperature(codes, volts, freqs)
    assert ring["period"] == pytest.approx(1.0, rel=1e-9)
    assert ring["steps"] == pytest.approx(STEPS, rel=1e-9)
    assert ring["kv"] == pytest.approx(0.9, rel=1e-9)
    assert ring["kv_steps"] == pytest.approx(KV_STEPS, abs=1e-9)
    assert ring["bend"] == pytest.approx(BEND, rel=1e-9)
    assert ring["residual"] < 1e-9
    assert fit.ring_frequency(ring, 37, 1.47) == pytest.approx(law(27.0, 37, 1.47), rel=1e-9)


def test_json_keys_are_read_as_temperatures():
    text = table()
    text["voltages"] = {str(k): v for k, v in text["voltages"].items()}
    text["freq_hz"] = {str(k): v for k, v in text["freq_hz"].items()}
    codes, volts, freqs = fit.ring_rows(text, -40.0)
    assert volts[1] == pytest.approx(1.45)
    assert freqs[0, 1] == pytest.approx(law(-40.0, 0, 1.45))


def test_nearest_band_picks_the_closest_frequency():
    ring = fit.fit_ring_temperature(*fit.ring_rows(table(), 27.0))
    target = law(27.0, 20, 1.42) * 1.001
    assert fit.nearest_band(ring, target) == 20


def hand_ring(period, step):
    """Period of 'period' ns at code 0 and 'step' ns more a code, so each band bit doubles the step."""
    return {"period": period, "steps": [step * 2 ** bit for bit in range(6)], "kv": 0.9, "kv_steps": [0.0] * 6,
            "bend": 0.0, "vmid": 1.42}


def test_nearest_band_of_known_periods():
    # 700 MHz is a 1.4286 ns period: code 21 at 1.42 ns lies nearer than code 22 at 1.44 ns
    slowing = hand_ring(1.0, 0.02)
    assert fit.nearest_band(slowing, 700e6) == 21
    middle = 1e9 / math.sqrt(1.42 * 1.44)
    assert fit.nearest_band(slowing, middle * 1.0005) == 21
    assert fit.nearest_band(slowing, middle * 0.9995) == 22
    assert fit.nearest_band(slowing, 1.5e9) == 0
    assert fit.nearest_band(slowing, 100e6) == 63


def test_nearest_band_with_frequency_rising_with_code():
    # the same periods in the other order: code 63 at 1.0 ns, code 42 at 1.42 ns
    assert fit.nearest_band(hand_ring(2.26, -0.02), 700e6) == 42
    assert fit.nearest_band(hand_ring(2.26, -0.02), 1.5e9) == 63


@pytest.mark.parametrize("garble", ["target_nan", "target_zero", "target_negative", "period_nan", "period_negative"])
def test_nearest_band_refuses_a_garbled_ring_or_target(garble):
    ring, target = hand_ring(1.0, 0.02), 700e6
    if garble == "target_nan":
        target = float("nan")
    elif garble == "target_zero":
        target = 0.0
    elif garble == "target_negative":
        target = -700e6
    elif garble == "period_nan":
        ring["period"] = float("nan")
    else:
        ring["period"] = -2.0
    with pytest.raises(FitError):
        fit.nearest_band(ring, target)


def test_temperature_blend_passes_through_its_points():
    for temp in fit.TEMPERATURES:
        weights = fit.temperature_weights(temp)
        assert weights == pytest.approx([1.0 if point == temp else 0.0 for point in fit.TEMPERATURES], abs=1e-12)
    assert sum(fit.temperature_weights(60.0)) == pytest.approx(1.0)
    assert fit.temperature_weights(200.0) == pytest.approx(fit.temperature_weights(125.0))


def test_parameter_set_blends_like_the_table():
    params = fit.parameters(table(), DETECTOR, REGULATOR, WINDOW)
    for temp in fit.TEMPERATURES:
        ring = fit.ring_at(params, temp)
        assert fit.ring_frequency(ring, 45, VMID[temp] + 0.05) == pytest.approx(law(temp, 45, VMID[temp] + 0.05),
                                                                                rel=1e-6)
    assert max(ring["residual"] for ring in fit.fit_rings(table()).values()) < 1e-6


@pytest.mark.parametrize("garble", ["missing_temperature", "nan", "short_row", "voltages_swapped", "zero"])
def test_garbled_ring_table_fails(garble):
    bad = table()
    if garble == "missing_temperature":
        del bad["freq_hz"][125.0]
    elif garble == "nan":
        bad["freq_hz"][27.0]["mid"][5] = float("nan")
    elif garble == "short_row":
        bad["freq_hz"][27.0]["high"] = bad["freq_hz"][27.0]["high"][:-1]
    elif garble == "voltages_swapped":
        low = bad["voltages"][27.0]["low"]
        bad["voltages"][27.0]["low"] = bad["voltages"][27.0]["high"]
        bad["voltages"][27.0]["high"] = low
    else:
        bad["freq_hz"][-40.0]["low"][0] = 0.0
    with pytest.raises(FitError):
        fit.parameters(bad, DETECTOR, REGULATOR, WINDOW)


def test_table_far_from_the_additive_period_fails():
    bad = table()
    bad["freq_hz"][27.0]["mid"][63] *= 1.2
    with pytest.raises(FitError):
        fit.parameters(bad, DETECTOR, REGULATOR, WINDOW)


# DETECTOR, FILTER, WINDOW

def test_filter_capacitors_give_the_measured_memory():
    cp, cm, cs = fit.filter_capacitors(0.45)
    a, k = cm / (cp + cm), cm / (cm + cs)
    assert cp == pytest.approx(fit.FILTER_CP)
    assert k == pytest.approx(fit.FILTER_SHARE)
    assert 1 - k * (1 - a) == pytest.approx(0.45)
    for memory in (0.0, 0.2, 1.0, float("nan"), "x"):
        with pytest.raises(FitError):
            fit.filter_capacitors(memory)


def test_kpd_per_temperature_where_measured():
    gains = fit.pump_gains({"kpd_mv_per_ns": 17.0, "kpd_m40c_mv_per_ns": 15.0, "kpd_125c_mv_per_ns": 19.0})
    assert gains == {-40.0: pytest.approx(15e6), 27.0: pytest.approx(17e6), 125.0: pytest.approx(19e6)}
    gains = fit.pump_gains({"kpd_mv_per_ns": 17.0, "kpd_m40c_mv_per_ns": 19.0, "kpd_125c_mv_per_ns": 15.0})
    assert gains[-40.0] == pytest.approx(19e6) and gains[125.0] == pytest.approx(15e6)
    for bad in ({}, {"kpd_mv_per_ns": -3.0}, {"kpd_mv_per_ns": "abc"}):
        with pytest.raises(FitError):
            fit.pump_gains(bad)


def test_window_trips_carry_half_the_hysteresis():
    high, low, hysteresis = fit.window_trips(WINDOW)
    assert high == pytest.approx(21.5e-3)
    assert low == pytest.approx(22.5e-3)
    assert hysteresis == pytest.approx(1e-3)
    with pytest.raises(FitError):
        fit.window_trips({"window_hi_mv": -21.0, "window_lo_mv": 22.0, "hysteresis_mv": 1.0})
    with pytest.raises(FitError):
        fit.window_trips({"window_hi_mv": 21.0, "window_lo_mv": -22.0})


def test_phase_edges_out_of_order_fail():
    bad = dict(DETECTOR, phase_master_end_ns=11.0)
    with pytest.raises(FitError):
        fit.parameters(table(), bad, REGULATOR, WINDOW)


def test_pump_sign_conventions():
    params = fit.parameters(table(), DETECTOR, REGULATOR, WINDOW)
    assert params["pump_mismatch"] == pytest.approx(0.02)
    assert params["pump_offset"] == pytest.approx(-0.2e-3)
    assert params["pump_kpd_room"] == pytest.approx(17e6)
    assert params["regulator_pole"] == pytest.approx(45e6)


# FILES

def test_render_and_read_round_trip(tmp_path):
    params = fit.parameters(table(), DETECTOR, REGULATOR, WINDOW, corner_temp=27.0)
    assert "vco_f_zero" in params and "vco_f_zero" not in fit.parameters(table(), DETECTOR, REGULATOR, WINDOW)
    path = fit.write(params, "tt", ["ring", "detector"], tmp_path / "params_tt.sp")
    assert "(ring, detector)" in path.read_text().splitlines()[0]
    assert path.read_text().splitlines()[0].startswith("* Generated by aitra/fit.py")
    back = fit.read(path)
    assert set(back) == set(params)
    for name, value in params.items():
        assert back[name] == pytest.approx(value, rel=1e-8)


def test_ring_rate_set_matches_the_fitted_ring():
    params = fit.parameters(table(), DETECTOR, REGULATOR, WINDOW)
    rings = fit.fit_rings(table())
    values = fit.ring_rate_parameters(params, rings, 27.0)
    used = fit.codes_in_use(rings[27.0])
    assert 12 <= len(used) < 64
    for code in used:
        weights = sum(values[f"vco_w{bit}"] for bit in range(6) if (code >> bit) & 1)
        assert values["vco_f_zero"] * math.exp(-weights) == pytest.approx(law(27.0, code, 1.42), rel=0.02)
    assert values["chargepump_icp"] / params["filter_cp"] == pytest.approx(17e6)
    assert values["window_delta"] + values["window_offset_high"] == pytest.approx(21e-3)
    assert values["window_delta"] + values["window_offset_low"] == pytest.approx(22e-3)
    with pytest.raises(FitError):
        fit.ring_rate_parameters(params, rings, 60.0)


def test_ring_rate_fit_widens_until_every_bit_is_exercised():
    params = fit.parameters(table(), DETECTOR, REGULATOR, WINDOW)
    ring = dict(fit.fit_rings(table())[125.0])
    ring["steps"] = list(ring["steps"][:5]) + [1.0]   # code 32 and slower fall below 566 MHz
    assert not any(code & 32 for code in fit.codes_in_use(ring))
    values = fit.ring_rate_parameters(params, {125.0: ring}, 125.0)
    for code in (0, 31, 32, 33):
        weights = sum(values[f"vco_w{bit}"] for bit in range(6) if (code >> bit) & 1)
        assert values["vco_f_zero"] * math.exp(-weights) == pytest.approx(
            fit.ring_frequency(ring, code, ring["vmid"]), rel=0.05)


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(FitError):
        fit.read(tmp_path / "absent.sp")
    path = tmp_path / "garbled.sp"
    path.write_text("* nothing\n.param ring_kv_room = 1.1x\n")
    with pytest.raises(FitError):
        fit.read(path)
    path.write_text("* no parameters\n")
    with pytest.raises(FitError):
        fit.read(path)


def test_committed_typical_set_is_generated():
    path = fit.MODEL_DIR / "params_tt.sp"
    first = path.read_text().splitlines()[0]
    assert first.startswith("* Generated by aitra/fit.py from the tt block benches")
    params = fit.read(path)
    ring = fit.ring_at(params, 27.0)
    frequencies = [fit.ring_frequency(ring, code, ring["vmid"]) for code in range(64)]
    assert np.all(np.diff(frequencies) < 0)


# PUMP AND FILTER FROM A NEW DETECTOR RUN

DETECTOR = {"kpd_m40c_mv_per_ns": 18.0, "kpd_27c_mv_per_ns": 17.0, "kpd_125c_mv_per_ns": 15.0,
            "kpd_mv_per_ns": 17.0, "cp_mismatch_pct": 2.0, "filter_offset_mv": -0.2, "filter_memory": 0.45,
            "phase_master_start_ns": 3.5, "phase_master_end_ns": 9.8, "phase_reset_start_ns": 10.4,
            "phase_reset_end_ns": 14.2}


def committed():
    return fit.read(fit.MODEL_DIR / "params_tt.sp")


def test_pump_and_filter_follow_the_detector():
    table = fit.pump_refit(committed(), DETECTOR)
    assert table["pump_kpd_cold"] == pytest.approx(18e6)
    assert table["pump_kpd_room"] == pytest.approx(17e6)
    assert table["pump_kpd_hot"] == pytest.approx(15e6)
    assert table["pump_mismatch"] == pytest.approx(0.02)
    assert table["pump_offset"] == pytest.approx(-0.2e-3)
    assert table["filter_slave_end"] == pytest.approx(14.2e-9)


def test_ring_regulator_and_window_keep_the_committed_values():
    base = committed()
    table = fit.pump_refit(base, DETECTOR)
    for name in base:
        if not name.startswith(fit.PUMP_PARAMETERS):
            assert table[name] == base[name], name


def test_a_halved_pump_halves_the_gain():
    halved = {key: value / 2 if key.startswith("kpd_") else value for key, value in DETECTOR.items()}
    full = fit.pump_refit(committed(), DETECTOR)
    half = fit.pump_refit(committed(), halved)
    assert half["pump_kpd_room"] == pytest.approx(full["pump_kpd_room"] / 2)


def test_a_run_at_one_temperature_refits_that_temperature_alone():
    base = committed()
    room = {key: value for key, value in DETECTOR.items() if key not in ("kpd_m40c_mv_per_ns", "kpd_125c_mv_per_ns")}
    table = fit.pump_refit(base, room)
    assert table["pump_kpd_room"] == pytest.approx(17e6)
    assert table["pump_kpd_cold"] == base["pump_kpd_cold"]
    assert table["pump_kpd_hot"] == base["pump_kpd_hot"]


def test_a_missing_detector_figure_fails():
    broken = dict(DETECTOR)
    del broken["filter_memory"]
    with pytest.raises(KeyError):
        fit.pump_refit(committed(), broken)

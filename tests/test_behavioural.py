import math
import re

import numpy as np
import pytest

from aitra import fit
from aitra.behavioural import (MODEL_DIR, band_frequency, band_gain, deck_body, distinct_times, lock_figures,
                               nearest_band, phase_errors, time_average)
from aitra.decks import read_params
from aitra.sim import ROOT, SimulationError
from aitra.waveform import MeasurementError

REF = 20e-9


# PARAMETER TABLE

def test_params_and_band_choice(tmp_path):
    path = tmp_path / "params.sp"
    weights = " ".join(f"vco_w{bit}={math.log(1.013) * 2 ** bit:.6f}" for bit in range(6))
    kv = " ".join(f"vco_kv{bit}=0" for bit in range(6))
    path.write_text(f"* OSCILLATOR\n.param vco_f_zero = 1.05828e9 ; code 0\n.param {weights}\n"
                    f".param vco_kv_zero=1.1 {kv}\n")
    params = read_params(path)
    assert params["vco_f_zero"] == pytest.approx(1.05828e9)
    assert nearest_band(params, 800e6) == 22
    assert nearest_band(params, 700e6) == 32
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        read_params(empty)


def band_params(f_zero, ratio, kv_steps=(0.01, 0.02, 0.04, -0.03, 0.05, 0.07)):
    """Ring-rate parameters whose band frequency changes by ratio a code."""
    params = {"vco_f_zero": f_zero, "vco_kv_zero": 1.1}
    for bit in range(6):
        params[f"vco_w{bit}"] = math.log(ratio) * 2 ** bit
        params[f"vco_kv{bit}"] = kv_steps[bit]
    return params


def test_band_frequency_and_nearest_band_either_way():
    slowing = band_params(1.05828e9, 1.013)
    assert band_frequency(slowing, 22) == pytest.approx(1.05828e9 / 1.013 ** 22, rel=1e-12)
    middle = math.sqrt(band_frequency(slowing, 22) * band_frequency(slowing, 23))
    assert nearest_band(slowing, middle * 1.0005) == 22
    assert nearest_band(slowing, middle * 0.9995) == 23
    # 500 MHz at code 0 and 1.3% faster a code: ln(1.6) / ln(1.013) = 36.39
    rising = band_params(500e6, 1 / 1.013)
    assert nearest_band(rising, 800e6) == 36


def test_band_gain_adds_the_steps_of_its_bits():
    params = band_params(1.05828e9, 1.013)
    assert band_gain(params, 0) == pytest.approx(1.1)
    assert band_gain(params, 19) == pytest.approx(1.18)   # bits 0, 1 and 4
    assert band_gain(params, 38) == pytest.approx(1.23)   # bits 1, 2 and 5
    assert band_gain(params, 63) == pytest.approx(1.26)


@pytest.mark.parametrize("garble", ["code_64", "code_negative", "target_nan", "target_zero"])
def test_band_functions_refuse_a_code_or_target_out_of_range(garble):
    params = band_params(1.05828e9, 1.013)
    if garble.startswith("code"):
        code = 64 if garble == "code_64" else -1
        for function in (band_frequency, band_gain):
            with pytest.raises(SimulationError):
                function(params, code)
    else:
        with pytest.raises(MeasurementError):
            nearest_band(params, float("nan") if garble == "target_nan" else 0.0)


def test_phase_error_sign():
    ref = np.arange(40) * REF
    _, late, _ = phase_errors(ref, ref + 0.5e-9, REF)
    _, early, _ = phase_errors(ref, ref - 0.5e-9, REF)
    assert late == pytest.approx(0.5e-9)
    assert early == pytest.approx(-0.5e-9)


def test_lock_on_steady_phase():
    ref = np.arange(60) * REF
    settling = 1e-9 * np.exp(-np.arange(60) / 5.0)
    figures = lock_figures(ref, ref + 0.4e-9 + settling, REF)
    assert figures["locked"] == 1.0
    assert figures["static_phase"] == pytest.approx(0.4e-9, abs=1e-12)
    assert figures["initial_phase"] == pytest.approx(1.4e-9)
    assert figures["settle_time"] == pytest.approx(20 * REF, abs=1e-9)


def test_no_lock_on_frequency_offset():
    ref = np.arange(60) * REF
    figures = lock_figures(ref, np.arange(60) * REF * 1.002 + 0.1e-9, REF)
    assert figures["locked"] == 0.0
    assert figures["period_mismatch"] == pytest.approx(2e-3, rel=1e-3)


def test_no_lock_on_slow_drift():
    ref = np.arange(60) * REF
    figures = lock_figures(ref, ref + np.arange(60) * 2e-12, REF)
    assert figures["phase_drift"] == pytest.approx(40e-12, rel=1e-6)
    assert figures["locked"] == 0.0


def test_missing_or_unpaired_edges_fail():
    ref = np.arange(60) * REF
    with pytest.raises(MeasurementError):
        lock_figures(ref, np.array([]), REF)
    with pytest.raises(MeasurementError):
        lock_figures(ref[:10], ref[:10] + 100 * REF, REF)
    with pytest.raises(MeasurementError):
        lock_figures(ref[:10], ref[:10] + 1e-9, REF)


def test_repeated_time_points_are_dropped():
    t, v = distinct_times([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0])
    assert list(t) == [0.0, 1.0, 2.0]
    assert list(v) == [0.0, 2.0, 3.0]


def test_time_average_weights_by_duration():
    t = np.array([0.0, 1.0, 1.001, 4.0])
    v = np.array([0.0, 0.0, 3.0, 3.0])
    assert time_average(t, v) == pytest.approx(3.0 * 2.9995 / 4.0)
    with pytest.raises(MeasurementError):
        time_average([1.0], [1.0])


# BEHAVIOURAL CELLS

PORTS = {
    "refbuf": "vdd vss pd ref_in ref ref_on",
    "pfd": "vdd vss ref div hold up dn",
    "chargepump": "vdd vss pd preset ref vreg up dn vp iwin",
    "sampfilt": "vdd vss pd preset ref vmid vp vctrl",
    "regulator": "vdd vss pd vctrl vreg gate",
    "vco": "vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring",
    "levelshift": "vdd vss vreg ring div_in",
    "divider": "vdd vss n4 n3 n2 n1 n0 hold div_in div",
    "wincomp": "vdd vss pd ref vctrl vmid iwin hi lo",
    "outbuf": "vdd vss vreg ring ref gate bypass pd clk_out",
}


def subckt_ports(path, cell):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert match, f"no .subckt {cell} in {path}"
    return [port for port in match.group(1).split() if "=" not in port]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_behavioural_ports_match_the_cell(cell):
    assert subckt_ports(MODEL_DIR / f"{cell}.sp", cell) == PORTS[cell].split()
    transistor = ROOT / "spice" / f"{cell}.sp"
    if transistor.exists():
        assert subckt_ports(transistor, cell) == PORTS[cell].split()


def instances(text):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    return sorted(" ".join(line.split()[1:]) for line in lines if re.match(r"(?i)^X\w+\s", line))


def test_deck_wires_cells_like_the_transistor_top(tmp_path):
    top = ROOT / "spice" / "aitra_pll.sp"
    if not top.exists():
        pytest.skip("no transistor top yet")
    body = deck_body(1.8, tmp_path / "params.sp", [], 22, 16, 15e-9, tmp_path / "data.txt", [])
    assert instances(body) == instances(top.read_text())


def test_typical_parameters_follow_the_fitted_model():
    params = read_params(MODEL_DIR / "params_tt.sp")
    fitted = fit.read(MODEL_DIR / "params_tt.sp")
    ring = fit.ring_at(fitted, 27.0)
    for code in fit.codes_in_use(ring):
        assert band_frequency(params, code) == pytest.approx(fit.ring_frequency(ring, code, ring["vmid"]), rel=0.02)
    assert params["chargepump_icp"] / params["filter_cp"] == pytest.approx(fitted["pump_kpd_room"])
    assert params["vco_kv_zero"] == pytest.approx(fitted["ring_kv_room"])
    assert params["vco_v_mid"] == params["window_v_mid"] == pytest.approx(fitted["vmid_room"])

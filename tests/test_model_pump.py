import sys
from pathlib import Path

import pytest

from aitra import fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_pump  # noqa: E402

DETECTOR = {"kpd_m40c_mv_per_ns": 18.0, "kpd_27c_mv_per_ns": 17.0, "kpd_125c_mv_per_ns": 15.0,
            "kpd_mv_per_ns": 17.0, "cp_mismatch_pct": 2.0, "filter_offset_mv": -0.2, "filter_memory": 0.45,
            "phase_master_start_ns": 3.5, "phase_master_end_ns": 9.8, "phase_reset_start_ns": 10.4,
            "phase_reset_end_ns": 14.2}


def committed():
    return fit.read(Path(__file__).resolve().parent.parent / "model" / "params_tt.sp")


def test_pump_and_filter_follow_the_detector():
    table = model_pump.pump_refit(committed(), DETECTOR)
    assert table["pump_kpd_cold"] == pytest.approx(18e6)
    assert table["pump_kpd_room"] == pytest.approx(17e6)
    assert table["pump_kpd_hot"] == pytest.approx(15e6)
    assert table["pump_mismatch"] == pytest.approx(0.02)
    assert table["pump_offset"] == pytest.approx(-0.2e-3)
    assert table["filter_slave_end"] == pytest.approx(14.2e-9)


def test_ring_regulator_and_window_keep_the_committed_values():
    base = committed()
    table = model_pump.pump_refit(base, DETECTOR)
    for name in base:
        if not name.startswith(model_pump.PUMP_PARAMETERS):
            assert table[name] == base[name], name


def test_a_halved_pump_halves_the_gain():
    halved = {key: value / 2 if key.startswith("kpd_") else value for key, value in DETECTOR.items()}
    full = model_pump.pump_refit(committed(), DETECTOR)
    half = model_pump.pump_refit(committed(), halved)
    assert half["pump_kpd_room"] == pytest.approx(full["pump_kpd_room"] / 2)


def test_a_run_at_one_temperature_refits_that_temperature_alone():
    base = committed()
    room = {key: value for key, value in DETECTOR.items() if key not in ("kpd_m40c_mv_per_ns", "kpd_125c_mv_per_ns")}
    table = model_pump.pump_refit(base, room)
    assert table["pump_kpd_room"] == pytest.approx(17e6)
    assert table["pump_kpd_cold"] == base["pump_kpd_cold"]
    assert table["pump_kpd_hot"] == base["pump_kpd_hot"]


def test_a_missing_detector_figure_fails():
    broken = dict(DETECTOR)
    del broken["filter_memory"]
    with pytest.raises(KeyError):
        model_pump.pump_refit(committed(), broken)

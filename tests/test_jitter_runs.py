from pathlib import Path

import pytest

from aitra import fit, jitter_runs
from aitra.model import Loop, ModelError
from aitra.sim import SimulationError

ROOT = Path(__file__).resolve().parent.parent


# DECKS, LOOP AND BAND

def test_deck_parameters_are_set_and_unknown_ones_fail():
    body = jitter_runs.deck_body("jitter_ring_noise", {"v_ring": 0.5, "b4": 0})
    assert ".param v_ring=0.5\n.param v_n1=0.7\n" in body
    assert ".param b5=0\n.param b4=0\n.param b3=0\n" in body
    assert ".include" not in body and ".end" not in body.splitlines()
    with pytest.raises(SimulationError):
        jitter_runs.deck_body("jitter_ring_noise", {"no_such_param": 1.0})
    with pytest.raises(SimulationError):
        jitter_runs.deck_body("jitter_absent", {})


def test_shaping_loop_takes_the_fitted_pole_and_update():
    params = fit.read(ROOT / "model" / "params_tt.sp")
    loop = jitter_runs.fitted_loop(params, 1.6e7)
    assert loop.regulator_hz == params["regulator_pole"] and loop.update == params["filter_slave_start"]
    assert loop.memory == pytest.approx(params["filter_cm"] / (params["filter_cp"] + params["filter_cm"]))
    assert loop.share == pytest.approx(params["filter_cm"] / (params["filter_cm"] + params["filter_cs"]))
    assert loop.regulator_hz != Loop(1.6e7).regulator_hz and loop.update != Loop(1.6e7).update
    with pytest.raises(ModelError):
        jitter_runs.fitted_loop({key: value for key, value in params.items() if key != "regulator_pole"}, 1.6e7)


def test_band_search_keeps_the_slowest_code_above_the_target(monkeypatch):
    for rate_of_code, expected in ((lambda code: 900e6 - 3e6 * code, 33),
                                   (lambda code: 900e6 - 2e6 * code, 50),
                                   (lambda code: 700e6 - 2e6 * code, 0)):
        monkeypatch.setattr(jitter_runs, "ring_rate", lambda session, code, vreg, rate=rate_of_code: rate(code))
        assert jitter_runs.search_band(None, 1.45) == expected

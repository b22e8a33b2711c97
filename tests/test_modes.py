import re
from pathlib import Path

import numpy as np
import pytest

from aitra.modes import bypass_errors, mean_current_ua
from aitra.waveform import MeasurementError

REF = np.arange(20) * 20e-9


def test_clean_bypass_has_no_error():
    assert bypass_errors(REF, REF + 1.5e-9, 0, 400e-9, 3e-9) == 0


def test_missing_late_and_extra_edges_count():
    out = REF + 1.5e-9
    assert bypass_errors(REF, np.delete(out, 5), 0, 400e-9, 3e-9) == 1
    late = out.copy()
    late[7] += 5e-9
    assert bypass_errors(REF, late, 0, 400e-9, 3e-9) == 2
    assert bypass_errors(REF, np.sort(np.append(out, 101e-9)), 0, 400e-9, 3e-9) == 1


def test_output_before_reference_is_an_error():
    assert bypass_errors(REF, REF - 1e-9, 0, 400e-9, 3e-9) > 0


def test_flat_output_misses_every_edge_and_empty_input_fails():
    assert bypass_errors(REF, np.array([]), 0, 400e-9, 3e-9) == 20
    with pytest.raises(MeasurementError):
        bypass_errors(np.array([]), REF, 0, 400e-9, 3e-9)


def test_mean_current_of_known_waveform():
    t = np.linspace(0, 1e-6, 101)
    current = np.where(t < 0.5e-6, 2e-6, 6e-6)
    assert mean_current_ua(t, current, 0.6e-6, 1e-6) == pytest.approx(6.0)
    assert mean_current_ua(t, current, 0, 1e-6) == pytest.approx(4.0, rel=0.02)
    with pytest.raises(MeasurementError):
        mean_current_ua(t, current, 2e-6, 3e-6)


def test_mean_current_refuses_garbled_waveforms():
    t = np.linspace(0, 1e-6, 101)
    current = np.full_like(t, 3e-6)
    assert mean_current_ua(t, current, 0, 1e-6) == pytest.approx(3.0)
    broken = current.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        mean_current_ua(t, broken, 0, 1e-6)
    with pytest.raises(MeasurementError):
        mean_current_ua(t[::-1], current, 0, 1e-6)
    with pytest.raises(MeasurementError):
        mean_current_ua(t, current[:-1], 0, 1e-6)


def test_bypass_errors_refuse_non_finite_edges():
    out = REF + 1.5e-9
    out[3] = np.nan
    with pytest.raises(MeasurementError):
        bypass_errors(REF, out, 0, 400e-9, 3e-9)


def test_a_missing_edge_counts_once_whichever_stream_loses_it():
    out = REF + 1.5e-9
    assert bypass_errors(np.delete(REF, 8), out, 0, 400e-9, 3e-9) == 1
    assert bypass_errors(REF, np.delete(out, 8), 0, 400e-9, 3e-9) == 1


def deck_defaults(path):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*([-+\d.eE]+)([nup]?)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2)) * scale.get(match.group(3), 1.0)
    return values


def test_modes_deck_leaves_the_current_window_quiet_and_enough_bypass_edges():
    deck = deck_defaults(Path(__file__).resolve().parent.parent / "benches" / "modes.sp")
    assert deck["current_from"] > deck["ref_start"]
    assert deck["current_to"] <= deck["bypass_rise"] < deck["pd_fall"] < deck["stop"]
    ref_rises = deck["ref_start"] + 20e-9 * np.arange(100)
    in_pd = (ref_rises >= deck["bypass_rise"] + 15e-9) & (ref_rises < deck["pd_fall"] - 3e-9)
    after_pd = (ref_rises >= deck["pd_fall"]) & (ref_rises < deck["stop"] - 3e-9)
    assert np.count_nonzero(in_pd) >= 4
    assert np.count_nonzero(after_pd) >= 8

import re
from pathlib import Path

import numpy as np
import pytest

from aitra.modes import bypass_errors, operating_point_faults, settled_means, window_mean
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


def test_bypass_errors_refuse_non_finite_edges():
    out = REF + 1.5e-9
    out[3] = np.nan
    with pytest.raises(MeasurementError):
        bypass_errors(REF, out, 0, 400e-9, 3e-9)


def test_a_missing_edge_counts_once_whichever_stream_loses_it():
    out = REF + 1.5e-9
    assert bypass_errors(np.delete(REF, 8), out, 0, 400e-9, 3e-9) == 1
    assert bypass_errors(REF, np.delete(out, 8), 0, 400e-9, 3e-9) == 1


def test_window_mean_of_known_waveform():
    t = np.linspace(0, 1e-6, 101)
    current = np.where(t < 0.5e-6, 2e-6, 6e-6)
    assert window_mean(t, current, 0.6e-6, 1e-6) == pytest.approx(6e-6)
    assert window_mean(t, current, 0, 1e-6) == pytest.approx(4e-6, rel=0.02)
    ramp = 1e-3 * t / 1e-6
    assert window_mean(t, ramp, 0.105e-6, 0.305e-6) == pytest.approx(0.205e-3)
    with pytest.raises(MeasurementError):
        window_mean(t, current, 0.9e-6, 1.1e-6)
    with pytest.raises(MeasurementError):
        window_mean(t, current, 0.6e-6, 0.6e-6)


def test_window_mean_refuses_garbled_waveforms():
    t = np.linspace(0, 1e-6, 101)
    current = np.full_like(t, 3e-6)
    broken = current.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        window_mean(t, broken, 0, 1e-6)
    with pytest.raises(MeasurementError):
        window_mean(t[::-1], current, 0, 1e-6)
    with pytest.raises(MeasurementError):
        window_mean(t, current[:-1], 0, 1e-6)


PERIOD = 20e-9
EDGES = 2.3e-9 + PERIOD * np.arange(4)


def cycle_record(level, slope=0.0):
    """A current with a large pulse on each cycle's edge, so only whole cycles read its mean."""
    t = np.linspace(0, 70e-9, 7001)
    pulse = 40e-6 * (np.mod(t - EDGES[0], PERIOD) < 2e-9)
    return t, level + slope * t + pulse - 40e-6 * 2e-9 / PERIOD


def test_settled_means_read_whole_cycles():
    t, current = cycle_record(6e-6)
    last, before = settled_means(t, current, EDGES, 20e-9, 64e-9)
    assert last == pytest.approx(6e-6, rel=1e-3)
    assert before == pytest.approx(6e-6, rel=1e-3)
    # half a cycle more would take in one pulse too few or too many
    assert window_mean(t, current, EDGES[1], EDGES[2] + PERIOD / 2) != pytest.approx(6e-6, rel=0.1)


def test_settled_means_take_the_last_cycles_and_keep_their_order():
    slope = 1e-6 / PERIOD
    t, rising = cycle_record(6e-6, slope)
    last, before = settled_means(t, rising, EDGES, 20e-9, 64e-9)
    assert last - before == pytest.approx(1e-6, rel=1e-3)
    assert last == pytest.approx(6e-6 + slope * (EDGES[2] + EDGES[3]) / 2, rel=1e-3)
    t, falling = cycle_record(6e-6, -slope)
    last, before = settled_means(t, falling, EDGES, 20e-9, 64e-9)
    assert last - before == pytest.approx(-1e-6, rel=1e-3)
    last, before = settled_means(t, falling, EDGES, 0, 64e-9, cycles=1)
    assert last == pytest.approx(6e-6 - slope * (EDGES[2] + EDGES[3]) / 2, rel=1e-3)


def test_settled_means_refuse_too_few_or_garbled_edges():
    t, current = cycle_record(6e-6)
    with pytest.raises(MeasurementError):
        settled_means(t, current, EDGES, 30e-9, 64e-9)
    with pytest.raises(MeasurementError):
        settled_means(t, current, EDGES, 0, 64e-9, cycles=2)
    with pytest.raises(MeasurementError):
        settled_means(t, current, EDGES[::-1], 0, 64e-9)
    broken = EDGES.copy()
    broken[2] = np.nan
    with pytest.raises(MeasurementError):
        settled_means(t, current, broken, 0, 64e-9)
    with pytest.raises(MeasurementError):
        settled_means(t, current, np.array([]), 0, 64e-9)


def test_operating_point_faults_name_the_fallback_and_missing_nodes():
    clean = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert operating_point_faults(clean) == []
    fallback = clean + "Warning: source stepping failed\nNote: Transient op started\n"
    assert len(operating_point_faults(fallback)) == 1
    missing = "Warning : IC on non-existent node - xpll.xwincomp.xhi.q, ignored\n"
    faults = operating_point_faults(missing + fallback)
    assert len(faults) == 2
    assert any("xpll.xwincomp.xhi.q" in fault for fault in faults)
    with pytest.raises(MeasurementError):
        operating_point_faults("")


def deck_defaults(path):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*([-+\d.eE]+)([nup]?)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2)) * scale.get(match.group(3), 1.0)
    return values


def test_modes_deck_reads_whole_cycles_before_bypass_and_leaves_enough_bypass_edges():
    deck = deck_defaults(Path(__file__).resolve().parent.parent / "benches" / "modes.sp")
    ref_rises = deck["ref_start"] + 20e-9 * np.arange(100)
    ref_falls = ref_rises + 10e-9
    delay = 1e-9  # reference buffer, at most
    read = (ref_rises + delay >= deck["current_from"]) & (ref_rises + delay <= deck["current_to"])
    assert deck["current_from"] >= deck["ref_start"] + 20e-9
    assert np.count_nonzero(read) >= 3
    assert np.all(np.abs(ref_rises - deck["current_to"]) > delay)
    assert deck["current_to"] <= deck["bypass_rise"] < deck["pd_fall"] < deck["stop"]
    opens = ref_falls[ref_falls > deck["bypass_rise"]][0]
    assert opens - deck["bypass_rise"] > 1e-9
    bypass_from = opens + 5e-9
    in_pd = (ref_rises >= bypass_from) & (ref_rises < deck["pd_fall"] - 3e-9)
    after_pd = (ref_rises >= deck["pd_fall"]) & (ref_rises < deck["stop"] - 3e-9)
    assert np.count_nonzero(in_pd) >= 4
    assert np.count_nonzero(after_pd) >= 8

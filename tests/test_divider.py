import numpy as np
import pytest

from aitra.divider import (clean_limit, division_counts, edge_delays, latch_started, segment_frequencies,
                           segment_miscounts)
from aitra.waveform import MeasurementError

PERIOD = 1e-9


def clock(cycles):
    return np.arange(cycles) * PERIOD


def test_counts_of_a_correct_division():
    edges = clock(100)
    div = edges[3::13] + 0.3 * PERIOD
    assert np.all(division_counts(edges, div) == 13)


def test_a_short_division_is_counted_as_wrong():
    edges = clock(100)
    div = list(edges[3::13] + 0.3 * PERIOD)
    div[3] -= 2 * PERIOD
    counts = division_counts(edges, np.array(div))
    assert counts.tolist()[:5] == [13, 13, 11, 15, 13]
    assert segment_miscounts(edges, np.array(div), 13, 0.0, 100 * PERIOD) == 2


def test_a_neighbouring_ratio_does_not_pass():
    edges = clock(200)
    div = edges[5::12] + 0.2 * PERIOD
    assert segment_miscounts(edges, div, 12, 0.0, 200 * PERIOD) == 0
    assert segment_miscounts(edges, div, 13, 0.0, 200 * PERIOD) == div.size - 1
    assert segment_miscounts(edges, div, 24, 0.0, 200 * PERIOD) == div.size - 1


def test_a_stopped_divider_counts_as_miscounts():
    edges = clock(100)
    assert segment_miscounts(edges, np.array([10.3 * PERIOD]), 13, 0.0, 100 * PERIOD) == 3
    assert segment_miscounts(edges, np.array([]), 13, 0.0, 100 * PERIOD) == 3
    div = edges[3::13] + 0.3 * PERIOD
    assert segment_miscounts(edges, div[:3], 13, 0.0, 100 * PERIOD) == 1


def test_edge_delay_is_measured_from_the_clock_edge_before():
    edges = clock(40)
    div = edges[2::16] + 0.35 * PERIOD
    assert edge_delays(edges, div) == pytest.approx(np.full(div.size, 0.35 * PERIOD))


def test_clean_limit_stops_at_the_first_failure_in_either_order():
    assert clean_limit([400, 800, 1200, 1400], [0, 0, 1, 0]) == 800
    assert clean_limit([1400, 1200, 800, 400], [0, 1, 0, 0]) == 800
    assert clean_limit([400, 800], [0, 0]) == 800
    assert clean_limit([400, 800], [2, 0]) == 0


def test_segments_end_at_the_fastest_band():
    assert segment_frequencies(1300) == [400, 800, 1200, 1300]
    assert segment_frequencies(950) == [400, 800, 950, 950]
    assert segment_frequencies(1200) == [400, 800, 1200, 1200]
    assert segment_frequencies(600, (800, 400)) == [400, 600, 600, 600]


def test_latch_check_reads_the_ratio_bits():
    vdd = 1.8
    started = {"started_l4": vdd, "started_l1": 0.0, "started_l0": 0.0, "started_p1": vdd,
               "started_p2": 0.0, "started_div_max": 0.0}
    assert latch_started(started, 16, vdd)
    assert not latch_started(started, 13, vdd)
    fifteen = dict(started, started_l4=0.0, started_l1=vdd, started_l0=vdd)
    assert latch_started(fifteen, 15, vdd)
    assert not latch_started(fifteen, 12, vdd)
    swapped = dict(started, started_p1=0.0, started_p2=vdd)
    assert not latch_started(swapped, 16, vdd)
    assert not latch_started(dict(started, started_div_max=1.0), 16, vdd)


def test_garbled_inputs_fail():
    edges = clock(50)
    with pytest.raises(MeasurementError):
        division_counts(edges[::-1], edges[::13])
    with pytest.raises(MeasurementError):
        division_counts(edges, np.array([1e-9, np.nan]))
    with pytest.raises(MeasurementError):
        segment_miscounts(edges, edges[::13], 13, 5e-9, 1e-9)
    with pytest.raises(MeasurementError):
        edge_delays(edges + 1e-9, np.array([0.5e-9, 20e-9]))
    with pytest.raises(MeasurementError):
        clean_limit([400, 800], [0])
    with pytest.raises(MeasurementError):
        segment_frequencies(0)
    with pytest.raises(MeasurementError):
        latch_started({"started_l4": 1.8}, 16, 1.8)

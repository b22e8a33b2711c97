import math

import numpy as np
import pytest

from aitra.ring import (LEVELS, band_gain, centre_at, code_levels, coverage_gap, deck_text, figures, nearest_band,
                        per_temperature, ring_run, switch_hit, window_gap)
from aitra.sim import SimulationError
from aitra.waveform import MeasurementError

VOLTAGES = np.array([-0.1, 0.0, 0.1])


def ideal_table(top=1000.0, ratio=2.2, kv=1.0):
    """Capacitor-limited bands: f = top / (1 + a code) scaled by exp(kv dV)."""
    a = (ratio - 1.0) / 63.0
    codes = np.arange(64)[:, None]
    return top / (1.0 + a * codes) * np.exp(kv * VOLTAGES[None, :])


def brute_gap(rows, window_v):
    grid = np.arange(600.0, 800.0, 0.001)
    covered = np.zeros(grid.size, dtype=bool)
    mid = rows[:, 1]
    up = np.log(rows[:, 2] / mid) / 0.1
    down = np.log(mid / rows[:, 0]) / 0.1
    for f, u, d in zip(mid, up, down):
        covered |= (grid >= f * np.exp(-d * window_v)) & (grid <= f * np.exp(u * window_v))
    longest = run = 0
    for flag in covered:
        run = 0 if flag else run + 1
        longest = max(longest, run)
    return longest * 0.001


def test_known_bands():
    result = figures({27.0: ideal_table()}, window_mv=13.0)
    a = 1.2 / 63.0
    assert result["osc_step_max_pct"] == pytest.approx(a * 100, rel=1e-6)
    assert result["osc_range_ratio"] == pytest.approx(2.2, rel=1e-6)
    assert result["osc_tune_min_pct"] == pytest.approx((np.exp(0.1) - np.exp(-0.1)) * 100, rel=1e-6)
    assert result["osc_fmax_mhz"] == pytest.approx(1000 * np.exp(0.1), rel=1e-6)
    assert result["osc_fmin_mhz"] == pytest.approx(1000 / 2.2 * np.exp(-0.1), rel=1e-6)
    assert result["kv_max_per_v"] == pytest.approx(1.0, rel=1e-6)
    assert result["kv_min_per_v"] == pytest.approx(1.0, rel=1e-6)
    assert result["osc_reversals"] == 0
    assert result["osc_window_gap_pct"] == 0
    assert result["osc_code0_vmid_min_mhz"] == pytest.approx(1000.0, rel=1e-9)
    assert result["osc_code63_vmid_max_mhz"] == pytest.approx(1000.0 / 2.2, rel=1e-9)


def stepped_table(middle_step=0.015, outer_step=0.05):
    """Bands at 5% steps down to 812 MHz, then fine steps through the target, then 5% again."""
    mid = [1000.0, 950.0, 900.0, 855.0, 812.0]
    while mid[-1] > 600.0:
        mid.append(mid[-1] / (1.0 + middle_step))
    while len(mid) < 64:
        mid.append(mid[-1] / (1.0 + outer_step))
    return np.array(mid)[:, None] * np.exp(1.0 * VOLTAGES[None, :])


def test_step_in_use_leaves_out_bands_far_from_target():
    rows = stepped_table()
    result = figures({27.0: rows})
    # 812 MHz lies within its own 5.3% step of 800 MHz, so the step up to 855 MHz is in use
    assert result["osc_step_in_use_max_pct"] == pytest.approx((855.0 / 812.0 - 1.0) * 100, rel=1e-9)
    assert result["osc_step_max_pct"] == pytest.approx((950.0 / 900.0 - 1.0) * 100, rel=1e-9)


def test_kv_per_temperature_over_bands_in_use():
    rows = stepped_table()
    rows[0] = rows[0, 1] * np.exp(3.0 * VOLTAGES)
    each = per_temperature({27.0: rows, 125.0: ideal_table(kv=0.7)})
    assert each[27.0]["kv_max"] == pytest.approx(1.0, rel=1e-9)
    assert each[125.0]["kv_min"] == pytest.approx(0.7, rel=1e-9)


def test_overlap_in_steps():
    rows = ideal_table()
    mid = rows[:, 1]
    expected = np.min((rows[1:, 2] - rows[:-1, 0]) / (mid[:-1] - mid[1:]))
    assert figures({27.0: rows})["osc_overlap_min_steps"] == pytest.approx(expected, rel=1e-9)
    assert expected > 5


def test_window_gap_matches_brute_force():
    rows = ideal_table(kv=0.2)
    expected = brute_gap(rows, 0.013) / 700 * 100
    assert expected > 0.3
    assert figures({27.0: rows})["osc_window_gap_pct"] == pytest.approx(expected, abs=0.002)


def test_window_gap_of_ranges_short_of_target():
    assert window_gap([650.0], [820.0]) == pytest.approx(50.0)
    assert window_gap([580.0], [760.0]) == pytest.approx(40.0)
    assert window_gap([580.0, 700.0], [690.0, 810.0]) == pytest.approx(10.0)
    assert window_gap([700.0, 580.0], [810.0, 690.0]) == pytest.approx(10.0)
    assert window_gap([580.0, 690.0], [700.0, 810.0]) == 0


def test_swapped_bands_count_as_reversal():
    rows = ideal_table()
    rows[[10, 11]] = rows[[11, 10]]
    assert figures({27.0: rows})["osc_reversals"] == 1


def test_worst_over_temperatures_in_both_orders():
    cold = ideal_table(top=1100.0, ratio=2.3, kv=1.2)
    hot = ideal_table(top=900.0, ratio=2.1, kv=0.8)
    for table in ({-40.0: cold, 125.0: hot}, {125.0: hot, -40.0: cold}):
        result = figures(table)
        assert result["kv_max_per_v"] == pytest.approx(1.2, rel=1e-6)
        assert result["kv_min_per_v"] == pytest.approx(0.8, rel=1e-6)
        assert result["osc_range_ratio"] == pytest.approx(2.1, rel=1e-6)
        assert result["osc_step_max_pct"] == pytest.approx(1.3 / 63 * 100, rel=1e-6)
        assert result["osc_fmax_mhz"] == pytest.approx(900 * np.exp(0.08), rel=1e-6)
        assert result["osc_fmin_mhz"] == pytest.approx(1100 / 2.3 * np.exp(-0.12), rel=1e-6)
        assert result["osc_tune_min_pct"] == pytest.approx((np.exp(0.08) - np.exp(-0.08)) * 100, rel=1e-6)
        assert result["osc_code0_vmid_min_mhz"] == pytest.approx(900.0, rel=1e-9)
        assert result["osc_code63_vmid_max_mhz"] == pytest.approx(1100.0 / 2.3, rel=1e-9)


def test_step_in_use_worst_in_both_orders():
    fine = stepped_table(middle_step=0.012, outer_step=0.03)
    coarse = stepped_table(middle_step=0.019, outer_step=0.03)
    for table in ({-40.0: fine, 27.0: coarse}, {27.0: coarse, -40.0: fine}):
        assert figures(table)["osc_step_in_use_max_pct"] == pytest.approx((855 / 812 - 1) * 100, rel=1e-9)


def test_missing_or_garbled_tables_fail():
    with pytest.raises(ValueError):
        figures({})
    rows = ideal_table()
    rows[5, 1] = np.nan
    with pytest.raises(ValueError):
        figures({27.0: rows})
    with pytest.raises(ValueError):
        figures({27.0: ideal_table()[:, :2]})
    rows = ideal_table()
    rows[3, 0] = 0.0
    with pytest.raises(ValueError):
        figures({27.0: rows})
    with pytest.raises(ValueError):
        figures({27.0: ideal_table(top=3000.0)})
    with pytest.raises(ValueError):
        window_gap([700.0], [690.0])


def test_band_code_bits():
    assert code_levels(1, 1.8) == [1.8, 0, 0, 0, 0, 0]
    assert code_levels(32, 1.8) == [0, 0, 0, 0, 0, 1.8]
    with pytest.raises(ValueError):
        code_levels(64, 1.8)


def test_vmid_per_temperature():
    assert centre_at(None, 27.0) == 1.4
    assert centre_at(1.38, -40.0) == 1.38
    assert centre_at({-40.0: 1.42, 125.0: 1.37}, 125.0) == 1.37
    with pytest.raises(ValueError):
        centre_at({-40.0: 1.42}, 27.0)


# RING RUNS

def write_run(path, freq=800e6, current=450e-6, vreg=1.45, cycles=20, steps=60, chirp=0.0):
    """Sine ring waveform in wrdata layout: time and value pairs for ring, vreg and pass current."""
    t = np.arange(int(cycles * steps)) / (freq * steps)
    phase = 2 * np.pi * freq * t * (1.0 + chirp * t / t[-1])
    ring = vreg / 2 * (1 + np.sin(phase))
    columns = [t, ring, t, np.full_like(t, vreg), t, current * (1 + 0.5 * np.cos(phase))]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_ring_run_known_signal(tmp_path):
    path = write_run(tmp_path / "run.dat")
    freq, current, vreg = ring_run(path, 0.725, release=2e-9, cycles=5)
    assert freq == pytest.approx(800.0, rel=1e-4)
    assert current == pytest.approx(450.0, rel=1e-3)
    assert vreg == pytest.approx(1.45, rel=1e-9)


def test_ring_run_refuses_dead_drifting_or_missing_runs(tmp_path):
    flat = tmp_path / "flat.dat"
    t = np.arange(1000) * 20e-12
    np.savetxt(flat, np.column_stack([t, np.zeros_like(t), t, np.full_like(t, 1.45), t, np.zeros_like(t)]))
    with pytest.raises(SimulationError, match="did not start"):
        ring_run(flat, 0.725, release=2e-9, cycles=5)
    with pytest.raises(SimulationError, match="still moving"):
        ring_run(write_run(tmp_path / "drift.dat", chirp=0.05), 0.725, release=2e-9, cycles=5)
    with pytest.raises(SimulationError, match="steps a cycle"):
        ring_run(write_run(tmp_path / "coarse.dat", steps=30), 0.725, release=2e-9, cycles=5)
    with pytest.raises(SimulationError, match="too short"):
        ring_run(write_run(tmp_path / "short.dat", cycles=9), 0.725, release=2e-9, cycles=5)
    with pytest.raises(SimulationError):
        ring_run(tmp_path / "missing.dat", 0.725)


# BAND SWITCH

def switched_edges(shift, phase=0.3, old=1.0e-9, new=1.02e-9, count=80):
    before = np.arange(count) * old
    instant = before[10] + phase * old
    later = before > instant
    after = before.copy()
    after[later] = instant + (before[later] - instant) * new / old + shift
    return instant, before, after


@pytest.mark.parametrize("shift", [50e-12, -50e-12, 0.0])
def test_switch_hit_known_shift_and_sign(shift):
    instant, before, after = switched_edges(shift)
    assert switch_hit(instant, before, after, late=20e-9) == pytest.approx(shift, abs=1e-15)


@pytest.mark.parametrize("phase", [0.0, 0.5, 0.9])
def test_switch_hit_at_other_phases(phase):
    instant, before, after = switched_edges(-80e-12, phase=phase)
    assert switch_hit(instant, before, after, late=20e-9) == pytest.approx(-80e-12, abs=1e-15)


def test_switch_hit_refuses_bad_runs():
    instant, before, after = switched_edges(0.0)
    with pytest.raises(MeasurementError):
        switch_hit(instant, before, after[:15], late=20e-9)
    with pytest.raises(MeasurementError):
        switch_hit(instant, before, after + 0.1e-9, late=20e-9)
    with pytest.raises(MeasurementError):
        switch_hit(1.5e-9, before, after, late=20e-9)
    with pytest.raises(MeasurementError):
        switch_hit(instant, before[[0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10] + list(range(14, 80))], after, late=20e-9)


def test_switch_deck_parameters():
    text = deck_text("ring_switch", vctrl=1.41, before=15, after=16)
    assert ".param vctrl=1.41" in text and ".param before=15" in text and ".param after=16" in text
    assert ".include" not in text and not text.lstrip().lower().endswith(".end")
    with pytest.raises(SimulationError):
        deck_text("ring_switch", supply=1.8)
    with pytest.raises(SimulationError):
        deck_text("ring_missing")


def stored_table(rows_by_temp):
    """A frequency table as the ring bench stores it, in Hz by level."""
    return {"freq_hz": {temp: {label: (rows[:, index] * 1e6).tolist() for index, label in enumerate(LEVELS)}
                        for temp, rows in rows_by_temp.items()}}


def test_coverage_gap_takes_each_temperature_its_own_window():
    sparse = stepped_table(middle_step=0.04)
    dense = ideal_table()
    table = stored_table({-40.0: dense, 27.0: sparse})
    narrow = figures({27.0: sparse}, window_mv=5.0)["osc_window_gap_pct"]
    wide = figures({27.0: sparse}, window_mv=10.0)["osc_window_gap_pct"]
    assert narrow > wide > 0
    assert coverage_gap(table, {-40.0: 10.0, 27.0: 5.0}) == pytest.approx(narrow, rel=1e-9)
    assert coverage_gap(table, {-40.0: 5.0, 27.0: 10.0}) == pytest.approx(wide, rel=1e-9)
    assert coverage_gap(table, {-40.0: 5.0, 27.0: 20.0}) < wide


def test_coverage_gap_needs_a_window_at_every_temperature():
    table = stored_table({-40.0: ideal_table(), 27.0: ideal_table()})
    with pytest.raises(ValueError):
        coverage_gap(table, {27.0: 10.0})
    with pytest.raises(ValueError):
        coverage_gap(table, {-40.0: 0.0, 27.0: 10.0})


def test_figures_without_a_window_leave_the_gap_out():
    result = figures({27.0: ideal_table()}, window_mv=None)
    assert "osc_window_gap_pct" not in result
    assert result["kv_max_per_v"] == pytest.approx(1.0, rel=1e-6)


# BANDS OF A TABLE

ROOM = 27.0
VOLTS = {"low": 1.32, "mid": 1.42, "high": 1.52}
STEP_RATIO = 1.013


def band_table(mid_hz, kv=1.1, codes=None, temp=ROOM):
    """Ring table at one temperature whose bands all tune with the same Kv about V_mid."""
    mid_hz = [float(value) for value in mid_hz]
    freqs = {level: [f * math.exp(kv * (volts - VOLTS["mid"])) for f in mid_hz] for level, volts in VOLTS.items()}
    return {"codes": list(range(len(mid_hz))) if codes is None else list(codes),
            "voltages": {temp: dict(VOLTS)}, "freq_hz": {temp: freqs}}


def falling_bands():
    """1.05 GHz at code 0, 1.3% slower a code."""
    return [1.05e9 / STEP_RATIO ** code for code in range(64)]


# NEAREST BAND

def test_nearest_band_of_a_known_table():
    # ln(1.05 GHz / 800 MHz) / ln(1.013) = 21.05
    code, hz = nearest_band(band_table(falling_bands()), ROOM, 800e6)
    assert code == 21
    assert hz == pytest.approx(1.05e9 / STEP_RATIO ** 21, rel=1e-12)


def test_nearest_band_splits_at_the_geometric_midpoint():
    bands = falling_bands()
    middle = math.sqrt(bands[21] * bands[22])
    assert nearest_band(band_table(bands), ROOM, middle * 1.0005)[0] == 21
    assert nearest_band(band_table(bands), ROOM, middle * 0.9995)[0] == 22


def test_nearest_band_returns_the_code_not_the_row():
    # Rows listed from code 63 down to 0, so the row of 800 MHz is 42 and its code 21.
    bands = falling_bands()
    table = band_table(bands[::-1], codes=range(63, -1, -1))
    code, hz = nearest_band(table, ROOM, 800e6)
    assert code == 21
    assert hz == pytest.approx(bands[21], rel=1e-12)


def test_nearest_band_with_frequency_rising_with_code():
    # 500 MHz at code 0, 1.3% faster a code: ln(1.6) / ln(1.013) = 36.39
    rising = [500e6 * STEP_RATIO ** code for code in range(64)]
    assert nearest_band(band_table(rising), ROOM, 800e6)[0] == 36


@pytest.mark.parametrize("garble", ["short", "nan", "negative", "zero", "codes_short", "target_nan", "target_zero"])
def test_nearest_band_refuses_a_garbled_table(garble):
    bands = falling_bands()
    codes = list(range(64))
    target = 800e6
    if garble == "short":
        bands = bands[:63]
        codes = codes[:63]
    elif garble == "nan":
        bands[30] = float("nan")
    elif garble == "negative":
        bands[30] = -bands[30]
    elif garble == "zero":
        bands[30] = 0.0
    elif garble == "codes_short":
        codes = codes[:63]
    elif garble == "target_nan":
        target = float("nan")
    else:
        target = 0.0
    with pytest.raises(MeasurementError):
        nearest_band(band_table(bands, codes=codes), ROOM, target)


# BAND GAIN

def test_band_gain_of_a_known_tuning():
    bands = falling_bands()
    assert band_gain(band_table(bands, kv=1.1), ROOM, 21) == pytest.approx(1.1, rel=1e-9)
    assert band_gain(band_table(bands, kv=0.55), ROOM, 21) == pytest.approx(0.55, rel=1e-9)


def test_band_gain_reads_its_own_band():
    table = band_table(falling_bands(), kv=1.1)
    for level in ("low", "high"):
        table["freq_hz"][ROOM][level][40] = table["freq_hz"][ROOM]["mid"][40] * math.exp(
            0.7 * (VOLTS[level] - VOLTS["mid"]))
    assert band_gain(table, ROOM, 40) == pytest.approx(0.7, rel=1e-9)
    assert band_gain(table, ROOM, 39) == pytest.approx(1.1, rel=1e-9)
    assert band_gain(table, ROOM, 41) == pytest.approx(1.1, rel=1e-9)
    rows = band_table(falling_bands()[::-1], kv=1.1, codes=range(63, -1, -1))
    for level in ("low", "high"):
        rows["freq_hz"][ROOM][level][63 - 40] = rows["freq_hz"][ROOM]["mid"][63 - 40] * math.exp(
            0.7 * (VOLTS[level] - VOLTS["mid"]))
    assert band_gain(rows, ROOM, 40) == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("garble", ["voltages_swapped", "frequencies_swapped", "nan", "zero", "absent_code",
                                    "equal_voltages"])
def test_band_gain_refuses_a_garbled_table(garble):
    table = band_table(falling_bands(), kv=1.1)
    volts, freqs = table["voltages"][ROOM], table["freq_hz"][ROOM]
    band = 21
    if garble == "voltages_swapped":
        volts["low"], volts["high"] = volts["high"], volts["low"]
    elif garble == "frequencies_swapped":
        freqs["low"], freqs["high"] = freqs["high"], freqs["low"]
    elif garble == "nan":
        freqs["high"][band] = float("nan")
    elif garble == "zero":
        freqs["low"][band] = 0.0
    elif garble == "absent_code":
        band = 64
    else:
        volts["high"] = volts["low"]
    with pytest.raises(MeasurementError):
        band_gain(table, ROOM, band)

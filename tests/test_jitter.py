import math

import numpy as np
import pytest

from aitra import jitter
from aitra.jitter import JitterError
from aitra.model import Loop


# SAMPLED kT/C

def test_ktc_on_one_picofarad():
    # 1.380649e-23 * 300.15 / 1e-12
    assert jitter.ktc_variance(1e-12, 27.0) == pytest.approx(4.1440e-9, rel=1e-4)
    assert math.sqrt(jitter.ktc_variance(2.5e-12, 27.0)) == pytest.approx(40.7e-6, rel=1e-3)


def test_ktc_refuses_a_missing_capacitor():
    for capacitance in (0.0, -1e-12, float("nan")):
        with pytest.raises(JitterError):
            jitter.ktc_variance(capacitance)


def test_filter_noise_of_equal_capacitors():
    # a = k = 1/2, beta = 1/4: reset kT/C/16, master kT/C/8, slave kT/(2C) with echo 1 + a^2,
    # so each sample carries 0.8125 kT/C referred through beta Kpd.
    offsets = np.linspace(1.0, 25e6, 200001)
    psd = jitter.filter_noise(offsets, 1e-12, 1e-12, 1e-12, 1e7)
    variance = np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(offsets))
    expected = 0.8125 * jitter.ktc_variance(1e-12) / (0.25 * 1e7) ** 2
    assert variance == pytest.approx(expected, rel=1e-3)
    assert math.sqrt(expected) == pytest.approx(23.2e-12, rel=2e-3)


def test_sharing_leaves_a_known_share_of_kt_over_c():
    # Two equal 1 pF capacitors keep kT/(2 pF). 0.1 pF leaving 0.9 pF leaves kT 0.1/(0.9 * 1.0) per pF,
    # and the reverse kT 0.9/(0.1 * 1.0) per pF.
    assert jitter.sharing_variance(1e-12, 1e-12) == pytest.approx(2.0720e-9, rel=1e-4)
    assert jitter.sharing_variance(0.1e-12, 0.9e-12) == pytest.approx(4.6045e-10, rel=1e-4)
    assert jitter.sharing_variance(0.9e-12, 0.1e-12) == pytest.approx(3.7296e-8, rel=1e-4)
    assert jitter.sharing_variance(1.0, 1e-12) == pytest.approx(jitter.ktc_variance(1e-12), rel=1e-9)
    for moving, staying in ((float("nan"), 1e-12), (1e-12, 0.0), (-1e-13, 1e-12)):
        with pytest.raises(JitterError):
            jitter.sharing_variance(moving, staying)


def comparator_case(**changes):
    """Two chains of 50 fF on C_S = 0.5 pF with C_M = 1.5 pF and C_P = 4.5 pF, so a = 0.25, k = 0.75."""
    loop = Loop(1.3e7, memory=0.25, share=0.75, regulator_hz=1e15, update=10e-9)
    values = dict(offsets=np.array([100.0, 200.0]), loop=loop, c_in=50e-15, cm=1.5e-12, cs=0.5e-12,
                  kpd=1e7, release=2e-9)
    values.update(changes)
    return jitter.comparator_noise(**values)


def test_comparator_noise_of_known_capacitors():
    # C_B = 0.1 pF arrives with kT C_B, spread over C_M + C_S = 2 pF, which is 1.0360e-10 V^2, or
    # 3.2743e-10 V^2 over beta^2 with beta = 0.5625. The release leaves kT C_B/(C_own C_S) = 2.0720e-9 V^2
    # with C_own = 0.4 pF. The ring sees it for 8 of 20 ns and the filter keeps 0.4/2.0 of it, a weight
    # of (0.5625 * 0.4 + 0.2)/0.5625 = 0.75556 at low offsets, so 1.18284e-9 V^2. Both go over Kpd^2
    # and twice over the reference.
    expected = 2 * (3.2743e-10 + 1.18284e-9) / 1e14 / 50e6
    assert comparator_case() == pytest.approx(np.full(2, expected), rel=1e-3)
    assert math.sqrt(expected * 25e6) == pytest.approx(3.886e-12, rel=1e-3)
    assert comparator_case(chains=1)[0] < 0.6 * expected


def test_comparator_noise_refuses_bad_capacitors():
    with pytest.raises(JitterError):
        comparator_case(c_in=0.25e-12)
    with pytest.raises(JitterError):
        comparator_case(c_in=float("nan"))
    with pytest.raises(JitterError):
        comparator_case(cs=0.6e-12)
    with pytest.raises(JitterError):
        comparator_case(release=12e-9)
    with pytest.raises(JitterError):
        comparator_case(chains=0)


def test_filter_noise_falls_with_kpd_squared():
    offsets = np.geomspace(1e5, 25e6, 50)
    low = jitter.filter_noise(offsets, 2.45e-12, 0.92e-12, 0.25e-12, 1e7)
    high = jitter.filter_noise(offsets, 2.45e-12, 0.92e-12, 0.25e-12, 2e7)
    assert np.allclose(low / high, 4.0)


# INTEGRATION

def test_flat_psd_integrates_to_its_band():
    offsets = np.geomspace(1e4, 1e8, 300)
    rms = jitter.integrated(offsets, np.full(offsets.size, 1e-30), 100e3, 25e6)
    assert rms == pytest.approx(math.sqrt(1e-30 * (25e6 - 100e3)), rel=1e-6)


def test_falling_psd_integrates_to_its_closed_form():
    offsets = np.geomspace(1e4, 1e8, 300)
    rms = jitter.integrated(offsets, 1e-18 / offsets ** 2)
    assert rms == pytest.approx(math.sqrt(1e-18 * (1 / 100e3 - 1 / 25e6)), rel=1e-4)


def test_integration_refuses_a_short_grid():
    offsets = np.geomspace(1e6, 1e8, 30)
    with pytest.raises(JitterError):
        jitter.integrated(offsets, np.ones(30))
    with pytest.raises(JitterError):
        jitter.integrated(np.geomspace(1e4, 1e8, 30), np.ones(29))


# IMPULSE SENSITIVITY

def kicked_crossings(shape, charge=2e-15, period=1.25e-9, kicks=24, spacing=6, seed=3):
    """Rising crossings of an ideal ring kicked at spread phases, each kick moving it by shape."""
    rng = np.random.default_rng(seed)
    kick_times = (10 + spacing * np.arange(kicks) + rng.uniform(0, 1, kicks)) * period
    shift = 0.0
    times = []
    pending = list(kick_times)
    for cycle in range(10 + spacing * kicks + 6):
        while pending and pending[0] < cycle * period + shift:
            phase = ((pending.pop(0) - shift) / period) % 1.0
            shift += shape(phase) * charge
        times.append(cycle * period + shift)
    return np.array(times), kick_times, charge


def test_sensitivity_of_a_known_shape():
    def shape(phase):
        return 1500.0 * math.sin(2 * math.pi * phase) + 200.0

    rises, kicks, charge = kicked_crossings(shape)
    phase, sensitivity, period = jitter.sensitivity_from_kicks(rises, kicks, charge)
    assert period == pytest.approx(1.25e-9, rel=1e-6)
    assert np.all(np.diff(phase) > 0)
    expected = 1500.0 * np.sin(2 * np.pi * phase) + 200.0
    assert np.allclose(sensitivity, expected, atol=5.0)


def test_delaying_kick_gives_positive_sensitivity():
    rises, kicks, charge = kicked_crossings(lambda phase: 1000.0)
    _, sensitivity, _ = jitter.sensitivity_from_kicks(rises, kicks, charge)
    assert np.allclose(sensitivity, 1000.0, rtol=1e-3)
    _, negative, _ = jitter.sensitivity_from_kicks(rises, kicks, -charge)
    assert np.allclose(negative, -1000.0, rtol=1e-3)


def test_kicks_too_close_together_fail():
    rises, kicks, charge = kicked_crossings(lambda phase: 1000.0, spacing=2)
    with pytest.raises(JitterError):
        jitter.sensitivity_from_kicks(rises, kicks, charge)


def test_kicks_outside_the_run_fail():
    rises, kicks, charge = kicked_crossings(lambda phase: 1000.0)
    with pytest.raises(JitterError):
        jitter.sensitivity_from_kicks(rises, np.append(kicks, rises[-1]), charge)


# RING PHASE NOISE

def flat_tables(points, white, flicker_at_1hz, frequency):
    return [{"m.xvco.xs3.xn": (np.full(frequency.size, white), flicker_at_1hz / frequency)}
            for _ in range(points)]


def test_white_noise_through_a_sine_sensitivity():
    frequency = np.geomspace(1e3, 1e9, 61)
    offsets = np.geomspace(1e5, 25e6, 40)
    phase = np.arange(64) / 64
    bias = np.arange(16) / 16
    tables = flat_tables(16, 1e-23, 0.0, frequency)
    psd = jitter.ring_noise(offsets, phase, 1000.0 * np.sin(2 * np.pi * phase), bias, frequency, tables)
    expected = 3 * (1000.0 ** 2 / 2) * 1e-23 / (2 * np.pi * offsets) ** 2
    assert np.allclose(psd, expected, rtol=2e-2)


def test_lc_tank_resistor_gives_leeson():
    # 1 GHz tank of 1 pF at 1 V with 1 kohm: Q = 6.28, P = 0.5 mW, L(1 MHz) = -129.8 dBc/Hz
    carrier, capacitance, amplitude, resistance = 1e9, 1e-12, 1.0, 1e3
    frequency = np.geomspace(1e3, 1e9, 61)
    offsets = np.array([1e6, 4e6])
    phase = np.arange(64) / 64
    shape = -np.sin(2 * np.pi * phase) / (2 * np.pi * carrier * capacitance * amplitude)
    white = 4 * jitter.BOLTZMANN * 300.15 / resistance
    tables = flat_tables(16, white, 0.0, frequency)
    psd = jitter.ring_noise(offsets, phase, shape, np.arange(16) / 16, frequency, tables, stages=1)
    quality = 2 * np.pi * carrier * resistance * capacitance
    power = amplitude ** 2 / (2 * resistance)
    leeson = 2 * jitter.BOLTZMANN * 300.15 / power * (carrier / (2 * quality * offsets)) ** 2
    assert jitter.phase_noise_dbc(psd, carrier) == pytest.approx(10 * np.log10(leeson), abs=0.05)
    assert jitter.phase_noise_dbc(psd, carrier)[0] == pytest.approx(-129.8, abs=0.1)


def test_flicker_passes_only_through_the_mean_sensitivity():
    frequency = np.geomspace(1e3, 1e9, 61)
    offsets = np.geomspace(1e5, 25e6, 40)
    phase = np.arange(64) / 64
    bias = np.arange(16) / 16
    tables = flat_tables(16, 0.0, 1e-17, frequency)

    sine = jitter.ring_noise(offsets, phase, 1000.0 * np.sin(2 * np.pi * phase), bias, frequency, tables)
    assert np.all(sine < 1e-6 * 3 * 1000.0 ** 2 * 1e-17 / offsets / (2 * np.pi * offsets) ** 2)

    for level in (300.0, -300.0):
        flat = jitter.ring_noise(offsets, phase, np.full(64, level), bias, frequency, tables)
        expected = 3 * level ** 2 * 1e-17 / offsets / (2 * np.pi * offsets) ** 2
        assert np.allclose(flat, expected, rtol=1e-3)


def test_ring_noise_refuses_uneven_bias_points():
    frequency = np.geomspace(1e3, 1e9, 61)
    offsets = np.geomspace(1e5, 25e6, 40)
    phase = np.arange(32) / 32
    tables = flat_tables(8, 1e-23, 0.0, frequency)
    with pytest.raises(JitterError):
        jitter.ring_noise(offsets, phase, np.sin(2 * np.pi * phase), np.arange(8) / 10, frequency, tables)
    tables[3] = {"m.other": tables[3]["m.xvco.xs3.xn"]}
    with pytest.raises(JitterError):
        jitter.ring_noise(offsets, phase, np.sin(2 * np.pi * phase), np.arange(8) / 8, frequency, tables)


# OTHER SOURCES

def test_supply_noise_of_a_flat_vreg_noise():
    frequency = np.geomspace(1e3, 1e9, 61)
    offsets = np.array([1e6, 2e6])
    psd = jitter.supply_noise(offsets, frequency, np.full(61, 1e-15), 0.8)
    # fractional frequency 0.8 * 31.6 nV/rtHz, integrated once
    assert psd == pytest.approx(0.64e-15 / (2 * np.pi * offsets) ** 2, rel=1e-6)


def test_pump_white_noise_per_cycle():
    frequency = np.geomspace(1e3, 1e9, 61)
    offsets = np.array([1e6, 2e6])
    psd = jitter.pump_noise(offsets, frequency, 1e-22, np.zeros(61), 0.3e-9, 40e-6)
    # charge variance W t / 2 each cycle, spread over half the reference
    assert psd == pytest.approx(np.full(2, 1e-22 * 0.3e-9 / 2 * 2 / 50e6 / 40e-6 ** 2), rel=1e-6)


def test_pump_pulse_takes_the_static_error_either_way():
    assert jitter.pump_on_time(0.3e-9, -0.476e-9) == pytest.approx(0.776e-9, rel=1e-12)
    assert jitter.pump_on_time(0.3e-9, 0.476e-9) == pytest.approx(0.776e-9, rel=1e-12)
    for overlap, error in ((0.3e-9, float("nan")), (0.0, 0.1e-9), (float("nan"), 0.1e-9)):
        with pytest.raises(JitterError):
            jitter.pump_on_time(overlap, error)


def test_reset_level_noise_folds_what_lies_above_half_the_reference():
    frequency = np.geomspace(1e3, 1e9, 601)
    offsets = np.array([1e6, 2e6])
    narrow = np.where(frequency < 25e6, 1e-14, 0.0)
    assert jitter.reset_level_noise(offsets, frequency, narrow + 1e-300, 1.7e7) == pytest.approx(
        np.full(2, 1e-14 / 1.7e7 ** 2), rel=1e-6)
    wide = jitter.reset_level_noise(offsets, frequency, np.full(601, 1e-14), 1.7e7)
    folded = 1e-14 * (1e9 - 25e6) * 2 / 50e6
    assert wide == pytest.approx(np.full(2, (1e-14 + folded) / 1.7e7 ** 2), rel=1e-3)
    with pytest.raises(JitterError):
        jitter.reset_level_noise(offsets, frequency, np.full(600, 1e-14), 1.7e7)


def test_edge_noise_of_one_stage():
    offsets = np.array([1e6])
    psd = jitter.edge_noise(offsets, [(10e-15, 20e9)])
    variance = psd[0] * 25e6
    assert math.sqrt(variance) == pytest.approx(math.sqrt(2 * 4.1440e-21 / 10e-15) / 20e9, rel=1e-3)


# LOOP SHAPING

def test_loop_transfers_add_to_one():
    offsets = np.geomspace(1e4, 25e6, 100)
    reference, ring = jitter.loop_transfers(Loop(13e6), offsets)
    assert np.allclose(reference + ring, 1.0, atol=1e-9)
    assert abs(ring[0]) < 0.01 and abs(reference[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(ring[-1]) > 0.9


def fitted_like_loop():
    return Loop(1.6e7, memory=0.3475, share=0.79, regulator_hz=162.8e6, update=10.65e-9)


def test_control_sample_at_the_update_is_the_reference_turned():
    loop = fitted_like_loop()
    offsets = np.geomspace(1e4, 25e6, 60)
    beta = 0.79 * (1 - 0.3475)
    reference, _ = jitter.loop_transfers(loop, offsets)
    assert np.allclose(jitter.control_transfer(loop, offsets, loop.update, beta), -reference, atol=1e-12)


def test_control_sample_at_low_offsets_by_hand():
    # vreg keeps the sample's area whatever its pole. The ring sees 8.65 of 20 ns, then 0.163/beta cycles.
    loop = fitted_like_loop()
    beta = 0.79 * (1 - 0.3475)
    low = jitter.control_transfer(loop, np.array([10.0, 20.0]), 2e-9, 0.163)
    assert low[0].real == pytest.approx(-(beta * 8.65 / 20 + 0.163) / beta, rel=1e-6)
    assert abs(low[0].imag) < 1e-4
    for release, carry in ((11e-9, 0.2), (-1e-9, 0.2), (2e-9, 1.2), (2e-9, float("nan"))):
        with pytest.raises(JitterError):
            jitter.control_transfer(loop, np.array([10.0, 20.0]), release, carry)


# ASSEMBLY

def first_order_loop():
    """G T = 0.5 with an instant regulator and update, so H = 0.5/(z - 0.5)."""
    return Loop(25e6, memory=0.0, share=1.0, regulator_hz=1e15, update=0.0)


def first_order_integrals(start=100e3, stop=25e6, reference_hz=50e6, pole=0.5):
    """Integrals of |H|^2 and |1 - H|^2 over start to stop, in closed form.

    With D = 1 + p^2 - 2p cos(theta), the integral of 1/D over theta is
    2/(1 - p^2) atan((1 + p)/(1 - p) tan(theta/2)), and |1 - H|^2 = 1/p - (1 - p)^2/(p D).
    """
    def antiderivative(theta):
        return 2 / (1 - pole ** 2) * math.atan((1 + pole) / (1 - pole) * math.tan(theta / 2))

    low, high = (2 * math.pi * f / reference_hz for f in (start, stop))
    inverse = antiderivative(high) - antiderivative(low)
    scale = reference_hz / (2 * math.pi)
    return (scale * (1 - pole) ** 2 * inverse,
            scale * ((high - low) / pole - (1 - pole) ** 2 / pole * inverse))


def test_budget_of_known_terms_by_hand():
    offsets = np.geomspace(100e3, 25e6, 400)
    low_pass, high_pass = first_order_integrals()
    ring, filtered, pump = 4e-31, 2e-30, 5e-31
    detector = {"filter": np.full(400, filtered), "pump": np.full(400, pump)}
    figures, _ = jitter.budget(offsets, {"ring": np.full(400, ring)}, detector, first_order_loop())
    expected = {"ring": math.sqrt(ring * high_pass), "filter": math.sqrt(filtered * low_pass),
                "pump": math.sqrt(pump * low_pass)}
    for name, rms in expected.items():
        assert figures[f"jitter_{name}_ps"] == pytest.approx(rms * 1e12, rel=1e-3)
    total = math.sqrt(sum(rms ** 2 for rms in expected.values()))
    assert figures["model_jitter_ps"] == pytest.approx(total * 1e12, rel=1e-3)

    # By Parseval |H|^2 carries g^2/(1 - p^2) of 25 MHz, 8.333e6 Hz, less about 0.1e6 Hz below 100 kHz.
    assert low_pass == pytest.approx(8.233e6, rel=1e-3)
    assert figures["jitter_filter_ps"] == pytest.approx(4.058, abs=0.005)
    assert figures["model_jitter_ps"] == pytest.approx(5.824, abs=0.005)


def test_budget_keeps_each_figure_with_its_source_in_either_order():
    offsets = np.geomspace(100e3, 25e6, 100)
    large, small = np.full(100, 2e-30), np.full(100, 5e-31)
    free = {"ring": np.full(100, 4e-31)}
    one, _ = jitter.budget(offsets, free, {"filter": large, "pump": small}, first_order_loop())
    other, _ = jitter.budget(offsets, free, {"pump": small, "filter": large}, first_order_loop())
    assert one == pytest.approx(other, rel=1e-12)
    assert one["jitter_filter_ps"] == pytest.approx(2 * one["jitter_pump_ps"], rel=1e-9)
    swapped, _ = jitter.budget(offsets, free, {"filter": small, "pump": large}, first_order_loop())
    assert swapped["jitter_pump_ps"] == pytest.approx(one["jitter_filter_ps"], rel=1e-12)
    assert swapped["jitter_filter_ps"] == pytest.approx(one["jitter_pump_ps"], rel=1e-12)


def test_budget_refuses_a_missing_or_nan_term():
    offsets = np.geomspace(100e3, 25e6, 50)
    flat = np.full(50, 1e-30)
    for term in (None, np.array([]), np.full(50, np.nan), np.where(offsets > 1e6, np.nan, 1e-30)):
        with pytest.raises(JitterError):
            jitter.budget(offsets, {"ring": flat}, {"filter": flat, "pump": term}, first_order_loop())
        with pytest.raises(JitterError):
            jitter.budget(offsets, {"ring": term}, {"filter": flat}, first_order_loop())


def test_budget_puts_each_source_through_its_own_transfer():
    offsets = np.geomspace(1e5, 25e6, 200)
    flat = np.full(offsets.size, 1e-30)
    loop = Loop(13e6)
    figures, _ = jitter.budget(offsets, {"ring": flat}, {"filter": 2 * flat}, loop)
    reference, ring = jitter.loop_transfers(loop, offsets)
    assert figures["jitter_ring_ps"] == pytest.approx(
        jitter.integrated(offsets, np.abs(ring) ** 2 * flat) * 1e12, rel=1e-9)
    assert figures["jitter_filter_ps"] == pytest.approx(
        jitter.integrated(offsets, np.abs(reference) ** 2 * 2 * flat) * 1e12, rel=1e-9)
    assert figures["model_jitter_ps"] == pytest.approx(
        math.hypot(figures["jitter_ring_ps"], figures["jitter_filter_ps"]), rel=1e-9)

    swapped, _ = jitter.budget(offsets, {"filter": 2 * flat}, {"ring": flat}, loop)
    assert swapped["jitter_ring_ps"] != pytest.approx(figures["jitter_ring_ps"], rel=0.1)


def test_budget_refuses_a_missing_or_shared_source():
    offsets = np.geomspace(1e5, 25e6, 20)
    flat = np.full(20, 1e-30)
    with pytest.raises(JitterError):
        jitter.budget(offsets, {}, {"filter": flat}, Loop(13e6))
    with pytest.raises(JitterError):
        jitter.budget(offsets, {"ring": flat}, {"ring": flat}, Loop(13e6))
    with pytest.raises(JitterError):
        jitter.budget(offsets, {"ring": flat[:-1]}, {"filter": flat}, Loop(13e6))


# NOISE TABLES

TABLE = """ frequency onoise_spectrum onoise.m.xa.m1 onoise.m.xa.m1.1overf onoise.m.xa.m1.id onoise_r.xa.r1 onoise_r.xa.r1_1overf onoise_r.xa.r1_thermal
 1e3 5e-11 4e-11 3e-11 2.6e-11 3e-11 0 3e-11
 1e6 3e-11 2e-11 0 2e-11 3e-11 0 3e-11
"""


def test_noise_table_splits_white_and_flicker(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(TABLE)
    frequency, devices = jitter.read_noise(path)
    assert list(frequency) == [1e3, 1e6]
    assert set(devices) == {"m.xa.m1", "r.xa.r1"}
    white, flicker = devices["m.xa.m1"]
    assert white == pytest.approx([16e-22 - 9e-22, 4e-22])
    assert flicker == pytest.approx([9e-22, 0.0])
    assert devices["r.xa.r1"][0] == pytest.approx([9e-22, 9e-22])
    assert set(jitter.select_devices(devices, ("xa.r",))) == {"r.xa.r1"}


def test_noise_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_noise(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(TABLE.replace("3e-11 2.6e-11", "3e-11 nan?"))
    with pytest.raises(JitterError):
        jitter.read_noise(garbled)
    short = tmp_path / "short.dat"
    short.write_text(TABLE.replace(" onoise_r.xa.r1_thermal", ""))
    with pytest.raises(JitterError):
        jitter.read_noise(short)
    bare = tmp_path / "bare.dat"
    bare.write_text(" frequency onoise_spectrum\n 1e3 1e-11\n 1e6 1e-11\n")
    with pytest.raises(JitterError):
        jitter.read_noise(bare)
    with pytest.raises(JitterError):
        jitter.select_devices({}, ("xa.",))

import numpy as np
import pytest

from aitra.waveform import MeasurementError, crossings, duty_cycle, frequency, periods, tone


def square(freq, duty, stop, points=20000, delay=0.0):
    t = np.linspace(0, stop, points)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


def test_frequency_of_known_square():
    t, v = square(700e6, 0.5, 40e-9, 400001)
    assert frequency(t, v, 0.9) == pytest.approx(700e6, rel=1e-3)


def test_duty_cycle_tells_high_from_low():
    t, v = square(50e6, 0.3, 400e-9, 400001)
    assert duty_cycle(t, v, 0.9) == pytest.approx(0.3, abs=0.002)
    assert duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=0.002)


def test_rising_and_falling_edges_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([2.5])


def test_periods_after_a_time():
    t, v = square(100e6, 0.5, 100e-9, 100001, delay=1e-9)
    assert np.allclose(periods(t, v, 0.9, after=20e-9), 10e-9, rtol=1e-3)


def test_flat_or_garbled_input_fails():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasurementError):
        frequency(t, np.zeros_like(t), 0.9)
    bad = np.ones_like(t)
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        crossings(t, bad, 0.5)
    with pytest.raises(MeasurementError):
        crossings(t[::-1], bad, 0.5)


def test_figures_from_print_and_meas_lines():
    from aitra.sim import parse_figures
    text = "f = 7.08e+02\nvmid_v              =  1.430043e+00 from=  3.0e-07 to=  4.0e-07\n" \
           "t1 = 5.8e-09 at= 1e-9\nnoise = 12 volts\nReference value :  3.0e-07\n"
    assert parse_figures(text) == {"f": 708.0, "vmid_v": 1.430043, "t1": 5.8e-09}


def test_ngspice_fault_lines_are_found():
    from aitra.sim import FIGURE, NGSPICE_FAULT
    for line in ["Error: no such vector vmid", "doAnalyses: TRAN:  Timestep too small",
                 "measure vmid_v failed!", "Simulation(s) aborted"]:
        assert NGSPICE_FAULT.search(line) and not FIGURE.match(line)
    assert FIGURE.match("phase_error_ns = 1.2")


def test_wrdata_columns_and_repeated_times(tmp_path):
    from aitra.sim import SimulationError, read_wrdata
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n1e-9 3 1e-9 7\n2e-9 4 2e-9 8\n")
    t, (first, second) = read_wrdata(path)
    assert list(t) == [0, 1e-9, 2e-9]
    assert list(first) == [1, 3, 4] and list(second) == [5, 7, 8]
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "empty.txt")
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "missing.txt")


def test_tone_amplitude_and_phase():
    t = np.linspace(0, 1e-6, 20001)
    v = 1.4 + 0.01 * np.cos(2 * np.pi * 5e6 * t - 0.5) + 0.003 * np.cos(2 * np.pi * 20e6 * t)
    assert abs(tone(t, v, 5e6, 0, 1e-6)) == pytest.approx(0.01, rel=1e-3)
    assert np.angle(tone(t, v, 5e6, 0, 1e-6)) == pytest.approx(-0.5, abs=1e-3)
    assert abs(tone(t, v, 20e6, 0, 1e-6)) == pytest.approx(0.003, rel=1e-3)


def test_tone_beside_a_ripple_at_the_resampling_rate():
    # a ring ripple 5 MHz off 2 GHz, the rate of 400 points a cycle of the 5 MHz tone
    t = np.arange(0, 200e-9 + 1e-15, 20e-12)
    v = 1.4 + 0.002 * np.cos(2 * np.pi * 5e6 * t) + 0.02 * np.cos(2 * np.pi * 2.005e9 * t)
    assert abs(tone(t, v, 5e6, 0, 200e-9)) == pytest.approx(0.002, rel=0.01)


def test_tone_refuses_a_garbled_record():
    t = np.linspace(0, 1e-6, 1001)
    v = np.sin(2 * np.pi * 5e6 * t)
    v[10] = np.nan
    with pytest.raises(MeasurementError):
        tone(t, v, 5e6, 0, 1e-6)
    with pytest.raises(MeasurementError):
        tone(t, np.ones_like(t), 5e6, 0, 2e-6)
    with pytest.raises(MeasurementError):
        tone(t, np.ones_like(t), 5e6, 0, 0.1e-6)

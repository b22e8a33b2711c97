import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_vcd = load("logic_vcd")
logic = load("logic")
reset = load("reset")

PERIOD = logic.PERIOD
SIGNALS = ["ref_on", "pd", "gate_en", "lock", "loss_of_lock", "div"]


def vcd_text(changes, names=SIGNALS, end_ns=2000):
    """A VCD in ngspice's layout from {name: [(time_ns, value), ...]}, every signal 0 at start."""
    codes = {name: chr(33 + k) for k, name in enumerate(names)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{codes[name]}" for name in names] + ["$end"]
    events = sorted((time, name, value) for name, points in changes.items() for time, value in points)
    for time, name, value in events:
        lines += [f"#{int(round(time * 1e6))}", f"{value}{codes[name]}"]
    lines.append(f"#{int(end_ns * 1e6)}")
    return "\n".join(lines) + "\n"


def clock(period_ns, start_ns, stop_ns):
    points = []
    t = start_ns
    while t < stop_ns:
        points += [(t, 1), (t + period_ns / 2, 0)]
        t += period_ns
    return points


# VCD READER

def test_vcd_values_edges_and_words():
    text = vcd_text({"lock": [(100, 1), (300, 0)], "pd": [(50, 1)], "div": clock(25, 10, 110)})
    trace = logic_vcd.read_vcd(text)
    assert trace.at("lock", 99e-9) == 0 and trace.at("lock", 100e-9) == 1
    assert trace.at("lock", 350e-9) == 0
    assert np.allclose(trace.edges("lock"), [100e-9])
    assert np.allclose(trace.edges("lock", rising=False), [300e-9])
    assert trace.edges("div").size == 4
    assert trace.word(["lock", "pd"], 200e-9) == 3
    assert trace.word(["pd", "lock"], 400e-9) == 2


def test_vcd_garbled_or_missing_fails():
    with pytest.raises(logic_vcd.VcdError):
        logic_vcd.read_vcd("")
    text = vcd_text({"lock": [(100, 1)]}).replace("#100000000", "#oops")
    with pytest.raises(logic_vcd.VcdError):
        logic_vcd.read_vcd(text)
    trace = logic_vcd.read_vcd(vcd_text({}))
    with pytest.raises(logic_vcd.VcdError):
        trace.at("clk_out", 0)


def test_vcd_unknown_state_reads_minus_one():
    text = vcd_text({"lock": [(100, 1)]}).replace("#100000000\n1", "#100000000\nx")
    trace = logic_vcd.read_vcd(text)
    assert trace.at("lock", 150e-9) == -1
    assert trace.word(["lock", "pd"], 150e-9) == -1


# STIMULUS

def test_write_straddles_one_reference_edge():
    run = {"name": "x", "corner": "tt", "stop_us": 2,
           "writes": [{"event": "w", "at_us": 0.41, "register": "RATIO", "data": 13}]}
    lines, events = logic.stimulus(run)
    assert events["w"] == pytest.approx(21 * PERIOD)
    write = next(line for line in lines if line.startswith("Vwrite"))
    assert "4.1e-07 0 4.101e-07 1 4.3e-07 1 4.301e-07 0" in write
    addr0 = next(line for line in lines if line.startswith("Vaddr0"))
    assert addr0.endswith("4.101e-07 1)")
    data1 = next(line for line in lines if line.startswith("Vdata1"))
    assert data1.startswith("Vdata1 data1_level 0 PWL(0 0 ") and data1.endswith(" 0)")
    assert " 1 " not in data1


def test_repeated_event_name_fails():
    run = {"name": "x", "corner": "tt", "stop_us": 2,
           "writes": [{"event": "w", "at_us": 0.4, "register": "CTRL", "data": 1}] * 2}
    with pytest.raises(logic.LogicBenchError):
        logic.stimulus(run)


def test_params_reader_and_ring_table(tmp_path):
    path = tmp_path / "params.sp"
    lines = [".param pump_kpd_room = 17e6"]
    for where in ("cold", "room", "hot"):
        lines.append(f".param ring_period_{where} = 1.25")
        lines += [f".param ring_step{bit}_{where} = {0.01 * 2 ** bit:g}" for bit in range(6)]
    path.write_text("\n".join(lines) + "\n")
    params = logic.read_params(path)
    assert logic.ring_hz(params, 0, 27.0) == pytest.approx(800e6)
    assert logic.ring_hz(params, 32, 27.0) == pytest.approx(1e9 / 1.57)
    assert logic.ring_hz(params, 1, 125.0) == pytest.approx(1e9 / 1.26)
    scaled = logic.overrides({"ring_scale": 2.0}, params)
    assert scaled["ring_period_room"] == pytest.approx(2.5)
    assert scaled["ring_step5_hot"] == pytest.approx(0.64)
    params.update(pump_kpd_cold=15e6, pump_kpd_hot=12e6, window_trip_high=20e-3, window_trip_low=19e-3)
    weakest = logic.overrides({"lowest_kpd": True, "window_offset_mv": 1.5}, params)
    assert weakest["pump_kpd_room"] == weakest["pump_kpd_cold"] == pytest.approx(12e6)
    assert weakest["window_trip_high"] == pytest.approx(18.5e-3)
    assert weakest["window_trip_low"] == pytest.approx(20.5e-3)
    slow = logic.overrides({"corner": "tt", "ratio": 16, "code_zero_slow_pct": 0.5}, params)
    assert 1e9 / slow["ring_period_room"] == pytest.approx(800e6 * 0.995)
    path.write_text(".param ring_period_room = fast\n")
    with pytest.raises(logic.LogicBenchError):
        logic.read_params(path)


# CASE CHECKS

def power_down_trace(gate_ns, pd_ns):
    return logic_vcd.read_vcd(vcd_text({
        "ref_on": clock(20, 20, 2000),
        "lock": [(200, 1), (gate_ns, 0)],
        "gate_en": [(200, 1), (gate_ns, 0)],
        "pd": [(pd_ns, 1)],
    }))


def test_power_down_order():
    case = {"events": ["clear", "down"]}
    events = {"clear": 600e-9, "down": 1000e-9}
    assert logic.case_power_down(power_down_trace(1000.02, 1040.02), events, {}, case) == []
    late = logic.case_power_down(power_down_trace(1000.02, 1080.02), events, {}, case)
    assert late and "4.00" in late[0]
    early = logic.case_power_down(power_down_trace(1040.02, 1000.02), events, {}, case)
    assert early and "-2.00" in early[0]


def test_gate_follows_lock():
    same = logic_vcd.read_vcd(vcd_text({"lock": [(100, 1), (500, 0)], "gate_en": [(100, 1), (500, 0)]}))
    assert logic.gate_follows_lock(same, 0, 1e-6) == []
    apart = logic_vcd.read_vcd(vcd_text({"lock": [(100, 1), (500, 0)], "gate_en": [(100, 1), (540, 0)]}))
    assert logic.gate_follows_lock(apart, 0, 1e-6)


def test_lock_count_window():
    divided = clock(20, 5, 3000)
    trace = logic_vcd.read_vcd(vcd_text({"lock": [(2000, 1)], "div": divided}, end_ns=3000))
    problems, lock_time = logic.check_locked(trace, 0, 3e-6)
    assert problems == [] and lock_time == pytest.approx(2e-6)
    fast = logic_vcd.read_vcd(vcd_text({"lock": [(2000, 1)], "div": clock(10, 5, 3000)}, end_ns=3000))
    problems, _ = logic.check_locked(fast, 0, 3e-6)
    assert problems and "128" in problems[0]
    never = logic_vcd.read_vcd(vcd_text({"div": divided}, end_ns=3000))
    assert logic.check_locked(never, 0, 3e-6) == (["no lock"], None)


def test_case_list_reads():
    runs, cases = logic.load_cases()
    assert len(cases) >= 6
    assert any(case["check"] == "no_band_fits" for case in cases)
    for case in cases:
        assert case["run"] in runs


# RESET TEST

def test_reset_summary_parsing():
    assert reset.parse_output("samples = 70\nunknown_outputs = 2\n") == {"samples": 70, "unknown_outputs": 2}
    with pytest.raises(reset.ResetTestError):
        reset.parse_output("samples = 70\n")
    with pytest.raises(reset.ResetTestError):
        reset.parse_output("samples = 0\nunknown_outputs = 0\n")


def test_reset_counts_an_output_left_unreset(tmp_path, monkeypatch):
    root = BENCHES.parent
    (tmp_path / "rtl").mkdir()
    for line in (root / "rtl" / "aitra_logic.f").read_text().split():
        text = (root / line).read_text()
        (tmp_path / line).write_text(text.replace("      bypass      <= 1'b0;\n", ""))
    listing = tmp_path / "rtl" / "aitra_logic.f"
    listing.write_text((root / "rtl" / "aitra_logic.f").read_text())
    monkeypatch.setattr(reset, "ROOT", tmp_path)
    monkeypatch.setattr(reset, "SOURCES", listing)
    assert "bypass      <= 1'b0" not in (tmp_path / "rtl" / "aitra_logic.sv").read_text()
    assert reset.run(tmp_path / "work")["unknown_outputs"] == 2
    monkeypatch.setattr(reset, "ROOT", root)
    monkeypatch.setattr(reset, "SOURCES", root / "rtl" / "aitra_logic.f")
    assert reset.run(tmp_path / "clean")["unknown_outputs"] == 0

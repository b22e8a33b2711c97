import numpy as np
import pytest

from aitra import logic, vcd

PERIOD = logic.PERIOD
SIGNALS = ["ref_on", "pd", "gate_en", "lock", "loss_of_lock", "div", "hi", "lo"]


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
    trace = vcd.read_vcd(text)
    assert trace.at("lock", 99e-9) == 0 and trace.at("lock", 100e-9) == 1
    assert trace.at("lock", 350e-9) == 0
    assert np.allclose(trace.edges("lock"), [100e-9])
    assert np.allclose(trace.edges("lock", rising=False), [300e-9])
    assert trace.edges("div").size == 4
    assert trace.word(["lock", "pd"], 200e-9) == 3
    assert trace.word(["pd", "lock"], 400e-9) == 2


def test_vcd_garbled_or_missing_fails():
    with pytest.raises(vcd.VcdError):
        vcd.read_vcd("")
    text = vcd_text({"lock": [(100, 1)]}).replace("#100000000", "#oops")
    with pytest.raises(vcd.VcdError):
        vcd.read_vcd(text)
    trace = vcd.read_vcd(vcd_text({}))
    with pytest.raises(vcd.VcdError):
        trace.at("clk_out", 0)


def test_vcd_unknown_state_reads_minus_one():
    text = vcd_text({"lock": [(100, 1)]}).replace("#100000000\n1", "#100000000\nx")
    trace = vcd.read_vcd(text)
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
    weakest = logic.overrides({"lowest_kpd": True, "window_narrowing_mv": 1.5}, params)
    assert weakest["pump_kpd_room"] == weakest["pump_kpd_cold"] == pytest.approx(12e6)
    assert weakest["window_trip_high"] == pytest.approx(18.5e-3)
    assert weakest["window_trip_low"] == pytest.approx(17.5e-3)
    slow = logic.overrides({"corner": "tt", "ratio": 16, "code_zero_slow_pct": 0.5}, params)
    assert 1e9 / slow["ring_period_room"] == pytest.approx(800e6 * 0.995)
    path.write_text(".param ring_period_room = fast\n")
    with pytest.raises(logic.LogicBenchError):
        logic.read_params(path)


# CASE CHECKS

def power_down_trace(gate_ns, pd_ns):
    return vcd.read_vcd(vcd_text({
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


def test_lock_count_window():
    divided = clock(20, 5, 3000)
    trace = vcd.read_vcd(vcd_text({"lock": [(2000, 1)], "div": divided}, end_ns=3000))
    problems, lock_time = logic.check_locked(trace, 0, 3e-6)
    assert problems == [] and lock_time == pytest.approx(2e-6)
    fast = vcd.read_vcd(vcd_text({"lock": [(2000, 1)], "div": clock(10, 5, 3000)}, end_ns=3000))
    problems, _ = logic.check_locked(fast, 0, 3e-6)
    assert problems and "128" in problems[0]
    never = vcd.read_vcd(vcd_text({"div": divided}, end_ns=3000))
    assert logic.check_locked(never, 0, 3e-6) == (["no lock"], None)


def test_every_lock_rise_is_checked():
    # The gate before the second rise, 2520 to 3800 ns, sees the divided clock at twice the rate.
    divided = clock(20, 5, 2500) + clock(10, 2505, 3850) + clock(20, 3855, 5000)
    lock = [(1500, 1), (2000, 0), (3900, 1)]
    trace = vcd.read_vcd(vcd_text({"lock": lock, "div": divided}, end_ns=5000))
    problems, first = logic.check_locked(trace, 0, 5e-6)
    assert first == pytest.approx(1.5e-6)
    assert len(problems) == 1 and "3.900 us" in problems[0] and "count 128 over" in problems[0]
    assert logic.check_locked(trace, 0, 3e-6)[0] == []


def test_comparators_quiet_over_the_gate_before_lock():
    # For a rise at 2000 ns the gate runs from 620 to 1900 ns.
    divided = clock(20, 5, 3000)
    for flag, pulse, caught in (("hi", (1500, 1510), True), ("lo", (700, 710), True),
                                ("hi", (1910, 1920), False), ("lo", (600, 610), False)):
        changes = {"lock": [(2000, 1)], "div": divided, flag: [(pulse[0], 1), (pulse[1], 0)]}
        problems, _ = logic.check_locked(vcd.read_vcd(vcd_text(changes, end_ns=3000)), 0, 3e-6)
        assert bool(problems) == caught, (flag, pulse)
        if caught:
            assert problems == [f"{flag} set over the gate before lock at 2.000 us"]


def test_case_list_reads():
    runs, cases = logic.load_cases()
    assert len(cases) >= 6
    assert any(case["check"] == "no_band_fits" for case in cases)
    for case in cases:
        assert case["run"] in runs


# BAND SEARCH

def flat_ring():
    """Model table with code 0 at 800 MHz and 10 ps more period a code, at every temperature."""
    params = {"pump_kpd_room": 17e6}
    for where in ("cold", "room", "hot"):
        params[f"ring_period_{where}"] = 1.25
        params.update({f"ring_step{bit}_{where}": 0.01 * 2 ** bit for bit in range(6)})
    return params


def search_trace(steps, extra=None):
    """A trace from (state, band, ns) steps, with the divided clock of the band's ring over 16."""
    changes = {name: [] for name in logic.STATE + logic.BAND + ["div"]}
    changes.update(extra or {})
    t = 100.0
    for state, band, length in steps:
        for k, name in enumerate(logic.STATE):
            changes[name].append((t, state >> (3 - k) & 1))
        for k, name in enumerate(logic.BAND):
            changes[name].append((t, band >> (5 - k) & 1))
        t += length
    edge, k = 0.0, 0
    while edge < t:
        while k + 1 < len(steps) and edge >= 100 + sum(length for _, _, length in steps[:k + 1]):
            k += 1
        period = 16 * (1.25 + 0.01 * steps[k][1])
        changes["div"] += [(edge, 1), (edge + period / 2, 0)]
        edge += period
    return vcd.read_vcd(vcd_text(changes, names=list(changes), end_ns=t + 100))


def trials(bands, close, acquire=400):
    steps = []
    for band in bands:
        steps += [(3, band, 80), (4, band, 68 * 20)]
    return steps + [(5, close, 80), (6, close, acquire)]


def test_search_counts_and_kept_bits():
    params = flat_ring()
    trace = search_trace(trials([32, 16, 8, 4, 2, 1], 0))
    assert logic.check_search(trace, params, 16, 0, 1e-3, 27.0) == ([], 0)
    wrong = search_trace(trials([32, 16, 8, 12, 10, 9], 8))
    problems, band = logic.check_search(wrong, params, 16, 0, 1e-3, 27.0)
    assert band == 8 and problems == ["band 8: count 60 but bit 3 kept"]
    short = search_trace(trials([32, 16, 8, 4, 2], 0))
    assert logic.check_search(short, params, 16, 0, 1e-3, 27.0)[0] == ["only 5 trials"]


def test_search_repeats_only_a_stopped_trial():
    params = flat_ring()
    # The second trial opens at 1620 ns and goes back to settle at 2320 ns.
    steps = trials([32], 0)[:2] + [(3, 16, 80), (4, 16, 700)] + trials([16, 8, 4, 2, 1], 0)
    trace = search_trace(steps)
    assert logic.check_search(trace, params, 16, 0, 1e-3, 27.0, [(2.0e-6, 2.08e-6)]) == ([], 0)
    problems, _ = logic.check_search(trace, params, 16, 0, 1e-3, 27.0)
    assert problems == ["band 16: trial repeated with no reference stop"]

    whole = search_trace(trials([32, 16, 8, 4, 2, 1], 0))
    problems, _ = logic.check_search(whole, params, 16, 0, 1e-3, 27.0, [(2.0e-6, 2.08e-6)])
    assert problems == ["band 16: trial cut by a reference stop was not repeated", "only 5 trials"]
    # A stop after the gate has closed, while its count returns, leaves a valid trial.
    after_gate = [(1.62e-6 + 65 * PERIOD, 1.62e-6 + 68 * PERIOD)]
    assert logic.check_search(whole, params, 16, 0, 1e-3, 27.0, after_gate) == ([], 0)


def test_no_fit_ends_at_its_code():
    # The search closes at code 0 at 8740 ns.
    flags = {"no_band_fits": [(9900, 1)], "loss_of_lock": [(9950, 1)], "lock": [], "gate_en": [],
             "bypass": [(10100, 1)], "ref_on": clock(20, 0, 12000)}
    trace = search_trace(trials([32, 16, 8, 4, 2, 1], 0, acquire=2400), flags)
    events = {"start": 0.0, "bypass": 10.1e-6}
    case = {"events": ["start", "bypass"], "ratio": 16, "code": 0, "temperature": 27.0}
    assert logic.case_no_band_fits(trace, events, flat_ring(), case) == []
    problems = logic.case_no_band_fits(trace, events, flat_ring(), {**case, "code": 63})
    assert problems == ["search ended at code 0, not 63"]
    unflagged = search_trace(trials([32, 16, 8, 4, 2, 1], 0, acquire=2400), {**flags, "no_band_fits": []})
    assert logic.case_no_band_fits(unflagged, events, flat_ring(), case) == [
        "no_band_fits and loss_of_lock not both set"]


def test_search_stop_needs_the_watchdog():
    # A trial on band 16 from 1620 ns is stopped at 2000 ns and runs again; lock rises at 11500 ns.
    steps = trials([32], 0)[:2] + [(3, 16, 80), (4, 16, 700)] + trials([16, 8, 4, 2, 1], 0, acquire=2400)
    base = {"lock": [(11500, 1)], "hi": [], "lo": [], "no_band_fits": []}
    events = {"start": 0.0, "stop": 2.0e-6, "stop_return": 2.08e-6}
    case = {"name": "gap", "events": ["start"], "stops": ["stop"], "ratio": 16, "temperature": 27.0}
    for rise, verdict in ((2090, []), (None, ["start: the watchdog did not fire for the stop"]),
                          (2200, ["start: the watchdog did not fire for the stop"])):
        flags = {**base, "loss_of_lock": [(rise, 1)] if rise else []}
        trace = search_trace(steps, flags)
        assert logic.case_search_gap(trace, events, flat_ring(), case) == verdict, rise


def test_tracker_steps_bounded_and_never_reversed():
    # Lock at 2000 ns on band 3; the table puts the target at code 0, so at most 5 steps.
    def run(bands):
        changes = {"lock": [(2000, 1)], "div": clock(20, 5, 6000), "hi": [], "lo": [], "loss_of_lock": []}
        moves = [(100, 3)] + [(2200 + 300 * k, band) for k, band in enumerate(bands)]
        for k, name in enumerate(logic.BAND):
            changes[name] = [(t, band >> (5 - k) & 1) for t, band in moves]
        trace = vcd.read_vcd(vcd_text(changes, names=list(changes), end_ns=6000))
        case = {"name": "ramp", "events": ["start"], "ratio": 16, "final_temperature": 125.0}
        return logic.case_no_toggling(trace, {"start": 0.0}, flat_ring(), case)

    assert run([2, 1, 0]) == []
    assert run([2, 3]) == ["band reversed at 2.500 us"]
    assert run([4, 5, 6, 7, 8, 9]) == ["6 band steps after lock, more than 5"]


def test_nearest_code_from_the_table():
    params = flat_ring()
    assert logic.nearest_code(params, 16, 27.0) == 0
    assert logic.nearest_code(params, 12, 27.0) == 42   # 600 MHz is 1.667 ns, 41.7 steps of 10 ps
    assert logic.nearest_code(params, 15, 125.0) == 8

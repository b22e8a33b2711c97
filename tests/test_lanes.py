"""The lanes that every ngspice run of the benches takes, so that runs never outnumber them."""

import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra import sim  # noqa: E402


def hold_in_process(folder, seconds):
    """Take a lane in another process and report when it was held."""
    with sim.lane(folder):
        start = time.monotonic()
        time.sleep(seconds)
        return start, time.monotonic()


def test_lanes_never_outnumber_their_count(tmp_path, monkeypatch):
    monkeypatch.setenv("AITRA_LANES", "2")
    held, most, guard = [0], [0], threading.Lock()

    def one(_):
        with sim.lane(tmp_path):
            with guard:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.3)
            with guard:
                held[0] -= 1

    with ThreadPoolExecutor(max_workers=5) as pool:
        list(pool.map(one, range(5)))
    assert most[0] == 2


def test_lanes_hold_across_processes(tmp_path, monkeypatch):
    monkeypatch.setenv("AITRA_LANES", "1")
    with ProcessPoolExecutor(max_workers=2) as pool:
        spans = sorted(pool.map(hold_in_process, [tmp_path, tmp_path], [0.4, 0.4]))
    # one lane: the second process starts only once the first has let its lane go
    assert spans[1][0] >= spans[0][1] - 0.01


def test_a_lane_is_let_go_when_its_block_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("AITRA_LANES", "1")
    with pytest.raises(RuntimeError):
        with sim.lane(tmp_path):
            raise RuntimeError("run failed")
    with sim.lane(tmp_path) as index:
        assert index == 0


def test_no_lanes_is_refused(monkeypatch):
    monkeypatch.setenv("AITRA_LANES", "0")
    with pytest.raises(sim.SimulationError):
        sim.lane_count()


def test_a_lane_a_core_by_default(monkeypatch):
    monkeypatch.delenv("AITRA_LANES", raising=False)
    assert sim.lane_count() == len(sim.os.sched_getaffinity(0))


def test_a_run_that_goes_first_takes_the_next_free_lane(tmp_path, monkeypatch):
    monkeypatch.setenv("AITRA_LANES", "1")
    order, started = [], threading.Event()

    def holder():
        with sim.lane(tmp_path):
            started.set()
            time.sleep(0.6)

    def run(label, first, delay):
        time.sleep(delay)
        with sim.lane(tmp_path, first=first):
            order.append(label)
            time.sleep(0.1)

    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(holder)]
        started.wait()
        jobs += [pool.submit(run, "short", False, 0.0), pool.submit(run, "long", True, 0.2)]
        for job in jobs:
            job.result()
    assert order == ["long", "short"]
    assert not list(tmp_path.glob("first_*"))


def test_a_marker_left_by_a_gone_run_is_removed(tmp_path):
    (tmp_path / "first_1_1.wait").write_text("")
    assert not sim.first_waiting(tmp_path)
    assert not (tmp_path / "first_1_1.wait").exists()

"""Runs of one deck that several benches make: kept under the key of what ngspice reads, and shared."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra import sim  # noqa: E402

CELLS = """* The cells of bench {bench}
.subckt divider_rc a b
R1 a b {r}
C1 b 0 1p
.ends
.subckt unused a
R1 a 0 {unused}
.ends
"""

DECK = """* aitra {name}
.include {cells}
V1 a 0 PWL(0 0 1n 1)
X1 a b divider_rc
.control
tran 10p 5n
wrdata {name}.dat v(b)
meas tran vb find v(b) at=5n
.endc
.end
"""


def folder(tmp_path, bench, r="1k", unused="1k"):
    path = tmp_path / bench
    path.mkdir()
    (path / "cells.spice").write_text(CELLS.format(bench=bench, r=r, unused=unused))
    return path


def deck(path, name="rc"):
    target = path / f"{name}.sp"
    target.write_text(DECK.format(name=name, cells=path / "cells.spice"))
    return target


def test_a_deck_keys_alike_across_benches_and_unused_cells(tmp_path):
    one, two = folder(tmp_path, "blocks"), folder(tmp_path, "loop", unused="2k")
    assert sim.run_key(deck(one), one) == sim.run_key(deck(two), two)


def test_a_changed_cell_that_the_deck_places_changes_the_key(tmp_path):
    one, two = folder(tmp_path, "blocks"), folder(tmp_path, "loop", r="1.1k")
    assert sim.run_key(deck(one), one) != sim.run_key(deck(two), two)


def test_a_deck_with_an_output_it_cannot_name_is_never_kept(tmp_path):
    one = folder(tmp_path, "blocks")
    path = deck(one)
    path.write_text(path.read_text().replace("wrdata rc.dat", "wrdata $&name.dat"))
    assert sim.run_key(path, one) is None


def test_a_missing_include_is_never_kept(tmp_path):
    one = folder(tmp_path, "blocks")
    path = deck(one)
    (one / "cells.spice").unlink()
    assert sim.run_key(path, one) is None


def test_the_second_bench_takes_the_first_run_and_its_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("AITRA_SHARED_RUNS", str(tmp_path / "shared"))
    monkeypatch.setenv("AITRA_LANES", "2")
    monkeypatch.setattr(sim, "LANES_DIR", tmp_path / "lanes")
    sessions = []
    for bench in ("blocks", "loop"):
        path = folder(tmp_path, bench)
        session = sim.Session.__new__(sim.Session)
        session.workdir, session.corner = path, sim.CORNERS["tt"]
        session.cpu_seconds, session.lock = {}, sim.threading.Lock()
        sessions.append((session, deck(path)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda pair: pair[0].execute("rc", pair[1], 60), sessions))
    assert results[0] == results[1] and results[0]["vb"] > 0.9
    made = [session.cpu_seconds["rc"] for session, _ in sessions]
    assert sorted(made)[0] == 0.0 and sorted(made)[1] > 0.0
    for session, _ in sessions:
        assert (session.workdir / "rc.dat").read_text() == (sessions[0][0].workdir / "rc.dat").read_text()
    shared = [session for session, _ in sessions if session.cpu_seconds["rc"] == 0.0][0]
    assert "shared" in (shared.workdir / "rc.log").read_text()


def test_outputs_are_named_from_output_commands_only(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* t\n.control\nstop when v(a) > $&level\neprvcd a b\n+ c > run.vcd\nwrdata run.dat v(a)\n.endc\n")
    assert sim.key_outputs(path) == ["run.vcd", "run.dat"]
    path.write_text("* t\n.control\nshell cat x > y.txt\n.endc\n")
    assert sim.key_outputs(path) is None

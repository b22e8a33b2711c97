"""Progress of long ngspice runs, on standard error."""

import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra import sim  # noqa: E402


def test_simulated_time_is_the_last_progress_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Reference value :  1.00000e-09 Reference value :  2.50000e-07\n")
    assert sim.simulated_time(log) == 2.5e-07


def test_simulated_time_is_none_without_progress_or_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: aitra\n")
    assert sim.simulated_time(log) is None
    assert sim.simulated_time(tmp_path / "missing.log") is None


def test_watcher_reports_on_standard_error_and_stops(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("Reference value :  4.20000e-07\n")
    done = threading.Event()
    watcher = threading.Thread(target=sim.watch_transient, args=("tt loop_whole", log, done, 0.05))
    watcher.start()
    threading.Event().wait(0.2)
    done.set()
    watcher.join(1)
    assert not watcher.is_alive()
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "tt loop_whole: 420.0 ns simulated" in captured.err

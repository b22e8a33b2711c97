import os
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aitra.logic import CHECKS, LogicBenchError, build, load_cases, run_temperature, simulate  # noqa: E402
from aitra.sim import ROOT  # noqa: E402
from aitra.vcd import VcdError  # noqa: E402


def main(workdir, only=None, jobs=2):
    runs, cases = load_cases()
    if only:
        cases = [case for case in cases if case["run"] in only]
    build(workdir)
    failures = 0
    broken = 0
    total_cpu = 0.0
    names = list(dict.fromkeys(case["run"] for case in cases))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending = {name: pool.submit(simulate, runs[name], workdir) for name in names}
    for name in names:
        try:
            trace, events, params, cpu = pending[name].result()
            total_cpu += cpu
            print(f"run {name}: {cpu:.1f} CPU seconds")
        except (LogicBenchError, VcdError, OSError, subprocess.TimeoutExpired) as error:
            trace = None
            broken += 1
            print(f"run {name}: {error}")
        for case in (case for case in cases if case["run"] == name):
            if trace is None:
                problems = ["its run failed"]
            else:
                temperatures = {"temperature": run_temperature(runs[name]),
                                "final_temperature": run_temperature(runs[name], -1)}
                try:
                    problems = CHECKS[case["check"]](trace, events, params, {**case, **temperatures})
                except (VcdError, KeyError, IndexError) as error:
                    problems = [f"check could not run: {error!r}"]
            failures += bool(problems)
            verdict = "pass" if not problems else "FAIL " + "; ".join(problems)
            print(f"case {case['name']}: {verdict}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {total_cpu:.1f}")
    return broken


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    chosen = [name for name in os.environ.get("AITRA_LOGIC_RUNS", "").split(",") if name]
    try:
        broken = main(folder, chosen, int(os.environ.get("AITRA_JOBS", "2")))
    except (LogicBenchError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"logic bench failed: {error}")
    if broken:
        sys.exit(f"logic bench: {broken} runs did not simulate")

"""Merging the parallel fingers of an extracted netlist (layout/merge_parallel.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_parallel import merge  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:6], {key: float(value) for key, value in params.items()})
    return found


def junction(text, net, kind="a"):
    """Total junction area (a) or perimeter (p) that the MOS devices put on a net."""
    total = 0.0
    for (d, g, s, b, model), params in devices(text).values():
        m = params.get("m", 1.0)
        if d == net:
            total += m * params[f"{kind}d"]
        if s == net:
            total += m * params[f"{kind}s"]
    return total


def test_fingers_of_one_size_and_nets_become_one_device():
    text, fingers, merged = merge(CASE)
    assert (fingers, merged) == (6, 3)
    found = devices(text)
    assert found["X0"][1]["m"] == 3 and found["X3"][1]["m"] == 2 and found["X5"][1]["m"] == 1


@pytest.mark.parametrize("net", ["out", "cap", "vreg"])
@pytest.mark.parametrize("kind", ["a", "p"])
def test_junctions_on_every_net_are_kept(net, kind):
    text, _, _ = merge(CASE)
    assert junction(text, net, kind) == pytest.approx(junction(CASE, net, kind))


def test_wiring_capacitance_is_kept():
    text, _, _ = merge(CASE)
    assert "C0 out vss 1.5e-15" in text.splitlines()


def test_a_finger_already_multiplied_is_refused():
    with pytest.raises(ValueError):
        merge(CASE.replace("w=0.84 l=0.15", "w=0.84 l=0.15 m=2"))

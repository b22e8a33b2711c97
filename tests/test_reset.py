import pytest

from aitra import reset
from aitra.sim import ROOT


def test_reset_summary_parsing():
    assert reset.parse_output("samples = 70\nunknown_outputs = 2\n") == {"samples": 70, "unknown_outputs": 2}
    with pytest.raises(reset.ResetTestError):
        reset.parse_output("samples = 70\n")
    with pytest.raises(reset.ResetTestError):
        reset.parse_output("samples = 0\nunknown_outputs = 0\n")


def test_reset_counts_an_output_left_unreset(tmp_path, monkeypatch):
    root = ROOT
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

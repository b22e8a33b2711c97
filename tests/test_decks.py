import pytest

from aitra.decks import spice_number


def test_spice_numbers():
    assert spice_number("22.5u") == pytest.approx(22.5e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3.3n") == pytest.approx(3.3e-9)
    assert spice_number("1.05828e9") == pytest.approx(1.05828e9)
    assert spice_number("12mV") == pytest.approx(12e-3)
    for text in ["", "abc", "1.2.3", "{vdd}"]:
        with pytest.raises(ValueError):
            spice_number(text)

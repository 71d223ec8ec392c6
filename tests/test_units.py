# SI suffix tests

import pytest

from kumcml.units import UnitError, format_si, parse


@pytest.mark.parametrize("text, value", [
    ("300m", 0.3), ("5G", 5e9), ("+67m", 0.067), ("-67m", -0.067), ("0", 0.0), ("2.04u", 2.04e-6),
    ("1meg", 1e6), ("300mV", 0.3), ("10k", 1e4), ("1.5e-3", 1.5e-3),
])
def test_reads_suffixes(text, value):
    assert parse(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["garbage", "", "   ", "3x", "5GG", "m", "--1", "1e", "300M", "nan"])
def test_refuses_garbage(text):
    with pytest.raises(UnitError):
        parse(text)


def test_writes_spice_suffixes():
    assert format_si(2.04e-6) == "2.04u"
    assert format_si(0.3) == "300m"
    assert format_si(160e-6, 6) == "160u"
    assert parse(format_si(4.36e-6, 6)) == pytest.approx(4.36e-6)

# SI suffixes

import math
import re

SUFFIXES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3,
    "": 1.0, "k": 1e3, "meg": 1e6, "G": 1e9, "T": 1e12,
}

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnuµmkGT]?)([a-zA-Z]*)")


class UnitError(ValueError):
    pass


def parse(text: str) -> float:
    """A number with an optional SI suffix and unit, such as 300m, 5G, +67m or 2.5V."""
    if not isinstance(text, str) or not text.strip():
        raise UnitError(f"empty value {text!r}")
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise UnitError(f"can't read {text!r} as a number with an SI suffix (such as 300m or 5G)")
    number, suffix, unit = match.groups()

    # a bare unit letter after the suffix is allowed (300mV), anything else is not
    if unit and unit not in ("V", "A", "Hz", "s", "F", "Ohm", "ohm", "W"):
        raise UnitError(f"unknown unit suffix {suffix + unit!r} in {text!r}")
    value = float(number) * SUFFIXES[suffix]
    if not math.isfinite(value):
        raise UnitError(f"{text!r} is not a finite number")
    return value


def format_si(value: float, digits: int = 3) -> str:
    """The value with an SI suffix, as SPICE reads it (1.2u, 300m)."""
    if value == 0:
        return "0"
    for suffix, scale in (("T", 1e12), ("G", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0),
                          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9999999:
            return f"{value / scale:.{digits}g}{suffix}"
    return f"{value:.{digits}g}"

# npn13G2 figures read from the characterisation tables that `kumcml characterise npn13G2` writes

import math
import os
from functools import lru_cache
from pathlib import Path

from kumcml import pdk

# the committed tables, beside the package; KUMCML_TABLES names another folder
FOLDER = Path(__file__).resolve().parents[2] / "data" / "characterisation"
DEVICE = "npn13G2"


class TableError(pdk.KitError):
    pass


def folder() -> Path:
    return Path(os.environ.get("KUMCML_TABLES") or FOLDER)


@lru_cache(maxsize=None)
def _rows(path: Path) -> dict:
    from kumcml import characterise

    try:
        rows = characterise.read_table(path)
    except characterise.CharacteriseError as error:
        raise TableError(f"{error}; run kumcml characterise {DEVICE} to write it") from None
    found = {}
    for entry in rows:
        found.setdefault(entry["nx"], []).append(entry)
    for entries in found.values():
        entries.sort(key=lambda entry: entry["ic_a"])
    return found


def rows(corner: pdk.Corner, nx: int) -> list:
    """The table's rows of one emitter count at a corner, by rising collector current."""
    table = _rows(folder() / f"{DEVICE}_{corner.name}.csv")
    if nx not in table:
        raise TableError(f"the {corner.name} table of {DEVICE} has no rows for Nx = {nx}")
    return table[nx]


def value(corner: pdk.Corner, nx: int, current: float, column: str) -> float:
    """A column of the table at a collector current of one instance, linear in the logarithm of the current
    between the two rows about it. A current outside the table is an error, not an extrapolation."""
    entries = rows(corner, nx)
    low, high = entries[0]["ic_a"], entries[-1]["ic_a"]
    if not low * (1 - 1e-3) <= current <= high * (1 + 1e-3):
        raise TableError(f"{current * 1e6:.3g} uA lies outside the {corner.name} table of {DEVICE} Nx = {nx} "
                         f"({low * 1e6:.3g} to {high * 1e6:.3g} uA)")
    current = min(max(current, low), high)
    for below, above in zip(entries, entries[1:]):
        if below["ic_a"] <= current <= above["ic_a"]:
            share = math.log(current / below["ic_a"]) / math.log(above["ic_a"] / below["ic_a"])
            return below[column] + share * (above[column] - below[column])
    return entries[-1][column]


def be_capacitance(current: float, nx: int, corner: pdk.Corner) -> float:
    """Base-emitter capacitance of one instance at its collector current, depletion and diffusion together."""
    return value(corner, nx, current, "cbe_f")


def bc_capacitance(current: float, nx: int, corner: pdk.Corner) -> float:
    """Base-collector capacitance of one instance at Vce = 1 V."""
    return value(corner, nx, current, "cbc_f")


def transit(current: float, nx: int, corner: pdk.Corner) -> float:
    """1 / (2 pi fT) of one instance at its collector current."""
    return 1 / (2 * math.pi * value(corner, nx, current, "ft_hz"))


def peak_ft(corner: pdk.Corner, nx: int) -> tuple:
    """The highest fT of the table and the current per emitter where it lies."""
    best = max(rows(corner, nx), key=lambda entry: entry["ft_hz"])
    return best["ic_per_emitter_a"], best["ft_hz"]

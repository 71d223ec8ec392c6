# SG13G2 devices, corners and model parameters

import ast
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

DEVICES = {
    "npn13G2": ("c", "b", "e", "bn"),
    "rppd": ("1", "2", "bn"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}

# square-law fit of sg13_hv_nmos at l = 1 um, from ngspice DC sweeps of the kit model
# (w = 20 um, ng = 4, vds = 0.7 V; the gate voltages for 0.25 mA and 1 mA give k' and vth)
HV_NMOS_FIT = {
    "tt": {"kprime": 100e-6, "vth": 0.61},
    "ss": {"kprime": 90e-6, "vth": 0.67},
    "ff": {"kprime": 112e-6, "vth": 0.55},
}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    vdd: float
    temp: float

    @property
    def kelvin(self) -> float:
        return self.temp + 273.15

    @property
    def vt(self) -> float:
        return thermal_voltage(self.temp)


# the specification's corners
CORNERS = {
    "typ": Corner("typ", "tt", "typ", "typ", 2.5, 27.0),
    "slow": Corner("slow", "ss", "wcs", "wcs", 2.375, 85.0),
    "fast": Corner("fast", "ff", "bcs", "bcs", 2.625, 0.0),
    "cold_low": Corner("cold_low", "ss", "wcs", "wcs", 2.375, 0.0),
}


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def check_kit(name: str) -> str:
    if name != KIT:
        raise KitError(f"unknown kit {name!r}; kumcml knows only {KIT}")
    return name


def check_device(name: str) -> str:
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; kumcml knows {', '.join(DEVICES)}")
    return name


def model_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(root, KIT, "libs.tech", "ngspice", "models")
    if not folder.is_dir():
        raise KitError(f"no ngspice models of {KIT} in {folder}")
    return folder


def _evaluate(expression: str, names: dict) -> float:
    tree = ast.parse(expression.strip().strip("'\""), mode="eval")
    for node in ast.walk(tree):
        if not isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
                                 ast.operator, ast.unaryop)):
            raise KitError(f"can't evaluate model expression {expression!r}")
    return float(eval(compile(tree, "<model>", "eval"), {"__builtins__": {}}, names))


@lru_cache(maxsize=None)
def _section_params(file: str, section: str) -> dict:
    path = model_folder() / file
    text = path.read_text(errors="replace")
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    if not match:
        raise KitError(f"no section {section} in {path}")
    found = {}
    for name, value in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", match[1]):
        found[name.lower()] = float(value)
    return found


def hbt_factors(hbt: str) -> dict:
    """The corner factors (vbic_re, vbic_cjc, ...) of section hbt_<hbt> of cornerHBT.lib."""
    return _section_params("cornerHBT.lib", f"hbt_{hbt}")


def rppd_sheet(res: str) -> float:
    return _section_params("cornerRES.lib", f"res_{res}")["rsh_rppd"]


@lru_cache(maxsize=None)
def _npn_card() -> dict:
    path = model_folder() / "sg13g2_hbt_mod.lib"
    text = path.read_text(errors="replace")
    match = re.search(r"(?ims)^\.subckt\s+npn13G2\s+c\s+b\s+e\s+bn\s*$(.*?)^\.ends", text)
    if not match:
        raise KitError(f"no npn13G2 subcircuit in {path}")
    card = re.search(r"(?ims)^\.model\s+npn13G2_NX_vbic\s+npn\s*$(.*?)^\s*$", match[1])
    if not card:
        raise KitError(f"no npn13G2_NX_vbic model card in {path}")
    return dict((name.lower(), value) for name, value in re.findall(r"(?m)^\+\s*(\w+)\s*=\s*(\S+)", card[1]))


@lru_cache(maxsize=256)
def npn_params(nx: int, hbt: str, temp_c: float = 27.0) -> dict:
    """The VBIC parameters of one npn13G2 with emitter count Nx at a corner's factors, unscaled by temperature."""
    if not 1 <= nx <= 10:
        raise KitError(f"npn13G2 takes Nx from 1 to 10, not {nx}")
    names = {"Nx": nx, "temper": temp_c, "selft": 1, "sw_nqs": 0, **hbt_factors(hbt)}
    return {name: _evaluate(value, names) for name, value in _npn_card().items()}


def rppd_resistance(w: float, l: float, res: str, temp_c: float) -> float:
    """rppd resistance: the body from the corner's sheet resistance with tc1 and tc2, the heads with tc1rc."""
    sheet = rppd_sheet(res)
    weff = w + 0.006e-6
    delta = temp_c - 27.0
    body = sheet * l / weff * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    heads = 2 * 35e-6 / w * (1 - 950e-6 * delta)
    return body + heads


def rppd_length(target: float, w: float, res: str = "typ", temp_c: float = 27.0) -> float:
    """The rppd length, on a 10 nm grid, that gives the target resistance."""
    sheet = rppd_sheet(res)
    weff = w + 0.006e-6
    heads = 2 * 35e-6 / w
    scale = 1 + 170e-6 * (temp_c - 27.0)
    length = (target / scale - heads) * weff / sheet
    if length <= 0.5e-6:
        raise KitError(f"rppd of {target:.0f} ohm at w = {w * 1e6:.2f} um is shorter than 0.5 um")
    return round(length / 10e-9) * 10e-9


def rppd_mismatch(w: float, l: float) -> float:
    """Relative sigma of one rppd from the kit's smm_rsh (1.5 % um), smm_w and smm_l (0.01 um)."""
    area = w * l * 1e12
    return math.sqrt((0.015 ** 2) / area + (0.01e-6 / w) ** 2 + (0.01e-6 / l) ** 2)


def hv_nmos_width(current: float, overdrive: float, l: float, process: str = "ss") -> float:
    kprime = HV_NMOS_FIT[process]["kprime"]
    return 2 * current * l / (kprime * overdrive ** 2)


def hv_nmos_vgs(current: float, w: float, l: float, process: str) -> float:
    fit = HV_NMOS_FIT[process]
    return fit["vth"] + math.sqrt(2 * current * l / (fit["kprime"] * w))

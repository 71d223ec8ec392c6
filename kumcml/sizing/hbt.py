# npn13G2 large-signal equations

import math

from kumcml import pdk

TNOM = 27.0


def params(nx: int, corner: pdk.Corner) -> dict:
    return pdk.npn_params(nx, corner.hbt, corner.temp)


def emission(model: dict, temp_c: float) -> float:
    """nF at the temperature, with tnf."""
    return model["nf"] * (1 + model["tnf"] * (temp_c - TNOM))


def emitter_resistance(model: dict, temp_c: float) -> float:
    """r_e at the temperature, with xre."""
    return model["re"] * ((temp_c + 273.15) / (TNOM + 273.15)) ** model["xre"]


def saturation_current(model: dict, temp_c: float) -> float:
    ratio = (temp_c + 273.15) / (TNOM + 273.15)
    vt = pdk.thermal_voltage(temp_c)
    return model["is"] * (ratio ** model["xis"] * math.exp(-model["ea"] * (1 - ratio) / vt)) ** (1 / model["nf"])


def injection(current: float, model: dict) -> float:
    """The base charge factor qb of high injection, with ikf."""
    return (1 + math.sqrt(1 + 4 * current / model["ikf"])) / 2


def vbe(current: float, model: dict, temp_c: float) -> float:
    """Terminal Vbe at a collector current, with high injection and r_e."""
    vt = pdk.thermal_voltage(temp_c)
    inner = emission(model, temp_c) * vt * math.log(current * injection(current, model) / saturation_current(model, temp_c))
    return inner + current * emitter_resistance(model, temp_c)


def vbe_tempco(current: float, model: dict, temp_c: float) -> float:
    """dVbe/dT at a fixed current, in V/K."""
    step = 0.5
    return (vbe(current, model, temp_c + step) - vbe(current, model, temp_c - step)) / (2 * step)


def self_heating(current: float, vce: float, model: dict) -> float:
    """Temperature rise of one instance from rth."""
    return model["rth"] * current * vce


def area_sensitivity(current: float, model: dict, temp_c: float) -> dict:
    """Shift of Vbe per unit of relative emitter area, split into its three terms, in V."""
    vt = pdk.thermal_voltage(temp_c)
    nvt = emission(model, temp_c) * vt
    x = current / model["ikf"]
    high = nvt * x / (injection(current, model) * math.sqrt(1 + 4 * x))
    resistive = current * emitter_resistance(model, temp_c)
    return {"nvt": nvt, "re": resistive, "high_injection": high, "total": nvt + resistive + high}

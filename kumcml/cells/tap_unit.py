# Tap unit: steering pair on a 5-bit current DAC

from dataclasses import dataclass

from kumcml.cells.base import Cell, Port
from kumcml.cells.devices import mos, npn, pair_group

TAP_BITS = 5
PORTS = [
    Port("XP", "diff_in", "XN"), Port("XN", "diff_in", "XP"),
    Port("SUMP", "diff_out", "SUMN"), Port("SUMN", "diff_out", "SUMP"),
    *[Port(f"TAP{bit}", "digital") for bit in range(TAP_BITS)],
    Port("VBN", "bias"), Port("VSS", "ground"),
]


@dataclass(frozen=True)
class TapDevices:
    steer_nx: int
    unit_w: float
    unit_l: float
    switch_w: float = 2e-6
    switch_l: float = 0.5e-6


def build(name: str, generator: str, sizes: TapDevices, predictions: dict, spec: dict, bias: dict) -> Cell:
    """XP high steers the DAC's current into SUMP, which pulls SUMP down. Bit k switches 2^k unit sources on
    VBN into the pair's common emitter TE."""
    devices = [npn("QTA", "SUMP", "XP", "TE", sizes.steer_nx), npn("QTB", "SUMN", "XN", "TE", sizes.steer_nx)]

    # binary-weighted unit sources, the top bit matched against all lower bits
    units = {bit: [mos(f"MU{bit}_{index + 1}", "sg13_hv_nmos", f"TD{bit}", "VBN", "VSS", sizes.unit_w, sizes.unit_l)
                   for index in range(2 ** bit)] for bit in range(TAP_BITS)}
    top = units[TAP_BITS - 1]
    rest = [device for bit in range(TAP_BITS - 1) for device in units[bit]]
    group, dummies = pair_group("tap_dac", top, rest, "MUX",
                                lambda each: mos(each, "sg13_hv_nmos", "VSS", "VSS", "VSS", sizes.unit_w, sizes.unit_l))
    devices += [device for bit in range(TAP_BITS) for device in units[bit]] + dummies

    # bit switches
    for bit in range(TAP_BITS):
        weight = 2 ** bit
        devices.append(mos(f"MS{bit}", "sg13_hv_nmos", "TE", f"TAP{bit}", f"TD{bit}", sizes.switch_w * weight,
                           sizes.switch_l, weight))
    return Cell(generator=generator, kind="TapUnit", name=name, ports=list(PORTS), devices=devices,
                match_groups=[group], predictions=predictions, spec=spec, bias=bias)

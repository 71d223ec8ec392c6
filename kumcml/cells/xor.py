# Sign-select XOR: a CML Gilbert cell

from dataclasses import dataclass

from kumcml.cells.base import Cell, Port
from kumcml.cells.devices import mos, npn, resistor_pair, rppd

PORTS = [
    Port("DP", "diff_in", "DN"), Port("DN", "diff_in", "DP"),
    Port("XP", "diff_out", "XN"), Port("XN", "diff_out", "XP"),
    Port("TAPSGN", "digital"), Port("VBN", "bias"), Port("VDD", "supply"), Port("VSS", "ground"),
]


@dataclass(frozen=True)
class XorDevices:
    upper_nx: int
    lower_nx: int
    load_count: int
    load_w: float
    load_l: float
    tail_w: float
    tail_l: float
    tail_ng: int
    bleed_w: float
    shift_w: float
    shift_side_l: float
    shift_source_w: float
    switch_w: float = 2e-6
    switch_l: float = 0.5e-6
    inverter_w: float = 1e-6


def build(name: str, generator: str, sizes: XorDevices, predictions: dict, spec: dict, bias: dict) -> Cell:
    """The decision DP/DN drives the upper quad, the sign the lower pair. TAPSGN low pulls SGN down, so the lower
    pair feeds E1 and XP - XN follows DP - DN; TAPSGN high feeds E2 and inverts it. A bleed on VBN holds each
    upper common emitter, so that the idle pair never floats."""
    devices, groups = [], []

    # upper quad: E1 passes the decision, E2 inverts it
    devices += [npn("QU1", "XN", "DP", "E1", sizes.upper_nx), npn("QU2", "XP", "DN", "E1", sizes.upper_nx),
                npn("QU3", "XP", "DP", "E2", sizes.upper_nx), npn("QU4", "XN", "DN", "E2", sizes.upper_nx)]

    # lower pair, tail and bleeds
    devices += [npn("QL1", "E1", "SGP", "TX", sizes.lower_nx), npn("QL2", "E2", "SGN", "TX", sizes.lower_nx),
                mos("MTX", "sg13_hv_nmos", "TX", "VBN", "VSS", sizes.tail_w, sizes.tail_l, sizes.tail_ng),
                mos("MB1", "sg13_hv_nmos", "E1", "VBN", "VSS", sizes.bleed_w, sizes.tail_l),
                mos("MB2", "sg13_hv_nmos", "E2", "VBN", "VSS", sizes.bleed_w, sizes.tail_l)]

    # loads
    loads, group = resistor_pair("xor_load", ("RLP", "RLN"), ("VDD", "XP", "XN"), sizes.load_count, sizes.load_w,
                                 sizes.load_l, "RDL")
    devices += loads
    groups.append(group)

    # level shift of the sign: a current steered into RSP or RSN below a diode, whose Vbe tracks the upper quad's
    devices += [
        npn("QSD", "VDD", "VDD", "SGC", sizes.lower_nx),
        rppd("RSP", "SGC", "SGP", sizes.shift_w, sizes.shift_side_l),
        rppd("RSN", "SGC", "SGN", sizes.shift_w, sizes.shift_side_l),
        mos("MSP", "sg13_hv_nmos", "SGP", "TAPSGN", "SGT", sizes.switch_w, sizes.switch_l),
        mos("MSN", "sg13_hv_nmos", "SGN", "TSB", "SGT", sizes.switch_w, sizes.switch_l),
        mos("MSG", "sg13_hv_nmos", "SGT", "VBN", "VSS", sizes.shift_source_w, sizes.tail_l),
        mos("MIN", "sg13_hv_nmos", "TSB", "TAPSGN", "VSS", sizes.inverter_w, sizes.switch_l),
        mos("MIP", "sg13_hv_pmos", "TSB", "TAPSGN", "VDD", 2 * sizes.inverter_w, sizes.switch_l, b="VDD"),
    ]
    return Cell(generator=generator, kind="Xor", name=name, ports=list(PORTS), devices=devices,
                match_groups=groups, predictions=predictions, spec=spec, bias=bias)

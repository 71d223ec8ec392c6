# Summer: degenerated input pair into the summing node

from dataclasses import dataclass

from kumcml.cells.base import Cell, Port
from kumcml.cells.devices import dummy_npn, mos, npn, pair_group, resistor_pair

PORTS = [
    Port("INP", "diff_in", "INN"), Port("INN", "diff_in", "INP"),
    Port("SUMP", "diff_out", "SUMN"), Port("SUMN", "diff_out", "SUMP"),
    Port("VBN", "bias"), Port("VDD", "supply"), Port("VSS", "ground"),
]


@dataclass(frozen=True)
class SummerDevices:
    """Every count is of separate instances a side."""
    pair_count: int
    pair_nx: int
    degen_count: int
    degen_w: float
    degen_l: float
    load_count: int
    load_w: float
    load_l: float
    tail_count: int
    tail_w: float
    tail_l: float
    tail_ng: int


def build(name: str, generator: str, sizes: SummerDevices, predictions: dict, spec: dict, bias: dict) -> Cell:
    """INP pulls SUMN down through side A, so SUMP - SUMN follows INP - INN. Each side's emitters meet at EA or
    EB, which reach the tail node T through the degeneration resistors."""
    devices, groups = [], []

    # input pair
    side_a = [npn(f"QSA{index + 1}", "SUMN", "INP", "EA", sizes.pair_nx) for index in range(sizes.pair_count)]
    side_b = [npn(f"QSB{index + 1}", "SUMP", "INN", "EB", sizes.pair_nx) for index in range(sizes.pair_count)]
    group, dummies = pair_group("summer_pair", side_a, side_b, "QDS", lambda each: dummy_npn(each, sizes.pair_nx))
    devices += side_a + side_b + dummies
    groups.append(group)

    # emitter degeneration from EA and EB to the tail node T
    degeneration, group = resistor_pair("summer_degen", ("REA", "REB"), ("T", "EA", "EB"), sizes.degen_count,
                                        sizes.degen_w, sizes.degen_l, "RDE", common_first=False)
    devices += degeneration
    groups.append(group)

    # loads R_S
    loads, group = resistor_pair("summer_load", ("RLP", "RLN"), ("VDD", "SUMP", "SUMN"), sizes.load_count,
                                 sizes.load_w, sizes.load_l, "RDL")
    devices += loads
    groups.append(group)

    # tail, mirrored from VBN in equal parts
    devices += [mos(f"MT{index + 1}", "sg13_hv_nmos", "T", "VBN", "VSS", sizes.tail_w, sizes.tail_l, sizes.tail_ng)
                for index in range(sizes.tail_count)]
    return Cell(generator=generator, kind="Summer", name=name, ports=list(PORTS), devices=devices,
                match_groups=groups, predictions=predictions, spec=spec, bias=bias)

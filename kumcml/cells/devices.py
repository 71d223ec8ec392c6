# Device constructors shared by the cells

from kumcml.cells.base import Device, MatchGroup
from kumcml.layout.plan import dummies_needed


def npn(name, c, b, e, nx=1):
    return Device(name, "npn13G2", {"Nx": nx}, {"c": c, "b": b, "e": e, "bn": "VSS"})


def dummy_npn(name, nx=1):
    return npn(name, "VSS", "VSS", "VSS", nx)


def rppd(name, top, bottom, w, l):
    return Device(name, "rppd", {"w": w, "l": l}, {"1": top, "2": bottom, "bn": "VSS"})


def mos(name, model, d, g, s, w, l, ng=1, b="VSS"):
    return Device(name, model, {"w": w, "l": l, "ng": ng, "m": 1}, {"d": d, "g": g, "s": s, "b": b})


def pair_group(name, side_a, side_b, dummy_prefix, make_dummy):
    """A match group of two sides with a dummy at each end of every row of its common-centroid array."""
    count = dummies_needed(len(side_a), len(side_b))
    dummies = [make_dummy(f"{dummy_prefix}{index + 1}") for index in range(count)]
    group = MatchGroup(name, [[device.name for device in side_a], [device.name for device in side_b]],
                       [device.name for device in dummies])
    return group, dummies


def resistor_pair(group, names, nets, count, w, l, dummy_prefix, common_first=True):
    """Two sides of count parallel rppd pieces between a common net and each side's net, nets (common, side A,
    side B), as a match group with dummies."""
    common, net_a, net_b = nets

    def piece(name, net):
        return rppd(name, common, net, w, l) if common_first else rppd(name, net, common, w, l)
    side_a = [piece(f"{names[0]}{index + 1}", net_a) for index in range(count)]
    side_b = [piece(f"{names[1]}{index + 1}", net_b) for index in range(count)]
    found, dummies = pair_group(group, side_a, side_b, dummy_prefix, lambda each: rppd(each, "VSS", "VSS", w, l))
    return side_a + side_b + dummies, found

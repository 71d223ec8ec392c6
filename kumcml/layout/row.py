# Device rows

import math
import statistics
from dataclasses import dataclass, field

from geometry import (FRAME_GAP, GATE_BAR, MOS_CLEAR, MOS_GAP, RAIL, RES_CLEAR, RES_GAP, RING, STUB_SPACE, STUB_WIDTH,
                      SUBSTRATE, SUPPLIES, THICK_OXIDE_SPACE, VIA, WELL_MARGIN, WELL_TIE, PlanError, box, snap, square)


# device adapters

@dataclass
class Stub:
    """A pin reached by an M2 stub into the channel above or below its row."""
    net: str
    low: float
    high: float
    y: float
    up: bool
    via: bool
    prefer: float
    x: float = 0.0
    row: int = 0
    track_y: float = 0.0
    lift: float = 0.0


@dataclass
class Pad:
    """An M2 pin under the row's own band of M3 tracks."""
    net: str
    x1: float
    x2: float
    y1: float
    y2: float
    row: int = 0


@dataclass
class Item:
    device: str
    model: str
    footprint: dict
    pins: dict
    x: float = 0.0
    parts: tuple = ()
    y: float = 0.0


def _pin_boxes(footprint, layer):
    return sorted(footprint.get(layer, []), key=lambda found: found[1])


def npn_parts(item):
    """Stubs, pads and own shapes of an npn13G2 (local coordinates)."""
    fp, pins = item.footprint, item.pins
    if pins["bn"] != SUBSTRATE:
        raise PlanError(f"{item.device}: its substrate pin is on {pins['bn']}, not {SUBSTRATE}")
    base, collector = _pin_boxes(fp, "M1pin")[0], _pin_boxes(fp, "M1pin")[-1]
    pad = fp["M2"][0]
    stubs, pads, shapes = [], [], []
    if len({pins["c"], pins["b"], pins["e"]}) == 1:
        net = pins["c"]
        if net != SUBSTRATE:
            raise PlanError(f"{item.device}: a shorted npn13G2 must sit on {SUBSTRATE}, not {net}")
        # short the dummy and strap it to the rail above
        for emitter in fp["M1emitter"]:
            shapes.append(box("M1", emitter[0], base[1], emitter[2], fp["ring"][3] - RAIL / 2, net))
        return stubs, pads, shapes
    inset = STUB_WIDTH / 2 + 0.01
    middle = (collector[0] + collector[2]) / 2
    stubs.append(Stub(pins["c"], collector[0] + inset, collector[2] - inset, (collector[1] + collector[3]) / 2,
                      True, True, middle - 0.45))
    middle = (base[0] + base[2]) / 2
    stubs.append(Stub(pins["b"], base[0] + inset, base[2] - inset, (base[1] + base[3]) / 2, False, True, middle + 0.45))
    pads.append(Pad(pins["e"], pad[0], pad[2], pad[1], pad[3]))
    return stubs, pads, shapes


def well_tie(footprint):
    """The ntap1 active left of a pmosHV and the NWell over both, local to the pmosHV.

    The tie stays outside the thick oxide, where its NWell needs 0.24 um around it rather than 0.62 um.
    """
    active, well = footprint["active"], footprint["well"]
    right = snap(well[0] - THICK_OXIDE_SPACE)
    height = max(active[3] - active[1], WELL_TIE)
    middle = (active[1] + active[3]) / 2
    tie = (snap(right - WELL_TIE), snap(middle - height / 2), right, snap(middle + height / 2))
    nwell = (snap(tie[0] - WELL_MARGIN), min(well[1], tie[1] - WELL_MARGIN),
             well[2], max(well[3], tie[3] + WELL_MARGIN))
    return tie, nwell


def mos_parts(item):
    """Gate strap, drain bar and source straps or bar of a multi-finger sg13_hv_nmos or sg13_hv_pmos."""
    fp, pins = item.footprint, item.pins
    pmos = item.model == "sg13_hv_pmos"
    if not pmos and pins["b"] != SUBSTRATE:
        raise PlanError(f"{item.device}: its body is on {pins['b']}; an sg13_hv_nmos here sits in the substrate, {SUBSTRATE}")
    active = fp["active"]
    top = active[3]
    stripes = sorted(fp["M1"], key=lambda found: found[0])
    fingers = sorted(fp["poly"], key=lambda found: found[0])
    dummy = not pmos and {pins["d"], pins["g"], pins["s"]} == {SUBSTRATE}
    shapes = []

    def to_rail(stripe):
        return box("M1", stripe[0], fp["extent"][1] - MOS_CLEAR - RAIL / 2, stripe[2], stripe[1] + 0.3, SUBSTRATE)

    # strap the gates above the channel
    strap_low = max(finger[3] for finger in fingers)
    shapes.append(box("POLY", fingers[0][0], strap_low, fingers[-1][2], strap_low + 0.34, pins["g"]))
    contact_y = strap_low + 0.17
    for finger in fingers:
        middle = (finger[0] + finger[2]) / 2
        shapes.append(square("CONT", middle, contact_y, 0.16, pins["g"]))

    # A short gate bar runs on over the first source, so that the gate stub can keep clear of the drain stub.
    drain = (stripes[1][0] + stripes[1][2]) / 2
    bar_left = min(fingers[0][0], fingers[-1][2] - GATE_BAR, drain - STUB_WIDTH - STUB_SPACE - 0.25)
    if dummy:
        bar_left = min(bar_left, stripes[0][0])
    gate_bar = box("M1", bar_left, contact_y - 0.13, fingers[-1][2], contact_y + 0.13, pins["g"])
    shapes.append(gate_bar)

    # tie a dummy's gate to its first source and every stripe to the rail below
    if dummy:
        first = stripes[0]
        shapes.append(box("M1", first[0], first[3] - 0.3, first[2], contact_y, SUBSTRATE))
        shapes += [to_rail(stripe) for stripe in stripes]
        return [], [], shapes

    middle = (active[0] + active[2]) / 2
    stubs = [Stub(pins["g"], gate_bar.x1 + 0.2, gate_bar.x2 - 0.2, contact_y, True, True, middle - 1.0)]

    # join the drains on Metal2
    drain_bar = _stripe_bar(shapes, stripes[1::2], top - 0.35, pins["d"])
    low, high = _bar_span(drain_bar)
    stubs.append(Stub(pins["d"], low, high, top - 0.35, True, False, min(max(middle + 1.0, low), high)))

    # strap the well tie of a pmosHV to its first source, or give a body off the source a stub of its own
    if pmos:
        tie, nwell = fp["tie"], fp["nwell"]
        shapes.append(box("NWELL", *nwell))
        shapes.append(box("M1", tie[0] + 0.08, tie[1] + 0.05, tie[2] - 0.08, tie[3] - 0.05, pins["b"]))
        if pins["b"] == pins["s"]:
            level = (active[1] + top) / 2
            shapes.append(box("M1", tie[0] + 0.08, level - 0.2, stripes[0][2], level + 0.2, pins["b"]))
        else:
            centre = snap((tie[0] + tie[2]) / 2)
            stubs.append(Stub(pins["b"], centre, centre, tie[3] - 0.3, True, True, centre))

    # run grounded sources down to the rail, or join them on Metal2
    if pins["s"] == SUBSTRATE:
        shapes += [to_rail(stripe) for stripe in stripes[0::2]]
        return stubs, [], shapes
    if top - active[1] < 1.2:
        raise PlanError(f"{item.device}: fingers under 1.2 um leave no room for a source bar beside the drain bar")
    source_bar = _stripe_bar(shapes, stripes[0::2], active[1] + 0.35, pins["s"])
    low, high = _bar_span(source_bar)
    stubs.append(Stub(pins["s"], low, high, active[1] + 0.35, False, False, min(max(middle, low), high)))
    return stubs, [], shapes


def _bar_span(bar):
    """Where a stub may leave a Metal2 bar: anywhere but its ends, or the middle of a bar over one stripe."""
    low, high = bar.x1 + 0.2, bar.x2 - 0.2
    if low > high:
        low = high = snap((bar.x1 + bar.x2) / 2)
    return low, high


def _stripe_bar(shapes, stripes, y, net):
    """Via each Metal1 stripe up to one Metal2 bar at height y."""
    for stripe in stripes:
        middle = (stripe[0] + stripe[2]) / 2
        shapes.append(box("M1", middle - 0.145, y - 0.2, middle + 0.145, y + 0.2, net))
        shapes.append(square("V1", middle, y, net=net))
    bar = box("M2", stripes[0][0] - 0.1, y - 0.15, stripes[-1][2] + 0.1, y + 0.15, net)
    shapes.append(bar)
    return bar


def res_parts(item):
    """Pads of an rppd: pin 1 at the top, pin 2 at the bottom."""
    fp, pins = item.footprint, item.pins
    if pins["bn"] != SUBSTRATE:
        raise PlanError(f"{item.device}: its substrate pin is on {pins['bn']}, not {SUBSTRATE}")
    bottom, top = _pin_boxes(fp, "M1pin")[0], _pin_boxes(fp, "M1pin")[-1]
    middle = (bottom[0] + bottom[2]) / 2
    if pins["1"] == pins["2"]:
        net = pins["1"]
        if net != SUBSTRATE:
            raise PlanError(f"{item.device}: a shorted rppd must sit on {SUBSTRATE}, not {net}")
        # short the dummy and strap it to the rail below
        low = fp["extent"][1] - RES_CLEAR - RAIL / 2
        return [], [], [box("M1", bottom[0], low, bottom[2], top[3], net)]
    inset = STUB_WIDTH / 2 + 0.01
    return [Stub(pins["1"], top[0] + inset, top[2] - inset, (top[1] + top[3]) / 2, True, True, middle),
            Stub(pins["2"], bottom[0] + inset, bottom[2] - inset, (bottom[1] + bottom[3]) / 2, False, True, middle)], [], []


PARTS = {"npn13G2": npn_parts, "sg13_hv_nmos": mos_parts, "sg13_hv_pmos": mos_parts, "rppd": res_parts}
KINDS = {"npn13G2": "npn", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "rppd": "res"}


# rows

@dataclass
class Row:
    kind: str
    items: list
    y: float = 0.0
    groups: list = field(default_factory=list)
    block: str = ""
    beside: list = field(default_factory=list)

    @property
    def top_band(self):
        """The substrate band above the row, local y."""
        if self.kind == "npn":
            ring = max(item.footprint["ring"][3] for item in self.items)
            return ring - RAIL, ring
        clear = MOS_CLEAR if self.kind == "mos" else RES_CLEAR
        top = max(item.footprint["extent"][3] for item in self.items)
        return top + clear, top + clear + RAIL

    @property
    def bottom_band(self):
        if self.kind == "npn":
            ring = min(item.footprint["ring"][1] for item in self.items)
            return ring, ring + RAIL
        clear = MOS_CLEAR if self.kind == "mos" else RES_CLEAR
        low = min(item.footprint["extent"][1] for item in self.items)
        return low - clear - RAIL, low - clear

    @property
    def width(self):
        """The width of the row as place_row lays it out."""
        total = sum(item.footprint["extent"][2] - item.footprint["extent"][0] for item in self.items)
        joints = len(self.items) - 1
        return total + joints * {"npn": -RING, "mos": MOS_GAP, "res": RES_GAP}[self.kind]

    def pin_reach(self, up: bool):
        """The highest (lowest) local y of the row's own metal that a track must clear."""
        edges = []
        for item in self.items:
            stubs, _, shapes = item.parts
            for stub in stubs:
                edges.append(stub.y + (VIA / 2 if up else -VIA / 2))
            for shape in shapes:
                if shape.layer in ("M1", "M2") and shape.net != SUBSTRATE:
                    edges.append(shape.y2 if up else shape.y1)
            for found in item.footprint.get("M1pin", []):
                edges.append(found[3] if up else found[1])
        return max(edges) if up else min(edges)


def place_row(row: Row):
    """Place a row's items left to right, rings shared, centred on x = 0."""
    x = 0.0
    previous = None
    for item in row.items:
        extent = item.footprint["extent"]
        if previous is None:
            x = -extent[0]
        elif row.kind == "npn":
            x = previous.x + previous.footprint["extent"][2] - RING - extent[0]
        else:
            gap = MOS_GAP if row.kind == "mos" else RES_GAP
            x = previous.x + previous.footprint["extent"][2] + gap - extent[0]
        item.x = snap(x)
        previous = item
    shift = snap(-(row.items[0].x + row.items[0].footprint["extent"][0] + row.width / 2))
    for item in row.items:
        item.x = snap(item.x + shift)


def pack_rows(sizes: dict, limit: float, gap: float):
    """Names of {name: (width, height)} in rows no wider than the limit, tallest first, each into the first row
    with room, so that short devices share short rows."""
    rows, used = [], []
    for name in sorted(sizes, key=lambda each: (-sizes[each][1], -sizes[each][0])):
        width = sizes[name][0]
        for k, taken in enumerate(used):
            if taken + gap + width <= limit + 1e-6:
                rows[k].append(name)
                used[k] += gap + width
                break
        else:
            rows.append([name])
            used.append(width)
    return rows


# resistors beside the rows

@dataclass
class Flank:
    """Resistors on one side of rows low to high, with a tie column between them and the rows.

    The keep-out is the resistors' extent grown by the clearance that substrate ties keep from it.
    """
    items: list
    side: int
    low: int
    high: int
    column: tuple
    keep_out: list


def room_beside(row: Row, widest: float, items: list) -> bool:
    """Whether the wider half of the items fits on each side of the row, within the widest row."""
    widths = sorted((item.footprint["extent"][2] - item.footprint["extent"][0] for item in items), reverse=True)
    count = math.ceil(len(widths) / 2)
    need = RAIL + 2 * RES_CLEAR + sum(widths[:count]) + RES_GAP * (count - 1)
    return (widest - row.width) / 2 >= need - 1e-6


def _lean(item, rows):
    """The mean x of the other pins on an item's signal nets, in placed rows."""
    nets = set(item.pins.values()) - set(SUPPLIES)
    found = [other.x for row in rows for other in row.items if nets & set(other.pins.values())]
    return statistics.mean(found) if found else 0.0


def stand_beside(rows) -> list:
    """Flanks for the resistors that placed rows hold beside them, half on each side by where their nets lie.

    A flank spans as few rows upwards as its resistors need, taking each step at its least, so it still fits
    once the rows are stacked. Its x is set here; its height once the rows are stacked.
    """
    flanks = []
    for r, row in enumerate(rows):
        if not row.beside:
            continue
        # split them in the order of where their nets lie; a lone resistor goes to the side of its net
        ordered = sorted(row.beside, key=lambda item: _lean(item, rows))
        split = len(ordered) // 2 if len(ordered) > 1 else int(_lean(ordered[0], rows) < 0)
        for side, items in ((-1, ordered[:split]), (1, ordered[split:])):
            if not items:
                continue
            height = max(item.footprint["extent"][3] - item.footprint["extent"][1] for item in items) + 2 * RES_CLEAR
            high, rise, half = r, 0.0, row.width / 2
            while rise + rows[high].top_band[0] - row.bottom_band[1] < height - 1e-6:
                high += 1
                if high == len(rows):
                    names = ", ".join(item.device for item in items)
                    raise PlanError(f"the rows above row {r} are too low for {names} beside them")
                rise += rows[high - 1].top_band[0] - rows[high].bottom_band[0]
                half = max(half, rows[high].width / 2)

            # place the resistors outward from the tie column, in the order of their nets
            inner = side * (half + FRAME_GAP)
            edge = inner + side * (RAIL + RES_CLEAR)
            for item in items if side > 0 else reversed(items):
                extent = item.footprint["extent"]
                item.x = snap(edge - (extent[0] if side > 0 else extent[2]))
                edge = item.x + (extent[2] + RES_GAP if side > 0 else extent[0] - RES_GAP)
            lows = [item.x + item.footprint["extent"][0] for item in items]
            highs = [item.x + item.footprint["extent"][2] for item in items]
            keep_out = [snap(min(lows) - RES_CLEAR), 0.0, snap(max(highs) + RES_CLEAR), 0.0]
            flanks.append(Flank(items, side, r, high, tuple(sorted((snap(inner), snap(inner + side * RAIL)))), keep_out))
    return flanks


def stand_up(item):
    """A resistor with its supply end at the bottom and its signal end at the top, nearer the channel above.

    An rppd is symmetric, so this swaps only which net meets which end.
    """
    pins = item.pins
    if pins["1"] in SUPPLIES and pins["2"] not in SUPPLIES:
        pins["1"], pins["2"] = pins["2"], pins["1"]
    return item

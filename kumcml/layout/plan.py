# Latch floorplan and wiring

import math
import statistics
from dataclasses import dataclass, field

GRID = 0.005
SUBSTRATE = "VSS"
SUPPLIES = ("VDD", SUBSTRATE)

# wiring sizes in um
STUB_WIDTH = 0.3
TRACK_WIDTH = 0.28
TRACK_SPACE = 0.25
BAND_WIDTH = 0.27
BAND_OFFSETS = (0.0, -0.49, 0.49)
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6
VIA = 0.19
CHANNEL_MARGIN = 0.25
STUB_SPACE = 0.22
RING = 0.5
RAIL = 0.5
TIE_IMPLANT = 0.2
WELL_TIE = 1.0
WELL_MARGIN = 0.24
THICK_OXIDE_SPACE = 0.3
GATE_BAR = 1.2
MOS_GAP = 1.0
RES_GAP = 0.0
FRAME_GAP = 0.8
ROW_LIMIT = 9
WIDEST_ARRAY = 13
PAIR_SLOTS = 2

# substrate clearance of the tail and load rows
MOS_CLEAR = 0.44
RES_CLEAR = 0.6


class PlanError(ValueError):
    pass


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Box:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str = ""

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.layer, snap(self.x1 + dx), snap(self.y1 + dy), snap(self.x2 + dx), snap(self.y2 + dy), self.net)


def box(layer, x1, y1, x2, y2, net=""):
    return Box(layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)), net)


def square(layer, x, y, size=VIA, net=""):
    return box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass(frozen=True)
class Placement:
    device: str
    model: str
    x: float
    y: float


@dataclass(frozen=True)
class Tie:
    """A contacted strip: a ptap1 to the substrate, or an ntap1 in an NWell."""
    x1: float
    y1: float
    x2: float
    y2: float
    pcell: str = "ptap1"


@dataclass
class Drawing:
    placements: list = field(default_factory=list)
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    rows: list = field(default_factory=list)


# common-centroid arrays

def _mirror_pairs(rows: int, columns: int):
    """Positions of an array paired with their point reflections, and the centre if there is one."""
    pairs, centre = [], None
    for index in range(rows * columns):
        other = rows * columns - 1 - index
        if index < other:
            pairs.append((divmod(index, columns), divmod(other, columns)))
        elif index == other:
            centre = divmod(index, columns)
    return pairs, centre


def array_fits(count_a: int, count_b: int, rows: int, columns: int) -> bool:
    fill = rows * columns - count_a - count_b
    if fill < 0:
        return False
    odd = sum(count % 2 for count in (count_a, count_b, fill))
    return odd == (rows * columns) % 2


def array_shape(count_a: int, count_b: int, dummies: int):
    """Rows and inner columns of a point-symmetric array with a dummy at each end of every row."""
    total = count_a + count_b + dummies
    shapes = []
    for rows in range(1, total + 1):
        if total % rows or total // rows < 3:
            continue
        columns = total // rows - 2
        if columns + 2 <= WIDEST_ARRAY and array_fits(count_a, count_b, rows, columns):
            shapes.append((rows, columns))
    if not shapes:
        return None
    return min(shapes, key=lambda shape: (shape[1] + 2 > ROW_LIMIT, shape[0]))


def dummies_needed(count_a: int, count_b: int, columns_limit: int = ROW_LIMIT) -> int:
    """Dummies for the squarest exact common-centroid array no wider than the limit (end dummies included)."""
    if count_a == count_b == 1:
        return 2
    best = None
    for rows in range(1, count_a + count_b + 1):
        columns = math.ceil((count_a + count_b) / rows)
        columns = next((width for width in range(columns, columns + 3) if array_fits(count_a, count_b, rows, width)), None)
        if columns is None or columns + 2 > columns_limit:
            continue
        fill = rows * columns - count_a - count_b
        key = (fill + 2 * rows, abs(rows - columns))
        if best is None or key < best[0]:
            best = (key, fill + 2 * rows)
    if best is None:
        raise PlanError(f"{count_a} against {count_b} has no point-symmetric array: two odd sides can't share the centre")
    return best[1]


def arrange(count_a: int, count_b: int, dummies: int):
    """The array as rows of 'A', 'B' and 'D', each row starting and ending with 'D'."""
    shape = array_shape(count_a, count_b, dummies)
    if shape is None:
        # a pair of single devices has no common centroid; it is drawn side by side
        if count_a == count_b == 1 and dummies == 2:
            return [["D", "A", "B", "D"]]
        raise PlanError(f"{count_a} against {count_b} with {dummies} dummies fills no point-symmetric array of at most "
                        f"{WIDEST_ARRAY} columns with a dummy at each end of every row; "
                        f"{dummies_needed(count_a, count_b)} dummies would")
    rows, columns = shape
    grid = [[None] * columns for _ in range(rows)]
    pairs, centre = _mirror_pairs(rows, columns)
    fill = rows * columns - count_a - count_b
    left = {"A": count_a, "B": count_b, "D": fill}
    if centre is not None:
        odd = next(kind for kind, count in left.items() if count % 2)
        grid[centre[0]][centre[1]] = odd
        left[odd] -= 1

    # put fillers at the outer columns, then spread side A evenly
    outer = sorted(range(len(pairs)), key=lambda k: (-abs(pairs[k][0][1] - (columns - 1) / 2), k))
    kinds = [None] * len(pairs)
    for k in outer[:left["D"] // 2]:
        kinds[k] = "D"
    free = [k for k in range(len(pairs)) if kinds[k] is None]
    wanted = left["A"] // 2
    for n in range(wanted):
        kinds[free[int((n + 0.5) * len(free) / wanted)]] = "A"
    for k in free:
        if kinds[k] is None:
            kinds[k] = "B"
    for (first, second), kind in zip(pairs, kinds):
        grid[first[0]][first[1]] = kind
        grid[second[0]][second[1]] = kind
    return [["D", *row, "D"] for row in grid]


def centroid_offset(rows, pitch_x=1.0, pitch_y=1.0):
    """Distance between the centroids of sides A and B of an arrangement, in pitches."""
    points = {"A": [], "B": []}
    for r, row in enumerate(rows):
        for c, kind in enumerate(row):
            if kind in points:
                points[kind].append((c * pitch_x, r * pitch_y))
    centres = [tuple(sum(axis) / len(found) for axis in zip(*found)) for found in points.values()]
    return math.dist(*centres)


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


def _pieces(low, high, holes, least):
    """The spans of low..high left between holes (x1, x2), dropping any narrower than least."""
    found, start = [], low
    for x1, x2 in sorted(holes):
        if x1 - start >= least:
            found.append((start, x1))
        start = max(start, x2)
    if high - start >= least:
        found.append((start, high))
    return found


# routing

@dataclass
class Level:
    """A horizontal run of M3 tracks: a channel between rows, or the band over a row of npn13G2."""
    index: int
    kind: str
    below: int = -1
    above: int = -1
    nets: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    widths: list = field(default_factory=list)
    y: list = field(default_factory=list)
    stubs: list = field(default_factory=list)
    pads: list = field(default_factory=list)


def track_width(net: str, supplies) -> float:
    return 0.5 if net in supplies else TRACK_WIDTH


def _pack(intervals, order):
    """Left-edge packing: {net: track index}, nets in the given order."""
    ends, found = [], {}
    for net in order:
        low, high = intervals[net]
        for k, end in enumerate(ends):
            if end + 0.3 < low:
                ends[k] = high
                found[net] = k
                break
        else:
            found[net] = len(ends)
            ends.append(high)
    return found, len(ends)


def _choose_stub_x(stub, placed):
    candidates = [stub.prefer] + [stub.prefer + sign * step * 0.15 for step in range(1, 40) for sign in (1, -1)]
    for x in candidates:
        if not stub.low - 1e-6 <= x <= stub.high + 1e-6:
            continue
        if all(_apart(other, stub, x) for other in placed):
            return snap(x)
    return None


def _side(pin):
    if isinstance(pin, Pad):
        return "pad"
    return "below" if pin.up else "above"


def _wire(pin):
    return pin.net, _side(pin)


def _apart(other, stub, x):
    """Stubs of one net land on one track, so their vias either coincide or keep the via space."""
    distance = abs(other.x - x)
    if other.net == stub.net:
        return distance < 1e-6 or distance >= VIA + 0.25
    return distance >= STUB_WIDTH + STUB_SPACE or not _overlap(other, stub)


def _overlap(first, second):
    a = sorted((first.y, first.track_y))
    b = sorted((second.y, second.track_y))
    return a[0] - 0.4 < b[1] and b[0] - 0.4 < a[1]


def floorplan(rows: list, supplies=SUPPLIES, ports=(), pairs=()) -> Drawing:
    """Wire placed rows and the resistors beside them: stubs to M3 tracks, M4 trunks between levels, substrate
    rails, labels.

    Each pair of nets in pairs gets trunks mirrored about the middle of the cell, so that both load alike.
    """
    for row in rows:
        place_row(row)
        for item in row.items:
            item.parts = PARTS[item.model](item)
    flanks = stand_beside(rows)
    for flank in flanks:
        for item in flank.items:
            item.parts = PARTS[item.model](item)

    # levels from the bottom: channel, band, channel, band, ..., channel
    levels = []
    for r, row in enumerate(rows):
        levels.append(Level(len(levels), "channel", r - 1, r))
        if row.kind == "npn":
            levels.append(Level(len(levels), "band", r, r))
    levels.append(Level(len(levels), "channel", len(rows) - 1, len(rows)))
    channel_below = {}
    channel_above = {}
    band_of = {}
    for level in levels:
        if level.kind == "channel":
            if level.above < len(rows):
                channel_below[level.above] = level
            if level.below >= 0:
                channel_above[level.below] = level
        else:
            band_of[level.below] = level

    # gather pins by level
    for r, row in enumerate(rows):
        for item in row.items:
            stubs, pads, _ = item.parts
            for stub in stubs:
                stub.low, stub.high, stub.prefer = stub.low + item.x, stub.high + item.x, stub.prefer + item.x
                stub.row = r
                (channel_above if stub.up else channel_below)[r].stubs.append(stub)
            for pad in pads:
                pad.x1, pad.x2 = pad.x1 + item.x, pad.x2 + item.x
                pad.row = r
                band_of[r].pads.append(pad)

    # a flank's pins reach the channels below its lowest row and above its highest
    for flank in flanks:
        for item in flank.items:
            for stub in item.parts[0]:
                stub.low, stub.high, stub.prefer = stub.low + item.x, stub.high + item.x, stub.prefer + item.x
                stub.row = flank.low
                (channel_above[flank.high] if stub.up else channel_below[flank.low]).stubs.append(stub)

    # choose a trunk for each net with two or more wires
    spans = {}
    xs = {}
    for level in levels:
        for pin in level.stubs + level.pads:
            spans.setdefault(pin.net, set()).add((level.index, _side(pin)))
            xs.setdefault(pin.net, []).append(pin.prefer if isinstance(pin, Stub) else (pin.x1 + pin.x2) / 2)
    trunks = {}
    taken = []

    def reach(net):
        return min(index for index, _ in spans[net]), max(index for index, _ in spans[net])

    def free(slot, net):
        low, high = reach(net)
        return not any(s == slot and lo <= high and low <= hi for s, lo, hi in taken)

    def claim(slot, net):
        taken.append((slot, *reach(net)))
        trunks[net] = (snap(slot * TRUNK_PITCH), *reach(net))

    partner = {}
    for first, second in pairs:
        partner[first], partner[second] = second, first
    for net in sorted(spans, key=lambda name: (-len(spans[name]), name)):
        if net in trunks or (len(spans[net]) < 2 and net not in ports):
            continue

        # mirror a differential pair about the middle of the cell, with a free slot each side of both trunks
        other = partner.get(net)
        if other in spans and len(spans[other]) >= 2:
            left, right = sorted((net, other), key=lambda name: statistics.median(xs[name]))
            slot = next((k for k in range(PAIR_SLOTS, 61)
                         if all(free(g - k, left) and free(g + k, right) for g in (-1, 0, 1))), None)
            if slot is not None:
                claim(-slot, left)
                claim(slot, right)
                for g in (-1, 1):
                    taken += [(g - slot, *reach(left)), (g + slot, *reach(right))]
                continue

        want = statistics.median(xs[net])
        slots = sorted((round(want / TRUNK_PITCH) + k for k in range(-60, 61)), key=lambda slot: abs(slot * TRUNK_PITCH - want))
        slot = next((slot for slot in slots if free(slot, net)), None)
        if slot is not None:
            claim(slot, net)

    # pack the tracks of each level; a net reached from both sides of a channel gets a track for each side,
    # joined by its trunk, so that no stub from below crosses a stub from above
    for level in levels:
        intervals = {}
        for pin in level.stubs:
            low, high = intervals.get(_wire(pin), (math.inf, -math.inf))
            intervals[_wire(pin)] = (min(low, pin.low - 0.3), max(high, pin.high + 0.3))
        for pin in level.pads:
            low, high = intervals.get(_wire(pin), (math.inf, -math.inf))
            intervals[_wire(pin)] = (min(low, pin.x1), max(high, pin.x2))
        for wire, (a, b) in intervals.items():
            if wire[0] in trunks:
                x = trunks[wire[0]][0]
                intervals[wire] = (min(a, x - 0.3), max(b, x + 0.3))
        level.nets = intervals
        order = sorted(intervals, key=lambda wire: (wire[1] == "above", intervals[wire][0]))
        level.tracks, count = _pack(intervals, order)
        if level.kind == "band" and count > len(BAND_OFFSETS):
            raise PlanError(f"row {level.below} needs {count} emitter tracks, more than {len(BAND_OFFSETS)}")
        level.widths = [max([track_width(wire[0], supplies) for wire, k in level.tracks.items() if k == t] or [TRACK_WIDTH])
                        for t in range(count)]

    # stack the rows, evenly within an array
    steps = []
    for r in range(1, len(rows)):
        lower, row = rows[r - 1], rows[r]
        channel = channel_below[r]
        need = sum(channel.widths) + TRACK_SPACE * max(len(channel.widths) - 1, 0)
        reach = lower.pin_reach(True) + CHANNEL_MARGIN + need + CHANNEL_MARGIN - row.pin_reach(False)
        steps.append(max(reach, lower.top_band[0] - row.bottom_band[0]))
    for r in range(1, len(rows)):
        block = rows[r].block
        if block and rows[r - 1].block == block:
            steps[r - 1] = max(steps[k - 1] for k in range(1, len(rows)) if rows[k].block == rows[k - 1].block == block)
    y = 0.0
    for r, row in enumerate(rows):
        if r:
            y += steps[r - 1]
        row.y = snap(y)

    # hang each flank from the rail above its highest row, its signal ends next to the channel there
    for flank in flanks:
        top = rows[flank.high].y + rows[flank.high].top_band[0] - RES_CLEAR
        for item in flank.items:
            item.y = snap(top - item.footprint["extent"][3])
            for stub in item.parts[0]:
                stub.lift = item.y - rows[flank.low].y
        bottom = min(item.y + item.footprint["extent"][1] for item in flank.items) - RES_CLEAR
        if bottom < rows[flank.low].y + rows[flank.low].bottom_band[1] - 1e-6:
            raise PlanError(f"{', '.join(item.device for item in flank.items)} reach below the rail under row {flank.low}")
        flank.keep_out[1], flank.keep_out[3] = snap(bottom), snap(top + RES_CLEAR)

    # set track heights
    for level in levels:
        if level.kind == "band":
            row = rows[level.below]
            level.y = [snap(row.y + BAND_OFFSETS[t]) for t in range(max(level.tracks.values(), default=-1) + 1)]
            level.widths = [BAND_WIDTH] * len(level.y)
            continue
        low = rows[level.below].y + rows[level.below].pin_reach(True) + CHANNEL_MARGIN if level.below >= 0 else None
        high = rows[level.above].y + rows[level.above].pin_reach(False) - CHANNEL_MARGIN if level.above < len(rows) else None
        need = sum(level.widths) + TRACK_SPACE * max(len(level.widths) - 1, 0)
        if low is None:
            low = high - need
        space = TRACK_SPACE
        if high is not None and len(level.widths) > 1:
            # spread the tracks over the channel to keep inputs and outputs apart
            space = max(TRACK_SPACE, (high - low - sum(level.widths)) / (len(level.widths) - 1))
        level.y = []
        for width in level.widths:
            level.y.append(snap(low + width / 2))
            low += width + space

    drawing = Drawing()

    # stubs
    for level in levels:
        if level.kind != "channel":
            continue
        placed = []
        for stub in sorted(level.stubs, key=lambda pin: pin.high - pin.low):
            row = rows[stub.row]
            stub.y = snap(stub.y + row.y + stub.lift)
            stub.track_y = level.y[level.tracks[_wire(stub)]]
            x = _choose_stub_x(stub, placed)
            if x is None:
                raise PlanError(f"no room for the {stub.net} stub in the channel above row {level.below}")
            stub.x = x
            placed.append(stub)
            half = STUB_WIDTH / 2
            end = VIA / 2 + 0.005
            y1, y2 = sorted((stub.y, stub.track_y))
            drawing.boxes.append(box("M2", x - half, y1 - end, x + half, y2 + end, stub.net))
            if stub.via:
                drawing.boxes.append(square("V1", x, stub.y, net=stub.net))
            drawing.boxes.append(square("V2", x, stub.track_y, net=stub.net))

    # emitter vias on the pads
    for level in levels:
        for pad in level.pads:
            y = level.y[level.tracks[_wire(pad)]]
            middle = (pad.x1 + pad.x2) / 2
            count = max(1, int((pad.x2 - pad.x1 - 0.3) / 0.6))
            for k in range(count):
                x = middle + (k - (count - 1) / 2) * 0.6
                drawing.boxes.append(square("V2", x, y, net=pad.net))

    # tracks
    for level in levels:
        for wire, t in level.tracks.items():
            low, high = level.nets[wire]
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            half = level.widths[t] / 2
            drawing.boxes.append(box("M3", low, level.y[t] - half, high, level.y[t] + half, wire[0]))

    # trunks
    ends = {}
    for net, (x, low, high) in trunks.items():
        heights = [levels[k].y[t] for k in range(low, high + 1) for wire, t in levels[k].tracks.items() if wire[0] == net]
        for height in heights:
            drawing.boxes.append(square("V3", x, height, net=net))
        bottom, top = min(heights) - 0.15, max(heights) + 0.15
        if top - bottom < 1.0:
            bottom, top = (bottom + top) / 2 - 0.5, (bottom + top) / 2 + 0.5
        ends[net] = (x, bottom, top)
        drawing.boxes.append(box("M4", x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top, net))

    # device shapes, placements and well ties
    for row in rows:
        for item in row.items:
            drawing.placements.append(Placement(item.device, item.model, item.x, row.y))
            for shape in item.parts[2]:
                drawing.boxes.append(shape.moved(item.x, row.y))
            if "tie" in item.footprint:
                x1, y1, x2, y2 = item.footprint["tie"]
                x1, x2, y1, y2 = snap(x1 + item.x), snap(x2 + item.x), snap(y1 + row.y), snap(y2 + row.y)
                drawing.ties.append(Tie(x1, y1, x2, y2, "ntap1"))
    for flank in flanks:
        for item in flank.items:
            drawing.placements.append(Placement(item.device, item.model, item.x, item.y))
            for shape in item.parts[2]:
                drawing.boxes.append(shape.moved(item.x, item.y))

    # substrate rails between rows and a frame at both sides
    left = min(row.items[0].x + row.items[0].footprint["extent"][0] for row in rows) - FRAME_GAP
    right = max(row.items[-1].x + row.items[-1].footprint["extent"][2] for row in rows) + FRAME_GAP
    for flank in flanks:
        if flank.keep_out[0] < left - 1e-6 or flank.keep_out[2] > right + 1e-6:
            raise PlanError(f"no room beside rows {flank.low} to {flank.high} for "
                            f"{', '.join(item.device for item in flank.items)}")
    rails, fills, spans = [], [], []
    for r in range(len(rows) + 1):
        lower = rows[r - 1] if r else None
        upper = rows[r] if r < len(rows) else None
        if upper is None and lower.kind != "npn":
            continue
        bands = []
        if lower is not None:
            bands.append((lower.y + lower.top_band[0], lower.y + lower.top_band[1]))
        if upper is not None:
            bands.append((upper.y + upper.bottom_band[0], upper.y + upper.bottom_band[1]))
        if len(bands) == 2 and bands[1][0] < bands[0][1] + 1.0:
            bands = [(min(bands[0][0], bands[1][0]), max(bands[0][1], bands[1][1]))]
        rails += bands
        spans.append((bands[0][0], bands[-1][1]))
        if len(bands) == 2:
            fills.append((bands[0][1] - 0.01, bands[1][0] + 0.01, bands[0][0], bands[1][1]))

    # A tie column beside each flank joins the rail pieces between it and the rows, from the rail below the
    # flank to the rail above, both bands of a filled pair; the rails stop short of the keep-out and abut the column.
    active_holes, metal_holes, columns = [], [], []
    for flank in flanks:
        low, high = flank.keep_out[1], flank.keep_out[3]
        under = [span for span in spans if span[1] <= low + 1e-6]
        over = [span for span in spans if span[0] >= high - 1e-6]
        if not over:
            raise PlanError(f"no rail above {', '.join(item.device for item in flank.items)}")
        column = (*flank.column, max(under)[0] if under else low, min(over)[1])
        columns.append(column)
        active_holes += [flank.keep_out, (column[0], column[2], column[1], column[3])]
        metal_holes.append(flank.keep_out)

    def pieces(x1, x2, y1, y2, holes, least=RAIL):
        crossed = [(hole[0], hole[2]) for hole in holes if hole[1] < y2 - 1e-6 and y1 < hole[3] - 1e-6]
        return _pieces(x1, x2, crossed, least)

    for low, high, implant_low, implant_high in fills:
        for x1, x2 in pieces(left, right, low, high, active_holes):
            drawing.boxes.append(box("ACTIV", x1, low, x2, high))
            drawing.boxes.append(box("PSD", x1 - TIE_IMPLANT, implant_low, x2 + TIE_IMPLANT, implant_high))
    for band in rails:
        for x1, x2 in pieces(left, right, *band, active_holes):
            drawing.ties.append(Tie(snap(x1), snap(band[0]), snap(x2), snap(band[1])))
            drawing.boxes.append(box("PSD", x1 - TIE_IMPLANT, band[0] - TIE_IMPLANT, x2 + TIE_IMPLANT, band[1] + TIE_IMPLANT))
        for x1, x2 in pieces(left - RAIL, right + RAIL, *band, metal_holes):
            drawing.boxes.append(box("M1", x1 + 0.1, band[0] + 0.1, x2 - 0.1, band[1] - 0.1, SUBSTRATE))
    for x1, x2, y1, y2 in columns:
        drawing.ties.append(Tie(snap(x1), snap(y1), snap(x2), snap(y2)))
        drawing.boxes.append(box("PSD", x1 - TIE_IMPLANT, y1 - TIE_IMPLANT, x2 + TIE_IMPLANT, y2 + TIE_IMPLANT))
        drawing.boxes.append(box("M1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, SUBSTRATE))
    bottom, top = min(band[0] for band in rails), max(band[1] for band in rails)
    for x in (left - RAIL, right):
        drawing.ties.append(Tie(snap(x), snap(bottom), snap(x + RAIL), snap(top)))
        drawing.boxes.append(box("PSD", x - TIE_IMPLANT, bottom - TIE_IMPLANT, x + RAIL + TIE_IMPLANT, top + TIE_IMPLANT))
        drawing.boxes.append(box("M1", x + 0.1, bottom + 0.1, x + RAIL - 0.1, top - 0.1, SUBSTRATE))

    # cover each load row and flank with one resistor implant and block
    for row in rows:
        if row.kind != "res":
            continue
        x1 = row.items[0].x + row.items[0].footprint["extent"][0]
        x2 = row.items[-1].x + row.items[-1].footprint["extent"][2]
        y1 = row.y + min(item.footprint["extent"][1] for item in row.items)
        y2 = row.y + max(item.footprint["extent"][3] for item in row.items)
        for layer in ("PSD", "EXTBLOCK"):
            drawing.boxes.append(box(layer, x1, y1, x2, y2))
    for flank in flanks:
        x1 = min(item.x + item.footprint["extent"][0] for item in flank.items)
        x2 = max(item.x + item.footprint["extent"][2] for item in flank.items)
        y1 = min(item.y + item.footprint["extent"][1] for item in flank.items)
        y2 = max(item.y + item.footprint["extent"][3] for item in flank.items)
        for layer in ("PSD", "EXTBLOCK"):
            drawing.boxes.append(box(layer, x1, y1, x2, y2))

    # stack the frame up to Metal4 at every rail
    for x in (left - RAIL / 2, right + RAIL / 2):
        for band in rails:
            middle = (band[0] + band[1]) / 2
            drawing.boxes.append(square("V1", x, middle, net=SUBSTRATE))
            drawing.boxes.append(square("V3", x, middle, net=SUBSTRATE))
            for layer in ("M2", "M3"):
                drawing.boxes.append(box(layer, x - 0.15, middle - 0.25, x + 0.15, middle + 0.25, SUBSTRATE))
            drawing.boxes.append(square("V2", x, middle, net=SUBSTRATE))
        drawing.boxes.append(box("M4", x - 0.15, bottom + 0.1, x + 0.15, top - 0.1, SUBSTRATE))
    ends[SUBSTRATE] = (left - RAIL / 2, bottom + 0.1, top - 0.1)

    # label every port on its Metal4
    for port in ports:
        if port not in ends:
            raise PlanError(f"port {port} reaches no device")
        x, low, high = ends[port]
        drawing.labels.append(Label("M4", port, x, snap((low + high) / 2)))
        drawing.pins.append(box("M4", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high, port))

    drawing.rows = rows
    check_spacing(drawing.boxes)
    return drawing


SPACING = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "V1": 0.22, "V2": 0.22, "V3": 0.22}
WIDE = 0.39


def check_spacing(boxes):
    """Raise on shapes of different nets that touch or come closer than the layer's space."""
    by_layer = {}
    for shape in boxes:
        if shape.net and shape.layer in SPACING:
            by_layer.setdefault(shape.layer, []).append(shape)
    for layer, shapes in by_layer.items():
        shapes.sort(key=lambda shape: shape.x1)
        for i, first in enumerate(shapes):
            for second in shapes[i + 1:]:
                if second.x1 - first.x2 >= 0.25:
                    break
                if first.net == second.net:
                    continue
                wide = max(min(first.x2 - first.x1, first.y2 - first.y1), min(second.x2 - second.x1, second.y2 - second.y1)) > WIDE
                space = 0.24 if wide and layer != "M1" else SPACING[layer]
                dx = max(0.0, second.x1 - first.x2, first.x1 - second.x2)
                dy = max(0.0, second.y1 - first.y2, first.y1 - second.y2)
                if math.hypot(dx, dy) < space - 1e-6:
                    raise PlanError(f"{layer} of {first.net} and {second.net} closer than {space} um near "
                                    f"({first.x1:.3f}, {first.y1:.3f})")


# the latch floorplan

def _block_rows(group, devices):
    """The rows of one match group, each a list of device names."""
    names = {"A": list(group["sides"][0]), "B": list(group["sides"][1]), "D": list(group["dummies"])}
    pattern = arrange(len(names["A"]), len(names["B"]), len(names["D"]))
    rows = []
    for line in pattern:
        rows.append([names[kind].pop(0) for kind in line])
    return rows, pattern


def pull(names, others, devices) -> dict:
    """{device: over its signal nets, the summed share of each net's pins that lie on the other devices}."""
    pins, reach = {}, {}
    for name, device in devices.items():
        for net in set(device["pins"].values()):
            pins[net] = pins.get(net, 0) + 1
            if name in others:
                reach[net] = reach.get(net, 0) + 1
    signals = {name: set(devices[name]["pins"].values()) - set(SUPPLIES) for name in names}
    return {name: sum(reach.get(net, 0) / pins[net] for net in signals[name]) for name in names}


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


def cascode_pairs(arrays, names, devices):
    """Pairs from names of cascodes into the two outputs of the first array: collector on an output, emitter on a signal."""
    if not arrays:
        return []
    _, _, rows, pattern = arrays[0]
    outputs = {"A": set(), "B": set()}
    for row, kinds in zip(rows, pattern):
        for name, kind in zip(row, kinds):
            if kind in outputs:
                outputs[kind].add(devices[name]["pins"]["c"])

    def onto(nets):
        return [name for name in names if devices[name]["pins"]["c"] in nets and devices[name]["pins"]["e"] not in SUPPLIES]

    return list(zip(onto(outputs["A"]), onto(outputs["B"])))


def facing(pairs, rows, devices):
    """Each pair ordered so that its first device lies on the side of its emitter's pins in the placed rows."""
    where = {}
    for row in rows:
        place_row(row)
        for item in row.items:
            for net in set(item.pins.values()) - set(SUPPLIES):
                where.setdefault(net, []).append(item.x)

    def side(name):
        found = where.get(devices[name]["pins"]["e"])
        return statistics.mean(found) if found else 0.0

    return [(first, second) if side(first) <= side(second) else (second, first) for first, second in pairs]


def around_middle(names, pairs):
    """A row of names with each pair mirrored about its middle, the first of a pair on the left, the first pair innermost."""
    names = list(names)
    centre = [names.pop(len(names) // 2)] if len(names) % 2 else []
    half = len(names) // 2
    return names[:half] + [first for first, _ in reversed(pairs)] + centre + [second for _, second in pairs] + names[half:]


def latch_rows(cell: dict, footprints: dict):
    """Rows from the bottom: MOS arrays, tails and switches, loose npn13G2, the master's arrays, loads, the slave's.

    Loose resistors stand beside the bottom rows, or else take a row after the loads.
    """
    devices = {device["name"]: device for device in cell["devices"]}
    unknown = [name for name in devices if devices[name]["model"] not in PARTS]
    if unknown:
        raise PlanError(f"no layout for the models of {', '.join(unknown)}")
    if cell.get("instances"):
        raise PlanError("the latch generator draws devices only, not subcell instances")
    grouped, blocks = set(), []
    for group in cell.get("match_groups", []):
        rows, pattern = _block_rows(group, devices)
        models = {devices[name]["model"] for row in rows for name in row}
        if len(models) != 1:
            raise PlanError(f"match group {group['name']} mixes {', '.join(sorted(models))}")
        blocks.append((group["name"], models.pop(), rows, pattern))
        grouped.update(name for row in rows for name in row)

    def item(name):
        device = devices[name]
        return Item(name, device["model"], footprints[name], dict(device["pins"]))

    def loose(kind):
        return [name for name in devices if name not in grouped and KINDS[devices[name]["model"]] == kind]

    def extent_size(name):
        extent = footprints[name]["extent"]
        return extent[2] - extent[0], extent[3] - extent[1]

    # the widest array row, loose device or row of loose npn13G2 sets the width of the cell
    widths = [Row(KINDS[model], [item(each) for each in rows[0]]).width
              for _, model, rows, _ in blocks if len(rows) > 1]
    widths += [extent_size(name)[0] for name in loose("mos")]
    if loose("npn"):
        widths.append(Row("npn", [item(name) for name in loose("npn")[:ROW_LIMIT]]).width)
    widest = max(widths)

    # the MOS arrays, then the master's arrays, the loads and the slave's, so both latches keep their outputs short
    stages = [[block for block in blocks if block[1] in ("sg13_hv_nmos", "sg13_hv_pmos")],
              [block for block in blocks if block[1] == "npn13G2" and not block[0].startswith("slave")],
              [block for block in blocks if block[1] == "rppd"],
              [block for block in blocks if block[1] == "npn13G2" and block[0].startswith("slave")]]
    found = []
    for stage in stages:
        pending = None
        for name, model, rows, _ in stage:
            kind = KINDS[model]
            if len(rows) > 1:
                for line in rows:
                    found.append(Row(kind, [item(each) for each in line], groups=[name], block=name))
                pending = None
                continue
            line = [item(each) for each in rows[0]]
            if pending is not None and pending.kind == kind and Row(kind, pending.items + line).width <= widest + 1e-6:
                pending.items += line
                pending.groups.append(name)
                continue
            pending = Row(kind, line, groups=[name])
            found.append(pending)

        if stage is stages[0]:
            # pack loose MOS devices, the rows most wired to the loose npn13G2 on top
            names, above = loose("mos"), loose("npn")
            toward = pull(names, above, devices)
            packed = pack_rows({name: extent_size(name) for name in names}, widest, MOS_GAP)
            for line in sorted(packed, key=lambda line: statistics.mean(toward[name] for name in line)):
                found.append(Row("mos", [item(name) for name in sorted(line, key=names.index)]))

            # Stack the loose npn13G2 above: those with a signal on their emitters first, the most wired to the MOS
            # rows lowest so that clock pairs sit over tails, then those with their emitters on a supply.
            pairs = cascode_pairs(stages[1], above, devices)
            paired = {name for pair in pairs for name in pair}
            toward = pull(above, names, devices)
            above = sorted((name for name in above if name not in paired), key=lambda name: -toward[name])
            busy = [name for name in above if devices[name]["pins"]["e"] not in SUPPLIES]
            quiet = [name for name in above if name not in busy]
            lines = [busy[start:start + ROW_LIMIT] for start in range(0, len(busy), ROW_LIMIT)]

            # Cascodes into the master's outputs take the middle of a row of their own over the busy rows, beside
            # quiet devices. Both outputs then reach down to that row on mirrored trunks, clear of the clock
            # row's collectors, and the cascodes' emitters take the short way down to their switches.
            if pairs:
                beside = quiet[:max(ROW_LIMIT - len(paired), 0)]
                quiet = quiet[len(beside):]
                lines.append(around_middle(beside, facing(pairs, [row for row in found if row.kind == "mos"], devices)))
            lines += [quiet[start:start + ROW_LIMIT] for start in range(0, len(quiet), ROW_LIMIT)]
            found += [Row("npn", [item(name) for name in line]) for line in lines]

        # Loose resistors stand beside the bottom rows where those leave room, rather than in a row of their own
        # across the cell, which would lengthen every net that passes it.
        if stage is stages[2] and loose("res"):
            resistors = [item(name) for name in loose("res")]
            if found and room_beside(found[0], widest, resistors):
                found[0].beside = [stand_up(each) for each in resistors]
            else:
                found.append(Row("res", resistors))
    return found


def stand_up(item):
    """A resistor with its supply end at the bottom and its signal end at the top, nearer the channel above.

    An rppd is symmetric, so this swaps only which net meets which end.
    """
    pins = item.pins
    if pins["1"] in SUPPLIES and pins["2"] not in SUPPLIES:
        pins["1"], pins["2"] = pins["2"], pins["1"]
    return item


def output_pairs(cell: dict):
    """Pairs of the nets on the collectors of the two sides of each npn13G2 match group, each net in one pair."""
    devices = {device["name"]: device for device in cell["devices"]}
    found = []
    for group in cell.get("match_groups", []):
        nets = []
        for side in group["sides"]:
            collectors = {devices[name]["pins"].get("c") for name in side}
            nets.append(collectors.pop() if len(collectors) == 1 else None)
        if None in nets or nets[0] == nets[1] or set(nets) & set(SUPPLIES):
            continue
        if not any(set(nets) & set(pair) for pair in found):
            found.append(tuple(nets))
    return found

# Latch floorplan and wiring

import math
import statistics
from dataclasses import dataclass, field

GRID = 0.005
SUBSTRATE = "VSS"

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
MOS_GAP = 1.5
RES_GAP = 0.0
FRAME_GAP = 0.8
ROW_LIMIT = 9
WIDEST_ARRAY = 13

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
    """A contacted substrate strip, drawn as a ptap1."""
    x1: float
    y1: float
    x2: float
    y2: float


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


def mos_parts(item):
    """Gate strap, drain bar and source straps or bar of a multi-finger sg13_hv_nmos."""
    fp, pins = item.footprint, item.pins
    if pins["b"] != SUBSTRATE:
        raise PlanError(f"{item.device}: its body is on {pins['b']}; an sg13_hv_nmos here sits in the substrate, {SUBSTRATE}")
    active = fp["active"]
    top = active[3]
    stripes = sorted(fp["M1"], key=lambda found: found[0])
    fingers = sorted(fp["poly"], key=lambda found: found[0])
    shapes = []

    # strap the gates above the channel
    strap_low = max(finger[3] for finger in fingers)
    shapes.append(box("POLY", fingers[0][0], strap_low, fingers[-1][2], strap_low + 0.34, pins["g"]))
    contact_y = strap_low + 0.17
    for finger in fingers:
        middle = (finger[0] + finger[2]) / 2
        shapes.append(square("CONT", middle, contact_y, 0.16, pins["g"]))
    gate_bar = box("M1", fingers[0][0], contact_y - 0.13, fingers[-1][2], contact_y + 0.13, pins["g"])
    shapes.append(gate_bar)

    middle = (active[0] + active[2]) / 2
    stubs = [Stub(pins["g"], gate_bar.x1 + 0.2, gate_bar.x2 - 0.2, contact_y, True, True, middle - 1.0)]

    # join the drains on Metal2
    drain_bar = _stripe_bar(shapes, stripes[1::2], top - 0.35, pins["d"])
    stubs.append(Stub(pins["d"], drain_bar.x1 + 0.2, drain_bar.x2 - 0.2, top - 0.35, True, False, middle + 1.0))

    # run grounded sources down to the rail, or join them on Metal2
    if pins["s"] == SUBSTRATE:
        for stripe in stripes[0::2]:
            shapes.append(box("M1", stripe[0], fp["extent"][1] - MOS_CLEAR - RAIL / 2, stripe[2], stripe[1] + 0.3, SUBSTRATE))
        return stubs, [], shapes
    if top - active[1] < 1.2:
        raise PlanError(f"{item.device}: fingers under 1.2 um leave no room for a source bar beside the drain bar")
    source_bar = _stripe_bar(shapes, stripes[0::2], active[1] + 0.35, pins["s"])
    stubs.append(Stub(pins["s"], source_bar.x1 + 0.2, source_bar.x2 - 0.2, active[1] + 0.35, False, False, middle))
    return stubs, [], shapes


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


PARTS = {"npn13G2": npn_parts, "sg13_hv_nmos": mos_parts, "rppd": res_parts}


# rows

@dataclass
class Row:
    kind: str
    items: list
    y: float = 0.0
    groups: list = field(default_factory=list)
    block: str = ""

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


def floorplan(rows: list, supplies=("VDD", SUBSTRATE), ports=()) -> Drawing:
    """Wire placed rows: stubs to M3 tracks, M4 trunks between levels, substrate rails, labels."""
    for row in rows:
        place_row(row)
        for item in row.items:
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

    # choose a trunk for each net with two or more wires
    spans = {}
    xs = {}
    for level in levels:
        for pin in level.stubs + level.pads:
            spans.setdefault(pin.net, set()).add((level.index, _side(pin)))
            xs.setdefault(pin.net, []).append(pin.prefer if isinstance(pin, Stub) else (pin.x1 + pin.x2) / 2)
    trunks = {}
    taken = []
    for net in sorted(spans, key=lambda name: (-len(spans[name]), name)):
        if len(spans[net]) < 2 and net not in ports:
            continue
        low, high = min(index for index, _ in spans[net]), max(index for index, _ in spans[net])
        want = statistics.median(xs[net])
        slots = sorted((round(want / TRUNK_PITCH) + k for k in range(-60, 61)), key=lambda slot: abs(slot * TRUNK_PITCH - want))
        for slot in slots:
            if not any(s == slot and lo <= high and low <= hi for s, lo, hi in taken):
                taken.append((slot, low, high))
                trunks[net] = (snap(slot * TRUNK_PITCH), low, high)
                break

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
            stub.y = snap(stub.y + row.y)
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

    # device shapes and placements
    for row in rows:
        for item in row.items:
            drawing.placements.append(Placement(item.device, item.model, item.x, row.y))
            for shape in item.parts[2]:
                drawing.boxes.append(shape.moved(item.x, row.y))

    # substrate rails between rows and a frame at both sides
    left = min(row.items[0].x + row.items[0].footprint["extent"][0] for row in rows) - FRAME_GAP
    right = max(row.items[-1].x + row.items[-1].footprint["extent"][2] for row in rows) + FRAME_GAP
    rails = []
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
        if len(bands) == 2:
            drawing.boxes.append(box("ACTIV", left, bands[0][1] - 0.01, right, bands[1][0] + 0.01))
            drawing.boxes.append(box("PSD", left - TIE_IMPLANT, bands[0][0], right + TIE_IMPLANT, bands[1][1]))
    for band in rails:
        drawing.ties.append(Tie(snap(left), snap(band[0]), snap(right), snap(band[1])))
        drawing.boxes.append(box("PSD", left - TIE_IMPLANT, band[0] - TIE_IMPLANT, right + TIE_IMPLANT, band[1] + TIE_IMPLANT))
        drawing.boxes.append(box("M1", left - RAIL + 0.1, band[0] + 0.1, right + RAIL - 0.1, band[1] - 0.1, SUBSTRATE))
    bottom, top = min(band[0] for band in rails), max(band[1] for band in rails)
    for x in (left - RAIL, right):
        drawing.ties.append(Tie(snap(x), snap(bottom), snap(x + RAIL), snap(top)))
        drawing.boxes.append(box("PSD", x - TIE_IMPLANT, bottom - TIE_IMPLANT, x + RAIL + TIE_IMPLANT, top + TIE_IMPLANT))
        drawing.boxes.append(box("M1", x + 0.1, bottom + 0.1, x + RAIL - 0.1, top - 0.1, SUBSTRATE))

    # cover each load row with one resistor implant and block
    for row in rows:
        if row.kind != "res":
            continue
        x1 = row.items[0].x + row.items[0].footprint["extent"][0]
        x2 = row.items[-1].x + row.items[-1].footprint["extent"][2]
        y1 = row.y + min(item.footprint["extent"][1] for item in row.items)
        y2 = row.y + max(item.footprint["extent"][3] for item in row.items)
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


def latch_rows(cell: dict, footprints: dict):
    """Rows from the bottom: tails, loose npn13G2, the master's arrays, loads, the slave's arrays."""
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

    def loose(model):
        return [name for name in devices if name not in grouped and devices[name]["model"] == model]

    found = []

    # tails and other loose MOS devices
    for start in range(0, len(loose("sg13_hv_nmos")), 4):
        found.append(Row("mos", [item(name) for name in loose("sg13_hv_nmos")[start:start + 4]]))

    # loose npn13G2 such as the clock pairs
    names = loose("npn13G2")
    for start in range(0, len(names), ROW_LIMIT):
        found.append(Row("npn", [item(name) for name in names[start:start + ROW_LIMIT]]))

    # the master's arrays, then the loads, then the slave's, so both latches keep their outputs short
    kinds = {"npn13G2": "npn", "rppd": "res"}
    stages = [[block for block in blocks if block[1] == "npn13G2" and not block[0].startswith("slave")],
              [block for block in blocks if block[1] == "rppd"],
              [block for block in blocks if block[1] == "npn13G2" and block[0].startswith("slave")]]
    widest = max([row.width for row in found] +
                 [Row(kinds[model], [item(each) for each in rows[0]]).width for _, model, rows, _ in blocks if len(rows) > 1])
    for stage in stages:
        pending = None
        for name, model, rows, _ in stage:
            kind = kinds[model]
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
        if stage is stages[1] and loose("rppd"):
            found.append(Row("res", [item(name) for name in loose("rppd")]))
    return found

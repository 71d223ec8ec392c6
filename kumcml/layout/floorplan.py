# Floorplan and routing

import math
import statistics
from dataclasses import dataclass, field

from geometry import (BAND_OFFSETS, BAND_WIDTH, CHANNEL_MARGIN, FRAME_GAP, GRID, M2_AREA, RAIL, RES_CLEAR,
                      STUB_SPACE, STUB_WIDTH, SUBSTRATE, SUPPLIES, TIE_IMPLANT, TRACK_SPACE, TRACK_WIDTH, TRUNK_PITCH,
                      TRUNK_WIDTH, VIA,
                      Drawing, Label, Placement, PlanError, Tie, box, check_spacing, snap, square)
from row import PARTS, Pad, Stub, place_row, stand_beside

PAIR_SLOTS = 2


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

            # lengthen a stub whose pin lies at its track's height to Metal2's least area (M2.d)
            short = M2_AREA / STUB_WIDTH - (y2 - y1 + 2 * end)
            if short > 0:
                y1, y2 = snap(y1 - short / 2 - GRID), snap(y2 + short / 2 + GRID)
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

# Latch row plan

import statistics

from centroid import ROW_LIMIT, block_rows
from geometry import MOS_GAP, SUPPLIES, PlanError
from row import KINDS, PARTS, Item, Row, pack_rows, place_row, room_beside, stand_up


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


def latch_rows(cell: dict, footprints: dict, flank: bool = True):
    """Rows from the bottom: MOS arrays, tails and switches, loose npn13G2, the master's arrays, loads, the slave's.

    Loose resistors stand beside the bottom rows, or else (or when flank is false) take a row after the loads.
    """
    devices = {device["name"]: device for device in cell["devices"]}
    unknown = [name for name in devices if devices[name]["model"] not in PARTS]
    if unknown:
        raise PlanError(f"no layout for the models of {', '.join(unknown)}")
    if cell.get("instances"):
        raise PlanError("the latch generator draws devices only, not subcell instances")
    grouped, blocks = set(), []
    for group in cell.get("match_groups", []):
        rows, pattern = block_rows(group, devices)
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
            if flank and found and room_beside(found[0], widest, resistors):
                found[0].beside = [stand_up(each) for each in resistors]
            else:
                found.append(Row("res", resistors))
    return found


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

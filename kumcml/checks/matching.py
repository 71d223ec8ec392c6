# Layout matching check

import json
import sys
from pathlib import Path

import klayout.db as db

CENTROID_LIMIT = 0.1
ROW_TOLERANCE = 0.01
NAME_KEY = 1
LISTED = 10

# Positions come from a 1 nm database grid, so an offset of exactly the limit may carry float noise.
ROUNDING = 1e-6


class MatchingError(ValueError):
    pass


def read_cell(folder: Path) -> dict:
    """The parsed cell.json of a sized cell, with its match groups checked for shape."""
    path = Path(folder) / "cell.json"
    try:
        cell = json.loads(path.read_text())
        devices = {device["name"] for device in cell["devices"]}
        name = cell["name"]
        groups = cell["match_groups"]
        if not groups:
            raise MatchingError(f"{path} names no match group, so there is nothing to check")
        for group in groups:
            sides = group["sides"]
            if len(sides) != 2 or not all(sides):
                raise MatchingError(f"match group {group['name']} does not have two sides with devices")
            unknown = [device for device in sides[0] + sides[1] + group["dummies"] if device not in devices]
            if unknown:
                raise MatchingError(f"match group {group['name']} names {', '.join(unknown)}, not devices of the cell")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MatchingError(f"{path} cannot be read: {error}") from None
    except KeyError as error:
        raise MatchingError(f"{path} is not a sized cell: no field {error}") from None
    except TypeError as error:
        raise MatchingError(f"{path} is not a sized cell: {error}") from None
    if not isinstance(name, str) or not name:
        raise MatchingError(f"{path} gives no cell name")
    return cell


def positions(path: Path, name: str) -> dict:
    """{device: (x, y)} in um, the centres of the named instances of the top cell."""
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read").replace(f": {path}", "")
        raise MatchingError(f"{path} cannot be read: {reason}") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [name]:
        raise MatchingError(f"{path} has top cells {', '.join(tops) or 'none'}, not the single top cell {name}")

    where = {}
    for instance in layout.cell(name).each_inst():
        device = instance.property(NAME_KEY)
        if device is None:
            continue
        if str(device) in where:
            raise MatchingError(f"{path} places {device} twice")
        centre = instance.dbbox().center()
        where[str(device)] = (centre.x, centre.y)
    return where


def counted(number, word) -> str:
    return f"{number} {word}" + ("s" if number != 1 else "")


def point(xy) -> str:
    x, y = (round(value, 3) + 0.0 for value in xy)
    return f"({x:.3f}, {y:.3f})"


def rows_of(names, where) -> list:
    """The devices as rows from the bottom, each ordered left to right."""
    rows = []
    for name in sorted(names, key=lambda each: where[each][1]):
        if rows and abs(where[name][1] - where[rows[-1][0]][1]) <= ROW_TOLERANCE:
            rows[-1].append(name)
        else:
            rows.append([name])
    return [sorted(row, key=lambda each: where[each][0]) for row in rows]


def check_group(group: dict, where: dict):
    """The summary line and the faults of one match group."""
    sides = group["sides"]
    dummies = group["dummies"]
    missing = [name for name in sides[0] + sides[1] + dummies if name not in where]
    if missing:
        more = f" and {len(missing) - LISTED} more" if len(missing) > LISTED else ""
        return "not placed", [f"missing from the layout: {', '.join(missing[:LISTED])}{more}"]
    faults = []

    # compare the side centroids, axis by axis
    centres = [(sum(where[name][0] for name in side) / len(side), sum(where[name][1] for name in side) / len(side))
               for side in sides]
    dx = centres[1][0] - centres[0][0]
    dy = centres[1][1] - centres[0][1]
    for axis, offset in (("x", dx), ("y", dy)):
        if abs(offset) > CENTROID_LIMIT + ROUNDING:
            faults.append(f"centroids {abs(offset):.3f} um apart in {axis}, more than {CENTROID_LIMIT} um")

    # look for a dummy at each end of every row
    rows = rows_of(sides[0] + sides[1] + dummies, where)
    for row in rows:
        ends = [row[0], row[-1]]
        bare = [end for end in dict.fromkeys(ends) if end not in dummies]
        if bare:
            faults.append(f"row at y = {where[row[0]][1]:.3f} um ends in {', '.join(bare)}, not a dummy")

    summary = f"A {point(centres[0])}, B {point(centres[1])}, offset {point((dx, dy))} um, {counted(len(rows), 'row')}"
    return summary, faults


def faults(cell: dict, where: dict) -> list:
    """Every fault of the cell's match groups, each led by the group's name."""
    found = []
    for group in cell["match_groups"]:
        found += [f"{group['name']}: {fault}" for fault in check_group(group, where)[1]]
    return found


def main(folders) -> int:
    if not folders:
        print("kumcml: error: check layout needs the folder of at least one sized cell", file=sys.stderr)
        return 2

    # read every cell before checking any
    cells = []
    for folder in map(Path, folders):
        if not (folder / "cell.json").is_file():
            print(f"kumcml: error: {folder} holds no cell.json", file=sys.stderr)
            return 2
        try:
            cells.append((folder, read_cell(folder)))
        except MatchingError as error:
            print(f"kumcml: error: {error}", file=sys.stderr)
            return 2

    # check each group of each cell
    checked = failed = 0
    for folder, cell in cells:
        name = cell["name"]
        try:
            where = positions(folder / f"{name}.gds", name)
        except MatchingError as error:
            where, layout_fault = None, str(error)
        for group in cell["match_groups"]:
            checked += 1
            if where is None:
                summary, group_faults = "not checked", [layout_fault]
            else:
                summary, group_faults = check_group(group, where)
            verdict = "FAIL: " + "; ".join(group_faults) if group_faults else "OK"
            print(f"{name} {group['name']}: {summary}: {verdict}")
            failed += bool(group_faults)

    if failed:
        print(f"layout matching: FAIL, {failed} of {counted(checked, 'match group')} in {counted(len(cells), 'cell')}")
        return 1
    print(f"layout matching: PASS, {counted(checked, 'match group')} in {counted(len(cells), 'cell')}")
    return 0

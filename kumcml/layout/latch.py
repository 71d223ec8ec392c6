# Latch comparator layout

import json
import sys
from pathlib import Path

import klayout.db as db

# import the planner by path, so that KLayout's Python never loads the package and its dependencies
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plan  # noqa: E402

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
LAYERS = {"ACTIV": (1, 0), "POLY": (5, 0), "CONT": (6, 0), "M1": (8, 0), "PSD": (14, 0), "NWELL": (31, 0),
          "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "EXTBLOCK": (111, 0)}
TEXTS = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25)}
PINS = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2)}
BOUNDARY = (189, 0)
NAME_KEY = 1


class LayoutError(RuntimeError):
    pass


def microns(value: float) -> str:
    return f"{value * 1e6:.6g}u"


def pcell_params(device: dict) -> dict:
    params = device["params"]
    if device["model"] == "npn13G2":
        return {"Nx": int(params["Nx"])}
    if device["model"] == "rppd":
        return {"w": microns(params["w"]), "l": microns(params["l"])}
    if int(params.get("m", 1)) != 1:
        raise LayoutError(f"{device['name']}: m = {params['m']} is drawn as separate devices, not a multiplier")
    return {"w": microns(params["w"]), "l": microns(params["l"]), "ng": int(params["ng"])}


def _boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            continue
        found.append(tuple(round(value, 3) for value in _coords(shape.dbbox())))
    return found


def _coords(dbox):
    return dbox.left, dbox.bottom, dbox.right, dbox.top


def measure(layout, cell, model) -> dict:
    """The shapes of a PCell variant that the floorplan needs, in um."""
    found = {}
    if model == "npn13G2":
        ring = max(_boxes(layout, cell, (1, 0)), key=lambda each: (each[2] - each[0]) * (each[3] - each[1]))
        strips = _boxes(layout, cell, (8, 2))
        found["ring"] = found["extent"] = ring
        found["M1pin"] = strips
        found["M2"] = _boxes(layout, cell, (10, 0))
        found["M1emitter"] = [each for each in _boxes(layout, cell, (8, 0)) if each not in strips]
    elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        found["extent"] = _boxes(layout, cell, (44, 0))[0]
        found["active"] = max(_boxes(layout, cell, (1, 0)), key=lambda each: (each[2] - each[0]) * (each[3] - each[1]))
        found["M1"] = _boxes(layout, cell, (8, 0))
        found["poly"] = _boxes(layout, cell, (5, 0))
        if model == "sg13_hv_pmos":
            # widen the footprint by the well tie beside the device
            found["well"] = _boxes(layout, cell, (31, 0))[0]
            found["tie"], found["nwell"] = plan.well_tie(found)
            outline = db.DBox(*found["extent"]) + db.DBox(*found["nwell"])
            found["extent"] = tuple(round(value, 3) for value in _coords(outline))
    else:
        outline = db.DBox()
        for layer in ((111, 0), (14, 0), (28, 0)):
            for each in _boxes(layout, cell, layer):
                outline += db.DBox(*each)
        found["extent"] = tuple(round(value, 3) for value in _coords(outline))
        found["M1pin"] = _boxes(layout, cell, (8, 2))
    if model in ("npn13G2", "rppd") and len(found["M1pin"]) != 2:
        raise LayoutError(f"the {model} PCell has {len(found['M1pin'])} Metal1 pins, not 2")
    return found


def latch_cell(layout: db.Layout, sized: dict) -> db.Cell:
    """Draw the sized latch as a top cell with PCell devices, wiring, substrate ties and port labels."""
    if db.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise LayoutError(f"the {LIBRARY} PCell library is not loaded; run under klayout with KLAYOUT_PATH set to the kit")

    # make one PCell variant for each size
    variants, footprints = {}, {}
    for device in sized["devices"]:
        model = device["model"]
        if model not in PCELLS:
            raise LayoutError(f"{device['name']}: no PCell for {model}")
        params = pcell_params(device)
        key = (model, tuple(sorted(params.items())))
        if key not in variants:
            variant = layout.create_cell(PCELLS[model], LIBRARY, params)
            if variant is None:
                raise LayoutError(f"{LIBRARY} gave no {PCELLS[model]} for {params}")
            variants[key] = (variant, measure(layout, variant, model))
        footprints[device["name"]] = variants[key][1]
    chosen = {device["name"]: variants[(device["model"], tuple(sorted(pcell_params(device).items())))][0]
              for device in sized["devices"]}

    # plan rows and wiring
    ports = [port["name"] for port in sized["ports"]]
    try:
        drawing = plan.floorplan(plan.latch_rows(sized, footprints), ports=ports, pairs=plan.output_pairs(sized))
    except plan.PlanError as error:
        # loose resistors beside the bottom row can reach up beside a wider row; they then take a row of their own
        if "no room beside" not in str(error):
            raise
        drawing = plan.floorplan(plan.latch_rows(sized, footprints, flank=False), ports=ports,
                                 pairs=plan.output_pairs(sized))

    top = layout.create_cell(sized["name"])

    # place the devices, each named by a property
    for placement in drawing.placements:
        variant = chosen[placement.device]
        instance = top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(placement.x, placement.y)))
        instance.set_property(NAME_KEY, placement.device)

    # substrate and well ties
    ties = {}
    for tie in drawing.ties:
        params = {"w": f"{tie.x2 - tie.x1:.3f}u", "l": f"{tie.y2 - tie.y1:.3f}u"}
        key = (tie.pcell, *params.values())
        if key not in ties:
            ties[key] = layout.create_cell(tie.pcell, LIBRARY, params)
        top.insert(db.DCellInstArray(ties[key].cell_index(), db.DTrans(tie.x1, tie.y1)))

    # wiring
    for shape in drawing.boxes:
        top.shapes(layout.layer(*LAYERS[shape.layer])).insert(db.DBox(shape.x1, shape.y1, shape.x2, shape.y2))

    # port labels over pin shapes
    for pin in drawing.pins:
        top.shapes(layout.layer(*PINS[pin.layer])).insert(db.DBox(pin.x1, pin.y1, pin.x2, pin.y2))
    for label in drawing.labels:
        top.shapes(layout.layer(*TEXTS[label.layer])).insert(db.DText(label.text, db.DTrans(label.x, label.y)))

    # outline the cell for the level above
    top.shapes(layout.layer(*BOUNDARY)).insert(top.dbbox())
    return top


def centroids(top: db.Cell, sized: dict) -> dict:
    """{group: (A centroid, B centroid, distance)} in um, from the named instances of the cell."""
    where = {}
    for instance in top.each_inst():
        name = instance.property(NAME_KEY)
        if name is not None:
            where[str(name)] = instance.dbbox().center()
    found = {}
    for group in sized.get("match_groups", []):
        centres = []
        for side in group["sides"]:
            points = [where[name] for name in side]
            centres.append((sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points)))
        distance = ((centres[0][0] - centres[1][0]) ** 2 + (centres[0][1] - centres[1][1]) ** 2) ** 0.5
        found[group["name"]] = (centres[0], centres[1], distance)
    return found


def main(source: str, target: str) -> Path:
    sized = json.loads(Path(source).read_text())
    print(f"layout: drawing {sized['name']} from {source}")
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    top = latch_cell(layout, sized)

    # report the matching
    for name, (first, second, distance) in centroids(top, sized).items():
        print(f"layout: {name} centroids ({first[0]:.3f}, {first[1]:.3f}) and ({second[0]:.3f}, {second[1]:.3f}), "
              f"{distance:.3f} um apart")

    size = top.dbbox()
    print(f"layout: {sized['name']} is {size.width():.2f} x {size.height():.2f} um")
    path = Path(target)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(partial), options)
    partial.replace(path)
    print(f"layout: wrote {path}")
    return path


if __name__ == "__main__" and "cell" in globals() and "gds" in globals():
    try:
        main(globals()["cell"], globals()["gds"])
    except (plan.PlanError, LayoutError, OSError, KeyError, ValueError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        sys.exit(1)

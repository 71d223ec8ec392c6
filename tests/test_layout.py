# Latch layout tests

import json
import shutil
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from kumcml.layout import LayoutError, PlanError, arrange, dummies_needed, emit_gds
from kumcml.layout.plan import box, centroid_offset, check_spacing

CASES = Path(__file__).resolve().parent / "cases"
NAME_KEY = 1
METALS = (8, 10, 30, 50, 67)
TEXT_TYPES = (0, 2, 25)
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "sg13_hv_nmos": "nmosHV"}


def _case_folder(tmp_path_factory, name):
    folder = tmp_path_factory.mktemp(name)
    shutil.copy(CASES / f"{name}.cell.json", folder / "cell.json")
    return folder


@pytest.fixture(scope="module", params=["cmp_thr", "cmp_zero"])
def built(request, tmp_path_factory):
    folder = _case_folder(tmp_path_factory, request.param)
    print(f"drawing {request.param} with klayout")
    path = emit_gds(folder)
    layout = db.Layout()
    layout.read(str(path))
    sized = json.loads((folder / "cell.json").read_text())
    return sized, layout


def _top(sized, layout):
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == [sized["name"]], f"top cells {tops}"
    return layout.cell(sized["name"])


def _named_instances(top):
    found = defaultdict(list)
    for instance in top.each_inst():
        name = instance.property(NAME_KEY)
        if name is not None:
            found[str(name)].append(instance)
    return found


def _rows(names, instances):
    """The devices of one group as rows from the bottom, each ordered left to right."""
    rows = defaultdict(list)
    for name in names:
        centre = instances[name][0].dbbox().center()
        rows[round(centre.y, 2)].append((centre.x, name))
    return [[name for _, name in sorted(row)] for _, row in sorted(rows.items())]


# drawn cells

def test_every_port_is_labelled_on_its_metal(built):
    sized, layout = built
    top = _top(sized, layout)
    labels = {}
    for metal in METALS:
        for datatype in TEXT_TYPES:
            index = layout.find_layer(metal, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.setdefault(shape.text_string, []).append((metal, shape.text_dpos))
    for port in sized["ports"]:
        name = port["name"]
        print(f"checking the label of {name}")
        assert name in labels, f"no label {name} on a metal layer of the top cell"
        on_metal = False
        for metal, point in labels[name]:
            drawn = db.Region(top.begin_shapes_rec(layout.layer(metal, 0)))
            probe = db.Region(db.Box(point.to_itype(layout.dbu), point.to_itype(layout.dbu)).enlarged(1))
            on_metal = on_metal or not (drawn & probe).is_empty()
        assert on_metal, f"the label {name} lies on no drawn shape of its metal"


def test_every_device_is_one_named_pcell_instance(built):
    sized, layout = built
    instances = _named_instances(_top(sized, layout))
    wanted = {device["name"]: device["model"] for device in sized["devices"]}
    print(f"checking {len(wanted)} named instances")
    assert set(instances) == set(wanted)
    for name, model in wanted.items():
        assert len(instances[name]) == 1, f"{name} is placed {len(instances[name])} times"
        cell = layout.cell(instances[name][0].cell_index)
        assert cell.name.startswith(PCELLS[model]), f"{name} is drawn as {cell.name}, not {PCELLS[model]}"


def test_every_row_of_a_match_group_starts_and_ends_with_a_dummy(built):
    sized, layout = built
    instances = _named_instances(_top(sized, layout))
    for group in sized["match_groups"]:
        members = [*group["sides"][0], *group["sides"][1], *group["dummies"]]
        rows = _rows(members, instances)
        print(f"checking {group['name']}: {len(rows)} rows")
        for row in rows:
            assert row[0] in group["dummies"] and row[-1] in group["dummies"], f"{group['name']} row {row}"


def test_match_groups_share_their_centroid(built):
    sized, layout = built
    instances = _named_instances(_top(sized, layout))
    for group in sized["match_groups"]:
        centres = []
        for side in group["sides"]:
            points = [instances[name][0].dbbox().center() for name in side]
            centres.append(db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points)))
        distance = centres[0].distance(centres[1])
        print(f"checking {group['name']}: centroids {distance:.3f} um apart")
        assert distance < 0.1


def test_substrate_is_tied(built):
    sized, layout = built
    top = _top(sized, layout)
    ties = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith("ptap1")]
    print(f"checking {len(ties)} substrate ties")
    assert ties


# emitter failures

def test_emit_gds_without_a_sized_cell_fails(tmp_path):
    with pytest.raises(LayoutError, match="no sized cell"):
        emit_gds(tmp_path)


def test_emit_gds_without_klayout_fails(tmp_path_factory, monkeypatch):
    folder = _case_folder(tmp_path_factory, "cmp_zero")
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(LayoutError, match="klayout is not on PATH"):
        emit_gds(folder)


def test_emit_gds_reports_a_failed_run(tmp_path_factory):
    folder = _case_folder(tmp_path_factory, "cmp_zero")
    sized = json.loads((folder / "cell.json").read_text())
    group = next(group for group in sized["match_groups"] if group["name"] == "master_sense")
    dropped = group["dummies"].pop()
    sized["devices"] = [device for device in sized["devices"] if device["name"] != dropped]
    (folder / "cell.json").write_text(json.dumps(sized))
    (folder / f"{sized['name']}.gds").write_text("stale")
    print(f"drawing cmp_zero without {dropped}")
    with pytest.raises(LayoutError, match="dummies"):
        emit_gds(folder)
    assert not (folder / f"{sized['name']}.gds").exists()


# arrays

@pytest.mark.parametrize("count_a, count_b, dummies", [(3, 28, 14), (6, 6, 4), (2, 2, 2), (4, 26, 10)])
def test_arrays_are_point_symmetric_between_dummies(count_a, count_b, dummies):
    rows = arrange(count_a, count_b, dummies)
    kinds = [kind for row in rows for kind in row]
    assert kinds.count("A") == count_a and kinds.count("B") == count_b and kinds.count("D") == dummies
    assert all(row[0] == row[-1] == "D" for row in rows)
    assert centroid_offset(rows) < 1e-9


def test_dummy_counts():
    assert dummies_needed(3, 28) == 14
    assert dummies_needed(6, 6) == 4
    assert dummies_needed(2, 2) == 2


def test_two_odd_sides_have_no_array():
    with pytest.raises(PlanError, match="odd"):
        dummies_needed(3, 27)
    with pytest.raises(PlanError, match="dummies"):
        arrange(3, 28, 2)


def test_spacing_check_catches_nets_too_close():
    check_spacing([box("M3", 0, 0, 1, 0.3, "MN"), box("M3", 0, 0.51, 1, 0.81, "MP")])
    with pytest.raises(PlanError, match="MN and MP"):
        check_spacing([box("M3", 0, 0, 1, 0.3, "MN"), box("M3", 0, 0.45, 1, 0.75, "MP")])

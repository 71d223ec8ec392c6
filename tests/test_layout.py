# Latch layout tests

import json
import shutil
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from kumcml.layout import LayoutError, PlanError, arrange, dummies_needed, emit_gds
from kumcml.layout.plan import (RES_CLEAR, Item, Row, _pieces, around_middle, box, centroid_offset, check_spacing,
                                mos_parts, output_pairs, pack_rows, res_parts, room_beside, stand_up, well_tie)

CASES = Path(__file__).resolve().parent / "cases"
NAME_KEY = 1
METALS = (8, 10, 30, 50, 67)
TEXT_TYPES = (0, 2, 25)
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# shapes of the kit's PCells, in um: a 4.64/1 nmosHV unit, a 2/0.5 nmosHV switch, a 2/0.5 pmosHV
# and a 0.5/33.28 rppd
UNIT = {"extent": (-0.27, -0.52, 1.95, 5.16), "active": (0.0, 0.0, 1.68, 4.64),
        "M1": [(0.07, 0.0, 0.23, 4.64), (1.45, 0.0, 1.61, 4.64)], "poly": [(0.34, -0.18, 1.34, 4.82)]}
SWITCH = {"extent": (-0.27, -0.52, 1.45, 2.52), "active": (0.0, 0.0, 1.18, 2.0),
          "M1": [(0.07, 0.0, 0.23, 2.0), (0.95, 0.0, 1.11, 2.0)], "poly": [(0.34, -0.18, 0.84, 2.18)]}
PMOS = {"extent": (-0.62, -0.62, 1.8, 2.62), "active": (0.0, 0.0, 1.18, 2.0), "well": (-0.62, -0.62, 1.8, 2.62),
        "M1": [(0.07, 0.0, 0.23, 2.0), (0.95, 0.0, 1.11, 2.0)], "poly": [(0.34, -0.18, 0.84, 2.18)]}
SIGN_RESISTOR = {"extent": (-0.2, -0.61, 0.7, 33.89), "M1pin": [(0.02, -0.43, 0.48, -0.13), (0.02, 33.41, 0.48, 33.71)]}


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


def test_trim_units_are_drawn_in_the_array_pattern(built):
    sized, layout = built
    instances = _named_instances(_top(sized, layout))
    group = next(group for group in sized["match_groups"] if group["name"] == "master_trim")
    kinds = {name: kind for kind, names in zip("ABD", (*group["sides"], group["dummies"])) for name in names}
    drawn = [[kinds[name] for name in row] for row in _rows(list(kinds), instances)]
    print(f"checking master_trim: {len(drawn)} rows of {len(drawn[0])}")
    assert drawn == arrange(len(group["sides"][0]), len(group["sides"][1]), len(group["dummies"]))
    assert all(layout.cell(instances[name][0].cell_index).name.startswith("nmosHV") for name in kinds)


def test_every_pmos_well_holds_an_ntap1_strapped_to_the_device_or_its_body_net(built):
    sized, layout = built
    top = _top(sized, layout)
    instances = _named_instances(top)
    ties = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith("ntap1")]
    wells = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
    metal = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    vias = db.Region(top.shapes(layout.layer(19, 0)))
    devices = [device for device in sized["devices"] if device["model"] == "sg13_hv_pmos"]
    print(f"checking the wells of {len(devices)} pmosHV against {len(ties)} ntap1")
    assert len(ties) == len(devices)
    for device in devices:
        outline = db.Region(instances[device["name"]][0].bbox())
        well = wells.interacting(outline)
        assert well.count() == 1, f"{device['name']} lies in {well.count()} NWells"
        inside = [tie for tie in ties if not (well & db.Region(tie.bbox())).is_empty()]
        assert len(inside) == 1, f"the NWell of {device['name']} holds {len(inside)} ntap1"
        strap = metal.interacting(db.Region(inside[0].bbox()))
        if device["pins"]["b"] == device["pins"]["s"]:
            assert not (strap & outline).is_empty(), f"the ntap1 of {device['name']} reaches none of its Metal1"
        else:
            assert (strap & outline).is_empty(), f"the ntap1 of {device['name']} touches the device's Metal1"
            assert not vias.interacting(strap).is_empty(), f"the ntap1 of {device['name']} has no via up to its body net"


def test_sign_resistors_stand_alike_beside_the_trim_array_clear_of_every_tie(built):
    sized, layout = built
    top = _top(sized, layout)
    instances = _named_instances(top)
    group = next(group for group in sized["match_groups"] if group["name"] == "master_trim")
    array = db.DBox()
    for name in (*group["sides"][0], *group["sides"][1], *group["dummies"]):
        array += instances[name][0].dbbox()
    resistors = {name: instances[name][0].dbbox() for name in ("RSP", "RSN")}
    print(f"checking RSP at {resistors['RSP']} and RSN at {resistors['RSN']} beside the trim array at {array}")
    assert resistors["RSP"].center().x == pytest.approx(-resistors["RSN"].center().x, abs=0.01)
    assert resistors["RSP"].bottom == pytest.approx(resistors["RSN"].bottom, abs=0.01)
    for name, outline in resistors.items():
        assert outline.right < array.left or outline.left > array.right, f"{name} overlaps the trim array"
        assert outline.bottom < array.top and outline.top > array.bottom, f"{name} does not stand beside the trim array"

    # no substrate tie or other active comes within the clearance of either resistor
    active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    for name, outline in resistors.items():
        near = db.Region(outline.enlarged(RES_CLEAR - 0.01, RES_CLEAR - 0.01).to_itype(layout.dbu))
        assert (active & near).is_empty(), f"active comes within {RES_CLEAR} um of {name}"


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


def test_each_klayout_run_has_a_temporary_folder_of_its_own(tmp_path_factory, monkeypatch):
    print("the kit's PCell library writes NAME_pre.py to TMPDIR and deletes it, so two runs must not share one")
    import subprocess

    seen = []

    def fake_run(command, env, **options):
        seen.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir() and env["KLAYOUT_PATH"]
        return subprocess.CompletedProcess(command, 1, "", "stopped by the test")

    monkeypatch.setattr("kumcml.layout.subprocess.run", fake_run)
    for _ in range(2):
        with pytest.raises(LayoutError, match="exit 1"):
            emit_gds(_case_folder(tmp_path_factory, "cmp_zero"))
    print("TMPDIR of each run:", seen)
    assert len(set(seen)) == 2 and all(not Path(folder).exists() for folder in seen)


def test_two_klayout_runs_at_once(tmp_path_factory):
    print("two cells drawn at the same time, as two fault builds of a sign-off may be")
    from concurrent.futures import ThreadPoolExecutor

    folders = [_case_folder(tmp_path_factory, name) for name in ("cmp_thr", "cmp_zero")]
    with ThreadPoolExecutor(2) as pool:
        paths = list(pool.map(emit_gds, folders))
    assert all(path.is_file() for path in paths)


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


# MOS parts

def test_a_shorted_mos_dummy_needs_no_wiring():
    pins = {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"}
    stubs, pads, shapes = mos_parts(Item("MTX1", "sg13_hv_nmos", UNIT, pins))
    assert not stubs and not pads
    assert {shape.net for shape in shapes if shape.layer == "M1"} == {"VSS"}
    gate_bar = next(shape for shape in shapes if shape.layer == "M1" and shape.y1 > UNIT["active"][3])
    assert gate_bar.x1 <= UNIT["M1"][0][0], "the dummy's gate bar does not reach its source"


def test_a_single_finger_keeps_its_gate_stub_clear_of_its_drain():
    pins = {"d": "TRD0", "g": "VBN", "s": "VSS", "b": "VSS"}
    stubs, _, _ = mos_parts(Item("MTU0_1", "sg13_hv_nmos", UNIT, pins))
    gate, drain = (next(stub for stub in stubs if stub.net == net) for net in ("VBN", "TRD0"))
    middle = (UNIT["M1"][1][0] + UNIT["M1"][1][2]) / 2
    assert drain.low == drain.high == pytest.approx(middle)
    assert drain.low - gate.low >= 0.52


def test_a_pmos_well_tie_sits_outside_its_thick_oxide():
    footprint = dict(PMOS)
    footprint["tie"], footprint["nwell"] = well_tie(footprint)
    tie, nwell = footprint["tie"], footprint["nwell"]
    assert tie[2] <= PMOS["well"][0] - 0.27
    assert nwell[0] <= tie[0] - 0.24 and nwell[1] <= tie[1] - 0.24 and nwell[3] >= tie[3] + 0.24
    pins = {"d": "TRB", "g": "TR5", "s": "VDD", "b": "VDD"}
    _, _, shapes = mos_parts(Item("MTIP", "sg13_hv_pmos", footprint, pins))
    strap = [shape for shape in shapes if shape.layer == "M1" and shape.x1 < tie[2] and shape.x2 >= PMOS["M1"][0][0]]
    assert strap and all(shape.net == "VDD" for shape in strap)


def test_a_pmos_body_off_its_source_gets_a_stub_from_its_well_tie():
    footprint = dict(PMOS)
    footprint["tie"], footprint["nwell"] = well_tie(footprint)
    tie = footprint["tie"]
    pins = {"d": "OUT", "g": "EN", "s": "SRC", "b": "VDD"}
    stubs, _, shapes = mos_parts(Item("MPX", "sg13_hv_pmos", footprint, pins))
    print(f"checking the body stub of a pmosHV over its tie at {tie}")
    body = [stub for stub in stubs if stub.net == "VDD"]
    assert len(body) == 1 and body[0].up and body[0].via
    assert tie[0] < body[0].low <= body[0].high < tie[2] and tie[1] < body[0].y < tie[3]
    on_tie = [shape for shape in shapes if shape.layer == "M1" and shape.x1 < tie[2]]
    assert on_tie and all(shape.net == "VDD" and shape.x2 <= tie[2] for shape in on_tie), "the tie is strapped to the device"
    source = [stub for stub in stubs if stub.net == "SRC"]
    assert len(source) == 1 and not source[0].up


def test_a_sign_switch_joins_its_source_on_metal2_below_its_drain():
    pins = {"d": "SGP", "g": "TR5", "s": "TRG", "b": "VSS"}
    stubs, _, shapes = mos_parts(Item("MTSP", "sg13_hv_nmos", SWITCH, pins))
    print(f"checking the stubs of MTSP: {[(stub.net, stub.up) for stub in stubs]}")
    gate, drain, source = (next(stub for stub in stubs if stub.net == net) for net in ("TR5", "SGP", "TRG"))
    assert gate.up and drain.up and not source.up
    assert source.y < drain.y and drain.low - gate.low >= 0.52
    bars = {shape.net: shape for shape in shapes if shape.layer == "M2"}
    assert set(bars) == {"SGP", "TRG"} and bars["TRG"].y2 + 0.21 <= bars["SGP"].y1


def test_rows_are_packed_tallest_first():
    sizes = {"MTM": (56.04, 9.04), "MTS": (28.44, 9.04), "MTV": (2.22, 5.68), "MTG": (2.22, 5.68), "MTIP": (3.96, 3.24),
             "MTB0": (1.72, 3.04), "MTB3": (7.88, 3.04), "MTB4": (14.92, 3.04), "MTSP": (1.72, 3.04),
             "MTSN": (1.72, 3.04), "MTIN": (1.72, 2.04)}
    rows = pack_rows(sizes, 56.04, 1.0)
    print(f"packed rows {rows}")
    assert rows == [["MTM"], ["MTS", "MTV", "MTG", "MTIP", "MTB4"], ["MTB3", "MTB0", "MTSP", "MTSN", "MTIN"]]


# resistors beside the rows

def test_a_sign_resistor_stands_with_its_supply_end_down():
    item = stand_up(Item("RSP", "rppd", SIGN_RESISTOR, {"1": "VDD", "2": "SGP", "bn": "VSS"}))
    stubs, _, _ = res_parts(item)
    print(f"checking the ends of RSP: {[(stub.net, stub.up) for stub in stubs]}")
    assert {stub.net: stub.up for stub in stubs} == {"SGP": True, "VDD": False}


def test_resistors_stand_beside_a_row_only_with_room_on_both_sides():
    resistors = [Item(name, "rppd", SIGN_RESISTOR, {"1": "VDD", "2": name, "bn": "VSS"}) for name in ("RSP", "RSN")]
    array = Row("mos", [Item(f"MTU{k}", "sg13_hv_nmos", UNIT, {}) for k in range(9)])
    print(f"checking room beside a row {array.width:.2f} um wide")
    assert room_beside(array, 56.04, resistors)
    assert not room_beside(array, array.width + 2 * 2.0, resistors)


def test_rails_are_cut_around_holes():
    assert _pieces(0.0, 10.0, [(2.0, 3.0), (6.0, 7.0)], 0.5) == [(0.0, 2.0), (3.0, 6.0), (7.0, 10.0)]
    assert _pieces(0.0, 10.0, [(0.2, 3.0)], 0.5) == [(3.0, 10.0)]
    assert _pieces(0.0, 10.0, [], 0.5) == [(0.0, 10.0)]


def test_cascodes_take_the_middle_of_their_row_mirrored():
    row = around_middle(["QBM1", "QBM2", "QBM3"], [("QKN", "QKP")])
    print(f"cascode row {row}")
    assert row == ["QBM1", "QKN", "QBM2", "QKP", "QBM3"]
    assert around_middle(["QBM1", "QBM2"], [("QKN", "QKP")]) == ["QBM1", "QKN", "QKP", "QBM2"]


def test_output_pairs_come_from_the_collectors_of_npn_groups():
    sized = json.loads((CASES / "cmp_thr.cell.json").read_text())
    pairs = output_pairs(sized)
    print(f"output pairs {pairs}")
    assert pairs == [("MN", "MP"), ("OUTN", "OUTP")]


def test_spacing_check_catches_nets_too_close():
    check_spacing([box("M3", 0, 0, 1, 0.3, "MN"), box("M3", 0, 0.51, 1, 0.81, "MP")])
    with pytest.raises(PlanError, match="MN and MP"):
        check_spacing([box("M3", 0, 0, 1, 0.3, "MN"), box("M3", 0, 0.45, 1, 0.75, "MP")])

# Layout matching check tests

import json
import shutil

import klayout.db as db
import pytest

from kumcml.checks import matching
from kumcml.cli import main

from conftest import CASES

CASE = CASES / "matching_pair.cell.json"


def pair():
    return json.loads(CASE.read_text())


def positions(dx=0.0, dy=0.0):
    """Three rows, each closed by dummies; dx moves side B right, dy moves side A up."""
    return {"D1": (0, 0), "A1": (1.5, 0), "D2": (3, 0),
            "D3": (0, 1), "B1": (1 + dx, 1), "B2": (2 + dx, 1), "D4": (3, 1),
            "D5": (0, 2 + 2 * dy), "A2": (1.5, 2 + 2 * dy), "D6": (3, 2 + 2 * dy)}


def swapped(cell):
    group = cell["match_groups"][0]
    group["sides"] = group["sides"][::-1]
    return cell


def write_gds(path, where, top_name="matching_pair"):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(1, 0)).insert(db.DBox(-0.4, -0.4, 0.4, 0.4))
    top = layout.create_cell(top_name)
    for name, (x, y) in where.items():
        # place by a vector, since DTrans(3, 0) takes whole numbers for a rotation and a mirror
        instance = top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
        instance.set_property(1, name)
    layout.write(str(path))


def folder_with(tmp_path, where=None, gds=None):
    shutil.copy(CASE, tmp_path / "cell.json")
    if where is not None:
        write_gds(tmp_path / "matching_pair.gds", where)
    if gds is not None:
        (tmp_path / "matching_pair.gds").write_bytes(gds)
    return tmp_path


@pytest.mark.parametrize("dx, dy, passes", [(0.09, 0, True), (0.11, 0, False), (0, 0.09, True), (0, 0.11, False)])
def test_centroid_limit_on_each_axis(dx, dy, passes):
    for cell in (pair(), swapped(pair())):
        faults = matching.faults(cell, positions(dx, dy))
        print(f"dx {dx}, dy {dy}, sides {cell['match_groups'][0]['sides']}: {faults}")
        assert (faults == []) is passes
        assert all("centroids" in fault for fault in faults)


def test_row_needs_a_dummy_at_each_end():
    # move both dummies of the bottom row to one side of A1, which then starts or ends the row
    for first, second, bare in ((2, 3, "A1"), (0, 1, "A1")):
        where = positions() | {"D1": (first, 0), "D2": (second, 0)}
        faults = matching.faults(pair(), where)
        print(faults)
        assert faults == [f"pair: row at y = 0.000 um ends in {bare}, not a dummy"]


def test_missing_instance_fails():
    for name in ("B2", "D6"):
        where = positions()
        del where[name]
        faults = matching.faults(pair(), where)
        print(faults)
        assert faults == [f"pair: missing from the layout: {name}"]


def test_whole_command_on_a_drawn_gds(tmp_path, capsys):
    folder = folder_with(tmp_path, where=positions())
    assert main(["check", "layout", str(folder)]) == 0
    print(capsys.readouterr().out)

    # drop one dummy and draw again
    where = positions()
    del where["D1"]
    write_gds(folder / "matching_pair.gds", where)
    assert main(["check", "layout", str(folder)]) == 1
    text = capsys.readouterr().out
    print(text)
    assert "matching_pair pair: not placed: FAIL: missing from the layout: D1" in text
    assert "layout matching: FAIL, 1 of 1 match group in 1 cell" in text


@pytest.mark.parametrize("gds, words", [(b"\x00\x13not a layout\xff" * 40, "cannot be read"), (None, "no layout")])
def test_unreadable_or_missing_gds_fails(tmp_path, capsys, gds, words):
    folder = folder_with(tmp_path, gds=gds)
    assert main(["check", "layout", str(folder)]) == 1
    text = capsys.readouterr().out
    print(text)
    assert words in text and "FAIL" in text


def test_top_cell_must_be_the_cell(tmp_path, capsys):
    folder = folder_with(tmp_path)
    write_gds(folder / "matching_pair.gds", positions(), top_name="other")
    assert main(["check", "layout", str(folder)]) == 1
    text = capsys.readouterr().out
    print(text)
    assert "not the single top cell matching_pair" in text


def test_bad_usage_and_bad_cell(tmp_path, capsys):
    print("no folder, a folder without cell.json, a cell.json that is not JSON")
    assert main(["check", "layout"]) == 2
    assert main(["check", "layout", str(tmp_path)]) == 2
    (tmp_path / "cell.json").write_text("{ not json")
    assert main(["check", "layout", str(tmp_path)]) == 2
    errors = capsys.readouterr().err
    print(errors)
    assert "holds no cell.json" in errors and "cannot be read" in errors

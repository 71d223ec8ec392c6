# Typed cell file tests

import json

import pytest

from kumcml import cells
from kumcml.sizing.latch import LatchSpec, size_latch


@pytest.fixture(scope="module")
def sized():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    return cell


def test_round_trip(sized, tmp_path):
    cells.write(sized, tmp_path)
    again = cells.read(tmp_path)
    assert again == sized
    assert not list(tmp_path.glob(".*.part"))


def _damaged(sized, tmp_path, change):
    cells.write(sized, tmp_path)
    data = json.loads((tmp_path / "cell.json").read_text())
    change(data)
    (tmp_path / "cell.json").write_text(json.dumps(data))
    with pytest.raises(cells.CellError) as error:
        cells.read(tmp_path)
    print(error.value)
    return str(error.value)


def test_wrong_port_kind(sized, tmp_path):
    assert "kind" in _damaged(sized, tmp_path, lambda data: data["ports"][0].update(kind="analogue"))


def test_unknown_device(sized, tmp_path):
    assert "npn99" in _damaged(sized, tmp_path, lambda data: data["devices"][0].update(model="npn99"))


def test_wrong_pins(sized, tmp_path):
    assert "pins" in _damaged(sized, tmp_path, lambda data: data["devices"][0]["pins"].pop("bn"))


def test_size_as_text(sized, tmp_path):
    _damaged(sized, tmp_path, lambda data: data["devices"][0]["params"].update(Nx="one"))


def test_nx_out_of_range(sized, tmp_path):
    assert "Nx" in _damaged(sized, tmp_path, lambda data: data["devices"][0]["params"].update(Nx=11))


def test_unknown_key(sized, tmp_path):
    _damaged(sized, tmp_path, lambda data: data.update(colour="blue"))


def test_group_names_missing_device(sized, tmp_path):
    assert "QNONE" in _damaged(sized, tmp_path, lambda data: data["match_groups"][0]["dummies"].append("QNONE"))


def test_duplicate_name(sized, tmp_path):
    assert "twice" in _damaged(sized, tmp_path, lambda data: data["devices"].append(data["devices"][0]))


def test_truncated_file(sized, tmp_path):
    cells.write(sized, tmp_path)
    text = (tmp_path / "cell.json").read_text()
    (tmp_path / "cell.json").write_text(text[: len(text) // 2])
    with pytest.raises(cells.CellError):
        cells.read(tmp_path)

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
    assert again.parts == sized.parts and len(again.parts) == 1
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


# the preamplifier part

def test_preamplifier_part(sized):
    part = next(part for part in sized.parts if part.name == "preamplifier")
    assert part.kind == "Preamplifier"
    ports = {port.name: port for port in part.ports}
    assert (ports["INP"].kind, ports["INP"].pair) == ("diff_in", "INN")
    assert (ports["INN"].kind, ports["INN"].pair) == ("diff_in", "INP")
    assert (ports["PP"].kind, ports["PP"].pair) == ("diff_out", "PN")
    assert (ports["PN"].kind, ports["PN"].pair) == ("diff_out", "PP")
    assert ports["VBN"].kind == "bias" and ports["VDD"].kind == "supply" and ports["VSS"].kind == "ground"
    assert [ports[f"TR{bit}"].kind for bit in range(6)] == ["digital"] * 6
    assert len(ports) == 13

    # every port is a net of the part's own devices
    nets = {net for name in part.devices for net in sized.device(name).pins.values()}
    assert set(ports) <= nets

    # the sense pair, its tail, loads and the trim DAC, and nothing of the latch
    names = set(part.devices)
    assert len(names) == len(part.devices)
    pair = {device.name for device in sized.devices if device.name.startswith(("QPA", "QPB"))}
    assert pair and pair <= names
    assert {"MTP", "QKP", "QKN", "RLPP1", "RLPN1"} <= names
    assert {device.name for device in sized.devices if device.name.startswith("MTU")} <= names
    latch = {"CKP", "CKN", "MP", "MN", "OUTP", "OUTN"}
    assert not [name for name in names if latch & set(sized.device(name).pins.values())]
    assert not [name for name in names if name.startswith(("QSM", "QRM", "QSS", "QRS", "QNS"))]

    # the devices on the inputs and on the pair's emitter belong to it
    for device in sized.devices:
        if {"INP", "INN", "EP", "TRK"} & set(device.pins.values()):
            assert device.name in names, device.name


def test_preamplifier_sense_pair_pins(sized):
    small = [device for device in sized.devices if device.name.startswith("QPA")]
    large = [device for device in sized.devices if device.name.startswith("QPB")]
    assert len(small) == sized.predictions["typ"]["n_small"] and len(large) == sized.predictions["typ"]["n_large"]
    assert all(device.pins == {"c": "PN", "b": "INP", "e": "EP", "bn": "VSS"} for device in small)
    assert all(device.pins == {"c": "PP", "b": "INN", "e": "EP", "bn": "VSS"} for device in large)
    assert all(device.params == {"Nx": 1} for device in small + large)
    loads = [device for device in sized.devices if device.name.startswith(("RLPP", "RLPN"))]
    assert sorted((device.pins["1"], device.pins["2"]) for device in loads) == \
        [("VDD", "PN")] * 2 + [("VDD", "PP")] * 2


def test_part_naming_unknown_device(sized, tmp_path):
    message = _damaged(sized, tmp_path, lambda data: data["parts"][0]["devices"].append("QNONE"))
    assert "QNONE" in message and "preamplifier" in message


def test_part_port_on_no_net(sized, tmp_path):
    port = {"name": "PX", "kind": "diff_out", "pair": None}
    message = _damaged(sized, tmp_path, lambda data: data["parts"][0]["ports"].append(port))
    assert "PX" in message and "preamplifier" in message


def test_part_port_of_unknown_kind(sized, tmp_path):
    assert "kind" in _damaged(sized, tmp_path, lambda data: data["parts"][0]["ports"][0].update(kind="analogue"))


def test_part_built_on_unknown_device_is_refused(sized):
    from kumcml.cells.base import Part
    part = Part(name="preamplifier", kind="Preamplifier", ports=[cells.Port("PP", "diff_out")], devices=["QNONE"])
    with pytest.raises(ValueError, match="QNONE"):
        cells.Cell(generator="test", kind="MasterSlaveLatch", name="broken", ports=sized.ports, devices=sized.devices,
                   parts=[part])


def test_removed_devices_are_gone(sized):
    names = [device.name for device in sized.devices]
    print("no balancing, degeneration or trim clock devices")
    assert not [name for name in names if name.startswith(("QB", "QTC", "QTD", "QTV", "MTV", "REM"))]
    assert not [group.name for group in sized.match_groups if "degeneration" in group.name]

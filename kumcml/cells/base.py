# Typed cells

import json
from enum import Enum
from pathlib import Path
from typing import Dict, List, Optional

from pydantic import ConfigDict, Field, TypeAdapter, ValidationError, field_validator, model_validator
from pydantic.dataclasses import dataclass

from kumcml import pdk

STRICT = ConfigDict(extra="forbid", strict=False)


class CellError(ValueError):
    pass


class PortKind(str, Enum):
    supply = "supply"
    ground = "ground"
    diff_in = "diff_in"
    diff_out = "diff_out"
    clock = "clock"
    bias = "bias"
    digital = "digital"


@dataclass(frozen=True, config=STRICT)
class Port:
    name: str
    kind: PortKind
    pair: Optional[str] = None


@dataclass(frozen=True, config=STRICT)
class Device:
    name: str
    model: str
    params: Dict[str, float]
    pins: Dict[str, str]

    @model_validator(mode="after")
    def _check(self):
        pdk.check_device(self.model)
        wanted = pdk.DEVICES[self.model]
        if tuple(self.pins) != wanted:
            raise ValueError(f"{self.name}: {self.model} has pins {' '.join(wanted)}, not {' '.join(self.pins)}")
        needed = {"npn13G2": {"Nx"}, "rppd": {"w", "l"}, "sg13_hv_nmos": {"w", "l", "ng", "m"},
                  "sg13_hv_pmos": {"w", "l", "ng", "m"}}[self.model]
        if set(self.params) != needed:
            raise ValueError(f"{self.name}: {self.model} takes {', '.join(sorted(needed))}, not {', '.join(sorted(self.params))}")
        if any(value <= 0 for value in self.params.values()):
            raise ValueError(f"{self.name}: sizes must be positive")
        if self.model == "npn13G2" and self.params["Nx"] not in range(1, 11):
            raise ValueError(f"{self.name}: npn13G2 takes Nx from 1 to 10")
        return self

    @property
    def is_dummy(self) -> bool:
        return len(set(self.pins.values())) == 1


@dataclass(frozen=True, config=STRICT)
class Instance:
    name: str
    cell: str
    pins: Dict[str, str]


@dataclass(frozen=True, config=STRICT)
class MatchGroup:
    name: str
    sides: List[List[str]]
    dummies: List[str]

    @field_validator("sides")
    @classmethod
    def _two_sides(cls, sides):
        if len(sides) != 2 or not all(sides):
            raise ValueError("a match group has two non-empty sides")
        return sides


@dataclass(frozen=True, config=STRICT)
class Part:
    """A named part of a flat cell, such as its preamplifier: its typed ports are nets of the cell."""
    name: str
    kind: str
    ports: List[Port]
    devices: List[str]


@dataclass(frozen=True, config=STRICT)
class Cell:
    generator: str
    kind: str
    name: str
    ports: List[Port]
    devices: List[Device]
    instances: List[Instance] = Field(default_factory=list)
    match_groups: List[MatchGroup] = Field(default_factory=list)
    parts: List[Part] = Field(default_factory=list)
    bias: Dict[str, float] = Field(default_factory=dict)
    predictions: Dict[str, Dict[str, float]] = Field(default_factory=dict)
    spec: Dict[str, float] = Field(default_factory=dict)

    @model_validator(mode="after")
    def _check(self):
        names = [device.name for device in self.devices] + [instance.name for instance in self.instances]
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise ValueError(f"names used twice: {', '.join(doubled)}")
        ports = [port.name for port in self.ports]
        if len(set(ports)) != len(ports):
            raise ValueError("a port is listed twice")
        for port in self.ports:
            if port.pair is not None and port.pair not in ports:
                raise ValueError(f"port {port.name} pairs with {port.pair}, which is not a port")
        known = {device.name for device in self.devices}
        for group in self.match_groups:
            for name in [*group.sides[0], *group.sides[1], *group.dummies]:
                if name not in known:
                    raise ValueError(f"match group {group.name} names {name}, which is not a device")
        for part in self.parts:
            strangers = [name for name in part.devices if name not in known]
            if strangers:
                raise ValueError(f"part {part.name} names {', '.join(strangers)}, which is not a device")
            nets = {net for device in self.devices if device.name in part.devices for net in device.pins.values()}
            loose = [port.name for port in part.ports if port.name not in nets]
            if loose:
                raise ValueError(f"part {part.name} has port(s) {', '.join(loose)} on no device")
        return self

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


_CELL = TypeAdapter(Cell)


def dump(cell: Cell) -> str:
    return json.dumps(_CELL.dump_python(cell, mode="json"), indent=1) + "\n"


def write(cell: Cell, folder: Path) -> Path:
    """Write cell.json into the folder, whole or not at all."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cell.json"
    partial = folder / ".cell.json.part"
    partial.write_text(dump(cell))
    partial.replace(path)
    return path


def read(path: Path) -> Cell:
    path = Path(path)
    if path.is_dir():
        path = path / "cell.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{path}: no sized cell here (run kumcml size first)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CellError(f"{path}: not a readable sized cell: {error}") from None
    try:
        return _CELL.validate_python(data)
    except ValidationError as error:
        first = error.errors()[0]
        where = ".".join(str(part) for part in first["loc"])
        raise CellError(f"{path}: {where}: {first['msg']}") from None

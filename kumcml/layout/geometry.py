# Layout geometry

import math
from dataclasses import dataclass, field

GRID = 0.005
SUBSTRATE = "VSS"
SUPPLIES = ("VDD", SUBSTRATE)

# wiring sizes in um
STUB_WIDTH = 0.3
TRACK_WIDTH = 0.28
TRACK_SPACE = 0.25
BAND_WIDTH = 0.27
BAND_OFFSETS = (0.0, -0.49, 0.49)
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6
VIA = 0.19
M2_AREA = 0.144
CHANNEL_MARGIN = 0.25
STUB_SPACE = 0.22
RING = 0.5
RAIL = 0.5
TIE_IMPLANT = 0.2
WELL_TIE = 1.0
WELL_MARGIN = 0.24
THICK_OXIDE_SPACE = 0.3
GATE_BAR = 1.2
MOS_GAP = 1.0
RES_GAP = 0.0
FRAME_GAP = 0.8

# substrate clearance of the tail and load rows
MOS_CLEAR = 0.44
RES_CLEAR = 0.6


class PlanError(ValueError):
    pass


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Box:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str = ""

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.layer, snap(self.x1 + dx), snap(self.y1 + dy), snap(self.x2 + dx), snap(self.y2 + dy), self.net)


def box(layer, x1, y1, x2, y2, net=""):
    return Box(layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)), net)


def square(layer, x, y, size=VIA, net=""):
    return box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass(frozen=True)
class Placement:
    device: str
    model: str
    x: float
    y: float


@dataclass(frozen=True)
class Tie:
    """A contacted strip: a ptap1 to the substrate, or an ntap1 in an NWell."""
    x1: float
    y1: float
    x2: float
    y2: float
    pcell: str = "ptap1"


@dataclass
class Drawing:
    placements: list = field(default_factory=list)
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    rows: list = field(default_factory=list)


SPACING = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "V1": 0.22, "V2": 0.22, "V3": 0.22}
WIDE = 0.39


def check_spacing(boxes):
    """Raise on shapes of different nets that touch or come closer than the layer's space."""
    by_layer = {}
    for shape in boxes:
        if shape.net and shape.layer in SPACING:
            by_layer.setdefault(shape.layer, []).append(shape)
    for layer, shapes in by_layer.items():
        shapes.sort(key=lambda shape: shape.x1)
        for i, first in enumerate(shapes):
            for second in shapes[i + 1:]:
                if second.x1 - first.x2 >= 0.25:
                    break
                if first.net == second.net:
                    continue
                wide = max(min(first.x2 - first.x1, first.y2 - first.y1), min(second.x2 - second.x1, second.y2 - second.y1)) > WIDE
                space = 0.24 if wide and layer != "M1" else SPACING[layer]
                dx = max(0.0, second.x1 - first.x2, first.x1 - second.x2)
                dy = max(0.0, second.y1 - first.y2, first.y1 - second.y2)
                if math.hypot(dx, dy) < space - 1e-6:
                    raise PlanError(f"{layer} of {first.net} and {second.net} closer than {space} um near "
                                    f"({first.x1:.3f}, {first.y1:.3f})")

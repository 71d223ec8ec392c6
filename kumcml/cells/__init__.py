# Cells

from kumcml.cells.base import Cell, CellError, Device, Instance, MatchGroup, Part, Port, PortKind, read, write

__all__ = ["Cell", "CellError", "Device", "Instance", "MatchGroup", "Part", "Port", "PortKind", "read", "write"]

# SPICE writer

from pathlib import Path

from kumcml.cells import Cell
from kumcml.units import format_si

ORDER = {"npn13G2": ("Nx",), "rppd": ("w", "l"), "sg13_hv_nmos": ("w", "l", "ng", "m"),
         "sg13_hv_pmos": ("w", "l", "ng", "m")}


def _value(name, value):
    if name in ("Nx", "ng", "m"):
        return str(int(value))
    return format_si(value, 6)


def subcircuit(cell: Cell) -> str:
    ports = " ".join(port.name for port in cell.ports)
    lines = [f".subckt {cell.name} {ports}"]
    for device in cell.devices:
        pins = " ".join(device.pins.values())
        params = " ".join(f"{name}={_value(name, device.params[name])}" for name in ORDER[device.model])
        lines.append(f"X{device.name} {pins} {device.model} {params}")
    for instance in cell.instances:
        lines.append(f"X{instance.name} {' '.join(instance.pins.values())} {instance.cell}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write(cell: Cell, folder: Path) -> Path:
    """Write CELL.spice beside the sized cell, whole or not at all."""
    folder = Path(folder)
    path = folder / f"{cell.name}.spice"
    partial = folder / f".{cell.name}.spice.part"
    partial.write_text(f"* {cell.name}, written by kumcml emit spice from {cell.generator}\n" + subcircuit(cell))
    partial.replace(path)
    return path

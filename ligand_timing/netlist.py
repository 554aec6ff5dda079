# ---------------------------------------------------------------------------
# netlist.py   SPICE subcircuit writer
# ---------------------------------------------------------------------------
from .tech import ParameterError

GENERATED = "* Written by ligand_timing.build from the cell generator; rebuild, do not edit."


def um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text or "0"


def subckt(cell):
    """The .subckt text of one cell, with its own devices and instances."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{device.model} W={um(device.w)} L={um(device.l)}")
    for ref in cell.refs:
        nets = [ref.nets[port] for port in ref.cell.ports]
        lines.append(f"X{ref.name} {' '.join(nets)} {ref.cell.name}")
    if len(lines) == 1:
        raise ParameterError(f"{cell.name}: the schematic holds no device")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write(cell, path):
    # children drawn only for this cell carry their own subcircuit in its file
    inline = "".join(subckt(child) + "\n" for child in cell.params.get("inline", ()))
    text = f"* {cell.name}\n{GENERATED}\n\n{inline}{subckt(cell)}"
    with open(path, "w") as handle:
        handle.write(text)
    return path

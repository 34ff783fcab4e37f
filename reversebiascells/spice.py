from pathlib import Path

from .geometry import generated_by, write_text


def parameters(unit):
    """Instance parameters as the kit's xschem symbols write them for LVS."""
    if unit.kind == "capacitor":
        return f"W={unit.w:g} L={unit.l:g} m=1"
    if unit.kind == "resistor":
        return f"L={unit.l:g} mult=1 m=1"
    return f"W={unit.total_width:g} L={unit.l:g} nf={unit.nf} m=1"


def device_line(placed):
    return " ".join([placed.name, *placed.nets, placed.unit.device.model, parameters(placed.unit)])


def netlist(obj, cell, command):
    lines = [generated_by(command, "*"), f".subckt {cell} {' '.join(obj.port_order)}"]
    lines += [device_line(placed) for placed in obj.geometry.units]
    lines += [".ends", ""]
    return "\n".join(lines)


def write(obj, path, command):
    path = Path(path)
    return write_text(path, netlist(obj, path.stem, command))

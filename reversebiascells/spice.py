from pathlib import Path

from .geometry import generated_by, write_text


def device_line(placed):
    unit = placed.unit
    return (f"{placed.name} {placed.drain} {placed.gate} {placed.source} {placed.body} "
            f"{unit.device.model} W={unit.total_width:g} L={unit.l:g} nf={unit.nf} m=1")


def netlist(obj, cell, command):
    lines = [generated_by(command, "*"), f".subckt {cell} {' '.join(obj.port_order)}"]
    lines += [device_line(placed) for placed in obj.geometry.units]
    lines += [".ends", ""]
    return "\n".join(lines)


def write(obj, path, command):
    path = Path(path)
    return write_text(path, netlist(obj, path.stem, command))

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kit
from .geometry import generated_by, write_text
from .spice import diffusion_parameters

VERSION = "xschem version=3.4.5 file_version=1.2"

PIN_SYMBOLS = {"input": "ipin.sym", "output": "opin.sym", "inout": "iopin.sym", "supply": "iopin.sym"}
PIN_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout", "supply": "inout"}

COLUMN_PITCH = 200
ROW_PITCH = 160
PORT_X = -200
PORT_PITCH = 40

# the kit symbols' pins in netlist order, which is the order of the model's terminals
PINS = {
    "mos": ("D", "G", "S", "B"),
    "capacitor": ("c0", "c1"),
    "resistor": ("M", "P", "B"),
}


@dataclass(frozen=True)
class KitSymbol:
    path: str
    prefix: str
    pins: tuple


@lru_cache(maxsize=None)
def kit_symbol(device_name, kind="mos"):
    """Pin centres and netlist prefix of the kit's symbol for a device."""
    path = kit.xschem_rcfile().parent / "sky130_fd_pr" / f"{device_name}.sym"
    if not path.is_file():
        raise kit.KitError(f"kit {kit.KIT_NAME} has no xschem symbol {path}")
    text = path.read_text()
    pins = []
    for x1, y1, x2, y2, name in re.findall(
            r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", text, re.M):
        pins.append((name, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2))
    prefix = re.search(r"(?:^|\s)spiceprefix=(\w*)", text)
    # pin order is netlist order, so any other order would reorder the nets
    if [pin[0] for pin in pins] != list(PINS[kind]) or prefix is None:
        raise kit.KitError(f"{path} is not a symbol with pins {' '.join(PINS[kind])} and a spiceprefix")
    return KitSymbol(f"sky130_fd_pr/{device_name}.sym", prefix.group(1), tuple(pins))


def attributes(unit):
    if unit.kind == "capacitor":
        return f"W={unit.w:g} L={unit.l:g} MF=1 model={unit.device.name}"
    if unit.kind == "resistor":
        return f"L={unit.l:g} mult=1 model={unit.device.name}"
    return (f"W={unit.total_width:g} L={unit.l:g} nf={unit.nf} {diffusion_parameters(unit)} mult=1 "
            f"model={unit.device.name}")


def header(command):
    # xschem takes the note as the record's header text and still reads the version from the same braces
    return [f"v {{{generated_by(command, '*')}", VERSION, "}", "G {}"]


def _instance_name(placed, prefix):
    # xschem puts the symbol's prefix in front of the name, so it is left out here
    if not placed.name.startswith(prefix) or len(placed.name) == len(prefix):
        raise ValueError(f"unit {placed.name} does not begin with the kit symbol's prefix {prefix!r}")
    return placed.name[len(prefix):]


def _port_symbol(port):
    if port.direction not in PIN_SYMBOLS:
        raise ValueError(f"port {port.name} has direction {port.direction!r}, which has no xschem pin")
    return PIN_SYMBOLS[port.direction]


def _ordered_ports(obj):
    ports = {port.name: port for port in obj.geometry.ports}
    missing = [name for name in obj.port_order if name not in ports]
    if missing or len(ports) != len(obj.port_order):
        raise ValueError(f"ports {sorted(ports)} do not match the port order {list(obj.port_order)}")
    return [ports[name] for name in obj.port_order]


def schematic(obj, command):
    lines = header(command) + ["K {}", "V {}", "S {}", "E {}"]
    ports = _ordered_ports(obj)

    # ports
    for index, port in enumerate(ports):
        lines.append(f"C {{{_port_symbol(port)}}} {PORT_X} {index * PORT_PITCH} 0 0 "
                     f"{{name=p{index + 1} lab={port.name}}}")

    # units in row order, one column each
    label = 0
    for placed in obj.geometry.units:
        unit = placed.unit
        device = kit_symbol(unit.device.name, unit.kind)
        x = placed.column * COLUMN_PITCH
        y = -placed.row * ROW_PITCH
        lines.append(f"C {{{device.path}}} {x} {y} 0 0 "
                     f"{{name={_instance_name(placed, device.prefix)} {attributes(unit)}}}")
        for (pin, dx, dy), net in zip(device.pins, placed.nets):
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx:g} {y + dy:g} 0 {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={net}}}")

    return "\n".join(lines) + "\n"


def symbol(obj, command):
    ports = _ordered_ports(obj)
    left = [port for port in ports if port.direction != "output"]
    right = [port for port in ports if port.direction == "output"]
    half_height = 20 * max(len(left), len(right), 1)

    lines = header(command)
    lines.append('K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}')
    lines += ["V {}", "S {}", "E {}"]

    # body
    lines.append(f"L 4 -60 {-half_height} 60 {-half_height} {{}}")
    lines.append(f"L 4 60 {-half_height} 60 {half_height} {{}}")
    lines.append(f"L 4 60 {half_height} -60 {half_height} {{}}")
    lines.append(f"L 4 -60 {half_height} -60 {-half_height} {{}}")
    lines.append(f"T {{@symname}} 0 {-half_height - 20} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {half_height + 5} 0 0 0.2 0.2 {{hcenter=true}}")

    # pins, written in port order because @pinlist follows it
    place = {}
    for side, sign in ((left, -1), (right, 1)):
        for index, port in enumerate(side):
            place[port.name] = (sign, index * 40 - 20 * (len(side) - 1))
    for port in ports:
        sign, y = place[port.name]
        x = 80 * sign
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port.name} dir={PIN_DIRECTIONS[port.direction]}}}")
    for port in ports:
        sign, y = place[port.name]
        lines.append(f"L 4 {60 * sign} {y} {80 * sign} {y} {{}}")
        flip = 0 if sign < 0 else 1
        lines.append(f"T {{{port.name}}} {55 * sign} {y - 4} 0 {flip} 0.2 0.2 {{}}")

    return "\n".join(lines) + "\n"


def write(obj, path, command):
    path = Path(path)
    if path.suffix != ".sch":
        raise ValueError(f"{path} is not a .sch file")
    write_text(path.with_suffix(".sym"), symbol(obj, command))
    return write_text(path, schematic(obj, command))

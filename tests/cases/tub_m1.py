import shutil
from dataclasses import replace
from pathlib import Path

from channel.rx_channel import rx_channel
from reversebiascells.geometry import generated_by, write_text
from reversebiascells.magic import footer
from reversebiascells.tools import magic
from reversebiascells.tub import tub

COMMAND = "tests/cases/tub_m1.py"
CELL = "tub_m1"

REFERENCE = """\
* {header}
.subckt tub_m1 D1 G1 IN VDD
{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} nf={fingers} m=1
.ends
"""


def input_device():
    """The channel's input device M1 as it stands in rx_channel, moved to the origin."""
    found = [placed for placed in rx_channel().geometry.units if placed.name == "XM1"]
    if len(found) != 1:
        raise ValueError(f"rx_channel holds {len(found)} devices named XM1, not one")
    return replace(found[0], x_nm=0, y_nm=0)


def script():
    """Magic Tcl that draws M1 in its tub as the top cell and writes its GDS."""
    drawn = tub(input_device(), CELL)
    lines = [generated_by(COMMAND, "#"), "", "drc off", "snap internal", "tech unlock *", ""]
    return "\n".join(lines + drawn.lines + footer(CELL))


def draw(folder):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    path = write_text(folder / f"{CELL}.tcl", script())
    magic(path, folder)
    return folder / f"{CELL}.gds"


def reference(folder, body="IN"):
    """The one-line netlist of M1 with the cell's pins, its body on the given net."""
    placed = input_device()
    unit = placed.unit
    text = REFERENCE.format(header=generated_by(COMMAND, "").strip(), name=placed.name, drain=placed.drain,
                            gate=placed.gate, source=placed.source, body=body, model=unit.device.model,
                            width=unit.w * unit.nf, length=unit.l, fingers=unit.nf)
    return write_text(Path(folder) / f"{CELL}_{body}.spice", text)

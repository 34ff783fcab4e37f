import re
import shutil
import subprocess
from pathlib import Path

from reversebiascells import kit, layout
from reversebiascells.geometry import Geometry, Placed, generated_by, unit, write_text
from reversebiascells.magic import grid, paint
from reversebiascells.tools import ToolError, magic
from reversebiascells.tub import DNWELL_INSIDE, tub

# an n-well of another cell, with its tap, as a square of this side
NEIGHBOUR_SIDE = 2000

COMMAND = "tests/cases/tub_pair.py"
CELL = "tub_pair"

# the plain device sits this far right of the tub's outline
GAP = 2000

# one finger of M1, four fingers at 0.3 um with gate contacts at both ends, and M1 whole with its gate
# contacts alternating between top and bottom
TUB_UNITS = {"one_finger": (10, 0.15, 1), "four_fingers": (2.5, 0.3, 4), "sixteen_fingers": (10, 0.15, 16)}

REFERENCE = """\
* {header}
.subckt tub_pair D1 G1 IN VDD D2 G2 VSS
XM1 D1 G1 IN {body} sky130_fd_pr__nfet_01v8_lvt w={width:g} l={length:g} nf={fingers} m=1
XM2 D2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=1
.ends
"""


def drawn_unit(case):
    w, l, nf = TUB_UNITS[case]
    return unit("nfet_01v8_lvt", w=w, l=l, nf=nf)


def units(case):
    """An nfet_01v8_lvt unit in its tub, body on source, and a plain nfet_01v8 on VSS."""
    inside = Placed("M1", drawn_unit(case), "A", 0, 0, 0, 0,
                    drain="D1", gate="G1", source="IN", body="IN")
    drawn = tub(inside, f"{CELL}_M1")
    right = drawn.outline[2] + GAP + layout.unit_shape(unit("nfet_01v8", w=2, l=1)).half_x
    plain = Placed("M2", unit("nfet_01v8", w=2, l=1), "A", 0, 1, right, 0,
                   drain="D2", gate="G2", source="VSS", body="VSS")
    return drawn, plain


def script(case, neighbour=None, twin=None):
    """Magic Tcl that draws the pair and writes its GDS.

    Given neighbour, an n-well lies that far left of the tub's outline. Given twin, a second tub lies left of
    the first with its deep n-well that far from the first one's outline. Both are drawn for DRC only."""
    drawn, plain = units(case)
    lines = [generated_by(COMMAND, "#"), "", "drc off", "snap internal", "tech unlock *", ""]
    lines += drawn.lines
    if twin is not None:
        # the first tub sits at the origin and the second is drawn alike, so its outline reaches as far right
        x = drawn.outline[0] - twin + DNWELL_INSIDE - drawn.outline[2]
        second = tub(Placed("M3", drawn_unit(case), "A", 0, 2, x, 0, drain="D3", gate="G3", source="S3",
                            body="S3"), f"{CELL}_M3")
        lines += second.lines
    lines += [f"load {CELL} -silent", "select top cell", "erase *", drawn.placement(), ""]
    if twin is not None:
        lines += [second.placement(), ""]

    lines.append("# plain device")
    shape = layout.unit_shape(plain.unit)
    x1, y1 = plain.x_nm - shape.half_x, plain.y_nm - shape.half_y
    device = plain.unit
    lines.append(f"box values {grid(x1)} {grid(y1)} {grid(x1)} {grid(y1)}")
    lines.append(f"magic::gencell sky130::{device.device.model} {plain.name} "
                 f"w {device.w:g} l {device.l:g} nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1")
    drawing = layout.route_row(Geometry(units=[plain]), "VSS")
    for rect in drawing.rects:
        paint(lines, *rect)
    _, rail_bottom, rail_top = drawing.rail
    left, _, right, _ = drawing.extent
    middle = layout.grid_middle(rail_bottom, rail_top)
    paint(lines, "m1", left, rail_bottom, right, rail_top)
    paint(lines, "psd", left, middle - 240, right, middle + 240)
    paint(lines, "li", left, middle - 240, right, middle + 240)
    contact = (left + layout.CONTACT, middle - 85, right - layout.CONTACT, middle + 85)
    paint(lines, "psc", *contact)
    paint(lines, "mcon", *contact)
    lines.append("")

    if neighbour is not None:
        lines.append("# neighbouring n-well")
        edge = drawn.outline[0] - neighbour
        well = (edge - NEIGHBOUR_SIDE, -NEIGHBOUR_SIDE // 2, edge, NEIGHBOUR_SIDE // 2)
        paint(lines, "nwell", *well)
        paint(lines, "nsd", well[0] + 400, well[1] + 400, well[2] - 400, well[3] - 400)
        paint(lines, "li", well[0] + 400, well[1] + 400, well[2] - 400, well[3] - 400)
        paint(lines, "nsc", well[0] + 800, well[1] + 800, well[2] - 800, well[3] - 800)
        lines.append("")

    lines.append("# pins")
    pins = [(net, x, y) for net, x, y in drawn.pins]
    pins += [(net, x, y) for net, x, y, _ in drawing.labels] + [("VSS", layout.grid_middle(left, right), middle)]
    for index, (net, x, y) in enumerate(pins, 1):
        lines.append(f"box values {grid(x - layout.LABEL_HALF)} {grid(y - layout.LABEL_HALF)} "
                     f"{grid(x + layout.LABEL_HALF)} {grid(y + layout.LABEL_HALF)}")
        lines.append(f"label {net} c m1")
        lines.append(f"port make {index}")
    lines += [
        "",
        "select top cell",
        'writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]',
        f"gds write {CELL}.gds",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def draw(case, folder, neighbour=None, twin=None):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    path = write_text(folder / f"{CELL}.tcl", script(case, neighbour, twin))
    magic(path, folder)
    return folder / f"{CELL}.gds"


def reference(case, folder, body="IN"):
    """The hand-written netlist of the pair, with M1's body on the given net."""
    w, l, nf = TUB_UNITS[case]
    text = REFERENCE.format(header=generated_by(COMMAND, "").strip(), body=body, width=w * nf, length=l,
                            fingers=nf)
    return write_text(Path(folder) / f"{CELL}_{body}.spice", text)


def extract(gds, folder, cell=CELL):
    """The flattened cell extracted with Magic for LVS; the path of its SPICE netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}_flat.spice"
    netlist.unlink(missing_ok=True)
    path = write_text(folder / "extract.tcl", "\n".join([
        "gds readonly true",
        f"gds read {Path(gds).resolve()}",
        f"load {cell}",
        f"flatten {cell}_flat",
        f"load {cell}_flat",
        "select top cell",
        "extract all",
        "ext2spice lvs",
        f"ext2spice -o {netlist.name}",
        "quit -noprompt",
        "",
    ]))
    magic(path, folder)
    if not netlist.is_file():
        raise ToolError(f"Magic wrote no {netlist.name}")
    return netlist


def lvs(layout_netlist, reference_netlist, folder, pdk_root=None, cell=CELL):
    """Run netgen on the two netlists; the final result line of its report."""
    if shutil.which("netgen") is None:
        raise ToolError("netgen is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = (folder / "lvs.report").resolve()
    report.unlink(missing_ok=True)
    setup = kit.magic_rcfile(pdk_root).parents[1] / "netgen" / "sky130A_setup.tcl"
    result = subprocess.run(
        ["netgen", "-batch", "lvs", f"{Path(layout_netlist).resolve()} {cell}_flat",
         f"{Path(reference_netlist).resolve()} {cell}", str(setup), str(report)],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (folder / "netgen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ToolError(f"netgen failed:\n{(result.stdout + result.stderr)[-2000:]}")
    return verdict(report)


def verdict(report):
    """The one final result of a netgen report; a missing report or result fails."""
    try:
        text = Path(report).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the LVS report {report}: {error}") from None
    found = re.findall(r"^Final result:\s*(.+?)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the LVS report {report} has {len(found)} final results, not one")
    return found[0]

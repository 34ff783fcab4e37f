import shutil
from dataclasses import replace
from pathlib import Path

from channel.rx_channel import rx_output
from reversebiascells.geometry import GRID_NM
from reversebiascells.layout import TAP_LAYERS
from reversebiascells.tools import magic

COMMAND = "tests/cases/output_layouts.py"

# Test copies of rx_output, each with one edit to its mirror part. The mirror reads XD1 XB1 XB2 XA1 XB3 XB4 XD2
# with equal widths, so a B unit moved by d moves the B centroid by d / 4.
MOVES = {"rx_output_centred": {}, "rx_output_b_one_step": {"XB2": (GRID_NM, 0)}}
REMOVED = {"rx_output_no_left_dummy": "XD1"}
CUTS = {"rx_output_cut_met1"}
UNSTRAPPED = {"rx_output_unstrapped"}
CASES = sorted([*MOVES, *REMOVED, *CUTS, *UNSTRAPPED])


def case(cell):
    """rx_output with one case's edit applied to its mirror part."""
    obj = rx_output()
    mirror = obj.parts["om_"]
    if cell in UNSTRAPPED:
        mirror.source_strap = False
    moves = MOVES.get(cell, {})
    units = []
    for placed in mirror.geometry.units:
        if placed.name == REMOVED.get(cell):
            continue
        dx, dy = moves.get(placed.name, (0, 0))
        units.append(replace(placed, x_nm=placed.x_nm + dx, y_nm=placed.y_nm + dy))
    mirror.geometry.units = units
    return obj


def ring_cut(obj, cell):
    """Magic commands that open the mirror's ring on metal 1 alone over one grid step at the middle of its top
    side."""
    ring = obj.parts["om_"].geometry.rings[0]
    diffusion, contact = TAP_LAYERS[ring.tap]
    middle = (ring.inner_nm[0] + ring.inner_nm[2]) // 2 // GRID_NM
    top = ring.inner_nm[3] // GRID_NM
    return [f"load {cell}_om_{ring.name} -silent",
            f"box values {middle} {top} {middle + 1} {top + ring.band_nm // GRID_NM}",
            f"erase {diffusion},{contact},li,mcon,m1", f"paint {diffusion}", "paint li"]


def draw(cell, root):
    """Write one case through the composite's Magic writer and run Magic; the GDS lands in root/build/gds."""
    obj = case(cell)
    folder = Path(root) / "build" / "mag" / cell
    shutil.rmtree(folder, ignore_errors=True)
    script = obj.write_magic(folder / f"{cell}.tcl", COMMAND)
    if cell in CUTS:
        text = script.read_text()
        marker = f"load {cell}_om -silent"
        text = text.replace(marker, "\n".join(ring_cut(obj, cell)) + f"\n\n{marker}", 1)
        script.write_text(text)
    magic(script, folder)
    gds = Path(root) / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(folder / f"{cell}.gds", gds)
    return gds

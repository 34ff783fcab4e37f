import shutil
from pathlib import Path

from channel import fold_source
from reversebiascells.geometry import GRID_NM
from reversebiascells.tools import magic

from check_layouts import ring_cut

COMMAND = "tests/cases/fold_layouts.py"

# the fold source as drawn, with its ring's tap cut at the middle of its top side, and with its ring placed
# whole above the row instead of around it
CUT = "fold_source_cut"
ASIDE = "fold_source_aside"
ASIDE_OFFSET = (0, 30000)
CASES = ("fold_source", CUT, ASIDE)


def draw(cell, root):
    """Write one case through the fold source's Magic writer and run Magic; the GDS lands in root/build/gds."""
    obj = fold_source()
    folder = Path(root) / "build" / "mag" / cell
    shutil.rmtree(folder, ignore_errors=True)
    script = obj.write_magic(folder / f"{cell}.tcl", COMMAND)
    text = script.read_text()
    ring = obj.geometry.rings[0].name
    if cell == CUT:
        marker = f"load {cell} -silent"
        text = text.replace(marker, "\n".join(ring_cut(obj, cell, "tap")) + f"\n\n{marker}", 1)
    if cell == ASIDE:
        x, y = (value // GRID_NM for value in ASIDE_OFFSET)
        placed = f"getcell {cell}_{ring} child 0 0 parent 0 0"
        if placed not in text:
            raise ValueError(f"the script of {cell} does not place its ring at the origin")
        text = text.replace(placed, f"getcell {cell}_{ring} child 0 0 parent {x} {y}", 1)
    script.write_text(text)
    magic(script, folder)
    gds = Path(root) / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(folder / f"{cell}.gds", gds)
    return gds

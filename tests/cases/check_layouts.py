import shutil
from dataclasses import replace
from pathlib import Path

from channel import capbank3, dac4
from reversebiascells.cells import mirror_1x4
from reversebiascells.geometry import GRID_NM
from reversebiascells.layout import TAP_LAYERS
from reversebiascells.tools import magic

COMMAND = "tests/cases/check_layouts.py"


# unit moves in nm, (x, y) by unit name; mirror_1x4 reads XD1 XB1 XB2 XA1 XB3 XB4 XD2 with equal widths,
# so a B unit moved by d moves the B centroid by d / 4
MOVES = {
    "centred": {},
    "b_one_step": {"XB2": (GRID_NM, 0)},
    "b_one_step_y": {"XB2": (0, GRID_NM)},
    "a_further": {"XA1": (10, 0), "XB2": (20, 0)},
    "b_further": {"XA1": (5, 0), "XB2": (40, 0)},
}
REMOVED = {"no_left_dummy": "XD1", "no_right_dummy": "XD2"}
CUTS = {"cut_tap": "tap", "cut_li1": "li1", "cut_met1": "met1"}

# the ring placed whole but beside the units instead of around them, offset in nm
RING_ASIDE = {"ring_aside": (0, 20000)}

# dac4 reads XD1, then bits 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, then XD2 and the switches; a bit 3 unit moved by
# d moves the bit 3 centroid by d / 8, the single bit 0 unit moves its centroid by d
DAC_MOVES = {
    "dac4_centred": {},
    "dac4_bit0_right": {"XU0_1": (5, 0)},
    "dac4_bit0_left": {"XU0_1": (-5, 0)},
    "dac4_bit3_right": {"XU3_1": (5, 0)},
}
DAC_REMOVED = {"dac4_no_right_dummy": "XD2"}
DAC_CASES = sorted([*DAC_MOVES, *DAC_REMOVED])

# capbank3 holds its MIM units in three rows of nine, the middle row D 2 1 2 0 2 1 2 D between two rows of
# dummies; a bit 2 unit moved by d moves the bit 2 centroid by d / 4. XCD16 is the middle unit of the top row,
# and XCD10 the left end of the middle row.
BANK_MOVES = {
    "capbank3_centred": {},
    "capbank3_bit2_right": {"XC2_1": (GRID_NM, 0)},
}
BANK_REMOVED = {"capbank3_no_top_dummy": "XCD16", "capbank3_no_end_dummy": "XCD10"}
BANK_CASES = sorted([*BANK_MOVES, *BANK_REMOVED])

CASES = sorted([*MOVES, *REMOVED, *CUTS, *RING_ASIDE, *DAC_CASES, *BANK_CASES])


def reference(cell):
    """The clean object that a case is judged against."""
    if cell in BANK_CASES:
        return capbank3()
    return dac4() if cell in DAC_CASES else mirror_1x4()


def case(cell):
    """The clean object with one case's edit applied to its units."""
    obj = reference(cell)
    moves = {**MOVES, **DAC_MOVES, **BANK_MOVES}.get(cell, {})
    removed = {**REMOVED, **DAC_REMOVED, **BANK_REMOVED}.get(cell)
    units = []
    for placed in obj.geometry.units:
        if placed.name == removed:
            continue
        dx, dy = moves.get(placed.name, (0, 0))
        units.append(replace(placed, x_nm=placed.x_nm + dx, y_nm=placed.y_nm + dy))
    obj.geometry.units = units
    return obj


def ring_cut(obj, cell, layer):
    """Magic commands that open the ring on one layer over one grid step at the middle of its top side."""
    ring = obj.geometry.rings[0]
    diffusion, contact = TAP_LAYERS[ring.tap]

    # the two layers painted back over the cut, so that only the named one stays open
    kept = {"tap": ("li", "m1"), "li1": (diffusion, "m1"), "met1": (diffusion, "li")}[layer]

    middle = (ring.inner_nm[0] + ring.inner_nm[2]) // 2 // GRID_NM
    top = ring.inner_nm[3] // GRID_NM
    lines = [f"load {cell}_{ring.name} -silent",
             f"box values {middle} {top} {middle + 1} {top + ring.band_nm // GRID_NM}",
             f"erase {diffusion},{contact},li,mcon,m1"]
    lines += [f"paint {name}" for name in kept]
    return lines


def draw(cell, root):
    """Write one case through the project's Magic writer and run Magic; the GDS lands in root/build/gds."""
    obj = case(cell)
    folder = Path(root) / "build" / "mag" / cell
    script = obj.write_magic(folder / f"{cell}.tcl", COMMAND)
    text = script.read_text()
    if cell in CUTS:
        marker = f"load {cell} -silent"
        cut = "\n".join(ring_cut(obj, cell, CUTS[cell]))
        text = text.replace(marker, f"{cut}\n\n{marker}", 1)
    if cell in RING_ASIDE:
        x, y = (value // GRID_NM for value in RING_ASIDE[cell])
        ring = obj.geometry.rings[0].name
        text = text.replace(f"getcell {cell}_{ring} child 0 0 parent 0 0",
                            f"getcell {cell}_{ring} child 0 0 parent {x} {y}", 1)
    script.write_text(text)
    magic(script, folder)
    gds = Path(root) / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(folder / f"{cell}.gds", gds)
    return gds

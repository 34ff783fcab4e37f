from reversebiascells import magic, single, unit
from reversebiascells.geometry import Placed
from reversebiascells.layout import LABEL_HALF, PAD2, VIA, VIA_PAD
from reversebiascells.router import TRACK

COMMAND = "tests/cases/drop_layouts.py"

# the device's finger, so that a test can find it in the extraction
FINGER = dict(model="sky130_fd_pr__nfet_01v8", w=2, l=1)


def source_strip(cell, length_nm):
    """Magic Tcl lines of an nfet_01v8 of 2/1 with its source and body on VSS, in a cell of its own that labels
    its pins as every block of a composite does, and a metal 2 strip of TRACK width that runs length_nm right
    from the via on its VSS pin to the label VSS at the strip's far end. The top cell labels the drain D and the
    gate G on their pins, as a composite labels every net on its tracks."""
    placed = Placed(name="XM", unit=unit("nfet_01v8", w=FINGER["w"], l=FINGER["l"]), group="single", row=0,
                    column=0, x_nm=0, y_nm=0, drain="D", gate="G", source="VSS", body="VSS")
    pins = {net: (x, y, layer) for net, x, y, layer in single.pins(placed)}
    lines = single.tcl(placed, f"{cell}_XM")
    lines += [f"load {cell} -silent", f"getcell {cell}_XM child 0 0 parent 0 0"]
    for net in ("D", "G"):
        x, y, layer = pins[net]
        lines += [magic.label_box(x, y), f"label {net} c {layer}"]

    x, y, _ = pins["VSS"]
    magic.paint(lines, "m1", x - VIA // 2, y - VIA_PAD // 2, x + VIA // 2, y + VIA_PAD // 2)
    magic.paint(lines, "v1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    magic.paint(lines, "m2", x - PAD2 // 2, y - TRACK // 2, x + length_nm, y + TRACK // 2)
    lines += [magic.label_box(x + length_nm - LABEL_HALF, y), "label VSS c m2"]
    return lines

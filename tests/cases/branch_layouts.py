import re

from reversebiascells import Composite, magic, single, unit
from reversebiascells.composite import BLOCK_GAP, single_box
from reversebiascells.geometry import GRID_NM, Placed
from reversebiascells.layout import LABEL_HALF, PAD2, VIA, VIA_PAD
from reversebiascells.router import TRACK

COMMAND = "tests/cases/branch_layouts.py"

# the output sink's VSS current at 100 C in mA, two tracks of metal 2, as the channel's output mirror draws
OUTPUT_MA = 2.2


def two_sinks():
    """Two nfet_01v8 sinks of 4/1 side by side under one routing channel, sharing their gate G. XMO, the output
    sink, returns to VSS on the net's own tracks and XMB, the bias sink, on the branch VSS_BIAS."""
    cell = Composite(("VSS", "DO", "DB", "G"), {"VSS": "supply", "G": "input", "DO": "output", "DB": "output"})
    device = unit("nfet_01v8", w=4, l=1)
    cell.device("XMO", device, "DO", "G", "VSS", "VSS")
    cell.device("XMB", device, "DB", "G", "VSS", "VSS")
    cell.current("VSS", OUTPUT_MA)
    cell.branch("VSS", "VSS_BIAS", ["XMB"])

    left, bottom, right, top = single_box(cell.singles()[0])
    width, height = right - left, top - bottom
    margin, channel = 1000, 6000
    cell.outline(margin + 2 * width + BLOCK_GAP + 6000, margin + height + channel + margin)
    cell.place("XMO", margin, margin)
    cell.place("XMB", margin + width + BLOCK_GAP, margin)
    cell.channel(margin + height, channel)
    return cell


def long_shared_part(script, net, length_nm):
    """Patch a copy of a composite's Magic Tcl so that the net's label, its port pin, lies length_nm further
    right on the net's tracks, past the ties of its branches, with the tracks drawn on to it. The branches'
    current then runs along that stretch together with the net's own."""
    text = script.read_text()
    grid = length_nm // GRID_NM
    label = re.search(rf"^box values (\d+) (\d+) (\d+) (\d+)\npaint m2\nlabel {net} c m2$", text, re.M)
    x1, y1, x2, y2 = map(int, label.groups())
    tracks = [tuple(map(int, box)) for box in re.findall(r"^box values (\d+) (\d+) (\d+) (\d+); paint m2$", text, re.M)
              if int(box[0]) <= x1 and x2 <= int(box[2]) and int(box[1]) <= y1 and y2 <= int(box[3])]
    (left, bottom, right, top), = tracks
    moved = f"box values {x1 + grid} {y1} {x2 + grid} {y2}\npaint m2\nlabel {net} c m2"
    stretch = f"box values {right} {bottom} {x2 + grid + 60} {top}; paint m2\n\n# ports"
    text = text[:label.start()] + moved + text[label.end():]
    text = text.replace("\n# ports", "\n" + stretch, 1)
    script.write_text(f"# deliberate test bug: the label of {net} moved {length_nm} nm right, past its branches' "
                      "ties\n" + text)
    return script


def metal2_strip(cell, length_nm):
    """Magic Tcl lines of an nfet_01v8 of 2/1 whose drain pin runs left on a metal 2 strip of TRACK width and
    length_nm from the pin's via, to the label D at its far end. Magic's resistance extraction needs a device
    on the net."""
    placed = Placed(name="XM", unit=unit("nfet_01v8", w=2, l=1), group="single", row=0, column=0, x_nm=0, y_nm=0,
                    drain="D", gate="G", source="VSS", body="VSS")
    (_, x, y, _), = [pin for pin in single.pins(placed) if pin[0] == "D"]
    x += length_nm + 1000
    lines = single.tcl(placed, f"{cell}_XM")
    lines += [f"load {cell} -silent", f"getcell {cell}_XM child 0 0 parent {magic.grid(length_nm + 1000)} 0"]
    magic.paint(lines, "m1", x - VIA // 2, y - VIA_PAD // 2, x + VIA // 2, y + VIA_PAD // 2)
    magic.paint(lines, "v1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    magic.paint(lines, "m2", x - length_nm, y - TRACK // 2, x + PAD2 // 2, y + TRACK // 2)
    lines += [magic.label_box(x - length_nm + LABEL_HALF, y), "label D c m2"]
    return lines


def without_ties(script, net):
    """Patch a copy of a composite's Magic Tcl so that its metal 3 and via2 right of the net's label, the ties of
    the net's branches, are not drawn. Returns the count of lines taken out."""
    text = script.read_text()
    label = re.search(rf"^box values \d+ \d+ (\d+) \d+\npaint m2\nlabel {net} c m2$", text, re.M)
    ties = [line for line in re.findall(r"^box values (\d+) \d+ \d+ \d+; paint (?:m3|v2)$", text, re.M)
            if int(line) > int(label.group(1))]
    kept = [line for line in text.splitlines()
            if not re.fullmatch(r"box values (\d+) \d+ \d+ \d+; paint (m3|v2)", line)
            or int(line.split()[2]) <= int(label.group(1))]
    script.write_text(f"# deliberate test bug: the ties of the branches of {net} are left out\n" + "\n".join(kept)
                      + "\n")
    return len(ties)

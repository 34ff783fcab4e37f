import re

from reversebiascells import Composite, unit
from reversebiascells.cells import mirror_1x4
from reversebiascells.composite import BLOCK_GAP, block_box, single_box
from reversebiascells.geometry import GRID_NM

COMMAND = "tests/cases/via_layouts.py"

# about 1 mA on VSS: 4 cuts of via1 (0.29 mA each) and 3 of via2 (0.48 mA each)
VSS_MA = 1.0


def mirror_and_sinks(currents=None, channel=5000):
    """The 1:4 Mirror in its ptap ring and two nfet_01v8 sinks of 4/1 beside it, XMA below a routing channel
    of the given height and XMB above it, sharing their gate G. The sinks' sources, their bodies and the
    mirror's rail are VSS, which lands on the mirror's rail and on each sink's tap strap. currents maps nets to
    mA, VSS at VSS_MA unless given."""
    cell = Composite(("A", "B", "G", "VSS"), {"G": "input", "VSS": "supply"})
    mirror = mirror_1x4()
    cell.add(mirror, "om_", {"IN": "REF", "OUT": "OUT", "VSS": "VSS"})
    device = unit("nfet_01v8", w=4, l=1)
    cell.device("XMA", device, "A", "G", "VSS", "VSS")
    cell.device("XMB", device, "B", "G", "VSS", "VSS")
    for net, current in (currents or {"VSS": VSS_MA}).items():
        cell.current(net, current)

    left, bottom, right, top = block_box(mirror)
    mirror_width, mirror_height = right - left, top - bottom
    left, bottom, right, top = single_box(cell.singles()[0])
    width, height = right - left, top - bottom
    row = max(mirror_height, height)
    x = 1000 + mirror_width + BLOCK_GAP
    cell.outline(x + width + 3000, 1000 + row + channel + height + 1000)
    cell.place("om_", 1000, 1000)
    cell.place("XMA", x, 1000)
    cell.channel(1000 + row, channel)
    cell.place("XMB", x, 1000 + row + channel)
    return cell


def routes(text):
    """The routes of a composite's Magic Tcl as (layer, x1, y1, x2, y2) in nm."""
    section = text.split("# routes\n", 1)[1].split("\n\n", 1)[0]
    found = re.findall(r"^box values (-?\d+) (-?\d+) (-?\d+) (-?\d+); paint (\w+)$", section, re.M)
    return [(layer, *(int(value) * GRID_NM for value in box)) for *box, layer in found]

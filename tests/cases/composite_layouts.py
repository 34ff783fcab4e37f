import shutil
from pathlib import Path

from reversebiascells import Composite, unit
from reversebiascells.cells import mirror_1x4
from reversebiascells.composite import BLOCK_GAP, block_box, single_box
from reversebiascells.tools import magic

COMMAND = "tests/cases/composite_layouts.py"


def mirror_and_sink():
    """A 1:4 Mirror in its ptap ring, its input renamed REF, and one single nfet beside it that sinks from a net
    of its own, all on VSS."""
    cell = Composite(("REF", "OUT", "BIAS", "VSS"), {"VSS": "supply", "REF": "input", "BIAS": "input"})
    mirror = mirror_1x4()
    cell.add(mirror, "om_", {"IN": "REF", "OUT": "OUT", "VSS": "VSS"})
    cell.device("XMS", unit("nfet_01v8_lvt", w=2.0, l=0.5), "SINK", "BIAS", "VSS", "VSS")

    left, bottom, right, top = block_box(mirror)
    device = single_box(cell.singles()[0])
    x = right - left + 3000
    cell.outline(x + device[2] - device[0] + 1000, max(top - bottom, device[3] - device[1]) + 2000)
    cell.place("om_", 1000, 1000)
    cell.place("XMS", x, 1000)
    return cell


def routed_pair():
    """The 1:4 Mirror in its ptap ring, whose REF and OUT stay inside it, and two single nfets of 2/1.5 beside its
    ring, XMA below a routing channel and XMB above it. The nfets share their gate G and their source S and have
    their drains on A and B. S carries 1.5 mA, more than one track of metal 2. VSS, the mirror's rail and the
    nfets' body, is routed as well."""
    cell = Composite(("A", "B", "G", "S"), {"G": "input"})
    mirror = mirror_1x4()
    cell.add(mirror, "om_", {"IN": "REF", "OUT": "OUT", "VSS": "VSS"})
    device = unit("nfet_01v8_lvt", w=2.0, l=1.5)
    cell.device("XMA", device, "A", "G", "S", "VSS")
    cell.device("XMB", device, "B", "G", "S", "VSS")
    cell.current("S", 1.5)

    left, bottom, right, top = block_box(mirror)
    mirror_width, mirror_height = right - left, top - bottom
    left, bottom, right, top = single_box(cell.singles()[0])
    width, height = right - left, top - bottom
    channel = 5000
    x = 1000 + mirror_width + BLOCK_GAP
    cell.outline(x + width + 1000, 1000 + mirror_height + channel + height + 1000)
    cell.place("om_", 1000, 1000)
    cell.place("XMA", x, 1000)
    cell.channel(1000 + mirror_height, channel)
    cell.place("XMB", x, 1000 + mirror_height + channel)
    return cell


def draw(cell, obj, root):
    """Write the composite through its Magic writer and run Magic; the GDS lands in root/build/gds."""
    folder = Path(root) / "build" / "mag" / cell
    shutil.rmtree(folder, ignore_errors=True)
    script = obj.write_magic(folder / f"{cell}.tcl", COMMAND)
    magic(script, folder)
    gds = Path(root) / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(folder / f"{cell}.gds", gds)
    return gds


def extract(cell, root, flat=False):
    """Magic's netlist of a drawn cell, extracted from the cells that draw() left in its folder: hierarchical,
    or with flat set every device in the top cell, named by number, on the top cell's nets."""
    folder = Path(root) / "build" / "mag" / cell
    script = folder / "extract.tcl"
    hierarchy = ["ext2spice hierarchy off"] if flat else []
    script.write_text("\n".join([f"load {cell}", "extract all", "ext2spice lvs", *hierarchy, "ext2spice",
                                  "quit -noprompt", ""]))
    magic(script, folder)
    return (folder / f"{cell}.spice").read_text()

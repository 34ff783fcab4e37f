import re
import shutil
from pathlib import Path

from reversebiascells import GuardRing, Mirror
from reversebiascells.cells import mirror_1x4
from reversebiascells.tools import magic

from check_layouts import ring_cut

COMMAND = "tests/cases/ntap_layouts.py"

# a cut leaves the n-well whole, so the well still joins the units to the ring
CUTS = {"ntap_cut_tap": "tap", "ntap_cut_li1": "li1", "ntap_cut_met1": "met1"}
CASES = sorted(["ntap_closed", "ptap_closed", *CUTS])


def pmos_mirror():
    """A pfet_01v8_lvt 1:4 Mirror, D B B A B B D, inside a closed ntap ring."""
    mirror = Mirror("pfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4", pattern="ABBA", dummies=1)
    GuardRing(around=[mirror], tap="ntap")
    return mirror


def build(cell):
    return mirror_1x4() if cell.startswith("ptap") else pmos_mirror()


def draw(cell, root):
    """Write one case through the project's Magic writer and run Magic; the GDS lands in root/build/gds."""
    obj = build(cell)
    folder = Path(root) / "build" / "mag" / cell
    shutil.rmtree(folder, ignore_errors=True)
    script = obj.write_magic(folder / f"{cell}.tcl", COMMAND)
    if cell in CUTS:
        marker = f"load {cell} -silent"
        cut = "\n".join(ring_cut(obj, cell, CUTS[cell]))
        script.write_text(script.read_text().replace(marker, f"{cut}\n\n{marker}", 1))
    magic(script, folder)
    gds = Path(root) / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(folder / f"{cell}.gds", gds)
    return gds


def drc_script(cell, gds):
    """Magic's full DRC style over the whole flattened cell, with the total count and each rule's areas."""
    return "\n".join([
        "gds readonly true",
        f"gds read {Path(gds).resolve()}",
        f"load {cell}",
        f"flatten {cell}_flat",
        f"load {cell}_flat",
        "select top cell",
        "drc style drc(full)",
        "drc check",
        "drc catchup",
        'puts "drc style: [drc list style]"',
        'puts "drc count: [drc list count total]"',
        'foreach {why areas} [drc listall why] {puts "drc error: $why ([llength $areas] areas)"}',
        "quit -noprompt",
        "",
    ])


def drc(cell, gds, folder):
    """The DRC error count and the rules broken; fails unless Magic ran the full style and gave a count."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    script = folder / "drc.tcl"
    script.write_text(drc_script(cell, gds))
    log = magic(script, folder)
    styles = re.findall(r"^drc style: (.*)$", log, re.M)
    counts = re.findall(r"^drc count: (.*)$", log, re.M)
    if styles != ["drc(full)"]:
        raise ValueError(f"Magic did not run DRC style drc(full) on {cell}: {styles}")
    if len(counts) != 1 or not re.fullmatch(r"\d+", counts[0].strip()):
        raise ValueError(f"Magic gave no DRC count for {cell}: {counts}")
    return int(counts[0]), re.findall(r"^drc error: (.*)$", log, re.M)

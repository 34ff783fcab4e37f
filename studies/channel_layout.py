import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import channel_layouts  # noqa: E402
from reversebiascells.extracted import SHARED_LIMIT_OHM, ExtractionError  # noqa: E402
from reversebiascells.kit import KitError  # noqa: E402
from reversebiascells.tools import ToolError, magic  # noqa: E402

COMMAND = "python3 studies/channel_layout.py"
CELL = "rx_channel"
NETS = ("IN", "G1", "D1")
WORK = "build/studies/channel_layout"

# The resist classes of a node line in Magic's .ext file, in the order of the resist lines of the kit's Magic
# tech file, with their sheet resistances in milliohm a square as the file's resistclasses line gives them.
# Classes 4 to 11 are diffusions, whose junctions the device models carry, and 12 to 16 poly.
RESIST_CLASSES = (4400000, 2200000, 950000, 3050000, 120000, 197000, 114000, 191000, 120000, 197000, 114000,
                  191000, 48200, 319800, 2000000, 48200, 48200, 12800, 125, 125, 47, 47, 29, 5)
PWELL = 0
DIFFUSIONS = range(4, 12)
METALS = {17: "li1", 18: "met1", 19: "met2", 20: "met3", 21: "met4", 22: "met5"}
NM_PER_UNIT = 5

TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"


class StudyError(Exception):
    pass


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise StudyError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def outline_um(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    if cell is None:
        raise StudyError(f"{gds} holds no cell {CELL}")
    box = cell.dbbox()
    return box.width(), box.height()


def extract_capacitance(gds, folder):
    """A flat extraction of the cell without resistance, so that each net is one node, with every capacitance
    that Magic finds (cthresh 0). Returns the paths of the netlist and of the .ext file."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("*.ext"), *folder.glob("*.spice")]:
        old.unlink()
    script = folder / "extract_capacitance.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {gds.resolve()}",
        f"load {CELL}",
        f"flatten {CELL}_flat",
        f"load {CELL}_flat",
        "select top cell",
        "extract all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice cthresh 0",
        f"ext2spice -o {CELL}.spice",
        "quit -noprompt",
        "",
    ]))
    magic(script, folder)
    netlist, ext = folder / f"{CELL}.spice", folder / f"{CELL}_flat.ext"
    for path in (netlist, ext):
        if not path.is_file():
            raise StudyError(f"Magic wrote no {path}")
    return netlist, ext


# Magic writes most values in fF or pF, and a capacitance under cthresh 0 as a bare 0
FARADS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "": 1}


def net_capacitance(netlist):
    """Each net's capacitance in fF, the sum of every C line that names it: to the substrate, which the
    extraction joins to VSS through the taps, and to every other net. The extraction gives wires (local
    interconnect, metal and poly, over the substrate and between nets) and the p-well of M1's tub over its deep
    n-well. Junctions of diffusion and gates are left to the device models."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    totals = {}
    for line in text.splitlines():
        fields = re.split(r"\s\$", line, maxsplit=1)[0].split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if fields[0][0] in "Xx":
            continue
        value = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afp]?)", fields[-1])
        if fields[0][0] not in "Cc" or len(fields) != 4 or value is None:
            raise StudyError(f"{netlist}: line not understood: {line}")
        farads = float(value.group(1)) * FARADS[value.group(2)]
        for net in set(fields[1:3]):
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    missing = [net for net in NETS if net not in totals]
    if missing:
        raise StudyError(f"{netlist}: no capacitance of {', '.join(missing)}")
    return totals


def lef_capacitance(pdk_root):
    """Plate (pF/um^2) and edge (pF/um) capacitance of each routing layer to the substrate, from the kit's
    nominal tech LEF."""
    text = (Path(pdk_root) / TECH_LEF).read_text()
    found = {}
    for layer in METALS.values():
        block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}", text, re.M | re.S)
        plate = block and re.search(r"CAPACITANCE CPERSQDIST ([\d.Ee-]+) ;", block.group(1))
        edge = block and re.search(r"EDGECAPACITANCE ([\d.Ee-]+) ;", block.group(1))
        if not (plate and edge):
            raise StudyError(f"{TECH_LEF} gives no plate or edge capacitance of {layer}")
        found[layer] = float(plate.group(1)), float(edge.group(1))
    return found


def pwell_over_dnwell(pdk_root):
    """The area capacitance in aF/um^2 of an isolated p-well over deep n-well in the kit's Magic tech file."""
    values = set(re.findall(r"^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+([\d.]+)\s*$",
                            (Path(pdk_root) / MAGIC_TECH).read_text(), re.M))
    if len(values) != 1:
        raise StudyError(f"{MAGIC_TECH} gives {len(values)} figures for p-well over deep n-well")
    return float(values.pop())


def node_geometry(ext, net):
    """Area in um^2 and perimeter in um of each resist class of a net's node in a flat .ext file."""
    text = Path(ext).read_text()
    classes = re.search(r"^resistclasses((?: \d+)+)\s*$", text, re.M)
    if classes is None or tuple(map(int, classes.group(1).split())) != RESIST_CLASSES:
        raise StudyError(f"{ext}: the resist classes are not those this study reads")
    node = re.search(rf'^node "{re.escape(net)}" ((?:\S+ ){{4}}\S+)((?: \d+)+)\s*$', text, re.M)
    if node is None:
        raise StudyError(f"{ext}: no node {net}")
    values = list(map(int, node.group(2).split()))
    if len(values) != 2 * len(RESIST_CLASSES):
        raise StudyError(f"{ext}: node {net} gives {len(values)} areas and perimeters")
    unit_um = NM_PER_UNIT / 1000
    return [(values[2 * index] * unit_um ** 2, values[2 * index + 1] * unit_um) for index in range(len(RESIST_CLASSES))]


def hand_estimate(ext, net, pdk_root):
    """The net's capacitance in fF by hand: each routing layer's area times the LEF's plate capacitance and its
    perimeter times the edge capacitance, with no shielding and no coupling, and the p-well area times the tech
    file's p-well over deep n-well figure. Returns the total and its terms."""
    geometry = node_geometry(ext, net)
    uncovered = [index for index, (area, _) in enumerate(geometry)
                 if area and index not in METALS and index != PWELL and index not in DIFFUSIONS]
    if uncovered:
        raise StudyError(f"{ext}: {net} has area in resist classes {uncovered}, which the estimate does not cover")
    lef = lef_capacitance(pdk_root)
    terms = {}
    for index, layer in METALS.items():
        area, perimeter = geometry[index]
        plate, edge = lef[layer]
        if area:
            terms[layer] = (area * plate + perimeter * edge) * 1000
    terms["pwell"] = geometry[PWELL][0] * pwell_over_dnwell(pdk_root) / 1000
    return sum(terms.values()), terms, geometry


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="size, net capacitances and VSS branch resistances "
                                     "of the built rx_channel")
    parser.add_argument("--gds", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--work", default=WORK)
    args = parser.parse_args(argv)
    gds, work = ROOT / args.gds, ROOT / args.work
    start = time.monotonic()
    try:
        if not gds.is_file():
            raise StudyError(f"no {gds}; build it with make build/gds/{CELL}.gds")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise StudyError("PDK_ROOT is not set")
        print(f"{COMMAND} at commit {commit()}, on {args.gds}")

        width, height = outline_um(gds)
        print(f"cell_width_um = {width:.3f}\ncell_height_um = {height:.3f}")

        netlist, ext = extract_capacitance(gds, work / "capacitance")
        capacitance = net_capacitance(netlist)
        for net in NETS:
            print(f"cap_{net.lower()}_ff = {capacitance[net]:.2f}")
        estimate, terms, geometry = hand_estimate(ext, "IN", pdk_root)
        print(f"cap_in_hand_ff = {estimate:.2f} ({', '.join(f'{name} {value:.2f}' for name, value in terms.items())})")
        print(f"cap_in_ratio = {capacitance['IN'] / estimate:.3f}")
        diffusion = sum(geometry[index][0] for index in DIFFUSIONS)
        print(f"in_diffusion_um2 = {diffusion:.2f} (junctions in the device models, in neither figure)")

        branches = channel_layouts.vss_branches(CELL, gds, work / "resistance")
        for side in channel_layouts.SIDES:
            ohms, node = branches.farthest[side]
            print(f"{side.lower()}_ohm = {ohms:.4f} (label of VSS to {node}, the farthest of "
                  f"{branches.fingers[side]} sources)")
        ohms, first, second = branches.shared
        print(f"vss_shared_ohm = {ohms:.4f} ({first} and {second})")
        if branches.failures:
            print(f"vss_shared over {SHARED_LIMIT_OHM} ohm in {len(branches.failures)} blocks of sources, the first: "
                  f"{branches.failures[0]}")
    except (StudyError, ExtractionError, ToolError, KitError, OSError) as error:
        print(f"channel_layout: {error}", file=sys.stderr)
        return 1
    print(f"done in {time.monotonic() - start:.0f} s")
    return 1 if branches.failures else 0


if __name__ == "__main__":
    sys.exit(main())

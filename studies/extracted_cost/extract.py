import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build/extracted_cost/own"
CELL = "rx_channel"
PORTS = "VDD VSS IN OUT IREF X0 X1 X2 X3 C0 C1 C2".split()

# sky130 layers whose texts name nets, and the pin and label purposes of the metals, which Magic
# would read as metal
LABELLED = {*range(64, 73), 122}
UNPRINTED = {(layer, purpose) for layer in range(67, 73) for purpose in (5, 16)}

# Resistance extraction of each variant, given to Magic after the extraction without resistance.
# signoff's own is "extresist threshold 0", "tolerance 1e-6", "simplify off" and "extresist all".
VARIANTS = {
    "supplies": ("extresist simplify off\nextresist tolerance 1e-6\nextresist ignore VDD\nextresist ignore VSS\n"
                 "extresist all\next2spice extresist on"),
    "threshold1": "extresist threshold 1\nextresist tolerance 1\nextresist simplify on\nextresist\next2spice extresist on",
    "threshold10": "extresist threshold 10\nextresist tolerance 1\nextresist simplify on\nextresist\next2spice extresist on",
    "lumped": "ext2spice extresist off",
    "merged": "ext2spice extresist off",
}

# variants whose fingers of equal nets and sizes become one device of m fingers
MERGED = {"merged"}

MAGIC = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error {{the cell was not read}} }}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
port makeall
extract all
ext2spice -o lumped.spice
{resistance}
ext2spice -o wired.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""

MAGIC_MINUTES = 15

SCALES = {"": 1, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(Exception):
    pass


def flatten(source, target):
    """The top cell alone, flattened, with the net labels of the top cell only."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(CELL)
    if cell is None:
        raise ExtractionError(f"{source} holds no cell {CELL}")
    for index in cell.called_cells():
        for layer in layout.layer_indexes():
            if layout.get_info(layer).layer in LABELLED:
                layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    cell.flatten(True)
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if (info.layer, info.datatype) in UNPRINTED:
            cell.shapes(layer).clear(db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def magic(folder, gds, resistance):
    script = folder / "extract.tcl"
    script.write_text(MAGIC.format(gds=gds, cell=CELL, resistance=resistance))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "extract.log", "w") as log:
        try:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                           stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False,
                           timeout=MAGIC_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise ExtractionError(f"Magic had not finished after {MAGIC_MINUTES} minutes; see {folder / 'extract.log'}") from None
    text = (folder / "extract.log").read_text(errors="replace")
    if not re.search(r"^SCRIPT FINISHED$", text, re.M):
        raise ExtractionError(f"Magic stopped early; see {folder / 'extract.log'}")
    for name in ("lumped.spice", "wired.spice"):
        if not (folder / name).is_file():
            raise ExtractionError(f"Magic wrote no {name}; see {folder / 'extract.log'}")


def value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpanum]?)", word.lower())
    if not match:
        raise ExtractionError(f"{word!r} is no number")
    return float(match[1]) * (1e6 if match[2] == "meg" else SCALES[match[2]])


def elements(path):
    """The lines of the one .subckt of Magic's netlist, continuations joined."""
    lines, inside = [], False
    for line in re.sub(r"\n\+", " ", path.read_text()).split("\n"):
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    if not lines:
        raise ExtractionError(f"{path} holds no element")
    return lines


def node_name(node):
    """A piece NET.n3 or NET.t5 of Magic's resistor network, as NET__n3."""
    return node.replace(".", "__")


def net_of(node):
    return node.split(".")[0]


def merged(devices):
    """The devices with each set of equal lines, but for the name, written once with m as their count."""
    counts, first = {}, {}
    for device in devices:
        name, rest = device.split(" ", 1)
        if re.search(r"(?i)\bm=", rest):
            raise ExtractionError(f"{name} already has an m")
        counts[rest] = counts.get(rest, 0) + 1
        first.setdefault(rest, name)
    return [f"{first[rest]} {rest}" + (f" m={count}" if count > 1 else "") for rest, count in counts.items()]


def combine(folder, merge=False):
    """Devices and wire resistors of the extraction with resistance, and the capacitors of the one without.

    Magic's resistance extraction adds each coupling capacitance to the substrate capacitance of the
    nodes on both sides, so the capacitors are taken from the extraction without resistance, each on
    the node that bears its net's name.
    """
    wired = elements(folder / "wired.spice")
    devices, resistors, nodes = [], [], set()
    for line in wired:
        words = line.split()
        if words[0][0] in "Xx":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            devices.append(" ".join([words[0], *map(node_name, terminals), *words[len(terminals) + 1:]]))
            nodes.update(terminals)
        elif words[0][0] in "Rr":
            resistors.append((node_name(words[1]), node_name(words[2]), value(words[3])))
            nodes.update(words[1:3])
        elif words[0][0] not in "Cc":
            raise ExtractionError(f"{folder / 'wired.spice'}: unread line {line!r}")

    # One piece of each net bears the net's own name, so that a bench can probe it and the capacitors
    # have a node to sit on.
    pieces = defaultdict(list)
    for node in sorted(nodes):
        pieces[net_of(node)].append(node_name(node))
    renamed = {found[0]: net for net, found in pieces.items() if net not in found}

    capacitors = defaultdict(float)
    for line in elements(folder / "lumped.spice"):
        words = line.split()
        if words[0][0] in "Cc":
            a, b = sorted(words[1:3])
            if a != b and value(words[3]) > 0:
                capacitors[a, b] += value(words[3])
    written = [" ".join(renamed.get(word, word) for word in device.split()) for device in devices]
    written = merged(written) if merge else written
    lines = written + [f"Rw{n} {renamed.get(a, a)} {renamed.get(b, b)} {max(ohms, 1e-3):.6g}"
              for n, (a, b, ohms) in enumerate(resistors) if a != b]
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items()))]
    wired_nets = {net_of(node) for node in nodes} | {"0"}
    loose = sorted({node for pair in capacitors for node in pair} - wired_nets)
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]
    missing = [port for port in PORTS if port not in wired_nets]
    if missing:
        raise ExtractionError(f"no net of the extraction bears the port names {' '.join(missing)}")
    netlist = folder / f"{CELL}.spice"
    netlist.write_text("\n".join([f"* {CELL}, extracted with Magic by studies/extracted_cost/extract.py, variant {folder.name}",
                                  f".subckt {CELL} {' '.join(PORTS)}", *lines, f".ends {CELL}", ""]))
    return netlist, len(written), sum(a != b for a, b, _ in resistors), len(capacitors), sum(capacitors.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/extracted_cost/extract.py")
    parser.add_argument("variants", nargs="*", default=list(VARIANTS), help=", ".join(VARIANTS))
    parser.add_argument("--gds", default=str(ROOT / f"build/gds/{CELL}.gds"))
    args = parser.parse_args(argv)
    unknown = [name for name in args.variants if name not in VARIANTS]
    if unknown:
        parser.error(f"no variant {' '.join(unknown)}")
    flat = OUT / f"{CELL}.gds"
    flatten(Path(args.gds), flat)
    for name in args.variants:
        folder = OUT / name
        folder.mkdir(parents=True, exist_ok=True)
        magic(folder, flat, VARIANTS[name])
        netlist, devices, resistors, capacitors, farads = combine(folder, name in MERGED)
        print(f"{name}: {devices} devices, {resistors} resistors, {capacitors} capacitors of {farads * 1e15:.1f} fF in {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

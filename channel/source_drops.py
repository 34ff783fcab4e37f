import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from reversebiascells.geometry import generated_by
from reversebiascells.tools import ToolError, magic

# The sources of the A unit and of the B units reach VSS through paths whose drops differ by less than this.
# At gm/I near 10, 1 mV between them moves the mirror ratio by 1 %.
LIMIT_MV = 0.3

# the output mirror's gate, each side's drain and its full current at 100 C in mA, and the rail
GATE = "D1"
SIDES = {"A": ("NA", 0.55), "B": ("NB", 2.2)}
RAIL = "VSS"

COMMAND = "python3 -m channel.source_drops"


class DropError(ValueError):
    pass


def extract(cell, gds, folder, pdk_root=None):
    """Magic's netlist of a cell with the resistance of every net and no capacitance, from its flattened GDS.
    Returns the netlist's path."""
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise DropError(f"{cell}: no layout at {gds}")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # A tolerance of 1 keeps every net's network whole, so that a drop of a few microvolts is not merged away.
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {gds}",
        f"load {cell}",
        f"flatten {cell}_flat",
        f"load {cell}_flat",
        "select top cell",
        "extract do resistance",
        "extract all",
        "ext2sim labels on",
        "ext2sim",
        "extresist tolerance 1",
        "extresist all",
        "ext2spice lvs",
        "ext2spice format ngspice",
        "ext2spice cthresh infinite",
        "ext2spice extresist on",
        f"ext2spice -o {cell}.spice",
        "quit -noprompt",
        "",
    ]))
    magic(script, folder, pdk_root)
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file():
        raise DropError(f"{cell}: Magic wrote no {netlist.name}")
    return netlist


def net_of(node):
    """The net of a node of the resistance network: VSS for VSS, VSS.t4 and VSS.n17."""
    return re.sub(r"\.[nt]\d+$", "", node)


def read_netlist(text, source):
    """The MOS devices as (name, nodes, model) and the resistors as (node, node, ohms) of an extracted netlist.
    Every other line but comments, the subcircuit's lines and its end fails."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise DropError(f"{source}: line {number} continues no line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    devices, resistors = [], []
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if fields[0][0] in "Xx" and len(fields) >= 6:
            devices.append((fields[0], tuple(fields[1:5]), fields[5]))
            continue
        if fields[0][0] in "Rr" and len(fields) == 4:
            try:
                ohms = float(fields[3])
            except ValueError:
                raise DropError(f"{source}: line {number} gives a resistor no value: {line}") from None
            if not math.isfinite(ohms) or ohms <= 0:
                raise DropError(f"{source}: line {number} gives a resistor of {fields[3]} ohm: {line}")
            resistors.append((fields[1], fields[2], ohms))
            continue
        raise DropError(f"{source}: line {number} is not understood: {line}")
    return devices, resistors


def sources(devices, source):
    """The source node of every finger of each side of the mirror: a device with its gate on GATE, one
    diffusion on the side's drain and the other on the rail."""
    found = {side: [] for side in SIDES}
    for name, (drain, gate, other, _), model in devices:
        if net_of(gate) != GATE:
            continue
        for side, (net, _) in SIDES.items():
            ends = {net_of(drain), net_of(other)}
            if ends == {net, RAIL}:
                found[side].append(drain if net_of(drain) == RAIL else other)
    missing = [side for side, nodes in found.items() if not nodes]
    if missing:
        raise DropError(f"{source}: no finger of side {', '.join(missing)} (gate {GATE}, drain "
                        f"{', '.join(SIDES[side][0] for side in missing)}, source {RAIL})")
    return found


def deck(resistors, found, command=COMMAND):
    """An ngspice deck of the rail's resistance network alone, held at 0 V at the rail's port, with an ideal
    sink of each side's current shared equally among its fingers at their source nodes."""
    rail = [(first, second, ohms) for first, second, ohms in resistors
            if net_of(first) == RAIL and net_of(second) == RAIL]
    nodes = {node for first, second, _ in rail for node in (first, second)}
    if RAIL not in nodes:
        raise DropError(f"the resistance network of {RAIL} does not reach its port {RAIL}")
    lines = [generated_by(command, "*"), "", f"Vport {RAIL} 0 0"]
    lines += [f"R{number} {first} {second} {ohms!r}" for number, (first, second, ohms) in enumerate(rail, 1)]
    probes = []
    for side, nodes_of_side in found.items():
        share = SIDES[side][1] / 1000 / len(nodes_of_side)
        for number, node in enumerate(nodes_of_side, 1):
            if node not in nodes:
                raise DropError(f"the source node {node} of side {side} is not in the resistance network of {RAIL}")
            lines.append(f"I{side}{number} 0 {node} {share!r}")
            probes.append(node)
    lines += ["", ".control", "op"]
    lines += [f"print v({node})" for node in dict.fromkeys(probes)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    """Node voltages of an ngspice run of the deck in folder, in V, by lower-case node name."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ToolError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / "drops.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=12\n")
    result = subprocess.run([ngspice, "-b", "drops.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    (folder / "drops.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"(?i)\s*(error|warning)|.*(aborted|singular)", line)]
    if result.returncode != 0 or errors:
        raise ToolError(f"ngspice failed in {folder}:\n" + "\n".join(errors or log.splitlines()[-20:]))
    return read_voltages(result.stdout)


def read_voltages(output):
    values = {}
    for node, value in re.findall(r"(?m)^\s*v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", output):
        try:
            values[node] = float(value)
        except ValueError:
            raise DropError(f"ngspice printed v({node}) as {value!r}, not a number") from None
        if not math.isfinite(values[node]):
            raise DropError(f"ngspice printed v({node}) as {value}")
    return values


def side_drops(found, voltages):
    """Each side's mean source voltage over its fingers, in mV. Every finger has the same width and current,
    so the mean is what the side's current follows."""
    drops = {}
    for side, nodes in found.items():
        missing = [node for node in nodes if node.lower() not in voltages]
        if missing:
            raise DropError(f"ngspice gave no voltage at {', '.join(missing)}")
        drops[side] = 1000 * sum(voltages[node.lower()] for node in nodes) / len(nodes)
    return drops


def judge(drops):
    """The difference of the B and A sides' drops in mV, and the failure it makes, if any."""
    difference = drops["B"] - drops["A"]
    failure = None
    if not abs(difference) < LIMIT_MV:
        failure = (f"source drops differ: B {drops['B']:.4f} mV, A {drops['A']:.4f} mV, {difference:+.4f} mV, "
                   f"not within {LIMIT_MV} mV")
    return difference, failure


def measure(cell, gds, folder, pdk_root=None):
    netlist = extract(cell, gds, folder, pdk_root)
    devices, resistors = read_netlist(netlist.read_text(), netlist)
    found = sources(devices, netlist)
    drops = side_drops(found, simulate(folder, deck(resistors, found)))
    return drops, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the difference of the source drops of the output "
                                     "mirror's A and B sides at full current, from an extraction with resistance")
    parser.add_argument("cell", nargs="?", default="rx_output")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        drops, found = measure(args.cell, root / "build" / "gds" / f"{args.cell}.gds",
                               root / "build" / "drops" / args.cell)
    except (DropError, ToolError, OSError) as error:
        print(f"source drops failed: {error}")
        return 1
    difference, failure = judge(drops)
    for side, drop in drops.items():
        print(f"source_drop_{side.lower()}_mv = {drop:.5f}")
    print(f"source_drop_difference_mv = {difference:.5f}")
    print(f"fingers: A {len(found['A'])}, B {len(found['B'])}")
    if failure:
        print(f"{failure}: {args.cell}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

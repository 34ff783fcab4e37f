import functools
import re
import shutil
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from channel import rx_channel
from channel.rx_channel import VSS_BRANCHES
from channel.source_drops import block_of, net_of
from reversebiascells.extracted import (SPICE_NUMBER, ExtractionError, effective_resistances, extract_resistance,
                                        network, shared_failures, worst_shared)
from reversebiascells.geometry import GRID_NM
from reversebiascells.tools import magic

COMMAND = "tests/cases/channel_layouts.py"

# Test copies of rx_channel, each with its output mirror part edited. The copy without an edit keeps the
# channel's name, so that its Tcl is that of lay/rx_channel.tcl. The mirror reads XD1 XB1 XB2 XA1 XB3 XB4 XD2
# with equal widths, so a B unit moved by d moves the B centroid by d / 4.
MOVES = {"rx_channel": {}, "rx_channel_b_one_step": {"XB2": (GRID_NM, 0)}}
CASES = sorted(MOVES)

PORT = "VSS"

# The two sides whose shared resistance the layout rules limit: the output mirror's branch and the bias branch.
SIDES = ("VSS_OUT", "VSS_BIAS")

# worst_shared() reduces the network once for every pair of the nodes it keeps, so its time grows with about the
# fifth power of their count. By that rule, timed at 31 and 41 nodes, the 116 nodes of both sides and the label
# at once would take about ten minutes, while blocks of 15 a side take under 3 s each.
BLOCK = 15


def case(cell):
    """rx_channel with one case's moves applied to the units of its output mirror part."""
    obj = rx_channel()
    mirror = obj.parts["om_"]
    moves = MOVES[cell]
    units = []
    for placed in mirror.geometry.units:
        dx, dy = moves.get(placed.name, (0, 0))
        units.append(replace(placed, x_nm=placed.x_nm + dx, y_nm=placed.y_nm + dy))
    mirror.geometry.units = units
    return obj


def draw(cell, root):
    """Write one case through the composite's Magic writer and run Magic; the GDS lands in root/build/gds."""
    folder = Path(root) / "build" / "mag" / cell
    shutil.rmtree(folder, ignore_errors=True)
    script = case(cell).write_magic(folder / f"{cell}.tcl", COMMAND)
    magic(script, folder)
    gds = Path(root) / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(folder / f"{cell}.gds", gds)
    return gds


# the sources of each VSS branch, from the extracted devices

def branch_units(obj, branch):
    """The units whose sources return to VSS through a branch's blocks. Dummies carry no current, and a device
    with its source elsewhere, such as an offset switch, is fed through another device of the branch."""
    net, blocks = obj.branches[branch]
    if net != PORT:
        raise ValueError(f"branch {branch} is of {net}, not of {PORT}")
    return [placed for placed in obj.geometry.units
            if block_of(obj, placed) in blocks and placed.unit.kind == "mos" and not placed.is_dummy
            and placed.source == PORT]


def signature(model, w, l, drain, gate):
    return model, round(float(w), 3), round(float(l), 3), drain, gate


def device_sizes(path):
    """W and L in um of every device of a netlist that ext2spice wrote, by the device's name."""
    text = Path(path).read_text()
    sizes = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if not line.startswith(("X", "x")):
            continue
        values = dict(field.split("=", 1) for field in line.split() if "=" in field)
        try:
            w, l = values["w"], values["l"]
        except KeyError:
            raise ExtractionError(f"{path}: device line gives no w or l: {line}") from None
        if not (re.fullmatch(SPICE_NUMBER, w) and re.fullmatch(SPICE_NUMBER, l)):
            raise ExtractionError(f"{path}: device line gives w or l that is not a number: {line}")
        sizes[line.split()[0]] = (float(w), float(l))
    return sizes


def source_nodes(found, units):
    """The source node of every finger of the given units in an extraction, found by the net of its drain and
    gate, its model and its W and L; a unit of nf fingers extracts as nf devices. Fails unless every unit's
    fingers are found, and no more devices than that."""
    expected = Counter()
    for placed in units:
        key = signature(placed.unit.device.model, placed.unit.w, placed.unit.l, placed.drain, placed.gate)
        expected[key] += placed.unit.nf
    if not expected:
        raise ExtractionError(f"{found.path}: no unit given")

    sizes = device_sizes(found.path)
    nodes = {key: [] for key in expected}
    for name, terminals, model in found.devices:
        if len(terminals) != 4:
            continue
        drain, gate, source, _ = terminals
        if net_of(drain) == PORT:
            drain, source = source, drain
        if net_of(source) != PORT or net_of(drain) == PORT:
            continue
        if name not in sizes:
            raise ExtractionError(f"{found.path}: no size read for device {name}")
        key = signature(model, *sizes[name], net_of(drain), net_of(gate))
        if key in nodes:
            nodes[key].append(source)

    wrong = [f"{len(nodes[key])} of {count} fingers of {key[0]} {key[1]:g}/{key[2]:g} with drain {key[3]} and "
             f"gate {key[4]}" for key, count in expected.items() if len(nodes[key]) != count]
    if wrong:
        raise ExtractionError(f"{found.path}: found {'; '.join(wrong)}")
    return [node for key in expected for node in nodes[key]]


# resistances of the branches

def blocks(nodes):
    return [nodes[start:start + BLOCK] for start in range(0, len(nodes), BLOCK)]


def farthest(found, port, nodes):
    """The node farthest from port by effective resistance, as (ohms, node); the first found wins a tie."""
    if not nodes:
        raise ExtractionError(f"{found.path}: no node given")
    worst = None
    for block in blocks(list(nodes)):
        resistance = effective_resistances(found, [port, *block])
        for node in block:
            if worst is None or resistance[port, node] > worst[0]:
                worst = (resistance[port, node], node)
    return worst


@functools.lru_cache(maxsize=2)
def _network(path):
    return network(path)


def _shared_block(path, port, firsts, seconds):
    found = _network(path)
    return worst_shared(found, port, firsts, seconds), shared_failures(found, port, firsts, seconds)


def _farthest_of(path, port, nodes):
    return farthest(_network(path), port, nodes)


@dataclass(frozen=True)
class Branches:
    """The farthest source of each side from the label of VSS as {branch: (ohms, node)}, the worst shared
    resistance as (ohms, node of the first side, node of the second), what shared_failures() gives, and the
    fingers found on each side."""
    farthest: dict
    shared: tuple
    failures: list
    fingers: dict


def judge_branches(netlist, sides, workers=2):
    """The branches of VSS judged from their source nodes, sides as {branch: nodes} with the output branch first.
    Both sides are taken in blocks of nodes, which workers processes judge at once."""
    firsts, seconds = sides.values()
    pairs = [(netlist, PORT, first, second) for first in blocks(firsts) for second in blocks(seconds)]
    with ProcessPoolExecutor(workers) as pool:
        distances = {branch: pool.submit(_farthest_of, netlist, PORT, nodes) for branch, nodes in sides.items()}
        judged = list(pool.map(_shared_block, *zip(*pairs)))

    worst, failures = None, []
    for block_worst, block_failures in judged:
        if worst is None or block_worst[0] > worst[0]:
            worst = block_worst
        failures += block_failures
    return Branches(farthest={branch: future.result() for branch, future in distances.items()}, shared=worst,
                    failures=failures, fingers={branch: len(nodes) for branch, nodes in sides.items()})


def vss_branches(cell, gds, folder, workers=2):
    """The shared resistance of the output and bias branches of VSS, from Magic's extraction with resistance of
    the drawn cell, with the sources of every finger of each side."""
    obj = rx_channel()
    netlist = str(extract_resistance(cell, gds, folder))
    found = network(netlist)
    return judge_branches(netlist, {branch: source_nodes(found, branch_units(obj, branch)) for branch in SIDES},
                          workers)

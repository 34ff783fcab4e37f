import heapq
import re
import shlex
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .tools import magic


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """A MOS device at the centre of its gate, or a MIM unit at the centre of its cap with its top plate first."""
    model: str
    x_nm: float
    y_nm: float
    w_nm: float
    l_nm: float
    gate: str
    diffusions: tuple
    body: str
    plates: tuple = ()

    @property
    def kind(self):
        return "capacitor" if self.plates else "mos"

    @property
    def nets(self):
        if self.plates:
            return set(self.plates)
        return {self.gate, *self.diffusions}

    @property
    def weight(self):
        """W of a MOS device and the area of a MIM unit, which weigh it in a centroid."""
        return self.w_nm * self.l_nm if self.plates else self.w_nm

    @property
    def half_height(self):
        """Half the extent in y of its gate or its cap: a gate's W runs along y, a cap's L."""
        return (self.l_nm if self.plates else self.w_nm) / 2

    @property
    def half_width(self):
        return (self.w_nm if self.plates else self.l_nm) / 2


def extract(cell, gds, folder, pdk_root=None):
    """Flatten a cell read from its GDS and extract it with Magic; the path of the .ext file."""
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ExtractionError(f"{cell}: no layout at {gds}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {gds}",
        f"load {cell}",
        f"flatten {cell}_flat",
        f"load {cell}_flat",
        "select top cell",
        "extract all",
        "quit -noprompt",
        "",
    ]))
    magic(script, folder, pdk_root)
    ext = folder / f"{cell}_flat.ext"
    if not ext.is_file():
        raise ExtractionError(f"{cell}: Magic wrote no {ext.name}")
    return ext


def exact(value, ext):
    """A length in nm as a float that holds it exactly, so that centroids can be compared exactly."""
    if Fraction(float(value)) != value:
        raise ExtractionError(f"{ext}: {value} nm cannot be held exactly")
    return float(value)


def devices(ext):
    """Every MOS device and MIM unit of a flat .ext file.

    A MOS device is placed at the centre of its gate. A MIM unit is placed at the centre of its cap, whose W
    Magic measures along x and L along y, and its plates are listed top plate first."""
    try:
        text = Path(ext).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read {ext}: {error}") from None

    scale = re.search(r"^scale\s+\d+\s+\d+\s+(\d+(?:\.\d+)?)\s*$", text, re.M)
    if scale is None:
        raise ExtractionError(f"{ext}: no scale line")

    # the third scale figure counts units of 1e-5 nm in one layout unit
    unit_nm = Fraction(scale.group(1)) / 10 ** 5

    found = []
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        try:
            fields = shlex.split(line)
            kind, model = fields[1], fields[2]
            x1, y1 = Fraction(fields[3]), Fraction(fields[4])
            values = dict(field.split("=", 1) for field in fields[7:] if re.fullmatch(r"\w+=\S+", field))
            names = [field for field in fields[7:] if not re.fullmatch(r"\w+=\S+|-?[\d.]+|[\d,.]+", field)]
            length, width = Fraction(values["l"]), Fraction(values["w"])
        except (IndexError, KeyError, ValueError, ZeroDivisionError):
            raise ExtractionError(f"{ext}: device line not understood: {line}") from None
        if kind == "csubckt" and "cap_mim" in model and len(names) == 3:
            centre = (x1 + width / 2, y1 + length / 2)
            gate, diffusions, plates = "", (), tuple(names[1:])
        elif kind in ("msubckt", "mosfet", "fet") and len(names) == 4:
            centre = (x1 + length / 2, y1 + width / 2)
            gate, diffusions, plates = names[1], tuple(names[2:]), ()
        else:
            raise ExtractionError(f"{ext}: neither a four-terminal MOS device nor a MIM unit: {line}")
        found.append(Device(
            model=model,
            x_nm=exact(centre[0] * unit_nm, ext),
            y_nm=exact(centre[1] * unit_nm, ext),
            w_nm=exact(width * unit_nm, ext),
            l_nm=exact(length * unit_nm, ext),
            gate=gate,
            diffusions=diffusions,
            body=names[0],
            plates=plates,
        ))
    return found


# The output branch and the bias branch of VSS share at most this resistance, from the channel's layout rules
# (third review, T2). At about 1.3 % of gain an ohm, the bias sinks' common source then moves the gain by under
# 0.3 %.
SHARED_LIMIT_OHM = 0.2

SPICE_NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"


@dataclass(frozen=True)
class Network:
    """The wire resistors of an extraction as (node, node, ohms), and its devices as (name, nodes, model)."""
    resistors: tuple
    devices: tuple
    path: str

    @property
    def nodes(self):
        return {node for a, b, _ in self.resistors for node in (a, b)}


def extract_resistance(cell, gds, folder, pdk_root=None):
    """Flatten a cell read from its GDS and extract it with Magic, wire resistance included, with the extraction
    commands of signoff's pex; the path of the SPICE netlist, in which the node of each labelled net at its label
    bears the net's name.

    The subcells' labels are left out of the flat cell. With them a net bears two labels, and Magic 8.3.629
    crashed in extresist on such a net."""
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ExtractionError(f"{cell}: no layout at {gds}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{cell}.spice"
    for old in [spice, *folder.glob("*.ext")]:
        old.unlink(missing_ok=True)
    script = folder / "extract_resistance.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {gds}",
        f"load {cell}",
        f"flatten -dotoplabels {cell}_flat",
        f"load {cell}_flat",
        "select top cell",
        "extract do local",
        "port makeall",
        "extract all",
        "extresist threshold 0",
        "extresist tolerance 1e-6",
        "extresist simplify off",
        "extresist all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice cthresh 0",
        "ext2spice extresist on",
        f"ext2spice -o {spice.name}",
        "quit -noprompt",
        "",
    ]))
    magic(script, folder, pdk_root)
    if not spice.is_file():
        raise ExtractionError(f"{cell}: Magic wrote no {spice.name}")
    return spice


def network(path):
    """The resistor network and the devices of a flat SPICE netlist that Magic's ext2spice wrote with extresist
    on. Every line must be read: a comment, a subcircuit's bounds, a device, a capacitor or a resistor."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None

    # continuation lines join the line before them
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}: a continuation line begins the file: {line}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    resistors, devices = [], []
    for line in lines:
        # Magic ends some capacitor lines with a comment after $
        fields = re.split(r"\s\$", line, maxsplit=1)[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        word, letter = fields[0].lower(), fields[0][0].lower()
        if word in (".subckt", ".ends", ".end"):
            continue
        if letter == "r" and len(fields) == 4 and re.fullmatch(SPICE_NUMBER, fields[3]):
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif letter == "c" and len(fields) == 4 and re.fullmatch(SPICE_NUMBER + "[fpnu]?", fields[3]):
            continue
        elif letter == "x" and len(fields) >= 3:
            names = [field for field in fields[1:] if "=" not in field]
            if len(names) < 2 or any("=" not in field for field in fields[len(names) + 1:]):
                raise ExtractionError(f"{path}: line not understood: {line}")
            devices.append((fields[0], tuple(names[:-1]), names[-1]))
        else:
            raise ExtractionError(f"{path}: line not understood: {line}")
    if not resistors:
        raise ExtractionError(f"{path}: no resistor, so the netlist was not extracted with resistance")
    return Network(tuple(resistors), tuple(devices), str(path))


def shared_resistance(found, port, first, second):
    """The resistance that the paths from the node port to the nodes first and second share,
    (R(port, first) + R(port, second) - R(first, second)) / 2, from the effective resistances of the network."""
    resistance = effective_resistances(found, [port, first, second])
    return (resistance[port, first] + resistance[port, second] - resistance[first, second]) / 2


def worst_shared(found, port, firsts, seconds):
    """The most resistance that a path from port to a node of firsts shares with one to a node of seconds, as
    (ohms, first, second); the first pair found wins a tie."""
    firsts, seconds = list(firsts), list(seconds)
    if not firsts or not seconds:
        raise ExtractionError(f"{found.path}: no node given for one of the two branches")
    resistance = effective_resistances(found, [port, *firsts, *seconds])
    worst = None
    for first in firsts:
        for second in seconds:
            ohms = (resistance[port, first] + resistance[port, second] - resistance[first, second]) / 2
            if worst is None or ohms > worst[0]:
                worst = (ohms, first, second)
    return worst


def shared_failures(found, port, firsts, seconds, limit_ohm=SHARED_LIMIT_OHM):
    """The branches' worst shared resistance judged against the limit: one message if it is over, else none."""
    ohms, first, second = worst_shared(found, port, firsts, seconds)
    if ohms > limit_ohm:
        return [f"branches share {ohms:.4f} ohm, over {limit_ohm} ohm: {first} and {second} from {port} "
                f"in {found.path}"]
    return []


def effective_resistances(found, nodes):
    """The effective resistance between every two of the given nodes, as {(node, node): ohms}.

    Nodes joined by a resistor of 0 ohm are one node. The network is reduced to the given nodes by eliminating
    every other node from its conductance matrix (Gaussian elimination, fewest neighbours first), and each pair
    is then reduced alone."""
    nodes = list(dict.fromkeys(nodes))
    known = found.nodes
    on_devices = {node for _, terminals, _ in found.devices for node in terminals}
    for node in nodes:
        if node not in known and node not in on_devices:
            raise ExtractionError(f"{found.path}: no node {node}")
        if node not in known:
            raise ExtractionError(f"{found.path}: node {node} is not connected to the resistor network")

    graph, merged = _conductances(found.resistors)
    kept = {merged(node) for node in nodes}
    start = merged(nodes[0])
    reached, queue = {start}, [start]
    while queue:
        for neighbour in graph.get(queue.pop(), {}):
            if neighbour not in reached:
                reached.add(neighbour)
                queue.append(neighbour)
    apart = [node for node in nodes if merged(node) not in reached]
    if apart:
        raise ExtractionError(f"{found.path}: {', '.join(apart)} not connected to {nodes[0]} by resistors")

    reduced = _reduce({node: graph[node] for node in reached}, kept)
    resistance = {}
    for index, node in enumerate(nodes):
        for other in nodes[index:]:
            a, b = merged(node), merged(other)
            ohms = 0.0 if a == b else 1 / _reduce(reduced, {a, b})[a].get(b, 0.0)
            resistance[node, other] = resistance[other, node] = ohms
    return resistance


def _conductances(resistors):
    """The network as {node: {neighbour: siemens}}, with nodes joined by 0 ohm merged, and the merging as a
    function from a node to the node that stands for it."""
    parent = {}

    def merged(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, ohms in resistors:
        if ohms < 0:
            raise ExtractionError(f"a resistor of {ohms} ohm between {a} and {b}")
        if ohms == 0 and merged(a) != merged(b):
            low, high = sorted((merged(a), merged(b)))
            parent[high] = low

    graph = {}
    for a, b, ohms in resistors:
        a, b = merged(a), merged(b)
        graph.setdefault(a, {})
        graph.setdefault(b, {})
        if a != b:
            graph[a][b] = graph[a].get(b, 0.0) + 1 / ohms
            graph[b][a] = graph[b].get(a, 0.0) + 1 / ohms
    return graph, merged


def _reduce(graph, kept):
    """The conductances among the kept nodes once every other node is eliminated (Kron reduction)."""
    graph = {node: dict(neighbours) for node, neighbours in graph.items()}
    queue = [(len(neighbours), node) for node, neighbours in graph.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        # a node's entry is stale once a neighbour's elimination has pushed it again
        if node not in graph or degree != len(graph[node]):
            continue
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        for neighbour in neighbours:
            del graph[neighbour][node]
        pairs = sorted(neighbours.items())
        for index, (a, to_a) in enumerate(pairs):
            for b, to_b in pairs[index + 1:]:
                siemens = to_a * to_b / total
                graph[a][b] = graph[a].get(b, 0.0) + siemens
                graph[b][a] = graph[b].get(a, 0.0) + siemens
        for neighbour in neighbours:
            if neighbour not in kept:
                heapq.heappush(queue, (len(graph[neighbour]), neighbour))
    return graph

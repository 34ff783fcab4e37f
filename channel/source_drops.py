import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from channel.rx_channel import CASCODE_BIAS_UNITS, rx_channel
from reversebiascells.geometry import generated_by
from reversebiascells.spice import device_line
from reversebiascells.tools import ToolError, magic

# The sources of the A unit and of the B units reach VSS through paths whose drops differ by less than this.
# At gm/I near 10, 1 mV between them moves the mirror ratio by 1 %.
LIMIT_MV = 0.3

# the output mirror's gate, each side's drain and its full current at 100 C in mA, and the rail
GATE = "D1"
SIDES = {"A": ("NA", 0.55), "B": ("NB", 2.2)}
RAIL = "VSS"

COMMAND = "python3 -m channel.source_drops"

# the reference diode, the IREF current it takes in uA, and the prefixes of the output mirror and the offset sink
REFERENCE = "XMREF"
REFERENCE_UA = 25
MIRROR = "om_"
OFFSET = "off_"

# XMRS carries the IN reference's current from XMPS2, and XMCU the cascode bias from XMPC's source units. Neither
# copies XMREF.
OTHER_UA = {"XMRS": 25, "XMCU": 25 * CASCODE_BIAS_UNITS}

# the offset codes measured, written X3 X2 X1 X0
CODES = ("1111", "0110")

# the one op that gives gm/Id of a bias unit
GM_ID_CORNER = dict(section="tt", temp=20, vdd=1.2)
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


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

    # The flat cell keeps the top cell's labels alone. A block's own label on its pin would give the pin's node the
    # net's name, and so join it to the port's node with no resistance, losing every wire between them.
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {gds}",
        f"load {cell}",
        f"flatten -dotoplabels {cell}_flat",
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
    """The devices as (name, nodes, model, parameters) and the resistors as (node, node, ohms) of an extracted
    netlist, with each device's parameters as {name: text}. Every other line but comments, the subcircuit's lines
    and its end fails."""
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
        if fields[0][0] in "Xx":
            names = [field for field in fields[1:] if "=" not in field]
            parameters = fields[len(names) + 1:]
            if len(names) < 2 or not all(re.fullmatch(r"[^=\s]+=[^=\s]+", field) for field in parameters):
                raise DropError(f"{source}: line {number} is not understood: {line}")
            devices.append((fields[0], tuple(names[:-1]), names[-1],
                            dict(field.split("=") for field in parameters)))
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
    for name, nodes, model, _ in devices:
        if len(nodes) != 4 or net_of(nodes[1]) != GATE:
            continue
        drain, _, other, _ = nodes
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
    return rail_deck(resistors, {side: (nodes, SIDES[side][1] / 1000) for side, nodes in found.items()}, command)


def rail_deck(resistors, loads, command=COMMAND):
    """An ngspice deck of the rail's resistance network alone, held at 0 V at the rail's port, with loads as
    {name: (source nodes, amps)}: each load's current is sunk in equal shares at its fingers' source nodes."""
    rail = [(first, second, ohms) for first, second, ohms in resistors
            if net_of(first) == RAIL and net_of(second) == RAIL]
    nodes = {node for first, second, _ in rail for node in (first, second)}
    if RAIL not in nodes:
        raise DropError(f"the resistance network of {RAIL} does not reach its port {RAIL}")
    lines = [generated_by(command, "*"), "", f"Vport {RAIL} 0 0"]
    lines += [f"R{number} {first} {second} {ohms!r}" for number, (first, second, ohms) in enumerate(rail, 1)]
    probes = []
    for name, (sources_of_load, amps) in loads.items():
        share = amps / len(sources_of_load)
        for number, node in enumerate(sources_of_load, 1):
            if node not in nodes:
                raise DropError(f"the source node {node} of {name} is not in the resistance network of {RAIL}")
            lines.append(f"I{name}_{number} 0 {node} {share!r}")
            probes.append(node)
    lines += ["", ".control", "op"]
    lines += [f"print v({node})" for node in dict.fromkeys(probes)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    """Node voltages of an ngspice run of the deck in folder, in V, by lower-case node name."""
    return read_voltages(run_ngspice(folder, "drops", text, "set num_threads=1\nset numdgt=12\n"))


def run_ngspice(folder, name, text, init):
    """The output of an ngspice run in batch of a deck written to folder as name.sp, with init as its
    .spiceinit. An error or warning in the log fails it."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ToolError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(init)
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"(?i)\s*(error|warning)|.*(aborted|singular)", line)]
    if result.returncode != 0 or errors:
        raise ToolError(f"ngspice failed in {folder}:\n" + "\n".join(errors or log.splitlines()[-20:]))
    return result.stdout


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


@dataclass(frozen=True)
class Sink:
    """A device that sinks ua into the rail, shared equally among its fingers, found in an extraction by the nets
    of its drain and gate, its model and the W and L of one finger in um. A copy has XMREF's gate and finger, so
    that a drop from XMREF's source moves its current."""
    name: str
    drain: str
    gate: str
    model: str
    w: float
    l: float
    fingers: int
    ua: float
    copy: bool = False


def offset_bits(code):
    """The offset bits that a code written X3 X2 X1 X0 turns on."""
    if not isinstance(code, str) or not re.fullmatch(r"[01]{4}", code):
        raise DropError(f"offset code {code!r} is not four bits written X3 X2 X1 X0")
    return {bit for bit in range(4) if code[3 - bit] == "1"}


def block_of(obj, placed):
    """The block that holds a unit of a composite: its own name for a single device, else its part's prefix."""
    if placed.group == "single":
        return placed.name
    owners = [prefix for prefix in obj.parts if placed.name.startswith("X" + prefix)]
    if len(owners) != 1:
        raise DropError(f"unit {placed.name} belongs to {len(owners)} parts")
    return owners[0]


def reference_of(obj):
    found = [placed for placed in obj.geometry.units if placed.name == REFERENCE]
    if len(found) != 1:
        raise DropError(f"the channel holds {len(found)} devices named {REFERENCE}")
    return found[0]


def channel_sinks(obj, code):
    """The devices of rx_channel's bias branch of VSS and the output mirror's two sides, each with its nominal
    current at an offset code. A bit that the code turns off sinks nothing. Dummies and devices whose source is
    not on the rail are left out."""
    bits = offset_bits(code)
    blocks = {name: set(obj.branches[name][1]) for name in ("VSS_BIAS", "VSS_OUT")}
    reference = reference_of(obj)
    finger = (reference.unit.device.model, reference.unit.w, reference.unit.l)
    finger_ua = REFERENCE_UA / reference.unit.nf

    grouped = {}
    for placed in obj.geometry.units:
        if placed.unit.kind != "mos" or placed.is_dummy or placed.source != RAIL:
            continue
        block = block_of(obj, placed)
        if block in blocks["VSS_BIAS"] | blocks["VSS_OUT"]:
            grouped.setdefault(placed.name if placed.group == "single" else block + placed.group, []).append(placed)

    sinks = []
    for name, units in grouped.items():
        kinds = {(placed.drain, placed.gate, placed.unit.device.model, placed.unit.w, placed.unit.l)
                 for placed in units}
        if len(kinds) != 1:
            raise DropError(f"the units of {name} differ in their drain, gate or finger")
        drain, gate, model, w, l = kinds.pop()
        fingers = sum(placed.unit.nf for placed in units)
        group = units[0].group
        bit = re.fullmatch(r"bit(\d)", group)
        copy = gate == reference.gate and (model, w, l) == finger
        if block_of(obj, units[0]) in blocks["VSS_OUT"] and SIDES.get(group, ("",))[0] == drain:
            ua = 1000 * SIDES[group][1]
        elif copy:
            ua = fingers * finger_ua if bit is None or int(bit[1]) in bits else 0.0
        elif name in OTHER_UA:
            ua = OTHER_UA[name]
        else:
            raise DropError(f"no current is known for {name}, drain {drain} and gate {gate}")
        sinks.append(Sink(name, drain, gate, model, w, l, fingers, ua, copy))
    return sinks


def sink_sources(devices, sinks, source):
    """The source node of every finger of each sink, by the sink's name: a four-terminal device with one diffusion
    on the rail and the other on the sink's drain, its gate on the sink's gate and the sink's model, W and L.
    Fails unless each sink has its fingers, no fewer and no more."""
    keys = {}
    for sink in sinks:
        key = (sink.model, sink.drain, sink.gate, round(sink.w, 3), round(sink.l, 3))
        if key in keys:
            raise DropError(f"{keys[key]} and {sink.name} have one drain, gate and finger, so their fingers cannot "
                            "be told apart")
        keys[key] = sink.name
    nets = {key[:3] for key in keys}

    found = {sink.name: [] for sink in sinks}
    for name, nodes, model, parameters in devices:
        if len(nodes) != 4:
            continue
        drain, gate, other, _ = nodes
        if net_of(drain) == RAIL:
            drain, other = other, drain
        if net_of(other) != RAIL or (model, net_of(drain), net_of(gate)) not in nets:
            continue
        try:
            w, l = float(parameters["w"]), float(parameters["l"])
        except (KeyError, ValueError):
            raise DropError(f"{source}: device {name} gives no W and L in um") from None
        key = (model, net_of(drain), net_of(gate), round(w, 3), round(l, 3))
        if key in keys:
            found[keys[key]].append(other)

    wrong = [f"{len(found[sink.name])} of {sink.fingers} fingers of {sink.name} ({sink.model} {sink.w:g}/{sink.l:g}, "
             f"drain {sink.drain}, gate {sink.gate})" for sink in sinks if len(found[sink.name]) != sink.fingers]
    if wrong:
        raise DropError(f"{source}: found {'; '.join(wrong)}")
    return found


@dataclass(frozen=True)
class Row:
    """One line of the bias table: a sink's source drop above the rail's port and its difference from XMREF's,
    in mV, and for a copy of XMREF the current error in % that the difference gives at gm/Id."""
    name: str
    fingers: int
    ua: float
    drop_mv: float
    from_reference_mv: float
    error_pct: float = None


def bias_rows(sinks, found, voltages, gm_id, whole=None):
    """The rows of the sinks that carry current, XMREF's first. Where whole names a part's prefix, a row of all
    its conducting units, whose mean source voltage their whole current follows, goes before their own rows."""
    carrying = [sink for sink in sinks if sink.ua > 0]
    drops = side_drops({sink.name: found[sink.name] for sink in carrying}, voltages)
    if REFERENCE not in drops:
        raise DropError(f"{REFERENCE} is not among the sinks that carry current")
    carrying.sort(key=lambda sink: sink.name != REFERENCE)

    if whole:
        units = sorted((sink for sink in carrying if sink.name.startswith(whole)), key=lambda sink: sink.name)
        if not units:
            raise DropError(f"no unit of {whole} carries current")
        nodes = [node for sink in units for node in found[sink.name]]
        drops |= side_drops({whole: nodes}, voltages)
        place = [sink.name.startswith(whole) for sink in carrying].index(True)
        others = [sink for sink in carrying if not sink.name.startswith(whole)]
        part = Sink(whole, "", units[0].gate, units[0].model, units[0].w, units[0].l, len(nodes),
                    sum(sink.ua for sink in units), all(sink.copy for sink in units))
        carrying = others[:place] + [part, *units] + others[place:]

    # A copy's gate-source voltage exceeds XMREF's by as much as its source lies below XMREF's, and its current
    # grows by gm/Id times that.
    rows = []
    for sink in carrying:
        error = gm_id * (drops[REFERENCE] - drops[sink.name]) / 10 if sink.copy else None
        rows.append(Row(sink.name, sink.fingers, sink.ua, drops[sink.name], drops[sink.name] - drops[REFERENCE], error))
    return rows


def gm_id_deck(placed, pdk_root, command=COMMAND):
    """One op of the bias unit as a diode fed REFERENCE_UA from VDD, at GM_ID_CORNER, that prints its gm/Id."""
    library = Path(pdk_root) / LIBRARY
    if not library.is_file():
        raise DropError(f"the kit's model library {library} is not there")
    if placed.drain != placed.gate:
        raise DropError(f"{placed.name} is not a diode")
    probe = f"@m.{placed.name.lower()}.m{placed.unit.device.model}"
    return "\n".join([
        generated_by(command, "*"),
        f".lib {library} {GM_ID_CORNER['section']}",
        f".temp {GM_ID_CORNER['temp']}",
        "",
        f"Vss {placed.source} 0 0",
        f"Vdd VDD 0 {GM_ID_CORNER['vdd']}",
        f"Iref VDD {placed.drain} {REFERENCE_UA}u",
        device_line(placed),
        "",
        ".control",
        "op",
        f"let gm_id = {probe}[gm] / {probe}[id]",
        "print gm_id",
        ".endc",
        ".end",
        "",
    ])


def read_gm_id(output):
    values = re.findall(r"(?m)^\s*gm_id\s*=\s*(\S+)\s*$", output)
    if len(values) != 1:
        raise DropError(f"ngspice printed gm_id {len(values)} times, not once")
    try:
        gm_id = float(values[0])
    except ValueError:
        raise DropError(f"ngspice printed gm_id as {values[0]!r}, not a number") from None
    if not math.isfinite(gm_id) or gm_id <= 0:
        raise DropError(f"ngspice printed gm_id as {values[0]}")
    return gm_id


def unit_gm_id(obj, folder, pdk_root=None):
    """gm/Id of XMREF, one bias unit, at REFERENCE_UA with the kit's models, in 1/V."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DropError("PDK_ROOT is not set, so the kit's models cannot be read")
    output = run_ngspice(folder, "gm_id", gm_id_deck(reference_of(obj), pdk_root),
                         "set num_threads=1\nset ngbehavior=hsa\nset numdgt=12\n")
    return read_gm_id(output)


def measure_bias(cell, gds, folder, pdk_root=None, codes=CODES):
    """The bias table of a drawn rx_channel at each offset code as {code: rows}, the output mirror's source drops
    at each code as {code: {side: mV}}, and gm/Id of one bias unit."""
    folder = Path(folder)
    netlist = extract(cell, gds, folder, pdk_root)
    devices, resistors = read_netlist(netlist.read_text(), netlist)
    obj = rx_channel()
    gm_id = unit_gm_id(obj, folder / "gm_id", pdk_root)
    tables, sides = {}, {}
    for code in codes:
        sinks = channel_sinks(obj, code)
        found = sink_sources(devices, sinks, netlist)
        loads = {sink.name: (found[sink.name], sink.ua / 1e6) for sink in sinks if sink.ua > 0}
        voltages = simulate(folder / f"bias_{code}", rail_deck(resistors, loads))
        mirror = [sink for sink in sinks if sink.name.startswith(MIRROR)]
        tables[code] = bias_rows([sink for sink in sinks if sink not in mirror], found, voltages, gm_id, OFFSET)
        sides[code] = side_drops({sink.name: found[sink.name] for sink in mirror}, voltages)
    return tables, sides, gm_id


def print_bias(tables, sides, gm_id):
    corner = GM_ID_CORNER
    print(f"gm_id_per_v = {gm_id:.4f} (one bias unit at {REFERENCE_UA} uA, {corner['section']}, {corner['temp']} C, "
          f"{corner['vdd']} V)")
    for code, rows in tables.items():
        print(f"\noffset code {code} (X3 X2 X1 X0), source drops above the label of {RAIL}")
        print(f"{'device':<10}{'fingers':>8}{'uA':>9}{'drop mV':>12}{'from XMREF mV':>15}{'current error %':>17}")
        for row in rows:
            error = "" if row.error_pct is None else f"{row.error_pct:+.3f}"
            print(f"{row.name:<10}{row.fingers:>8}{row.ua:>9.1f}{row.drop_mv:>12.4f}{row.from_reference_mv:>+15.4f}"
                  f"{error:>17}".rstrip())
        print("output mirror: " + ", ".join(f"{name} {drop:.4f} mV" for name, drop in sides[code].items()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the difference of the source drops of the output "
                                     "mirror's A and B sides at full current, from an extraction with resistance, "
                                     "or with --bias the source drops of rx_channel's bias devices")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--root", default=".")
    parser.add_argument("--bias", action="store_true", help="the source drop of each bias device of rx_channel "
                        "and its difference from XMREF's, at offset codes " + " and ".join(CODES))
    args = parser.parse_args(argv)
    cell = args.cell or ("rx_channel" if args.bias else "rx_output")
    root = Path(args.root)
    gds = root / "build" / "gds" / f"{cell}.gds"
    folder = root / "build" / "drops" / cell
    try:
        if args.bias:
            tables, sides, gm_id = measure_bias(cell, gds, folder)
        else:
            drops, found = measure(cell, gds, folder)
    except (DropError, ToolError, OSError) as error:
        print(f"source drops failed: {error}")
        return 1
    if args.bias:
        print_bias(tables, sides, gm_id)
        return 0

    difference, failure = judge(drops)
    for side, drop in drops.items():
        print(f"source_drop_{side.lower()}_mv = {drop:.5f}")
    print(f"source_drop_difference_mv = {difference:.5f}")
    print(f"fingers: A {len(found['A'])}, B {len(found['B'])}")
    if failure:
        print(f"{failure}: {cell}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

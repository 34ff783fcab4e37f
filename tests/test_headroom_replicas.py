import itertools
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/headroom.sp"
DEVICES = ROOT / "tests/cases/headroom/device_probes.sp"
NETLIST = ROOT / "netlist/rx_channel.spice"
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
import headroom  # noqa: E402
from printed import printed_once  # noqa: E402

# both decks at tt, 20 C and 1.2 V
CONDITIONS = {"section": "tt", "temp": 20, "vdd": 1.2}
CURRENTS = ("iout", "id_m1", "id_mirror", "id_fold", "id_bias", "id_tail")
SATURATION_MV = 5
CURRENT_PCT = 1
CHANNEL_PPM = 100


def within(name, replica, device):
    """Whether a figure of the replica bench agrees with the same figure read from the channel's own
    devices. A replica's saturation voltage follows its terminal voltages and hardly its width, so a
    replica of the wrong width shows in its current alone. The replicas draw nothing from the channel,
    so its node voltages and output current must stay as they are."""
    if name.startswith(("vdsat_", "vds_")):
        return abs(replica - device) <= SATURATION_MV * 1e-3
    if name.startswith("id_"):
        return abs(replica - device) <= CURRENT_PCT * 1e-2 * abs(device)
    return abs(replica - device) <= CHANNEL_PPM * 1e-6 * abs(device)


def compared():
    names = [f"iphoff_c{code}" for code in sorted({code for _, code in headroom.POINTS.values()})]
    for point, (_, code) in headroom.POINTS.items():
        names += [f"{quantity}_{point}" for quantity in (*headroom.quantities(code), *CURRENTS)]
    return names


def renumbered(netlist):
    """A copy of the channel's netlist with its devices renumbered, as extraction leaves them, under the
    name rx_channel_renumbered, beside the channel that benchrun includes."""
    number = itertools.count(1)
    lines = [re.sub(r"^\S+", f"X{next(number)}", line) if re.match(r"[xX]", line) else line
             for line in netlist.splitlines()]
    text, found = re.subn(r"(?m)^\.subckt rx_channel ", ".subckt rx_channel_renumbered ", "\n".join(lines) + "\n")
    assert found == 1
    return text


def start_both(folder, cell="rx_channel"):
    """The runs of the replica bench and of the deck that reads the channel's devices, on the given cell."""
    started = {}
    for name, deck in (("replicas", BENCH), ("devices", DEVICES)):
        (folder / name).mkdir(parents=True)
        text = deck.read_text()
        assert text.count(" c2 rx_channel\n") == 1
        copy = folder / name / deck.name
        copy.write_text(text.replace(" c2 rx_channel\n", f" c2 {cell}\n"))
        extra = [f'.include "{folder / f"{cell}.spice"}"'] if cell != "rx_channel" else []
        started[name] = benchrun.start(copy, "rx_channel", folder / name, extra=extra, **CONDITIONS)
    return started


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """{figure: value} printed by the replica bench and by the deck that reads the channel's devices."""
    started = start_both(tmp_path_factory.mktemp("schematic"))
    logs = {name: benchrun.finish(process, name) for name, process in started.items()}
    return {name: printed_once(log, compared()) for name, log in logs.items()}


def test_replicas_against_the_devices(schematic):
    names = compared()
    replica, device = schematic["replicas"], schematic["devices"]
    apart = [f"{name}: {replica[name]:.6g} from the replica, {device[name]:.6g} from the channel's device"
             for name in names if not within(name, replica[name], device[name])]
    worst = max(abs(replica[name] - device[name]) for name in names if name.startswith(("vdsat_", "vds_")))
    print(f"{len(names)} figures compared, saturation voltages at most {worst * 1e3:.4f} mV apart")
    assert not apart, "\n".join(apart)


def test_renumbered_devices(tmp_path, schematic):
    # Only the replica bench runs once the channel's devices are renumbered, and it prints what it
    # printed on the schematic.
    (tmp_path / "rx_channel_renumbered.spice").write_text(renumbered(NETLIST.read_text()))
    started = start_both(tmp_path, "rx_channel_renumbered")
    log = benchrun.finish(started["replicas"], "replicas")
    stdout, stderr = started["devices"].communicate()
    assert "Error: no such device or model name m.xdut.xm" in stdout + stderr

    value = printed_once(log, compared())
    assert not [name for name in value if not within(name, value[name], schematic["replicas"][name])]


@pytest.mark.parametrize("name, device, limit", [
    ("vdsat_ma_p150_c6", 0.16, SATURATION_MV * 1e-3),
    ("vds_ms3_m150_c15", 0.03, SATURATION_MV * 1e-3),
    ("id_fold_m150_c6", 6.5e-4, CURRENT_PCT * 1e-2 * 6.5e-4),
    ("vin_p150_c15", 0.3, CHANNEL_PPM * 1e-6 * 0.3),
    ("iout_m150_c6", 7.5e-4, CHANNEL_PPM * 1e-6 * 7.5e-4),
    ("iphoff_c15", 3.7e-4, CHANNEL_PPM * 1e-6 * 3.7e-4),
])
@pytest.mark.parametrize("factor, agrees", [(-1.05, False), (1.05, False), (-0.95, True), (0.95, True)])
def test_tolerance(name, device, limit, factor, agrees):
    assert within(name, device + factor * limit, device) == agrees


def instances(text):
    """{name: (terminals, model, parameters)} of each X line of a netlist, in lower case."""
    found = {}
    for line in re.sub(r"\n\+", " ", text.lower()).splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise ValueError(f"{words[0]} names no terminals and model")
        *terminals, model = nodes
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if words[0] in found:
            raise ValueError(f"{words[0]} is placed twice")
        found[words[0]] = tuple(terminals), model, parameters
    return found


def copies(deck, ports):
    """{node: channel net} of each source of the deck that copies a net of the channel, from v(xdut.net)
    or from a port. A source that does not copy with a gain of one names no net."""
    found = {}
    for name, node, reference, control, control_reference, gain in re.findall(
            r"(?m)^(e\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", deck.lower()):
        exact = reference == control_reference == "0" and re.fullmatch(r"1(\.0*)?", gain)
        if control.startswith("xdut."):
            net = control.removeprefix("xdut.")
        else:
            net = ports.get(control)
        found[node] = net if exact else None
    return found


def ports(deck, netlist):
    """{node of the deck: port of rx_channel} from the deck's Xdut line and the netlist's .subckt line."""
    subckt = re.search(r"(?mi)^\.subckt\s+rx_channel\s+(.*)$", netlist)
    dut = re.search(r"(?mi)^xdut\s+(.*)\s+rx_channel\s*$", deck)
    if not subckt or not dut:
        raise ValueError("the deck has no Xdut of rx_channel, or the netlist no .subckt rx_channel")
    return dict(zip(dut[1].lower().split(), subckt[1].lower().split()))


def probed(deck):
    """The replicas that the deck's @m probes read, with {$bit} taken over every offset bit."""
    found = set()
    for name in re.findall(r"@m\.(xreplica_[\w{}$]+)\.", deck.lower()):
        found |= {name.replace("{$bit}", str(bit)) for bit in headroom.bits(15)}
    return found


def stale(deck, netlist):
    """How the deck's replicas differ from the channel devices that they stand for, one line each.
    A replica Xreplica_NAME stands for the device XNAME of the netlist, and each of its terminals sits
    on a copy of the device's own net, or on a node of its own that it shares with the replicas of the
    devices that share that net. A switch of the offset sink is switched on, so its replica's gate on
    VDD stands for a code input."""
    channel = instances(netlist)
    replicas = {name: found for name, found in instances(deck).items() if name.startswith("xreplica_")}
    if not channel:
        return ["the netlist holds no devices"]
    if not replicas:
        return ["the deck places no replica"]
    bench_ports = ports(deck, netlist)
    nets = copies(deck, bench_ports) | {"0": "vss"}

    problems = [f"{name} is probed and not placed" for name in sorted(probed(deck) - set(replicas))]
    own = {}
    for name, (terminals, model, parameters) in replicas.items():
        original = "x" + name.removeprefix("xreplica_")
        if original not in channel:
            problems.append(f"{name} stands for {original}, which the netlist does not hold")
            continue
        device_terminals, device_model, device_parameters = channel[original]
        if model != device_model:
            problems.append(f"{name} is {model}, {original} is {device_model}")
        for key in sorted(set(parameters) | set(device_parameters)):
            if parameters.get(key) != device_parameters.get(key):
                problems.append(f"{name} has {key}={parameters.get(key)}, {original} has "
                                f"{key}={device_parameters.get(key)}")
        if len(terminals) != len(device_terminals):
            problems.append(f"{name} has {len(terminals)} terminals, {original} has {len(device_terminals)}")
            continue
        for position, (node, net) in enumerate(zip(terminals, device_terminals), 1):
            if node in nets:
                copied = nets[node]
                if copied is None:
                    problems.append(f"{name} terminal {position} is on {node}, which copies no net of the channel")
                elif copied != net and not (copied == "vdd" and re.fullmatch(r"x\d", net)):
                    problems.append(f"{name} terminal {position} is on a copy of {copied}, {original}'s on {net}")
            elif node in bench_ports or node.startswith("xdut."):
                problems.append(f"{name} terminal {position} is on the channel's node {node}, which it would load")
            else:
                own.setdefault(node, set()).add(net)
    problems += [f"node {node} joins replicas of the nets {', '.join(sorted(found))}"
                 for node, found in own.items() if len(found) > 1]
    return problems


def test_replicas_match_the_channel():
    problems = stale(BENCH.read_text(), NETLIST.read_text())
    assert not problems, "\n".join(problems)


def test_every_probe_reads_a_replica():
    deck = BENCH.read_text().lower()
    assert deck.count("@m.") == deck.count("@m.xreplica_") > 0


# Each case is a deliberate test bug, planted in a copy of the text of the deck or of the netlist.
PLANTED = {
    "changed W in the deck": ("deck", "Xreplica_mf2 copy_d1 copy_pbc copy_fs copy_vdd sky130_fd_pr__pfet_01v8_lvt W=900",
                              "Xreplica_mf2 copy_d1 copy_pbc copy_fs copy_vdd sky130_fd_pr__pfet_01v8_lvt W=800",
                              "xreplica_mf2 has w=800, xmf2 has w=900"),
    "changed L in the deck": ("deck", "nfet_01v8_lvt W=120 L=1.1 nf=8", "nfet_01v8_lvt W=120 L=1 nf=8",
                              "xreplica_om_a1 has l=1, xom_a1 has l=1.1"),
    "changed nf in the deck": ("deck", "W=1300 L=0.7 nf=130", "W=1300 L=0.7 nf=65",
                               "xreplica_mf1 has nf=65, xmf1 has nf=130"),
    "changed model in the deck": ("deck", "Xreplica_mtail copy_tail copy_iref 0 0 sky130_fd_pr__nfet_01v8 ",
                                  "Xreplica_mtail copy_tail copy_iref 0 0 sky130_fd_pr__nfet_01v8_lvt ",
                                  "xreplica_mtail is sky130_fd_pr__nfet_01v8_lvt, xmtail is sky130_fd_pr__nfet_01v8"),
    "changed W in the channel": ("netlist", "XMPC VBC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=640",
                                 "XMPC VBC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=600",
                                 "xreplica_mpc has w=640, xmpc has w=600"),
    "device missing from the channel": ("netlist", "XMCB OUT VBC NB VSS", "* XMCB OUT VBC NB VSS",
                                        "xreplica_mcb stands for xmcb, which the netlist does not hold"),
    "replica missing from the deck": ("deck", "Xreplica_mload copy_g1", "* Xreplica_mload copy_g1",
                                      "xreplica_mload is probed and not placed"),
    "replica placed twice": ("deck", "Xreplica_mps2 copy_sh2", "Xreplica_mps1 copy_sh2",
                             "xreplica_mps1 is placed twice"),
    "gate on another net": ("deck", "Xreplica_mps1 copy_sh1 copy_pb ", "Xreplica_mps1 copy_sh1 copy_pbc ",
                            "xreplica_mps1 terminal 2 is on a copy of pbc, xmps1's on pb"),
    "replica on the channel's node": ("deck", "Xreplica_mib copy_in ", "Xreplica_mib in ",
                                      "xreplica_mib terminal 1 is on the channel's node in, which it would load"),
    "copy with gain": ("deck", "Ecopy_nb copy_nb 0 xdut.nb 0 1", "Ecopy_nb copy_nb 0 xdut.nb 0 1.1",
                       "xreplica_mcb terminal 3 is on copy_nb, which copies no net of the channel"),
    "node of its own joins two bits": ("deck", "Xreplica_off_s1_1 copy_in copy_vdd offset1 ",
                                       "Xreplica_off_s1_1 copy_in copy_vdd offset0 ",
                                       "node offset0 joins replicas of the nets off_u0, off_u1"),
    "garbled replica": ("deck", "Xreplica_mtail copy_tail copy_iref 0 0 sky130_fd_pr__nfet_01v8 ",
                        "Xreplica_mtail ", "xreplica_mtail names no terminals and model"),
    "empty netlist": ("netlist", None, "", "the netlist holds no devices"),
    "no replica": ("deck", None, "rx_channel headroom\n.end\n", "the deck places no replica"),
}


@pytest.mark.parametrize("case", PLANTED)
def test_planted(case):
    where, old, new, message = PLANTED[case]
    text = {"deck": BENCH.read_text(), "netlist": NETLIST.read_text()}
    if old is None:
        text[where] = new
    else:
        assert text[where].count(old) == 1, old
        text[where] = text[where].replace(old, new)

    try:
        problems = stale(text["deck"], text["netlist"])
    except ValueError as error:
        problems = [str(error)]
    assert message in problems, problems

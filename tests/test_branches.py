import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from drawn import draw_alone
from reversebiascells import router
from reversebiascells.extracted import (SHARED_LIMIT_OHM, ExtractionError, effective_resistances, extract_resistance,
                                        network, shared_failures, shared_resistance, worst_shared)
from reversebiascells.router import Pin
from reversebiascells.tools import magic
from test_resistor_unit import judge

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import tub_pair  # noqa: E402
from branch_layouts import long_shared_part, metal2_strip, two_sinks, without_ties  # noqa: E402
from composite_layouts import draw  # noqa: E402
from ntap_layouts import drc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_branches"
CELL = "two_sinks"
MATCH = "Circuits match uniquely."


# routing

def branched(pins, branches, currents=None):
    blocks = {pin.block: (pin.x - 1000, pin.y - 1000, pin.x + 1000, pin.y + 1000) for pin in pins}
    return router.route(pins, blocks, [(10000, 16000)], ("S",), currents or {}, [], branches)


# S on blocks one and two below the channel, and on block three above it
PINS = [Pin("S", "one", 0, 5000, "m1"), Pin("S", "two", 3000, 5000, "m1"), Pin("S", "three", 6000, 20000, "m1")]


def test_a_branch_takes_the_tracks_above_its_net_and_is_tied_to_them_right_of_the_label():
    routing = branched(PINS, {"S_B": ("S", ("three",))})
    assert routing.tracks == {"S": (0, (0,)), "S_B": (0, (1,))}

    # Every wire of S is 400 nm wide, so the rightmost ends at 6200 nm. The label lies 150 nm past it and the
    # tie, one track wide, 300 nm past it.
    assert routing.labels == {"S": (6350, 10500, "m2")}
    m2 = [rect for rect in routing.rects if rect[0] == "m2" and 10000 <= rect[2] < 16000]
    assert m2 == [("m2", -200, 10300, 6900, 10700), ("m2", 5800, 11000, 6900, 11400)]
    assert ("m3", 6500, 10300, 6900, 11400) in routing.rects
    vias = sorted(rect[1:] for rect in routing.rects if rect[0] == "v2" and 10000 <= rect[2] < 16000)
    assert vias == [(-140, 10360, 140, 10640), (2860, 10360, 3140, 10640), (5860, 11060, 6140, 11340),
                    (6560, 10360, 6840, 10640), (6560, 11060, 6840, 11340)]


def test_a_branch_takes_the_width_of_its_own_current():
    one_track = router.EM_LIMIT_MA_PER_UM["m2"] * router.TRACK / 1000
    routing = branched(PINS, {"S_B": ("S", ("three",))}, currents={"S_B": one_track + 0.01})
    assert routing.tracks == {"S": (0, (0,)), "S_B": (0, (1, 2))}


@pytest.mark.parametrize("least, tracks", [(None, (1,)), (1, (1,)), (3, (1, 2, 3))])
def test_a_least_track_count_widens_a_branch_beyond_its_current(least, tracks):
    blocks = {pin.block: (pin.x - 1000, pin.y - 1000, pin.x + 1000, pin.y + 1000) for pin in PINS}
    least_tracks = {} if least is None else {"S_B": least}
    routing = router.route(PINS, blocks, [(10000, 16000)], ("S",), {}, [], {"S_B": ("S", ("three",))}, least_tracks)
    assert routing.tracks == {"S": (0, (0,)), "S_B": (0, tracks)}


def test_a_least_track_count_below_the_current_keeps_the_current():
    one_track = router.EM_LIMIT_MA_PER_UM["m2"] * router.TRACK / 1000
    blocks = {pin.block: (pin.x - 1000, pin.y - 1000, pin.x + 1000, pin.y + 1000) for pin in PINS}
    routing = router.route(PINS, blocks, [(10000, 16000)], ("S",), {"S": 2.5 * one_track}, [], None, {"S": 2})
    assert routing.tracks == {"S": (0, (0, 1, 2))}


def test_a_least_track_count_of_no_net_is_refused():
    blocks = {pin.block: (pin.x - 1000, pin.y - 1000, pin.x + 1000, pin.y + 1000) for pin in PINS}
    with pytest.raises(ValueError, match="track counts given for T, which are neither nets nor branches"):
        router.route(PINS, blocks, [(10000, 16000)], ("S",), {}, [], None, {"T": 2})


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2"])
def test_a_composite_refuses_a_track_count_that_is_not_a_whole_number(count):
    cell = two_sinks()
    with pytest.raises(ValueError, match="must be a whole number of at least 1"):
        cell.tracks("VSS", count)


def test_no_branches_and_an_empty_table_route_alike():
    blocks = {pin.block: (pin.x - 1000, pin.y - 1000, pin.x + 1000, pin.y + 1000) for pin in PINS}
    plain = router.route(PINS, blocks, [(10000, 16000)], ("S",), {}, [])
    assert branched(PINS, {}) == branched(PINS, None) == plain
    assert plain.labels == {"S": (6350, 10500, "m2")}


def test_a_branch_wire_near_a_wire_of_its_own_net_is_refused():
    """A branch counts as a net of its own, since touching metal would join it to the net away from the port."""
    pins = [Pin("S", "one", 0, 5000, "m1"), Pin("S", "two", 695, 6000, "m1")]
    with pytest.raises(ValueError, match="the vertical wires of S from one and S_B from two touch"):
        branched(pins, {"S_B": ("S", ("two",))})
    apart = [pins[0], Pin("S", "two", 700, 6000, "m1")]
    assert branched(apart, {"S_B": ("S", ("two",))}).tracks == {"S": (0, (0,)), "S_B": (0, (1,))}


def test_a_tie_near_a_wire_of_another_net_is_refused():
    pins = PINS + [Pin("A", "four", 7000, 5000, "m1"), Pin("A", "five", 7000, 20000, "m1")]
    with pytest.raises(ValueError, match="the vertical wires of A from five and S_B from its tie to S touch"):
        branched(pins, {"S_B": ("S", ("three",))})


@pytest.mark.parametrize("branches, message", [
    ({"S_B": ("S", ("nine",))}, "nine in branch S_B have no pin of S"),
    ({"S_B": ("Q", ("one",))}, "branch S_B is of Q, which is not a port"),
    ({"S_B": ("S", ("two",)), "S_C": ("S", ("two",))}, "two in branch S_C are in another branch of S"),
], ids=["block without a pin", "not a port", "block in two branches"])
def test_the_router_refuses_a_branch_it_cannot_route(branches, message):
    with pytest.raises(ValueError, match=message):
        branched(PINS, branches)


# the composite's floorplan

def refused(cell, tmp_path, message):
    """The floorplan is refused with message, and write_magic leaves no file behind."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    with pytest.raises(ValueError, match=message):
        cell.write_magic(tmp_path / "lay" / "refused.tcl")
    assert not any(tmp_path.iterdir())


def test_the_composite_labels_the_net_alone_and_not_its_branch(tmp_path):
    text = two_sinks().write_magic(tmp_path / f"{CELL}.tcl").read_text()
    top = text.split("\n# ports\n", 1)[1]
    assert re.findall(r"^label (\S+) c ", top, re.M) == ["VSS", "DO", "DB", "G"]


@pytest.mark.parametrize("blocks, message", [
    (["XNONE"], "branch VSS_OUT names XNONE, which are neither parts nor single devices"),
    (["XMO", "XMB"], "XMB is in both branches VSS_BIAS and VSS_OUT of VSS"),
], ids=["unknown block", "block in two branches"])
def test_a_branch_of_blocks_that_are_not_free_is_refused(tmp_path, blocks, message):
    cell = two_sinks()
    cell.branch("VSS", "VSS_OUT", blocks)
    refused(cell, tmp_path, message)


def test_a_branch_on_a_block_without_a_pin_of_its_net_is_refused(tmp_path):
    cell = two_sinks()
    cell.branch("DO", "DO_B", ["XMB"])
    refused(cell, tmp_path, "branch DO_B names XMB, which have no pin of DO")


def test_a_branch_without_a_channel_is_refused(tmp_path):
    cell = two_sinks()
    cell.channels = []
    refused(cell, tmp_path, "branches VSS_BIAS are given, but the floorplan has no channel")


@pytest.mark.parametrize("net, name, blocks, message", [
    ("NX", "NX_B", ["XMB"], "branch NX_B is of NX, which is not a port"),
    ("VSS", "VSS_BIAS", ["XMO"], "a branch named VSS_BIAS is already given"),
    ("VSS", "G", ["XMO"], "branch G has the name of a port"),
    ("VSS", "VSS OUT", ["XMO"], "must be letters, digits or underscores"),
    ("VSS", "VSS_OUT", [], "names no block"),
    ("VSS", "VSS_OUT", ["XMO", "XMO"], "names XMO more than once"),
], ids=["not a port", "named twice", "port name", "not a word", "no block", "block twice"])
def test_a_branch_given_wrongly_is_refused_at_once(net, name, blocks, message):
    with pytest.raises(ValueError, match=message):
        two_sinks().branch(net, name, blocks)


# the drawn test composite

@pytest.fixture(scope="module")
def drawn():
    shutil.rmtree(ROOT, ignore_errors=True)
    return draw(CELL, two_sinks(), ROOT)


def source_nodes(found):
    """The node of each sink's source in an extraction, by its drain's net."""
    nodes = {}
    for _, terminals, _ in found.devices:
        drain, source = sorted((terminals[0], terminals[2]), key=lambda node: node.startswith("VSS"))
        nodes[drain.split(".")[0]] = source
    assert sorted(nodes) == ["DB", "DO"] and all(node.startswith("VSS.") for node in nodes.values()), found.devices
    return nodes


def test_the_branched_composite_passes_magic_full_drc(drawn):
    assert drc(CELL, drawn, ROOT / "drc") == (0, [])


def test_the_branched_composite_matches_its_netlist_with_one_vss(drawn):
    extracted = tub_pair.extract(drawn, ROOT / "extract", cell=CELL)
    reference = two_sinks().write_spice(ROOT / "reference" / f"{CELL}.spice", "tests/test_branches.py")
    assert tub_pair.lvs(extracted, reference, ROOT / "lvs", cell=CELL) == MATCH
    matched, report = judge(ROOT / "lvs" / "lvs.report")
    assert matched, report[-2000:]


def test_without_its_tie_the_branch_reaches_the_port_only_through_the_substrate(tmp_path):
    """LVS cannot tell a missing tie, as the sinks' taps join their sources through the substrate. The
    resistance from the label to XMB's source can: about 50 ohm with the tie, more than 1 kohm without it."""
    folder = tmp_path / "build" / "mag" / CELL
    script = two_sinks().write_magic(folder / f"{CELL}.tcl", "tests/test_branches.py")
    assert without_ties(script, "VSS") == 3
    magic(script, folder)
    found = network(extract_resistance(CELL, folder / f"{CELL}.gds", tmp_path / "rc"))
    sources = source_nodes(found)
    resistance = effective_resistances(found, ["VSS", sources["DO"], sources["DB"]])
    assert resistance["VSS", sources["DO"]] < 100 < 1000 < resistance["VSS", sources["DB"]]


def test_the_drawn_branches_share_less_than_the_limit(drawn):
    found = network(extract_resistance(CELL, drawn, ROOT / "rc"))
    sources = source_nodes(found)
    shared = shared_resistance(found, "VSS", sources["DO"], sources["DB"])
    resistance = effective_resistances(found, ["VSS", sources["DO"], sources["DB"]])

    # The two paths meet at the label. What they share comes from the substrate between the two sinks' taps,
    # which the extraction gives as a resistor of about 1.9 kohm.
    assert 0 < shared < SHARED_LIMIT_OHM
    assert resistance["VSS", sources["DO"]] > 10 and resistance["VSS", sources["DB"]] > 10
    assert shared_failures(found, "VSS", [sources["DO"]], [sources["DB"]]) == []


@pytest.mark.parametrize("length_nm, over", [(1850, False), (1950, True)])
def test_a_shared_stretch_of_the_route_just_past_the_limit_fails(tmp_path, length_nm, over):
    """The label moved right past the tie makes a stretch of the net's two joined tracks, 1.1 um wide, that
    both currents run along, about 0.114 ohm a micrometre."""
    folder = tmp_path / "build" / "mag" / CELL
    script = two_sinks().write_magic(folder / f"{CELL}.tcl", "tests/test_branches.py")
    long_shared_part(script, "VSS", length_nm)
    magic(script, folder)
    found = network(extract_resistance(CELL, folder / f"{CELL}.gds", tmp_path / "rc"))
    sources = source_nodes(found)
    shared = shared_resistance(found, "VSS", sources["DO"], sources["DB"])
    failures = shared_failures(found, "VSS", [sources["DO"]], [sources["DB"]])
    if over:
        assert SHARED_LIMIT_OHM < shared < 1.05 * SHARED_LIMIT_OHM
        assert len(failures) == 1 and failures[0].startswith(f"branches share {shared:.4f} ohm, over 0.2 ohm")
    else:
        assert 0.95 * SHARED_LIMIT_OHM < shared < SHARED_LIMIT_OHM
        assert failures == []


def test_the_strip_reads_its_sheet_resistance_times_its_squares(tmp_path):
    """Two drawings differ only in the length of a metal 2 strip 0.4 um wide, 10 and 30 um, so the difference
    of the resistance from the label to the device is that of 20 um of strip, 50 squares. The kit's figure is
    RPERSQ of met2 in the nominal tech LEF of sky130_fd_sc_hd, 0.125 ohm a square, so 6.25 ohm."""
    tlef = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    block = re.search(r"^LAYER met2\n(.*?)^END met2", tlef.read_text(), re.M | re.S)
    sheet, = re.findall(r"^\s*RESISTANCE RPERSQ ([\d.]+) ;", block.group(1), re.M)
    assert float(sheet) == 0.125
    expected = float(sheet) * 20 / 0.4

    read = {}
    for length in (10000, 30000):
        gds, _ = draw_alone(metal2_strip("strip", length), "strip", tmp_path / str(length))
        found = network(extract_resistance("strip", gds, tmp_path / str(length) / "rc"))
        (_, terminals, _), = found.devices
        drain, = [node for node in terminals if node.startswith("D.")]
        read[length] = effective_resistances(found, ["D", drain])["D", drain]
    assert read[30000] - read[10000] == pytest.approx(expected, rel=0.1)


# the reader and the measurement, on networks written here

def netlist(tmp_path, *resistors, lines=()):
    """A flat netlist as Magic's ext2spice writes it with extresist on, with one device and the resistors."""
    text = ["* NGSPICE file created from case.ext - technology: sky130A", "",
            "X0 D.t0 G.t0 A.t0 A.t1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1",
            *(f"R{index} {a} {b} {ohms}" for index, (a, b, ohms) in enumerate(resistors)),
            "C0 G.t0 D.t0 0.12009f", "C1 A D 0.9133f $ **FLOATING", *lines]
    path = tmp_path / "case.spice"
    path.write_text("\n".join(text) + "\n")
    return network(path)


def test_a_star_shares_the_resistance_of_its_common_arm(tmp_path):
    found = netlist(tmp_path, ("P", "J", 0.15), ("J", "A", 1.0), ("J", "B", 2.0))
    resistance = effective_resistances(found, ["P", "A", "B"])
    assert resistance["P", "A"] == pytest.approx(1.15)
    assert resistance["P", "B"] == pytest.approx(2.15)
    assert resistance["A", "B"] == pytest.approx(3.0)
    assert shared_resistance(found, "P", "A", "B") == pytest.approx(0.15)


def test_a_bridge_gives_the_hand_formula(tmp_path):
    """A Wheatstone bridge has no series or parallel reduction: R1 P-A, R2 P-B, R3 A-C, R4 B-C and R5 A-B
    give R(P, C) = (R1 R2 (R3 + R4) + R3 R4 (R1 + R2) + R5 (R1 + R3)(R2 + R4))
    / ((R1 + R2)(R3 + R4) + R5 (R1 + R2 + R3 + R4)), 170/71 ohm for 1 to 5 ohm."""
    found = netlist(tmp_path, ("P", "A", 1), ("P", "B", 2), ("A", "C", 3), ("B", "C", 4), ("A", "B", 5))
    assert effective_resistances(found, ["P", "C"])["P", "C"] == pytest.approx(170 / 71)


def test_a_ring_shares_the_far_arm_in_part(tmp_path):
    """Four resistors of 1 ohm in a ring P A B K: 1 A into A returns 3/4 A straight to P and 1/4 A by B and
    K, so B sits at 0.5 V."""
    found = netlist(tmp_path, ("P", "A", 1), ("A", "B", 1), ("B", "K", 1), ("K", "P", 1))
    assert shared_resistance(found, "P", "A", "B") == pytest.approx(0.5)


def test_a_resistor_of_zero_ohm_joins_its_nodes(tmp_path):
    found = netlist(tmp_path, ("P", "X", 0), ("X", "A", 1.5), ("P", "B", 1))
    assert effective_resistances(found, ["P", "X", "A"])["P", "A"] == pytest.approx(1.5)
    assert effective_resistances(found, ["P", "X"])["P", "X"] == 0


def test_continued_lines_are_read(tmp_path):
    found = netlist(tmp_path, lines=["R9 P", "+ A 2.5e-1"])
    assert found.resistors == (("P", "A", 0.25),)


# P to J1 0.1 ohm and J1 to J2 0.2 ohm; A1 hangs from J1 and A2 and B from J2, so A1 shares 0.1 ohm with B
# and A2 shares 0.3 ohm
TREE = (("P", "J1", 0.1), ("J1", "J2", 0.2), ("J1", "A1", 1), ("J2", "A2", 1), ("J2", "B", 1))


@pytest.mark.parametrize("firsts", [["A1", "A2"], ["A2", "A1"]], ids=["worst last", "worst first"])
def test_the_worst_pair_is_found_in_either_order(tmp_path, firsts):
    found = netlist(tmp_path, *TREE)
    ohms, first, second = worst_shared(found, "P", firsts, ["B"])
    assert (round(ohms, 9), first, second) == (0.3, "A2", "B")
    ohms, first, second = worst_shared(found, "P", ["B"], firsts)
    assert (round(ohms, 9), first, second) == (0.3, "B", "A2")


@pytest.mark.parametrize("firsts", [["A1", "A2"], ["A2", "A1"]], ids=["worst last", "worst first"])
def test_the_judge_reads_the_worst_pair_in_either_order(tmp_path, firsts):
    found = netlist(tmp_path, *TREE)
    failures = shared_failures(found, "P", firsts, ["B"])
    assert len(failures) == 1 and failures[0].startswith("branches share 0.3000 ohm, over 0.2 ohm: A2 and B from P")
    assert shared_failures(found, "P", firsts, ["B"], limit_ohm=0.31) == []


@pytest.mark.parametrize("common, failed", [(0.199, False), (0.201, True)], ids=["under", "just past"])
def test_a_shared_resistance_just_past_the_limit_fails(tmp_path, common, failed):
    found = netlist(tmp_path, ("P", "J", common), ("J", "A", 1.0), ("J", "B", 2.0))
    assert bool(shared_failures(found, "P", ["A"], ["B"])) == failed


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read"):
        network(tmp_path / "none.spice")


@pytest.mark.parametrize("line", [
    "R7 P A", "R7 P A 1.2k", "R7 P A -1", "R7 P A 1 2", "L1 P A 1n", ".include models.spice", "X4",
    "+ A 1",
], ids=["no value", "suffix", "negative", "extra field", "inductor", "include", "no model", "continuation first"])
def test_a_line_that_is_not_understood_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(f"{line}\nR0 P A 1\n" if line.startswith("+") else f"R0 P A 1\n{line}\n")
    with pytest.raises(ExtractionError, match="line"):
        network(path)


def test_a_netlist_without_resistors_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text("* NGSPICE file created from plain.ext - technology: sky130A\n"
                    "X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1\n")
    with pytest.raises(ExtractionError, match="no resistor"):
        network(path)


def test_a_node_that_is_not_found_fails(tmp_path):
    found = netlist(tmp_path, ("P", "A", 1), ("P", "B", 1))
    with pytest.raises(ExtractionError, match="no node Q"):
        shared_resistance(found, "P", "A", "Q")


@pytest.mark.parametrize("apart", ["A", "B", "P"])
def test_nodes_that_are_not_connected_fail(tmp_path, apart):
    """Each of the three in turn lies in a network of its own, or only on a device."""
    joined = [node for node in ("P", "A", "B") if node != apart]
    found = netlist(tmp_path, (joined[0], "J", 1), ("J", joined[1], 1), (apart, "K", 1))
    with pytest.raises(ExtractionError, match="not connected"):
        shared_resistance(found, "P", "A", "B")
    device_only = netlist(tmp_path, ("P", "A", 1), ("P", "B", 1))
    with pytest.raises(ExtractionError, match="node G.t0 is not connected to the resistor network"):
        shared_resistance(device_only, "P", "A", "G.t0")


def test_a_branch_without_nodes_fails(tmp_path):
    found = netlist(tmp_path, *TREE)
    with pytest.raises(ExtractionError, match="no node given"):
        worst_shared(found, "P", [], ["B"])


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no layout"):
        extract_resistance(CELL, tmp_path / "none.gds", tmp_path / "rc")

import shutil
import sys
from pathlib import Path

import pytest

from reversebiascells import Composite, layout, resistor, resistor_unit, unit
from reversebiascells.composite import BLOCK_GAP, single_box, single_pins
from reversebiascells.layout import PAD2
from reversebiascells.router import PITCH
from reversebiascells.tub import DNWELL_CLEARANCE, DNWELL_INSIDE, NWELL_CLEARANCE
from test_resistor_unit import judge

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import tub_pair  # noqa: E402
from composite_layouts import draw  # noqa: E402
from ntap_layouts import drc  # noqa: E402
from tub_composite import CELL, size, tub_neighbours, tub_sink_resistor  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_composite_tub"

MATCH = "Circuits match uniquely."

# two tubs keep the other's deep n-well, which lies inside its outline, at the tub's deep n-well clearance
TUB_TO_TUB = DNWELL_CLEARANCE - DNWELL_INSIDE


@pytest.fixture(scope="module")
def drawn():
    shutil.rmtree(ROOT, ignore_errors=True)
    return draw(CELL, tub_sink_resistor(), ROOT)


@pytest.fixture(scope="module")
def extracted(drawn):
    return tub_pair.extract(drawn, ROOT / "extract", cell=CELL)


def reference(folder, body="IN"):
    """The composite's own netlist, with M1's body moved to the given net."""
    path = tub_sink_resistor().write_spice(Path(folder) / f"{CELL}.spice", "tests/test_composite_tub.py")
    text = path.read_text()
    line = "XM1 D1 G1 IN IN "
    assert text.count(line) == 1, text
    path.write_text(text.replace(line, f"XM1 D1 G1 IN {body} "))
    return path


def test_composite_with_a_tub_and_a_resistor_passes_magic_full_drc(drawn):
    assert drc(CELL, drawn, ROOT / "drc") == (0, [])


def test_composite_matches_its_own_netlist(extracted):
    folder = ROOT / "lvs_IN"
    assert tub_pair.lvs(extracted, reference(ROOT / "reference_IN"), folder, cell=CELL) == MATCH
    matched, report = judge(folder / "lvs.report")
    assert matched, report[-2000:]


def test_composite_fails_lvs_with_the_tub_body_on_vss(extracted):
    reference_vss = reference(ROOT / "reference_VSS", "VSS")
    assert tub_pair.lvs(extracted, reference_vss, ROOT / "lvs_VSS", cell=CELL) != MATCH


def test_nets_that_join_blocks_and_every_port_are_routed():
    cell = tub_sink_resistor()
    script = cell.tcl(CELL, "tests/test_composite_tub.py")
    assert "# routes" in script
    top = script[script.index("# ports"):]
    labels = [line for line in top.splitlines() if line.startswith("label ")]
    assert sorted(labels) == sorted(f"label {net} c m2" for net in cell.port_order)


def refused(cell, tmp_path, message):
    """The floorplan is refused with message, and write_magic leaves no file behind."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    with pytest.raises(ValueError, match=message):
        cell.write_magic(tmp_path / "lay" / "refused.tcl")
    assert not any(tmp_path.iterdir())


def sink_beside_tub(gap, side):
    """The test composite with the sink gap nm from the tub's outline on one side of it."""
    cell = tub_sink_resistor()
    cell.outline(200000, 200000)
    cell.channels.clear()
    cell.place("XM1", 60000, 60000)
    cell.place("XRRC", 150000, 150000)
    tub = dict(cell.blocks())["XM1"]
    left, bottom, right, top = single_box(cell.singles()[1])
    width, height = right - left, top - bottom
    places = {
        "right": (tub[2] + gap, tub[1]),
        "left": (tub[0] - gap - width, tub[1]),
        "above": (tub[0], tub[3] + gap),
        "below": (tub[0], tub[1] - gap - height),
    }
    cell.place("XMIB", *places[side])
    return cell


SIDES = ["right", "left", "above", "below"]


@pytest.mark.parametrize("side", SIDES)
def test_block_at_the_tubs_clearance_is_accepted(side):
    found = dict(sink_beside_tub(NWELL_CLEARANCE, side).blocks())
    tub, sink = found["XM1"], found["XMIB"]
    assert max(sink[0] - tub[2], tub[0] - sink[2], sink[1] - tub[3], tub[1] - sink[3]) == NWELL_CLEARANCE


@pytest.mark.parametrize("side", SIDES)
def test_block_one_step_inside_the_tubs_clearance_is_refused(tmp_path, side):
    gap = NWELL_CLEARANCE - 5
    refused(sink_beside_tub(gap, side), tmp_path,
            f"lie {gap} nm apart; a deep n-well tub keeps {NWELL_CLEARANCE} nm from other blocks")


def test_pfet_and_resistor_at_the_tubs_clearance_pass_magic_full_drc():
    cell = tub_neighbours()
    found = dict(cell.blocks())
    assert found["XMP"][0] - found["XM1"][2] == NWELL_CLEARANCE
    assert found["XRRC"][1] - found["XM1"][3] == NWELL_CLEARANCE
    gds = draw("tub_neighbours", cell, ROOT / "neighbours")
    assert drc("tub_neighbours", gds, ROOT / "neighbours" / "drc") == (0, [])


def test_tub_clearance_exceeds_the_block_gap():
    # otherwise the tub's clearance would never be the one that refuses
    assert NWELL_CLEARANCE > BLOCK_GAP and TUB_TO_TUB > NWELL_CLEARANCE


def two_tubs(gap):
    cell = Composite(("D1", "G1", "IN", "D2", "G2", "S2", "VDD"))
    device = unit("nfet_01v8_lvt", w=10, l=0.15, nf=16)
    cell.device("XM1", device, "D1", "G1", "IN", "IN")
    cell.device("XM2", device, "D2", "G2", "S2", "S2")
    left, bottom, right, top = single_box(cell.singles()[0])
    cell.outline(2 * (right - left) + gap, top - bottom)
    cell.place("XM1", 0, 0)
    cell.place("XM2", right - left + gap, 0)
    return cell


def test_tubs_at_their_clearance_are_accepted_and_one_step_closer_refused(tmp_path):
    found = dict(two_tubs(TUB_TO_TUB).blocks())
    assert found["XM2"][0] - found["XM1"][2] == TUB_TO_TUB
    refused(two_tubs(TUB_TO_TUB - 5), tmp_path,
            f"lie {TUB_TO_TUB - 5} nm apart; deep n-well tubs keep {TUB_TO_TUB} nm apart")


@pytest.mark.parametrize("device, nets, message", [
    ("nfet_01v8_lvt", ("D1", "G1", "IN", "NB"), "XMT has its body on NB, neither its rail VSS nor its source IN"),
    ("nfet_01v8_lvt", ("D1", "G1", "VSS", "IN"), "XMT has its body on IN, neither its rail VSS nor its source VSS"),
    ("pfet_01v8_lvt", ("D1", "G1", "S1", "S1"), "XMT has its body on its source S1, not on its rail VDD; only an NMOS device is drawn in a deep n-well tub"),
], ids=["nfet body on a third net", "nfet body off its source on the rail", "pfet body on its source"])
def test_device_with_its_body_apart_from_rail_and_source_is_refused(tmp_path, device, nets, message):
    cell = tub_sink_resistor()
    cell.device("XMT", unit(device, w=2.0, l=0.5), *nets)
    refused(cell, tmp_path, message)


def test_tub_whose_ring_net_reaches_nothing_is_refused(tmp_path):
    cell = Composite(("D1", "G1", "IN"))
    cell.device("XM1", unit("nfet_01v8_lvt", w=10, l=0.15, nf=16), "D1", "G1", "IN", "IN")
    left, bottom, right, top = single_box(cell.singles()[0])
    cell.outline(right - left, top - bottom)
    cell.place("XM1", 0, 0)
    refused(cell, tmp_path, "the n-well rings of XM1 are on VDD, which is neither a port nor a net")


def test_tub_supply_port_counts_as_connected(tmp_path):
    # VDD holds only the n-well ring, and the netlist keeps it as a port
    text = tub_sink_resistor().write_spice(tmp_path / "cell.spice").read_text()
    assert ".subckt cell D1 G1 IN IREF NRC VDD VSS" in text


def test_resistor_body_net_is_reached_from_its_tap_column():
    placed = next(placed for placed in tub_sink_resistor().singles() if placed.name == "XRRC")
    drawn = resistor.shape(placed.unit)
    assert single_pins(placed, 0, 0) == [("VSS", drawn.tap_x, resistor.LABEL_HALF, "m1"),
                                         ("NRC", drawn.centre_x, drawn.height - resistor.LABEL_HALF, "m1")]


def test_resistor_with_both_ends_routed_to_one_channel_is_refused(tmp_path):
    # both ends lie on the resistor's axis, so the wire from one end would run over the other's pin
    cell = tub_sink_resistor()
    cell.resistor("XRB", resistor_unit("res_xhigh_po_0p35", l=0.55), "NRC", "IREF", "VSS")
    _, _, right, top = dict(tub_sink_resistor().blocks())["XRRC"]
    width, height = size(cell, "XRB")
    cell.place("XRB", right + BLOCK_GAP, top - height)
    cell.outline(right + BLOCK_GAP + width, cell.cell_outline[1])
    refused(cell, tmp_path, "the vertical wires of IREF from XRB and NRC from XRB touch")


def test_tub_pins_lie_in_columns_of_their_own_left_of_the_device():
    placed = next(placed for placed in tub_sink_resistor().singles() if placed.name == "XM1")
    left = single_box(placed)[0]
    pins = single_pins(placed, 0, 0)
    assert [net for net, *_ in pins] == ["D1", "G1", "IN", "VDD"]
    assert [x - left for _, x, _, _ in pins[:3]] == [PITCH // 2, PITCH // 2 + PITCH, PITCH // 2 + 2 * PITCH]
    assert pins[2][1] + PAD2 // 2 < -layout.interleaved_shape(placed.unit).half_x

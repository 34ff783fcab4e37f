import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from reversebiascells import Composite, single, unit
from reversebiascells.composite import BLOCK_GAP, IMPLANT_MARGIN, block_box, single_box

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from composite_layouts import draw, extract, mirror_and_sink  # noqa: E402
from ntap_layouts import drc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_composite_layout"
CELL = "mirror_sink"

# Magic's sky130 GDS layers of metal 1 and its labels
MET1 = (68, 20)
MET1_LABEL = (68, 5)


def boxes(cell):
    return dict(cell.blocks())


def refused(cell, tmp_path, message):
    """The floorplan is refused with message, and write_magic leaves no file behind."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    with pytest.raises(ValueError, match=message):
        cell.write_magic(tmp_path / "lay" / "refused.tcl")
    assert not any(tmp_path.iterdir())


def beside(gap, side):
    """The test composite with the single device gap nm from the mirror on one side of it."""
    cell = mirror_and_sink()
    cell.outline(60000, 60000)
    cell.place("om_", 20000, 20000)
    mirror = boxes(cell)["om_"]
    left, bottom, right, top = single_box(cell.singles()[0])
    places = {
        "right": (mirror[2] + gap, mirror[1]),
        "left": (mirror[0] - gap - (right - left), mirror[1]),
        "above": (mirror[0], mirror[3] + gap),
        "below": (mirror[0], mirror[1] - gap - (top - bottom)),
    }
    cell.place("XMS", *places[side])
    return cell


SIDES = ["right", "left", "above", "below"]


@pytest.mark.parametrize("side", SIDES)
def test_blocks_at_the_gap_are_accepted(side):
    found = boxes(beside(BLOCK_GAP, side))
    mirror, device = found["om_"], found["XMS"]
    gaps = (device[0] - mirror[2], mirror[0] - device[2], device[1] - mirror[3], mirror[1] - device[3])
    assert max(gaps) == BLOCK_GAP


@pytest.mark.parametrize("side", SIDES)
def test_blocks_closer_than_the_gap_are_refused(tmp_path, side):
    refused(beside(BLOCK_GAP - 5, side), tmp_path, f"lie {BLOCK_GAP - 5} nm apart; blocks keep {BLOCK_GAP} nm")


@pytest.mark.parametrize("side", SIDES)
def test_overlapping_blocks_are_refused(tmp_path, side):
    refused(beside(-5, side), tmp_path, "overlap; blocks keep")


def test_block_on_the_outline_is_accepted_and_one_step_past_it_is_refused(tmp_path):
    cell = mirror_and_sink()
    width, height = cell.cell_outline
    device = boxes(cell)["XMS"]
    cell.place("XMS", width - (device[2] - device[0]), height - (device[3] - device[1]))
    assert boxes(cell)["XMS"][2:] == (width, height)

    cell.place("XMS", width - (device[2] - device[0]) + 5, device[1])
    refused(cell, tmp_path / "right", "XMS at .* lies outside the outline")
    cell = mirror_and_sink()
    cell.place("XMS", device[0], height - (device[3] - device[1]) + 5)
    refused(cell, tmp_path / "top", "XMS at .* lies outside the outline")
    cell = mirror_and_sink()
    cell.place("om_", -5, 1000)
    refused(cell, tmp_path / "left", "om_ at .* lies outside the outline")
    cell = mirror_and_sink()
    cell.place("om_", 1000, -5)
    refused(cell, tmp_path / "bottom", "om_ at .* lies outside the outline")


def test_block_without_a_place_is_refused(tmp_path):
    cell = mirror_and_sink()
    del cell.places["XMS"]
    refused(cell, tmp_path, "XMS have no place on the floorplan")


def test_place_of_an_unknown_block_is_refused(tmp_path):
    cell = mirror_and_sink()
    cell.place("XNONE", 0, 0)
    refused(cell, tmp_path, "places given for XNONE")


@pytest.mark.parametrize("x, y", [(1002, 1000), (1000, 1003)], ids=["x", "y"])
def test_place_off_the_grid_is_refused(tmp_path, x, y):
    cell = mirror_and_sink()
    cell.place("om_", x, y)
    refused(cell, tmp_path, f"the place of om_ \\({x}, {y}\\) nm is off the 5 nm grid")


def test_composite_without_an_outline_is_not_drawn(tmp_path):
    cell = mirror_and_sink()
    cell.cell_outline = None
    assert not cell.drawn
    refused(cell, tmp_path, "the composite has no outline")


@pytest.mark.parametrize("add, message", [
    (lambda cell: cell.device("XMT", unit("nfet_01v8_lvt", 2.0, 0.5), "SINK", "BIAS", "VSS", "IN"),
     "XMT has its body on IN, neither its rail VSS nor its source VSS"),
    (lambda cell: cell.device("XMT", unit("pfet_01v8_lvt", 2.0, 0.5), "SINK", "BIAS", "VSS", "VSS"),
     "XMT has its body on its source VSS, not on its rail VDD; only an NMOS device is drawn in a deep n-well tub"),
    (lambda cell: cell.device("XMT", unit("nfet_01v8_lvt", 2.0, 0.15, nf=2), "SINK", "BIAS", "VSS", "VSS"),
     "l=0.15 um with nf=2 needs staggered gate contacts, which only interleaved_shape and route_interleaved draw"),
], ids=["nfet body on IN", "pfet body on VSS", "two short fingers"])
def test_single_devices_that_are_not_drawn_yet_are_refused(tmp_path, add, message):
    cell = mirror_and_sink()
    add(cell)
    refused(cell, tmp_path, message)


@pytest.fixture(scope="module")
def drawn():
    cell = mirror_and_sink()
    gds = draw(CELL, cell, ROOT)
    layout = db.Layout()
    layout.read(str(gds))
    return cell, gds, layout


def test_each_block_is_a_subcell_at_its_place(drawn):
    cell, _, layout = drawn
    top = layout.top_cell()
    assert top.name == CELL
    instances = {instance.cell.name: instance for instance in top.each_inst()}
    assert len(instances) == 2
    found = boxes(cell)

    # the part's subcell has its box's corner at the place, and fills its box
    part = instances.pop(f"{CELL}_om")
    left, bottom, _, _ = block_box(cell.parts["om_"])
    x, y = cell.places["om_"]
    assert (part.trans.disp.x, part.trans.disp.y, part.trans.rot) == (x - left, y - bottom, 0)
    box = part.bbox()
    assert (box.left, box.bottom, box.right, box.top) == found["om_"]

    # the single device's subcell has its outline's corner one implant margin inside its box
    device = instances.pop(f"{CELL}_XMS")
    left, bottom, right, top = found["XMS"]
    assert (left, bottom) == cell.places["XMS"]
    assert (device.trans.disp.x, device.trans.disp.y, device.trans.rot) == (left + IMPLANT_MARGIN,
                                                                          bottom + IMPLANT_MARGIN, 0)
    box = device.bbox()
    assert left <= box.left and bottom <= box.bottom and box.right <= right and box.top <= top


def test_every_net_is_labelled_once_on_metal_1(drawn):
    _, _, layout = drawn
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*MET1)))
    labels = [shape.text for shape in top.shapes(layout.layer(*MET1_LABEL)).each() if shape.is_text()]
    assert sorted(text.string for text in labels) == ["BIAS", "OUT", "REF", "SINK", "VSS"]
    for text in labels:
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (db.Region(point) & metal).is_empty(), text.string


def test_ports_of_the_composite_are_pins(drawn):
    magic_file = ROOT / "build" / "mag" / CELL / f"{CELL}.mag"
    ports = re.findall(r"^rlabel metal1 (?:-?\d+ ){4}0 (\w+)\nport (\d+) nsew (\w+) (\w+)$",
                       magic_file.read_text(), re.M)
    assert ports == [("REF", "1", "signal", "input"), ("OUT", "2", "signal", "bidirectional"),
                     ("BIAS", "3", "signal", "input"), ("VSS", "4", "ground", "bidirectional")]


def subcircuit(netlist, name):
    """Ports and instance lines of one subcircuit of an extracted netlist."""
    found = re.search(rf"^\.subckt {name} (.*)\n((?:.*\n)*?)\.ends", netlist, re.M)
    assert found, f"no subcircuit {name} in:\n{netlist}"
    return found.group(1).split(), {line.split()[0]: line.split()[1:] for line in found.group(2).splitlines()
                                    if line.startswith("X")}


def test_labels_name_the_nets_of_the_blocks_below_them(drawn):
    netlist = extract(CELL, ROOT)
    ports, instances = subcircuit(netlist, CELL)
    assert ports == ["REF", "OUT", "BIAS", "VSS"]
    assert instances[f"X{CELL}_om_0"] == ["REF", "OUT", "VSS", f"{CELL}_om"]

    # The device's subcell names its own pins, and its terminals are read through its generator cell, whose
    # ports Magic names by position. Magic may take either diffusion as the drain. No route joins the device's
    # VSS to the mirror's yet; Magic joins them through the substrate under their p-taps.
    *nets, name = instances[f"X{CELL}_XMS_0"]
    assert (nets, name) == (["SINK", "BIAS", "VSS"], f"{CELL}_XMS")
    inner_ports, inner = subcircuit(netlist, name)
    assert inner_ports == ["SINK", "BIAS", "VSS"]
    generator_ports, fingers = subcircuit(netlist, inner["XXMS"][-1])
    drain, gate, source, body = (dict(zip(generator_ports, inner["XXMS"][:4]))[node]
                                 for node in fingers["X0"][:4])
    assert (gate, body) == ("BIAS", "VSS")
    assert sorted((drain, source)) == ["SINK", "VSS"]


def test_composite_passes_magic_full_drc(drawn):
    _, gds, _ = drawn
    assert drc(CELL, gds, ROOT / "build" / "drc" / CELL) == (0, [])


def pfet_alone():
    cell = Composite(("D", "G", "S", "VDD"))
    cell.device("XMP", unit("pfet_01v8_lvt", 2.0, 0.5), "D", "G", "S", "VDD")
    left, bottom, right, top = single_box(cell.singles()[0])
    cell.outline(right - left, top - bottom)
    cell.place("XMP", 0, 0)
    return cell


def test_body_of_a_single_device_is_labelled_on_its_tap(tmp_path):
    script = pfet_alone().write_magic(tmp_path / "alone.tcl").read_text()
    assert [line for line in script.splitlines() if line.startswith("label ")].count("label VDD c m1") == 2


def test_net_with_no_metal_to_label_is_refused(tmp_path, monkeypatch):
    # every net of a single device has a pin, so the body's pin is taken away to reach the refusal
    pins = single.pins
    monkeypatch.setattr(single, "pins", lambda placed: [pin for pin in pins(placed) if pin[0] != "VDD"])
    refused(pfet_alone(), tmp_path, "nets VDD of refused have no drawn metal to be labelled on")

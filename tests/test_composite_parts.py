import math

import pytest

from reversebiascells import Composite, Mirror, layout, magic, router, unit
from reversebiascells.cells import mirror_1x4
from reversebiascells.check import part_devices, part_symmetry
from reversebiascells.composite import BLOCK_GAP, block_box
from reversebiascells.extracted import Device
from reversebiascells.geometry import Placed
from reversebiascells.router import Pin


def two_buses(first_y=1000, second_y=2000):
    """A drawing with two buses P and Q, whose labels lie over each other at x = 0, and a rail below them."""
    drawing = layout.Drawing()
    drawing.labels = [("P", 0, first_y, "m1"), ("Q", 0, second_y, "m1")]
    drawing.buses = {"P": (-5000, first_y - 200, 5000, first_y + 200),
                     "Q": (-5000, second_y - 200, 5000, second_y + 200)}
    drawing.extent = (-5000, -1000, 5000, 3000)
    drawing.rail = ("VSS", -1000, -600)
    return drawing


def landed(drawing, wires=None):
    return {net: x for net, x, _, _ in magic.landings(drawing, wires)}


def test_two_routed_pins_whose_wires_run_beside_each_other_keep_apart():
    found = landed(two_buses(), {"P": (200, True), "Q": (200, True)})
    assert found["P"] == 0 and found["Q"] == -router.PITCH
    found = landed(two_buses(), {"P": (200, True), "Q": (200, False)})
    assert found["Q"] == -router.PITCH


def test_wires_that_run_apart_or_are_not_routed_share_a_column():
    # P runs down from under Q, which runs up: their wires end 600 nm apart
    assert landed(two_buses(), {"P": (200, False), "Q": (200, True)})["Q"] == 0
    assert landed(two_buses(), {"P": (200, True)})["Q"] == 0
    assert landed(two_buses())["Q"] == 0


def test_wires_that_end_the_metal_3_spacing_apart_share_a_column_and_one_step_nearer_do_not():
    # P's wire ends at 1200 nm, Q's begins at its pin less the foot
    wires = {"P": (200, False), "Q": (200, True)}
    assert landed(two_buses(1000, 1700), wires)["Q"] == 0
    assert landed(two_buses(1000, 1695), wires)["Q"] == -router.PITCH


def test_a_wide_wire_keeps_its_own_half_width_from_its_neighbours():
    found = landed(two_buses(), {"P": (550, True), "Q": (200, True)})
    assert found["Q"] == -(550 + 200 + router.WIRE_GAP)
    found = landed(two_buses(), {"P": (550, True), "Q": (200, True), "VSS": (550, True)})
    assert found["VSS"] == 550 + 550 + router.WIRE_GAP
    assert magic.landing("A", 0, 0, (-3000, -200, 3000, 200), [], taken=[(0, 550)], foot=200) == -1050
    assert magic.landing("A", 0, 0, (-3000, -200, 3000, 200), [], taken=[(-1045, 550), (0, 200)]) == 700


def test_the_rail_keeps_clear_of_every_pin_routed_or_not():
    found = landed(two_buses(), {"VSS": (200, False)})
    assert abs(found["VSS"]) >= router.PITCH


def routed(currents):
    pins = [Pin("S", "low", 0, 5000, "m1"), Pin("S", "high", 0, 20000, "m1")]
    blocks = {pin.block: (pin.x - 1000, pin.y - 1000, pin.x + 1000, pin.y + 1000) for pin in pins}
    return router.route(pins, blocks, [(10000, 14000)], (), currents, [])


def widths(routing):
    """The widths of the vertical metal 3 wires by their bottom, lowest first. Metal 3 that lies within the
    channel, where a junction widens for its via2 cuts, is not a wire."""
    return [rect[3] - rect[1] for rect in sorted((rect for rect in routing.rects if rect[0] == "m3"
                                                  and not (10000 <= rect[2] and rect[4] <= 14000)),
                                                 key=lambda rect: rect[2])]


def test_a_pin_of_its_own_current_sets_its_own_wire_alone():
    assert widths(routed({"S": 3.0})) == [router.wire_width(2)] * 2
    assert widths(routed({"S": 3.0, ("S", "low"): 0})) == [router.wire_width(1), router.wire_width(2)]
    assert widths(routed({("S", "high"): 3.0})) == [router.wire_width(1), router.wire_width(2)]
    routing = routed({"S": 3.0, ("S", "low"): 0})
    assert len(routing.tracks["S"][1]) == router.tracks_for(3.0, "m2")


def test_a_pin_current_of_a_block_without_that_pin_fails():
    with pytest.raises(ValueError, match="S of nowhere, which the block has no pin of"):
        routed({("S", "nowhere"): 1.0})
    with pytest.raises(ValueError, match="T of low, which the block has no pin of"):
        routed({("T", "low"): 1.0})


@pytest.mark.parametrize("ma, block", [(0, None), (-1, "XMA"), (math.nan, "XMA"), (math.inf, "XMA"),
                                       (True, "XMA"), ("1", "XMA")])
def test_a_current_that_is_not_a_number_of_its_kind_is_refused(ma, block):
    cell = Composite(("A", "VSS"))
    with pytest.raises(ValueError, match="must be a positive number"):
        cell.current("A", ma, block)


def test_a_pin_may_carry_no_current():
    cell = Composite(("A", "VSS"))
    cell.current("VSS", 0, "XMA")
    assert cell.currents == {("VSS", "XMA"): 0}


def two_mirrors():
    """Two 1:4 mirrors side by side, whose dummies share the signature of the rail."""
    cell = Composite(("IN", "OUT", "REF", "COPY", "VSS"))
    cell.add(mirror_1x4(), "om_", {"IN": "IN", "OUT": "OUT", "VSS": "VSS"})
    cell.add(mirror_1x4(), "on_", {"IN": "REF", "OUT": "COPY", "VSS": "VSS"})
    left, bottom, right, top = block_box(cell.parts["om_"])
    cell.outline(2 * (right - left) + BLOCK_GAP + 2000, top - bottom + 2000)
    cell.place("om_", 1000, 1000)
    cell.place("on_", 1000 + right - left + BLOCK_GAP, 1000)
    return cell


def device(x, gate, diffusions):
    return Device(model="sky130_fd_pr__nfet_01v8_lvt", x_nm=x, y_nm=5000, w_nm=2000, l_nm=500, gate=gate,
                  diffusions=diffusions, body="VSS")


def test_a_shared_signature_goes_to_the_part_whose_block_holds_it():
    cell = two_mirrors()
    blocks = dict(cell.blocks())
    first, second = blocks["om_"], blocks["on_"]
    inside_first = device(first[0] + 100, "VSS", ("VSS", "VSS"))
    inside_second = device(second[2] - 100, "VSS", ("VSS", "VSS"))
    between = device(first[2] + 100, "VSS", ("VSS", "VSS"))
    own = device(second[2] - 100, "IN", ("OUT", "VSS"))
    found = part_devices(cell, [inside_first, inside_second, between, own])
    assert found["om_"][1] == [inside_first, own]
    assert found["on_"][1] == [inside_second]
    assert found["om_"][2][("IN", frozenset({"OUT", "VSS"}))] == "B"
    assert found["on_"][2][("REF", frozenset({"COPY", "VSS"}))] == "B"


def two_rows(first_shift=0, second_shift=0):
    """Each mirror's A unit with a B unit on either side, its right B unit moved by a shift in nm, so that its
    B centroid lies half the shift from A's."""
    cell = two_mirrors()
    blocks = dict(cell.blocks())
    found = []
    for prefix, (gate, output), shift in (("om_", ("IN", "OUT"), first_shift), ("on_", ("REF", "COPY"), second_shift)):
        middle = (blocks[prefix][0] + blocks[prefix][2]) // 2
        found += [device(middle, gate, (gate, "VSS")), device(middle - 1000, gate, (output, "VSS")),
                  device(middle + 1000 + shift, gate, (output, "VSS"))]
    return cell, found


def test_each_parts_groups_are_judged_among_themselves_under_the_parts_prefix():
    cell, found = two_rows()
    assert part_symmetry("pair", part_devices(cell, found)) == []
    cell, found = two_rows(second_shift=5)
    assert part_symmetry("pair", part_devices(cell, found)) == [
        "not centroid-symmetric: pair on_A on_B (centroid of on_B +2.500 nm in x, +0.000 nm in y from on_A)"]
    cell, found = two_rows(first_shift=-5)
    assert part_symmetry("pair", part_devices(cell, found)) == [
        "not centroid-symmetric: pair om_A om_B (centroid of om_B -2.500 nm in x, +0.000 nm in y from om_A)"]


def test_two_parts_whose_errors_cancel_in_a_pooled_group_both_fail():
    cell, found = two_rows(first_shift=5, second_shift=-5)
    assert part_symmetry("pair", part_devices(cell, found)) == [
        "not centroid-symmetric: pair om_A om_B (centroid of om_B +2.500 nm in x, +0.000 nm in y from om_A)",
        "not centroid-symmetric: pair on_A on_B (centroid of on_B -2.500 nm in x, +0.000 nm in y from on_A)"]


def test_a_part_without_devices_in_the_layout_misses_its_groups():
    cell, found = two_rows()
    assert part_symmetry("pair", part_devices(cell, found[:3])) == ["group missing: pair on_A",
                                                                    "group missing: pair on_B"]


def test_an_object_without_parts_has_none():
    assert part_devices(mirror_1x4(), [device(0, "VSS", ("VSS", "VSS"))]) == {}


def test_the_strap_is_drawn_only_when_asked_and_needs_a_stripe_on_the_rail():
    plain = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4", dummies=1)
    strapped = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4", dummies=1, source_strap=True)
    assert not [rect for rect in plain.route().rects if rect[0] in ("v2", "m3")]
    straps = [rect for rect in strapped.route().rects if rect[0] == "m3"]
    assert len(straps) == 1
    left, _, right, _ = strapped.route().extent
    assert left <= straps[0][1] < straps[0][3] <= right

    lone = Placed(name="XM", unit=unit("nfet_01v8_lvt", w=2.0, l=0.5), group="A", row=0, column=0, x_nm=0, y_nm=0,
                  drain="D", gate="G", source="S", body="VSS")
    with pytest.raises(ValueError, match="no stripe on VSS to strap"):
        layout.strap_sources(layout.Drawing(), [lone], "VSS")

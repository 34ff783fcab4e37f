import os
import re
import shutil
import sys
from collections import Counter
from pathlib import Path

import pytest

from reversebiascells import Composite, magic, router, unit
from reversebiascells.layout import PAD2, VIA, VIA2, VIA2_PITCH, VIA_PITCH
from reversebiascells.router import CUT_LIMIT_MA, Pin, cuts_for
from test_resistor_unit import judge

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import tub_pair  # noqa: E402
from composite_layouts import draw  # noqa: E402
from ntap_layouts import drc  # noqa: E402
from via_layouts import VSS_MA, mirror_and_sinks, routes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_via_arrays"
CELL = "via_sinks"
MATCH = "Circuits match uniquely."
STEP = 0.001


# cut counts

@pytest.mark.parametrize("via", ["v1", "v2"])
@pytest.mark.parametrize("cuts", [1, 2, 3])
def test_a_current_just_past_a_cut_limit_takes_one_cut_more(via, cuts):
    limit = CUT_LIMIT_MA[via] * cuts
    assert cuts_for(limit - STEP, via) == cuts
    assert cuts_for(limit, via) == cuts
    assert cuts_for(limit + STEP, via) == cuts + 1


@pytest.mark.parametrize("via", ["v1", "v2"])
def test_a_net_without_a_current_keeps_one_cut(via):
    assert cuts_for(None, via) == 1
    assert cuts_for(STEP, via) == 1


def test_the_cut_limits_are_the_kits():
    tlef = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    text = tlef.read_text()
    for via, name in (("v1", "via"), ("v2", "via2")):
        block = re.search(rf"^LAYER {name}\n(.*?)^END {name}", text, re.M | re.S)
        assert block, f"no LAYER {name} in {tlef}"
        found = re.findall(r"DCCURRENTDENSITY AVERAGE ([\d.]+) ; # mA per via Iavg_max at Tj = (\d+)oC",
                           block.group(1))
        assert found == [(str(CUT_LIMIT_MA[via]), "90")]


# the router's arrays

def one_net(current, room=None, others=()):
    """Net A from a pin below a channel, with the given room, to a pin above it, and other pins."""
    pins = [Pin("A", "one", 0, 2000, "m1", room), Pin("A", "two", 0, 20000, "m1"), *others]
    blocks = {pin.block: (pin.x - 100, pin.y - 100, pin.x + 100, pin.y + 100) for pin in pins}
    blocks["one"] = (-3000, 0, 3000, 4000)
    currents = {} if current is None else {"A": current}
    return router.route(pins, blocks, [(10000, 14000)], (), currents, [])


def cuts_at(routing, via, low, high):
    """The centres of one via's cuts between two heights, each of Magic's size for one cut."""
    size = VIA if via == "v1" else VIA2
    found = [rect for rect in routing.rects if rect[0] == via and low <= rect[2] and rect[4] <= high]
    assert all(rect[3] - rect[1] == rect[4] - rect[2] == size for rect in found)
    return sorted(((rect[1] + rect[3]) // 2, (rect[2] + rect[4]) // 2) for rect in found)


@pytest.mark.parametrize("current, first, second", [
    (None, 1, 1), (0.29, 1, 1), (0.291, 2, 1), (0.48, 2, 1), (0.481, 2, 2), (0.87, 3, 2), (0.871, 4, 2),
], ids=str)
def test_each_pin_lands_with_a_row_of_via1_and_a_column_of_via2_on_the_kits_pitch(current, first, second):
    routing = one_net(current)
    row = cuts_at(routing, "v1", 0, 4000)
    column = cuts_at(routing, "v2", 0, 4000)

    # the row is centred on the pin, and the column runs up the wire from the pin towards the tracks
    assert row == [(-(first - 1) * VIA_PITCH // 2 + index * VIA_PITCH, 2000) for index in range(first)]
    assert column == [(0, 2000 + index * VIA2_PITCH) for index in range(second)]


@pytest.mark.parametrize("current, count", [(0.48, 1), (0.481, 2), (0.96, 2), (0.961, 3)], ids=str)
def test_a_junction_too_narrow_for_its_cuts_widens_its_metal_3_along_the_track(current, count):
    routing = one_net(current)
    low = 10000 + router.TRACK_GAP
    cuts = cuts_at(routing, "v2", low, low + router.TRACK)
    assert cuts == [(index * VIA2_PITCH, low + router.TRACK // 2) for index in range(count)]
    junction = [rect[1:] for rect in routing.rects
                if rect[0] == "m3" and rect[2] == low and rect[4] == low + router.TRACK]
    assert junction == ([(-200, low, -200 + count * VIA2_PITCH, low + router.TRACK)] if count > 1 else [])


def test_a_branch_tie_takes_the_cuts_of_the_branchs_current():
    pins = [Pin("S", "one", 0, 5000, "m1"), Pin("S", "two", 3000, 5000, "m1"), Pin("S", "three", 6000, 20000, "m1")]
    blocks = {pin.block: (pin.x - 1000, pin.y - 1000, pin.x + 1000, pin.y + 1000) for pin in pins}
    for current, count in ((None, 1), (0.96, 2), (0.961, 3)):
        currents = {} if current is None else {"S_B": current}
        routing = router.route(pins, blocks, [(10000, 16000)], ("S",), currents, [], {"S_B": ("S", ("three",))})
        ties = [rect for rect in routing.rects if rect[0] == "m3" and rect[2] == 10300 and rect[4] == 11400]
        (_, left, _, right, _), = ties
        assert right - left == max(router.TRACK, count * VIA2_PITCH)
        for low in (10300, 11000):
            assert len([x for x, _ in cuts_at(routing, "v2", low, low + router.TRACK) if left < x < right]) == count


@pytest.mark.parametrize("cuts, spare", [(4, 0), (4, -5), (1, 0), (1, -5)],
                         ids=["row fits", "row one step short", "pad fits", "pad one step short"])
def test_a_row_just_longer_than_its_room_is_refused(cuts, spare):
    length = (cuts - 1) * VIA_PITCH + PAD2
    room = (-length // 2, 0, length // 2 + spare, 4000)
    current = cuts * CUT_LIMIT_MA["v1"]
    if spare == 0:
        assert len(cuts_at(one_net(current, room), "v1", 0, 4000)) == cuts
        return
    message = f"{cuts} via1 cuts for {current:g} mA on A" if cuts > 1 else "has no room for a landing pad"
    with pytest.raises(ValueError, match=message):
        one_net(current, room)


@pytest.mark.parametrize("spare, moved", [(0, False), (-5, True)])
def test_a_column_that_meets_the_end_of_its_room_starts_lower(spare, moved):
    """A column of three via2 without room up to its full length starts below the pin, and the wire reaches
    down to it."""
    room = (-2000, 0, 2000, 2000 + 2 * VIA2_PITCH + PAD2 // 2 + spare)
    routing = one_net(3 * CUT_LIMIT_MA["v2"], room)
    column = cuts_at(routing, "v2", 0, 4000)
    assert column[0] == (0, 1995 if moved else 2000)
    wire = [rect for rect in routing.rects if rect[0] == "m3" and rect[1] == -200 and rect[2] < 4000]
    assert [rect[2] for rect in wire] == [1795 if moved else 1800]


def test_a_column_longer_than_its_room_is_refused():
    room = (-2000, 1800, 2000, 1800 + 2 * VIA2_PITCH + PAD2 - 5)
    with pytest.raises(ValueError, match="3 via2 cuts for 1.44 mA on A at its pin on one need 1200 nm of metal 2 "
                                         "along the wire, but the block leaves 1195 nm"):
        one_net(1.44, room)


@pytest.mark.parametrize("gap, fails", [(700, False), (695, True)])
def test_a_junction_with_other_wires_close_on_both_sides_is_refused(gap, fails):
    """B's wire passes A's track 700 nm left of A's wire and C's wire gap nm right of A's wire's right edge.
    A's two cuts need 400 nm more of metal 3 on one side, which keeps the metal 3 spacing to C at a gap of
    700 nm."""
    others = [Pin("B", "three", -700, 21000, "m1"), Pin("B", "four", -700, 1000, "m1"),
              Pin("C", "five", 400 + gap, 21000, "m1"), Pin("C", "six", 400 + gap, 1000, "m1")]
    if fails:
        with pytest.raises(ValueError, match="2 via2 cuts for 0.8 mA where A from one meets its tracks need 800 nm "
                                             "of metal 3 across 400 nm of track, but other wires lie within 300 nm"):
            one_net(0.8, others=others)
    else:
        assert len(one_net(0.8, others=others).tracks) == 3


@pytest.mark.parametrize("side", [1, -1], ids=["other wire right", "other wire left"])
def test_a_junction_widens_away_from_a_wire_on_one_side(side):
    others = [Pin("B", "three", side * 700, 21000, "m1"), Pin("B", "four", side * 700, 1000, "m1")]
    routing = one_net(0.8, others=others)
    low = 10000 + router.TRACK_GAP
    junction = [rect[1:] for rect in routing.rects
                if rect[0] == "m3" and rect[2] == low and rect[4] == low + router.TRACK]
    assert junction == [(-200, low, 600, low + router.TRACK) if side < 0 else (-600, low, 200, low + router.TRACK)]


@pytest.mark.parametrize("gap, fails", [(140, False), (135, True)])
def test_landings_of_two_nets_closer_than_the_metal_2_spacing_are_refused(gap, fails):
    """A's row of three via1 reaches 520 nm right of its pin, towards the pad of B at the same height."""
    others = [Pin("B", "one", 720 + gap, 2000, "m1"), Pin("B", "three", 720 + gap, 22000, "m1")]
    if fails:
        with pytest.raises(ValueError, match="the landings of A on one and B on one lie closer than the metal 2 "
                                             "spacing"):
            one_net(0.8, others=others)
    else:
        assert len(one_net(0.8, others=others).tracks) == 2


@pytest.mark.parametrize("spare", [0, -5])
def test_a_stripe_takes_its_via1_in_a_column_along_it(spare):
    """Three via1 for 0.8 mA on a stripe that runs up from the pin, stacked from the pin towards the tracks."""
    room = (-200, 1800, 200, 1800 + 2 * VIA_PITCH + PAD2 + spare)
    pins = [Pin("A", "one", 0, 2000, "m1", room, "a stripe", "y"), Pin("A", "two", 0, 20000, "m1")]
    blocks = {"one": (-3000, 0, 3000, 4000), "two": (-100, 19900, 100, 20100)}
    if spare:
        with pytest.raises(ValueError, match=r"3 via1 cuts for 0.8 mA on A at its pin on one need 1040 nm of metal 2 "
                                             r"along the pin's strap, but the block leaves 1035 nm \(a stripe\)"):
            router.route(pins, blocks, [(10000, 14000)], (), {"A": 0.8}, [])
        return
    routing = router.route(pins, blocks, [(10000, 14000)], (), {"A": 0.8}, [])
    assert cuts_at(routing, "v1", 0, 4000) == [(0, 2000 + index * VIA_PITCH) for index in range(3)]
    assert cuts_at(routing, "v2", 0, 4000) == [(0, 2000), (0, 2000 + VIA2_PITCH)]


# rooms of the blocks

def test_the_n_well_ring_of_a_tub_and_the_pins_of_a_resistor_are_stripes():
    from reversebiascells.composite import single_landings
    from tub_composite import tub_sink_resistor

    found = {placed.name: {net: (room, along) for net, _, _, _, room, _, along in single_landings(placed)}
             for placed in tub_sink_resistor().singles()}
    assert {net: along for net, (_, along) in found["XM1"].items()} == {"D1": "x", "G1": "x", "IN": "x", "VDD": "y"}
    room, _ = found["XM1"]["VDD"]
    assert room[2] - room[0] == PAD2 and room[3] - room[1] > 10 * VIA_PITCH
    assert {net: along for net, (_, along) in found["XRRC"].items()} == {"NRC": "y", "VSS": "y"}
    assert {net: along for net, (_, along) in found["XMIB"].items()} == {"IN": "x", "IREF": "x", "VSS": "x"}


BOX = (-1000, -4000, 7000, 4000)

# a riser of the bus's own net comes up 600 nm right of the pin to a via1 on the bus
RISER, RISER_VIA = (3470, -3000, 3730, 400), (3470, 70, 3730, 330)


def test_a_row_on_a_short_bus_sits_on_a_via_of_the_buss_own_and_covers_its_riser():
    """The bus ends 500 nm left of the pin. A row of three via1 clear of the riser does not fit, so the row
    takes a cut on the riser's via."""
    bus = (2500, 0, 6000, 400)
    assert magic.row_room(3000, 200, 3, PAD2, bus, [RISER], [RISER_VIA], BOX) == (2760, -4000, 3800, 4000)

    # a via at another height is not the bus's own
    riser, via = (3470, -3000, 3730, 410), (3470, 80, 3730, 340)
    assert magic.row_room(3000, 200, 3, PAD2, bus, [riser], [via], BOX) is None


def test_a_row_with_room_along_its_bus_keeps_clear_of_the_riser():
    room = magic.row_room(3000, 200, 3, PAD2, (0, 0, 6000, 400), [RISER], [RISER_VIA], BOX)
    assert room == (2290, -4000, 3330, 4000)

    # the same riser 600 nm left of the pin
    riser, via = (2270, -3000, 2530, 400), (2270, 70, 2530, 330)
    room = magic.row_room(3000, 200, 3, PAD2, (0, 0, 6000, 400), [riser], [via], BOX)
    assert room == (2670, -4000, 3710, 4000)


def test_a_column_beside_a_covered_riser_keeps_off_its_side():
    """Two via1 near the riser sit on its via. The riser runs down from the bus 70 nm beside the pad of the
    column, so the column may not run down."""
    room = magic.row_room(3400, 200, 2, PAD2, (2500, 0, 6000, 400), [RISER], [RISER_VIA], BOX)
    assert room == (3080, 0, 3800, 4000)


def test_a_strap_too_short_for_the_row_leaves_no_room_and_says_why():
    strap = (0, 0, 895, 400)
    assert magic.row_room(450, 200, 3, PAD2, strap, [], [], BOX) is None
    assert magic.row_room(450, 200, 3, PAD2, (0, 0, 900, 400), [], [], BOX) == (-70, -4000, 970, 4000)
    # the room holds the row of two cuts that fits, and bounds tells of the strap clear of metal 2
    room, bounds = magic.land(450, 200, strap, [], [], BOX, (3, 1))
    assert room[0::2] == (90, 810)
    assert bounds == "1035 nm of the strap clear of the block's metal 2, from the end of the strap on the left to " \
                     "the end of the strap on the right"
    _, bounds = magic.land(450, 200, strap, [(1100, -2000, 1360, 3000)], [], BOX, (3, 1))
    assert bounds.endswith("to the block's metal 2 at 1100 nm on the right")


def test_the_landing_of_a_bus_moves_on_to_room_for_its_arrays():
    """dac4's IN lands where M1's IN lies above it, with its row of three via1 on a riser's via of its own, and
    a bus of the switch gates takes its single pad."""
    from channel import rx_input
    from reversebiascells.composite import block_box

    offset = rx_input().parts["off_"]
    drawing = offset.route()
    plain = {net: (x, y) for net, x, y, _ in magic.landings(drawing)}
    found = {net: (x, y, room) for net, x, y, _, room, _ in
             magic.landing_rooms(drawing, block_box(offset), {"IN": (3, 2)})}
    x, y, room = found["IN"]
    assert (x, y) == plain["IN"]
    assert room[2] - room[0] == 2 * VIA_PITCH + PAD2 and room[3] - room[1] >= VIA2_PITCH + PAD2
    vias = {(rect[1] + rect[3]) // 2 for rect in drawing.rects
            if rect[0] == "v1" and (rect[2] + rect[4]) // 2 == y and rect[3] - rect[1] == VIA}
    assert any(room[0] + PAD2 // 2 + index * VIA_PITCH in vias for index in range(3))
    x, y, room = found["X0"]
    assert room[0::2] == (x - PAD2 // 2, x + PAD2 // 2)


# the drawn test composite

@pytest.fixture(scope="module")
def drawn():
    shutil.rmtree(ROOT, ignore_errors=True)
    return draw(CELL, mirror_and_sinks(), ROOT)


def test_the_pins_of_the_net_at_about_1_ma_land_with_their_arrays_in_the_tcl(drawn):
    """VSS lands on the mirror's rail and on the tap strap of each sink with four via1 and three via2, and A,
    B and G, without a current, with one of each. XMA and XMB have their pins one above the other, so they
    meet their tracks at one junction a net."""
    found = routes((ROOT / "build" / "mag" / CELL / f"{CELL}.tcl").read_text())
    (low, height), = mirror_and_sinks().channels
    assert (cuts_for(VSS_MA, "v1"), cuts_for(VSS_MA, "v2")) == (4, 3)

    # each landing's via1 is a row at its pin's height, and its via2 a column at its pin's x
    rows = Counter((rect[2] + rect[4]) // 2 for rect in found if rect[0] == "v1")
    assert sorted(rows.values()) == [1, 1, 1, 1, 4, 4, 4]
    columns = Counter(((rect[1] + rect[3]) // 2, rect[2] > low) for rect in found
                      if rect[0] == "v2" and not low <= rect[2] < low + height)
    assert sorted(columns.values()) == [1, 1, 1, 1, 3, 3, 3]

    # VSS has the top track, and meets it at two junctions
    inside = [rect for rect in found if rect[0] == "v2" and low <= rect[2] < low + height]
    top = max(rect[2] for rect in inside)
    assert len([rect for rect in inside if rect[2] == top]) == 2 * 3
    assert len(inside) == 2 * 3 + 3


def test_the_composite_at_about_1_ma_passes_magic_full_drc(drawn):
    assert drc(CELL, drawn, ROOT / "drc") == (0, [])


def test_the_composite_at_about_1_ma_matches_its_netlist(drawn):
    extracted = tub_pair.extract(drawn, ROOT / "extract", cell=CELL)
    reference = mirror_and_sinks().write_spice(ROOT / "reference" / f"{CELL}.spice", "tests/test_via_arrays.py")
    assert tub_pair.lvs(extracted, reference, ROOT / "lvs", cell=CELL) == MATCH
    matched, report = judge(ROOT / "lvs" / "lvs.report")
    assert matched, report[-2000:]


def test_a_current_too_large_for_the_drain_strap_of_a_sink_is_refused(tmp_path):
    """A at 3.771 mA needs 14 via1 cuts, 4560 nm along XMA's drain strap. The strap runs the width of the cell,
    and the longest row on it, with a cut on the drain stripe's via, holds 13."""
    cell = mirror_and_sinks({"VSS": VSS_MA, "A": 13 * CUT_LIMIT_MA["v1"] + STEP}, channel=8000)
    with pytest.raises(ValueError, match=r"14 via1 cuts for 3.771 mA on A at its pin on XMA need 4560 nm of metal 2 "
                                         r"along the pin's strap, but the block leaves 4240 nm \(1345 nm of the "
                                         r"strap clear of the block's metal 2, from the end of the strap on the left "
                                         r"to the block's metal 2 at \d+ nm on the right\)"):
        cell.write_magic(tmp_path / "lay" / "refused.tcl")
    assert not any(tmp_path.iterdir())


# per-pin currents and the wires beside a landing

@pytest.mark.parametrize("quiet", ["one", "two"])
def test_a_pin_of_its_own_current_takes_its_own_cuts(quiet):
    """A at 0.8 mA takes three via1 and two via2 at each pin, except the pin given no current of its own."""
    pins = [Pin("A", "one", 0, 2000, "m1"), Pin("A", "two", 0, 20000, "m1")]
    blocks = {pin.block: (pin.x - 3000, pin.y - 2000, pin.x + 3000, pin.y + 2000) for pin in pins}
    routing = router.route(pins, blocks, [(10000, 14000)], (), {"A": 0.8, ("A", quiet): 0}, [])
    for block, low, high in (("one", 0, 4000), ("two", 18000, 22000)):
        row, column = cuts_at(routing, "v1", low, high), cuts_at(routing, "v2", low, high)
        assert (len(row), len(column)) == ((1, 1) if block == quiet else (3, 2))


@pytest.mark.parametrize("below, above", [(0.3, 1.0), (1.0, 0.3)])
def test_two_pins_that_meet_their_tracks_at_one_x_share_the_cuts_of_the_larger_current(below, above):
    pins = [Pin("A", "one", 0, 2000, "m1"), Pin("A", "two", 0, 20000, "m1")]
    blocks = {pin.block: (pin.x - 3000, pin.y - 2000, pin.x + 3000, pin.y + 2000) for pin in pins}
    currents = {("A", "one"): below, ("A", "two"): above}
    routing = router.route(pins, blocks, [(10000, 14000)], (), currents, [])
    low = 10000 + router.TRACK_GAP
    assert len(cuts_at(routing, "v2", low, low + router.TRACK)) == cuts_for(1.0, "v2") == 3


@pytest.mark.parametrize("route, pin, reach", [
    (None, 0.48, 200), (None, 0.481, 600), (1.2, 0.96, 200), (1.2, 0.961, 600), (None, None, 200),
], ids=str)
def test_the_reach_of_a_wire_holds_its_junction_on_both_sides(route, pin, reach):
    """One track holds one row of via2 and two tracks hold two, so the junction widens by a column of cuts
    just past each multiple of the rows."""
    assert router.reach(route, pin) == reach


def test_the_bodies_of_rx_output_land_with_one_cut_and_its_mirror_rail_with_its_own_current():
    from channel import rx_output

    cell = rx_output()
    for block in ("XMCA", "XMCB", "XMCR"):
        assert cell.pin_cuts(block, "VSS") == (1, 1)
    assert cell.pin_cuts("XMCU", "VSS") == (1, 1)
    assert cell.pin_cuts("om_", "VSS") == (cuts_for(2.9, "v1"), cuts_for(2.9, "v2")) == (10, 7)
    assert cell.pin_cuts("XMCB", "NB") == (cuts_for(2.2, "v1"), cuts_for(2.2, "v2")) == (8, 5)


def test_a_composite_pin_takes_its_own_current_before_its_branchs_and_its_nets():
    cell = Composite(("S",), {"S": "supply"})
    device = unit("nfet_01v8", w=4, l=1)
    for name in ("XMA", "XMB", "XMC"):
        cell.device(name, device, "S", "S", "S", "S")
    cell.branch("S", "S_B", ["XMB", "XMC"])
    cell.current("S", 1.0)
    cell.current("S_B", 0.5)
    cell.current("S", 0, "XMC")
    assert [cell.pin_current(name, "S") for name in ("XMA", "XMB", "XMC")] == [1.0, 0.5, 0]
    assert [cell.pin_cuts(name, "S") for name in ("XMA", "XMB", "XMC")] == [(4, 3), (2, 2), (1, 1)]


def crowded_buses():
    """P's and Q's buses, with two risers of another net crossing Q's bus 500 nm and 1300 nm left of the labels,
    which leave room between them for a single pad at -700 nm and none for a row."""
    from test_composite_parts import two_buses

    drawing = two_buses()
    drawing.rects += [("m2", -1300, 1900, -1040, 2100), ("m2", -360, 1900, -100, 2100)]
    return drawing


@pytest.mark.parametrize("cuts, wires, at", [
    ({}, {"P": (200, True), "Q": (200, True)}, -700),
    ({"Q": (3, 1)}, {"P": (200, True), "Q": (200, True)}, 700),
    ({"Q": (3, 1)}, {}, 240),
], ids=["a pad beside the wire", "a row beside the wire", "a row without a wire beside it"])
def test_a_landing_moves_on_to_room_for_its_arrays_clear_of_the_wire_beside_it(cuts, wires, at):
    found = {net: (x, bounds) for net, x, _, _, _, bounds in
             magic.landing_rooms(crowded_buses(), (-5000, -1000, 5000, 3000), cuts, wires)}
    assert found["Q"] == (at, "")
    assert found["P"] == (0, "")


STRAP = (0, 0, 6000, 400)
CROSSING = [(900, -3000, 1160, 3000)]


def test_a_landing_that_a_strap_refuses_at_its_label_slides_to_the_nearest_room():
    """A row of three via1 holding the pad at 500 nm ends at the crossing metal 2 830 nm from the strap's end.
    Right of the crossing, the first row that holds the pad begins a metal 2 spacing from it."""
    assert magic.land(500, 200, STRAP, CROSSING, [], BOX, (3, 1))[1]
    at, room, bounds = magic.slide(500, 200, STRAP, CROSSING, [], BOX, (3, 1))
    assert (at, room[0::2], bounds) == (1500, (1300, 2340), "")

    # a wire landed there before moves it on by the feet of both wires and the metal 3 spacing
    at, _, _ = magic.slide(500, 200, STRAP, CROSSING, [], BOX, (3, 1), 200, [(1500, 200)])
    assert at == 1500 + 200 + 200 + router.WIRE_GAP

    # a pin with room at its label stays unless told to move
    assert magic.slide(500, 200, STRAP, CROSSING, [], BOX, (1, 1))[0] == 500
    assert magic.slide(500, 200, STRAP, CROSSING, [], BOX, (1, 1), 200, [(500, 200)], True)[0] == 1500


@pytest.mark.parametrize("end, slides", [(2270, True), (2265, False)])
def test_a_strap_without_room_for_the_row_keeps_the_landing_at_its_label_and_says_why(end, slides):
    """The row right of the crossing ends 70 nm past the end of the strap at the most."""
    at, _, bounds = magic.slide(500, 200, (0, 0, end, 400), CROSSING, [], BOX, (3, 1))
    assert (at, bool(bounds)) == ((1500, False) if slides else (500, True))


def test_the_cascodes_of_rx_output_land_with_their_arrays_clear_of_each_others_wires():
    """XMCB's OUT and NB straps hold their rows only at the device's left end, so both move there, and VBC moves
    on from OUT's wire."""
    from channel import rx_output
    from reversebiascells.composite import single_landings, single_pins

    cell = rx_output()
    placed = next(placed for placed in cell.singles() if placed.name == "XMCB")
    nets = [net for net, *_ in single_pins(placed, 0, 0)]
    halves = {net: router.wire_half(cell.pin_current("XMCB", net)) for net in nets}
    found = single_landings(placed, {net: cell.pin_cuts("XMCB", net) for net in nets}, halves)
    assert all(bounds == "" for *_, bounds, _ in found)
    labels = {net: x for net, x, _, _ in single_pins(placed, 0, 0)}
    landed = {net: x for net, x, *_ in found}
    assert {net for net in nets if landed[net] != labels[net]} == {"OUT", "NB", "VBC"}
    for first in nets:
        for second in nets:
            if first < second:
                assert abs(landed[first] - landed[second]) >= 2 * magic.FOOT + router.WIRE_GAP


@pytest.mark.parametrize("current, count", [(0.29, 1), (0.291, 2), (0.87, 3)], ids=str)
def test_a_row_of_via1_keeps_its_metal_1_near_its_bus_and_reaches_past_its_end_cuts(current, count):
    """A single via1 takes metal 1 of the via's width reaching 160 nm above and below it, and a row takes metal
    1 of the via's height reaching 160 nm past its end cuts, so that it stays within 130 nm of the pin's
    height, the via1 enclosure on every side."""
    routing = one_net(current)
    row = cuts_at(routing, "v1", 0, 4000)
    metal1 = [rect[1:] for rect in routing.rects if rect[0] == "m1" and rect[2] < 4000]
    first, last = row[0][0], row[-1][0]
    if count == 1:
        assert metal1 == [(first - VIA // 2, 2000 - 160, last + VIA // 2, 2000 + 160)]
    else:
        assert metal1 == [(first - 160, 2000 - VIA // 2, last + 160, 2000 + VIA // 2)]
    assert len(row) == count

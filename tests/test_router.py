import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from reversebiascells import Composite, unit
from reversebiascells import router
from reversebiascells.composite import BLOCK_GAP
from reversebiascells.geometry import GRID_NM
from reversebiascells.router import PITCH, TRACK, TRACK_GAP, Pin

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from composite_layouts import draw, extract, routed_pair  # noqa: E402
from ntap_layouts import drc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_router"
CELL = "routed_pair"

# Magic's sky130 GDS layers of metal 1 labels, metal 2, its labels and via2
MET1_LABEL = (68, 5)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2_CUT = (69, 44)

# one track of metal 2 at the kit's limit, in mA
ONE_TRACK_MA = router.EM_LIMIT_MA_PER_UM["m2"] * TRACK / 1000


def tracks(routing, channel=0):
    return {net: found for net, (index, found) in routing.tracks.items() if index == channel}


def routed(pins, channels=((10000, 14000),), ports=(), currents=None, keep_clear=(), blocks=None):
    if blocks is None:
        blocks = {pin.block: (pin.x - 1000, pin.y - 1000, pin.x + 1000, pin.y + 1000) for pin in pins}
    return router.route(pins, blocks, list(channels), ports, currents or {}, list(keep_clear))


def spread(nets, x0=0, y_below=5000, y_above=20000, step=2000):
    """Each net with one pin below the channel and one above it, each net in its own column."""
    pins = []
    for index, net in enumerate(nets):
        x = x0 + index * step
        pins += [Pin(net, f"low_{net}", x, y_below, "m1"), Pin(net, f"high_{net}", x, y_above, "m1")]
    return pins


def test_two_nets_never_share_a_track_in_one_channel():
    routing = routed(spread(["D", "C", "B", "A"]), channels=((10000, 16000),),
                     currents={"B": 2 * ONE_TRACK_MA + 0.01})
    found = tracks(routing)
    assert sorted(found) == ["A", "B", "C", "D"]
    used = [track for net in found for track in found[net]]
    assert len(used) == len(set(used)) == 6
    assert found["A"] == (0,) and found["B"] == (1, 2, 3) and found["C"] == (4,) and found["D"] == (5,)

    # the metal 2 of the nets lies apart by at least the track gap
    wires = sorted(rect[2:5:2] for rect in routing.rects if rect[0] == "m2" and 10000 <= rect[2] < 16000)
    assert len(wires) == 4
    for (_, top), (bottom, _) in zip(wires, wires[1:]):
        assert bottom - top >= TRACK_GAP


def test_a_channel_too_small_for_its_nets_is_refused():
    # 300 nm below the first track and 700 nm a track: 4000 nm hold five tracks, the sixth is refused
    assert len(tracks(routed(spread("ABCDE")))) == 5
    with pytest.raises(ValueError, match="holds 5 tracks, too few for F"):
        routed(spread("ABCDEF"))


@pytest.mark.parametrize("current, count", [
    (None, 1), (0.5 * ONE_TRACK_MA, 1), (ONE_TRACK_MA, 1), (ONE_TRACK_MA + 0.001, 2),
    (2 * ONE_TRACK_MA, 2), (2 * ONE_TRACK_MA + 0.001, 3),
])
def test_a_net_above_one_track_takes_adjacent_tracks_joined(current, count):
    currents = {} if current is None else {"A": current}
    routing = routed(spread("AB"), currents=currents)
    assert tracks(routing) == {"A": tuple(range(count)), "B": (count,)}
    bottom = 10000 + TRACK_GAP
    wire = [rect for rect in routing.rects if rect[0] == "m2" and rect[2] == bottom]
    assert len(wire) == 1
    assert wire[0][4] - wire[0][2] == count * PITCH - TRACK_GAP


def test_a_vertical_wire_takes_whole_tracks_of_metal_3_by_its_own_limit():
    one_track = router.EM_LIMIT_MA_PER_UM["m3"] * TRACK / 1000
    for current, count in ((one_track, 1), (one_track + 0.001, 2)):
        routing = routed(spread("A"), currents={"A": current})
        # the wires reach out of the channel, and the metal 3 where they meet the tracks does not
        widths = {rect[3] - rect[1] for rect in routing.rects
                  if rect[0] == "m3" and (rect[2] < 10000 or rect[4] > 14000)}
        assert widths == {count * PITCH - TRACK_GAP}


def test_the_em_limits_are_the_kits():
    tlef = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    text = tlef.read_text()
    for layer, name in (("m2", "met2"), ("m3", "met3")):
        block = re.search(rf"^LAYER {name}\n(.*?)^END {name}", text, re.M | re.S)
        assert block, f"no LAYER {name} in {tlef}"
        found = re.findall(r"DCCURRENTDENSITY AVERAGE ([\d.]+) ; # mA/um Iavg_max at Tj = (\d+)oC", block.group(1))
        assert found == [(str(router.EM_LIMIT_MA_PER_UM[layer]), "90")]


def test_each_net_takes_the_nearer_channel_and_the_lower_one_on_a_tie():
    channels = ((10000, 14000), (30000, 34000))
    near_low = [Pin("A", "one", 0, 9000, "m1"), Pin("A", "two", 0, 2000, "m1")]
    near_high = [Pin("A", "one", 0, 36000, "m1"), Pin("A", "two", 0, 29000, "m1")]
    tie = [Pin("A", "one", 0, 22000, "m1"), Pin("A", "two", 0, 18000, "m1")]
    assert routed(near_low, channels).tracks == {"A": (0, (0,))}
    assert routed(near_high, channels).tracks == {"A": (1, (0,))}
    assert routed(near_high, channels[::-1]).tracks == {"A": (1, (0,))}
    assert routed(tie, channels).tracks == {"A": (0, (0,))}


def test_only_nets_across_blocks_and_ports_are_routed():
    pins = [Pin("A", "one", 0, 5000, "m1"), Pin("A", "one", 3000, 5000, "m1"), Pin("P", "one", 6000, 5000, "m1"),
            Pin("X", "one", 9000, 5000, "m1"), Pin("X", "two", 9000, 20000, "m1")]
    assert sorted(routed(pins, ports=("P",)).tracks) == ["P", "X"]


@pytest.mark.parametrize("first, second", [(0, 695), (695, 0)], ids=["left first", "right first"])
def test_vertical_wires_of_two_nets_closer_than_metal_3_spacing_fail(first, second):
    pins = [Pin("A", "one", first, 5000, "m1"), Pin("A", "two", first, 20000, "m1"),
            Pin("B", "three", second, 6000, "m1"), Pin("B", "four", second, 19000, "m1")]
    with pytest.raises(ValueError, match="the vertical wires of . from .* and . from .* touch"):
        routed(pins)
    apart = [Pin(pin.net, pin.block, pin.x + (5 if pin.x else 0), pin.y, pin.layer) for pin in pins]
    assert sorted(routed(apart).tracks) == ["A", "B"]


def test_a_vertical_wire_over_a_no_route_block_fails():
    pins = [Pin("A", "one", 0, 2000, "m1"), Pin("A", "two", 0, 20000, "m1")]
    blocks = {"one": (-1000, 1000, 1000, 3000), "two": (-1000, 19000, 1000, 21000), "bank": (-5000, 4000, 5000, 9000)}
    assert routed(pins, blocks=blocks).tracks == {"A": (0, (0,))}
    with pytest.raises(ValueError, match="the vertical wire of A from one crosses bank, which no route may cross"):
        routed(pins, blocks=blocks, keep_clear=["bank"])

    # a wire beside the block, one step clear of it, passes
    beside = {**blocks, "bank": (205, 4000, 5000, 9000)}
    assert routed(pins, blocks=beside, keep_clear=["bank"]).tracks == {"A": (0, (0,))}
    touching = {**blocks, "bank": (195, 4000, 5000, 9000)}
    with pytest.raises(ValueError, match="crosses bank"):
        routed(pins, blocks=touching, keep_clear=["bank"])


@pytest.mark.parametrize("pins, message", [
    ([Pin("A", "one", 0, 2000, "m4"), Pin("A", "two", 0, 20000, "m1")], "pin of A in one is on m4"),
    ([Pin("A", "one", 0, 2000, "m1")], "ports P have no pin to route"),
], ids=["pin on metal 4", "port without a pin"])
def test_pins_that_cannot_be_routed_fail(pins, message):
    with pytest.raises(ValueError, match=message):
        routed(pins, ports=("A", "P") if "port" in message else ())


def test_a_floorplan_without_a_channel_fails_in_the_router():
    with pytest.raises(ValueError, match="no routing channel"):
        routed(spread("A"), channels=())


def test_the_route_lands_on_each_pin_with_stacked_vias():
    routing = routed([Pin("A", "one", 0, 2000, "m1"), Pin("A", "two", 0, 20000, "m2")])
    at_low = sorted(rect[0] for rect in routing.rects if rect[1] < 0 < rect[3] and rect[2] < 2000 < rect[4])
    at_high = sorted(rect[0] for rect in routing.rects if rect[1] < 0 < rect[3] and rect[2] < 20000 < rect[4])
    assert at_low == ["m1", "m2", "m3", "v1", "v2"]
    assert at_high == ["m2", "m3", "v2"]


# composite floorplans

def refused(cell, tmp_path, message):
    tmp_path.mkdir(parents=True, exist_ok=True)
    with pytest.raises(ValueError, match=message):
        cell.write_magic(tmp_path / "lay" / "refused.tcl")
    assert not any(tmp_path.iterdir())


def test_a_block_at_the_channel_edge_is_accepted_and_one_step_into_it_is_refused(tmp_path):
    cell = routed_pair()
    (bottom, height), = cell.channels
    boxes = dict(cell.blocks())
    assert boxes["om_"][3] == bottom and boxes["XMB"][1] == bottom + height

    x, _ = cell.places["XMB"]
    cell.place("XMB", x, bottom + height - 5)
    refused(cell, tmp_path / "above", "XMB at .* overlaps the channel from")
    cell = routed_pair()
    cell.channels = [(bottom - 5, height)]
    refused(cell, tmp_path / "below", "om_ at .* overlaps the channel from")


@pytest.mark.parametrize("channels, message", [
    ([(-5, 4000)], "lies outside the outline"),
    ([(10000, 0)], "has a height of 0 nm"),
    ([(10002, 4000)], "off the 5 nm grid"),
    ([(0, 500), (495, 400)], "overlap"),
], ids=["outside", "empty", "off grid", "overlapping"])
def test_bad_channels_are_refused(tmp_path, channels, message):
    cell = routed_pair()
    width, height = cell.cell_outline
    cell.outline(width, height + 20000)
    cell.channels = [(y + (0 if y < 0 else height + 1000), h) for y, h in channels]
    refused(cell, tmp_path, message)


@pytest.mark.parametrize("ma", [0, -1.0, float("nan"), float("inf"), "1.5", True], ids=str)
def test_a_current_that_is_not_a_positive_number_is_refused(ma):
    with pytest.raises(ValueError, match="must be a positive number of mA"):
        routed_pair().current("S", ma)


def test_a_current_for_an_unknown_net_is_refused(tmp_path):
    cell = routed_pair()
    cell.current("NOPE", 1.0)
    refused(cell, tmp_path, "currents given for NOPE, which are not nets of the cell")


def test_an_unknown_no_route_block_is_refused(tmp_path):
    cell = routed_pair()
    cell.no_route("XNONE")
    refused(cell, tmp_path, "XNONE are marked as blocks that no route may cross")


def test_a_route_over_the_no_route_mirror_is_refused(tmp_path):
    """XMA moved below the mirror sends its wires up across the mirror to the channel above it."""
    cell = routed_pair()
    blocks = dict(cell.blocks())
    mirror, device = blocks["om_"], blocks["XMA"]
    rise = device[3] - device[1] + BLOCK_GAP
    cell.outline(cell.cell_outline[0], cell.cell_outline[1] + rise)
    for name, (x, y) in list(cell.places.items()):
        cell.place(name, x, y + rise)
    cell.channels = [(y + rise, height) for y, height in cell.channels]
    cell.place("XMA", mirror[0] + 1000, 1000)
    moved = dict(cell.blocks())["XMA"]
    assert mirror[0] < moved[0] and moved[2] < mirror[2] and moved[3] < mirror[1] + rise
    assert "# routes" in cell.write_magic(tmp_path / "allowed" / f"{CELL}.tcl").read_text()
    cell.no_route("om_")
    refused(cell, tmp_path / "refused", "the vertical wire of . from XMA crosses om_, which no route may cross")


def test_routes_past_the_outline_are_refused(tmp_path):
    """S's wire runs on past its last pin for its label; an outline that ends one step before it is refused."""
    routing_end = max(rect[3] for rect in _routes(routed_pair()))
    cell = routed_pair()
    cell.outline(routing_end, cell.cell_outline[1])
    assert "# routes" in cell.write_magic(tmp_path / "inside" / f"{CELL}.tcl").read_text()
    cell.outline(routing_end - 5, cell.cell_outline[1])
    refused(cell, tmp_path / "outside", "routes reach past the outline of")


def _routes(cell):
    """The routes of a composite as (layer, x1, y1, x2, y2), read back from the routing step of its Tcl."""
    text = cell.tcl(CELL, "test")
    section = text.split("# routes\n", 1)[1].split("\n\n", 1)[0]
    found = re.findall(r"^box values (-?\d+) (-?\d+) (-?\d+) (-?\d+); paint (\w+)$", section, re.M)
    assert found and len(found) == len(section.splitlines())
    return [(layer, *(int(value) * GRID_NM for value in box)) for *box, layer in found]


def test_writing_twice_gives_the_same_tcl(tmp_path):
    first = routed_pair().write_magic(tmp_path / "one" / f"{CELL}.tcl").read_text()
    second = routed_pair().write_magic(tmp_path / "two" / f"{CELL}.tcl").read_text()
    assert "# routes" in first
    assert first == second


# the drawn test composite

# Each routed net of the test composite as its first track and its count of tracks, from the channel's bottom.
# VSS joins the mirror's rail to the single devices' taps.
TRACKS = {"A": (0, 1), "B": (1, 1), "G": (2, 1), "S": (3, 2), "VSS": (5, 1)}

@pytest.fixture(scope="module")
def drawn():
    cell = routed_pair()
    gds = draw(CELL, cell, ROOT)
    return cell, gds


def pair_devices(netlist):
    """The two nfets of 2/1.5 in a flat extraction, each as (drain, gate, source, body); the mirror's units are
    2/0.5."""
    found = [line.split()[1:5] for line in netlist.splitlines()
             if line.startswith("X") and re.search(r" l=1\.5( |$)", line)]
    assert len(found) == 2, f"not two devices of l=1.5 in:\n{netlist}"
    return found


def test_nets_on_both_sides_of_the_channel_are_joined_in_the_extraction(drawn):
    devices = pair_devices(extract(CELL, ROOT, flat=True))

    # Magic may take either diffusion as the drain, so the diffusions are compared as a pair. G and S are
    # labelled at XMA only, and reach XMB through the routes.
    assert all((gate, body) == ("G", "VSS") for _, gate, _, body in devices)
    assert sorted(sorted((drain, source)) for drain, _, source, _ in devices) == [["A", "S"], ["B", "S"]]


def test_the_drawn_channel_holds_one_net_a_track_and_the_wide_net_joined(drawn):
    cell, gds = drawn
    layout = db.Layout()
    layout.read(str(gds))
    (bottom, height), = cell.channels
    band = db.Region(db.Box(0, bottom, cell.cell_outline[0], bottom + height))
    metal = (db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*MET2))) & band).merged()
    spans = sorted((polygon.bbox().bottom - bottom, polygon.bbox().height()) for polygon in metal.each())

    # A, B, G and VSS take one track each and S, at 1.5 mA, two
    assert math.ceil(1.5 / ONE_TRACK_MA) == 2
    assert spans == [(TRACK_GAP + first * PITCH, count * PITCH - TRACK_GAP) for first, count in TRACKS.values()]


def test_routed_nets_are_labelled_on_their_tracks_clear_of_vias(drawn):
    cell, gds = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    texts = {layer: sorted((shape.text.string, shape.text.x, shape.text.y)
                           for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text())
             for layer in (MET1_LABEL, MET2_LABEL)}
    assert [name for name, _, _ in texts[MET1_LABEL]] == ["OUT", "REF"]
    assert [name for name, _, _ in texts[MET2_LABEL]] == list(TRACKS)

    (bottom, _), = cell.channels
    metal = db.Region(top.begin_shapes_rec(layout.layer(*MET2)))
    vias = db.Region(top.begin_shapes_rec(layout.layer(*VIA2_CUT)))
    for name, x, y in texts[MET2_LABEL]:
        point = db.Region(db.Box(x - 50, y - 50, x + 50, y + 50))
        assert (point - metal).is_empty(), name
        assert (point & vias.sized(100)).is_empty(), name
        first, count = TRACKS[name]
        assert y == bottom + TRACK_GAP + first * PITCH + (count * PITCH - TRACK_GAP) // 2, name


def test_the_routed_composite_passes_magic_full_drc(drawn):
    _, gds = drawn
    assert drc(CELL, gds, ROOT / "build" / "drc" / CELL) == (0, [])


def test_without_the_channel_the_same_floorplan_leaves_xmb_apart(tmp_path):
    """The extraction above tells joined nets from open ones: unrouted, XMB's gate and source are nodes of its own."""
    cell = routed_pair()
    cell.channels = []
    draw("unrouted_pair", cell, tmp_path)
    devices = pair_devices(extract("unrouted_pair", tmp_path, flat=True))
    low, = [device for device in devices if "A" in (device[0], device[2])]
    high, = [device for device in devices if "B" in (device[0], device[2])]
    assert low[1] == "G" and "S" in (low[0], low[2])
    drain, gate, source, body = high
    assert body == "VSS" and gate not in ("G", "S") and "S" not in (drain, source)

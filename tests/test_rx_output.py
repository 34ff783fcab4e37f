import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from channel import CELLS, rx_channel, rx_output, source_drops
from channel.rx_channel import OUTPUT_CURRENTS
from reversebiascells import layout, magic, router
from reversebiascells.check import check_cell
from reversebiascells.composite import block_box, single_box, single_pins
from reversebiascells.geometry import is_drain_stripe

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import output_layouts  # noqa: E402
from test_rx_input import devices  # noqa: E402

PORTS = ("D1", "OUT", "VBC", "VSS")
ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_rx_output"

# each case takes a Magic run to draw it of about 2 s, and one to extract it of 2 to 5 s; two run at once
WORKERS = 2


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = tmp_path_factory.mktemp("rx_output")
    cell = CELLS["rx_output"]()
    cell.write_magic(root / "rx_output.tcl", "tests/test_rx_output.py")
    cell.write_xschem(root / "rx_output.sch", "tests/test_rx_output.py")
    cell.write_spice(root / "rx_output.spice", "tests/test_rx_output.py")
    return root


@pytest.fixture(scope="module")
def drawn():
    """Every test copy drawn, the layout check run on each against the clean rx_output, and the source drops
    measured on the clean and the unstrapped copy."""
    shutil.rmtree(ROOT, ignore_errors=True)

    def run(cell):
        output_layouts.draw(cell, ROOT)
        if cell in output_layouts.UNSTRAPPED:
            return cell, None
        return cell, check_cell(rx_output(), cell, ROOT)

    def measure(cell):
        return cell, source_drops.measure(cell, ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "drops" / cell)[0]

    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(pool.map(run, output_layouts.CASES))
        drops = dict(pool.map(measure, ["rx_output_centred", *output_layouts.UNSTRAPPED]))
    return found, drops


def test_the_floorplan_is_accepted_with_every_block_inside_the_outline():
    cell = rx_output()
    width, height = cell.cell_outline
    blocks = dict(cell.blocks())
    assert set(blocks) == {"om_", "XMCA", "XMCB", "XMCR", "XMCU"}
    for box in blocks.values():
        assert 0 <= box[0] < box[2] <= width and 0 <= box[1] < box[3] <= height

    # the mirror under the channel, the cascodes and the bias over it, XMCB left of XMCA
    channel_bottom, channel_height = cell.channels[0]
    assert blocks["om_"][3] <= channel_bottom
    assert all(blocks[name][1] >= channel_bottom + channel_height for name in ("XMCA", "XMCB", "XMCR", "XMCU"))
    assert blocks["XMCB"][2] < blocks["XMCA"][0] < blocks["XMCR"][0] < blocks["XMCU"][0]
    assert cell.keep_clear == ["om_"]


def test_the_cascodes_leave_the_mirrors_pins_between_them():
    cell = rx_output()
    blocks = dict(cell.blocks())
    mirror = cell.parts["om_"]
    offset = blocks["om_"][0] - block_box(mirror)[0]
    rising = cell._wires(blocks)["om_"]
    assert set(rising) == {"G", "DA", "DB", "VSS"} and all(up for _, up in rising.values())
    pins = {}
    for placed in cell.singles():
        left, bottom, _, _ = single_box(placed)
        pins[placed.name] = [x for _, x, _, _ in single_pins(placed, blocks[placed.name][0] - left, 0)]
    nets = cell.part_nets["om_"]
    cuts = {net: cell.pin_cuts("om_", nets[net]) for net in nets}
    for net, x, *_ in magic.landing_rooms(mirror.route(), block_box(mirror), cuts, rising):
        foot = max(rising[net][0], magic.FOOT)
        assert max(pins["XMCB"]) + magic.FOOT + router.WIRE_GAP <= x + offset - foot
        assert x + offset + foot + router.WIRE_GAP <= min(pins["XMCA"]) - magic.FOOT


def test_the_views_are_written(written):
    tcl = (written / "rx_output.tcl").read_text()
    for subcell in ("rx_output_om", "rx_output_XMCA", "rx_output_XMCB", "rx_output_XMCR", "rx_output_XMCU"):
        assert f"getcell {subcell} child" in tcl, subcell
    assert (written / "rx_output.sch").read_text()
    assert (written / "rx_output.sym").read_text()
    assert f".subckt rx_output {' '.join(PORTS)}" in (written / "rx_output.spice").read_text()


def test_the_netlist_holds_the_mirror_and_its_cascodes_on_their_nets(written):
    found = devices((written / "rx_output.spice").read_text())
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    assert found["Xom_A1"] == (("NA", "D1", "VSS", "VSS"), lvt)
    for unit in range(1, 5):
        assert found[f"Xom_B{unit}"] == (("NB", "D1", "VSS", "VSS"), lvt)
    for dummy in (1, 2):
        assert found[f"Xom_D{dummy}"] == (("VSS", "VSS", "VSS", "VSS"), lvt)
    assert found["XMCA"] == (("D1", "VBC", "NA", "VSS"), lvt)
    assert found["XMCB"] == (("OUT", "VBC", "NB", "VSS"), lvt)
    assert found["XMCR"] == (("VBC", "VBC", "NRC", "VSS"), lvt)
    assert found["XMCU"] == (("NRC", "VBC", "VSS", "VSS"), lvt)
    assert len(found) == 11


def test_the_devices_are_the_channels():
    channel = {placed.name: placed for placed in rx_channel().geometry.units}
    block = {placed.name: placed for placed in rx_output().geometry.units}
    assert set(block) <= set(channel)
    for name, placed in block.items():
        assert placed.unit == channel[name].unit, name
        assert placed.nets == channel[name].nets, name
    mirror = rx_output().parts["om_"]
    assert (mirror.unit.w, mirror.unit.l, mirror.unit.nf) == (15, 1.1, 8)
    assert mirror.order == ["D", "B", "B", "A", "B", "B", "D"]
    assert [ring.tap for ring in mirror.geometry.rings] == ["ptap"]


def test_the_currents_size_the_routes():
    cell = rx_output()
    assert cell.currents["OUT"] == cell.currents["NB"] == 2.2 and cell.currents["D1"] == 0.7
    assert cell.currents["VSS"] >= cell.currents["OUT"] + cell.currents["D1"]
    assert router.tracks_for(OUTPUT_CURRENTS["VSS"], "m2") == 3
    assert router.half_width(cell.currents, "VSS", "om_") == router.wire_width(2) // 2
    assert router.half_width(cell.currents, "VSS", "XMCA") == router.wire_width(1) // 2


def test_the_mirror_strap_joins_every_source_stripe():
    mirror = rx_output().parts["om_"]
    drawing = mirror.route()
    columns = {(rect[1] + rect[3]) // 2 for rect in drawing.rects if rect[0] == "v2"}
    stripes = {placed.x_nm + offset for placed in mirror.geometry.units
               for index, offset in enumerate(layout.unit_shape(placed.unit).stripes)
               if placed.is_dummy or not is_drain_stripe(index, placed.unit.nf)}
    assert columns == stripes
    straps = [rect for rect in drawing.rects if rect[0] == "m3"]
    assert len(straps) == 1
    gate_y = layout.unit_shape(mirror.unit).gate_y
    assert straps[0][4] <= gate_y - magic.FOOT - layout.WIDE_GAP

    # the library's own mirror keeps no strap
    assert not [rect for rect in CELLS["dac4"]().route().rects if rect[0] == "m3"]


def test_the_centred_copy_passes_the_layout_check(drawn):
    assert drawn[0]["rx_output_centred"] == []


def test_one_b_unit_moved_one_grid_step_fails(drawn):
    # XB2 moved 5 nm puts the B centroid 1.25 nm from A's
    cell = "rx_output_b_one_step"
    assert drawn[0][cell] == [f"not centroid-symmetric: {cell} om_A om_B (centroid of om_B +1.250 nm in x, +0.000 nm "
                              "in y from om_A)"]


def test_a_missing_dummy_of_the_mirror_fails_in_the_composite(drawn):
    cell = "rx_output_no_left_dummy"
    assert drawn[0][cell] == [f"dummy missing: {cell}_om row 1 (left end holds 0 of 8 dummy devices on VSS)"]


def test_the_mirror_ring_cut_on_metal_1_fails_in_the_composite(drawn):
    cell = "rx_output_cut_met1"
    assert drawn[0][cell] == [f"ring open: {cell}_om ring on met1 (1 polygon with 0 holes, not one with one hole)"]


def test_the_source_drops_differ_by_less_than_the_limit(drawn):
    drops = drawn[1]["rx_output_centred"]
    difference, failure = source_drops.judge(drops)
    assert failure is None and abs(difference) < source_drops.LIMIT_MV
    assert drops["A"] > 0 and drops["B"] > 0


def test_without_the_strap_the_source_drops_fail(drawn):
    # the sources then meet only on the metal 1 rail, and the outer B units sit millivolts above A
    difference, failure = source_drops.judge(drawn[1]["rx_output_unstrapped"])
    assert difference > 5 * source_drops.LIMIT_MV and failure.startswith("source drops differ")

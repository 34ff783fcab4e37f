import pytest

from channel import CELLS, rx_channel, rx_input
from reversebiascells import Composite, magic, unit
from reversebiascells.cells import mirror_1x4
from reversebiascells.composite import block_box, tub_pins
from reversebiascells.layout import PAD2, VIA
from reversebiascells.router import PITCH

PORTS = ("IN", "G1", "D1", "VSH", "BIAS", "X0", "X1", "X2", "X3", "VDD", "VSS")


def devices(netlist):
    """Each device line of a written netlist as name: (nets, model)."""
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            fields = line.split()
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            found[fields[0]] = (tuple(fields[1:fields.index(model)]), model)
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = tmp_path_factory.mktemp("rx_input")
    cell = CELLS["rx_input"]()
    cell.write_magic(root / "rx_input.tcl", "tests/test_rx_input.py")
    cell.write_xschem(root / "rx_input.sch", "tests/test_rx_input.py")
    cell.write_spice(root / "rx_input.spice", "tests/test_rx_input.py")
    return root


def test_the_floorplan_is_accepted_with_every_block_inside_the_outline():
    cell = rx_input()
    width, height = cell.cell_outline
    blocks = dict(cell.blocks())
    assert set(blocks) == {"off_", "XM1", "XMIB", "XMSH1"}
    for box in blocks.values():
        assert 0 <= box[0] < box[2] <= width and 0 <= box[1] < box[3] <= height


def test_the_views_are_written(written):
    tcl = (written / "rx_input.tcl").read_text()
    for subcell in ("rx_input_off", "rx_input_XM1", "rx_input_XMIB", "rx_input_XMSH1"):
        assert f"getcell {subcell} child" in tcl, subcell
    assert (written / "rx_input.sch").read_text()
    assert (written / "rx_input.sym").read_text()
    assert f".subckt rx_input {' '.join(PORTS)}" in (written / "rx_input.spice").read_text()


def test_the_netlist_holds_the_input_devices_on_their_nets(written):
    found = devices((written / "rx_input.spice").read_text())
    assert found["XM1"] == (("D1", "G1", "IN", "IN"), "sky130_fd_pr__nfet_01v8_lvt")
    assert found["XMIB"] == (("IN", "BIAS", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8")
    assert found["XMSH1"] == (("VSH", "VSH", "IN", "VSS"), "sky130_fd_pr__nfet_01v8_lvt")
    offset = {name: nets for name, (nets, _) in found.items() if name.startswith("Xoff_")}
    assert len(offset) == 32
    assert len(found) == 35
    assert {net for nets in offset.values() for net in nets} <= {"IN", "BIAS", "VSS", "X0", "X1", "X2", "X3",
                                                                 "off_U0", "off_U1", "off_U2", "off_U3"}


def test_m1_sits_in_its_tub_on_the_same_unit_as_the_channels():
    channel = {placed.name: placed for placed in rx_channel().geometry.units}
    block = {placed.name: placed for placed in rx_input().geometry.units}
    for name in ("XM1", "XMIB", "XMSH1"):
        assert block[name].unit == channel[name].unit, name
    offset = sorted(name for name in block if name.startswith("Xoff_"))
    assert offset == sorted(name for name in channel if name.startswith("Xoff_"))
    assert all(block[name].unit == channel[name].unit for name in offset)


def test_the_input_pins_of_m1_and_dac4_share_one_column():
    cell = rx_input()
    blocks = dict(cell.blocks())
    offset = cell.parts["off_"]
    dac_in = next(x for net, x, _, _ in magic.landings(offset.route()) if net == "IN")
    tub_in = next(x for net, x, _ in tub_pins(cell.singles()[0]) if net == "IN")
    assert blocks["off_"][0] + dac_in - block_box(offset)[0] == blocks["XM1"][0] + tub_in


def test_the_offset_code_lands_on_the_switch_gate_vias():
    drawing = rx_input().parts["off_"].route()
    vias = [rect[1:] for rect in drawing.rects if rect[0] == "v1"]
    for net, x, y, _ in magic.landings(drawing):
        if net == "X0":
            assert any(via[0] == x - VIA // 2 and via[2] == x + VIA // 2 and (via[1] + via[3]) // 2 == y
                       for via in vias)


def test_a_pad_one_step_too_near_other_metal_2_moves_along_its_bus():
    bus = (0, 0, 4000, 400)
    reach = PAD2 // 2 + 140
    metal2 = [(1000 + reach, -500, 1500, 900)]
    assert magic.landing("A", 1000, 200, bus, metal2) == 1000
    metal2 = [(1000 + reach - 5, -500, 1500, 900)]
    assert magic.landing("A", 1000, 200, bus, metal2) == 995


def test_an_own_via_of_another_size_or_height_is_not_landed_on():
    bus = (0, 0, 800, 400)
    stripe = (500, 0, 760, 3000)
    for via in ((500, 70, 760, 330), (500, 80, 760, 340), (510, 70, 750, 330)):
        landed = None
        try:
            landed = magic.landing("A", 300, 200, bus, [stripe], vias=[via])
        except ValueError:
            pass
        if via == (500, 70, 760, 330):
            assert landed == 630
        else:
            assert landed is None


def test_a_bus_without_room_fails():
    with pytest.raises(ValueError, match="no room"):
        magic.landing("A", 200, 200, (0, 0, 400, 400), [(400, 0, 660, 3000)])


def test_the_rail_keeps_a_routing_pitch_from_every_other_pin():
    for drawing in (mirror_1x4().route(), rx_input().parts["off_"].route()):
        found = magic.landings(drawing)
        rail = drawing.rail[0]
        others = [x for net, x, _, _ in found if net != rail]
        at = next(x for net, x, _, _ in found if net == rail)
        assert min(abs(at - x) for x in others) >= PITCH
    assert magic.landing("A", 0, 0, (-2000, -200, 2000, 200), [], taken=[(0, 200), (PITCH - 5, 200)]) == -PITCH
    assert magic.landing("A", 0, 0, (-2000, -200, 2000, 200), [], taken=[(-PITCH + 5, 200), (0, 200)]) == PITCH


def test_the_composites_matched_groups_are_its_parts_and_no_single_device():
    assert rx_input().matched_groups() == ["off_bit0", "off_bit1", "off_bit2", "off_bit3"]
    cell = Composite(("IN", "OUT", "VSS", "A", "B"))
    cell.add(mirror_1x4(), "om_", {"IN": "IN", "OUT": "OUT", "VSS": "VSS"})
    cell.add(mirror_1x4(), "on_", {"IN": "A", "OUT": "B", "VSS": "VSS"})
    assert cell.matched_groups() == ["om_A", "om_B", "on_A", "on_B"]
    single = Composite(("A", "VSS"))
    single.device("XMA", unit("nfet_01v8_lvt", w=2, l=0.5), "A", "A", "VSS", "VSS")
    assert single.matched_groups() == []

import re
from dataclasses import replace

import pytest

from channel import dac4
from channel.rx_channel import bias_unit, switch_unit
from reversebiascells import Mirror, SwitchedArray, UnitArray, layout, unit

COMMAND = "tests/test_switched_array.py"
PORTS = ("IN", "BIAS", "X0", "X1", "X2", "X3", "VSS")


def array():
    return UnitArray(bias_unit(2), bits=4, centroid=True, dummies=1)


def test_switch_of_the_other_polarity_fails():
    with pytest.raises(ValueError, match="must be of one polarity"):
        SwitchedArray(array(), unit("pfet_01v8_lvt", w=5, l=0.35))


def test_switch_of_two_fingers_fails():
    with pytest.raises(ValueError, match="a switch unit has one finger, not nf=2"):
        SwitchedArray(array(), unit("nfet_01v8_lvt", w=2.5, l=0.15, nf=2))


def test_only_a_unit_array_is_switched():
    with pytest.raises(ValueError, match="switches a UnitArray"):
        SwitchedArray(Mirror("nfet_01v8", w=8, l=1, ratio="1:4"), switch_unit())


@pytest.mark.parametrize("output, bias", [
    ("X0", "BIAS"), ("IN", "X3"), ("VSS", "BIAS"), ("IN", "VSS"), ("IN", "IN"), ("U2", "BIAS"), ("IN", "U0"),
])
def test_output_or_bias_that_clashes_with_a_net_fails(output, bias):
    with pytest.raises(ValueError, match="must differ from each other"):
        SwitchedArray(array(), switch_unit(), output=output, bias=bias)


def test_dac4_units_and_nets():
    sink = dac4()
    assert sink.port_order == PORTS
    assert sink.matched_groups() == ["bit0", "bit1", "bit2", "bit3"]
    counts, widths, dummies = {}, {}, 0
    for placed in sink.geometry.units:
        nets = (placed.drain, placed.gate, placed.source, placed.body)
        sizes = (placed.unit.device.name, placed.unit.w, placed.unit.l, placed.unit.nf)
        if placed.is_dummy:
            dummies += 1
            assert nets == ("VSS",) * 4 and sizes == ("nfet_01v8", 8, 1, 2)
        elif placed.group.startswith("bit"):
            bit = int(placed.group[3:])
            counts[bit] = counts.get(bit, 0) + 1
            assert nets == (f"U{bit}", "BIAS", "VSS", "VSS") and sizes == ("nfet_01v8", 8, 1, 2)
        else:
            bit = int(placed.group.removeprefix("switch"))
            widths[bit] = widths.get(bit, 0) + placed.unit.total_width
            assert nets == ("IN", f"X{bit}", f"U{bit}", "VSS") and sizes == ("nfet_01v8_lvt", 5, 0.15, 1)
    assert counts == {0: 1, 1: 2, 2: 4, 3: 8}
    assert widths == {0: 5, 1: 10, 2: 20, 3: 40}
    assert dummies == 2


def test_switches_in_one_row_right_of_the_last_dummy():
    sink = dac4()
    last = max((placed for placed in sink.geometry.units if placed.is_dummy), key=lambda placed: placed.x_nm)
    switches = [placed for placed in sink.geometry.units if placed.group.startswith("switch")]
    xs = [placed.x_nm for placed in switches]
    assert xs == sorted(xs) and {placed.y_nm for placed in switches} == {last.y_nm}
    gap = xs[0] - layout.unit_shape(switch_unit()).half_x - last.x_nm - layout.unit_shape(last.unit).half_x
    assert gap == layout.UNIT_GAP
    assert {b - a for a, b in zip(xs, xs[1:])} == {layout.row_pitch(switch_unit())}


def test_outline_holds_every_unit_and_strap_and_the_ring_holds_the_outline():
    sink = dac4()
    left, bottom, right, top = sink.outline_nm()
    for _, x1, y1, x2, y2 in sink.route().rects:
        assert left <= x1 and x2 <= right and bottom <= y1 and y2 <= top
    for placed in sink.geometry.units:
        shape = layout.unit_shape(placed.unit)
        assert left <= placed.x_nm - shape.half_x and placed.x_nm + shape.half_x <= right
        assert bottom <= placed.y_nm - shape.half_y and placed.y_nm + shape.half_y <= top
    clearance = layout.RING_CLEARANCE
    assert sink.geometry.rings[0].inner_nm == (left - clearance, bottom - clearance,
                                               right + clearance, top + clearance)


def test_labels_lie_on_their_buses_off_the_vias():
    drawing = dac4().route()
    vias = [rect[1:] for rect in drawing.rects if rect[0] == "v1"]
    names = sorted(label[0] for label in drawing.labels)
    assert names == ["BIAS", "IN", "U0", "U1", "U2", "U3", "X0", "X1", "X2", "X3"]
    half = layout.LABEL_HALF
    for net, x, y, layer in drawing.labels:
        bus_left, low, bus_right, high = drawing.buses[net]
        assert layer == "m1" and bus_left <= x - half and x + half <= bus_right and low <= y - half and y + half <= high
        assert not [via for via in vias if x - half <= via[2] and via[0] <= x + half
                    and y - half <= via[3] and via[1] <= y + half], net


def test_magic_script_makes_ports_in_order_and_labels_inner_nets(tmp_path):
    text = dac4().write_magic(tmp_path / "dac4.tcl", COMMAND).read_text()
    assert re.findall(r"^label (\w+) c m1\nport make (\d+)$", text, re.M) == [
        (name, str(number)) for number, name in enumerate(PORTS, 1)]
    assert re.findall(r"^label (\w+) c m1\n(?!port)", text, re.M) == ["U0", "U1", "U2", "U3"]
    assert "guard 0" in text and "guard 1" not in text


def test_interleaved_gate_nets_fail():
    sink = dac4()
    units = {placed.name: placed for placed in sink.geometry.units}
    first, second = units["XS1_2"], units["XS2_1"]
    sink.geometry.units = [replace(placed, x_nm=second.x_nm) if placed is first
                           else replace(placed, x_nm=first.x_nm) if placed is second else placed
                           for placed in sink.geometry.units]
    with pytest.raises(ValueError, match="gate nets X1 and X2 are interleaved"):
        sink.route()


def test_port_without_metal_fails(tmp_path):
    sink = dac4()
    sink.port_order = (*sink.port_order, "SPARE")
    with pytest.raises(ValueError, match="ports SPARE of dac4 have no drawn metal"):
        sink.write_magic(tmp_path / "dac4.tcl", COMMAND)
    assert not (tmp_path / "dac4.tcl").exists()


@pytest.mark.parametrize("name, dx, dy, message", [
    ("XS0_1", -1000, 0, "lies over the row"),
    ("XS3_8", 0, 1000, "does not fit between the row's rail and its buses"),
    ("XS3_8", 0, -1500, "does not fit between the row's rail and its buses"),
])
def test_switch_off_its_row_fails(name, dx, dy, message):
    sink = dac4()
    sink.geometry.units = [replace(placed, x_nm=placed.x_nm + dx, y_nm=placed.y_nm + dy) if placed.name == name
                           else placed for placed in sink.geometry.units]
    with pytest.raises(ValueError, match=message):
        sink.route()

from fractions import Fraction

import pytest

from netlists import parse_netlist, same, xschem_netlist
from reversebiascells import (CapBank, Composite, KitError, Mirror, UnitArray, binary_order, capacitor_unit,
                              resistor_unit, unit)

COMMAND = "tests/test_parts.py"


def switch():
    return unit("nfet_01v8_lvt", 1.0, 0.15)


def centroid(units):
    return (Fraction(sum(placed.x_nm for placed in units), len(units)),
            Fraction(sum(placed.y_nm for placed in units), len(units)))


def compare_views(obj, cell, folder):
    reference = folder / "netlist" / f"{cell}.spice"
    obj.write_spice(reference, COMMAND)
    ports, devices = parse_netlist(xschem_netlist(obj, cell, folder, COMMAND), cell)
    reference_ports, reference_devices = parse_netlist(reference.read_text(), cell)
    assert ports == reference_ports == list(obj.port_order)
    assert len(devices) == len(reference_devices)
    for device, expected in zip(devices, reference_devices):
        assert same(device, expected), f"{device} differs from {expected}"
    return reference_devices


@pytest.mark.parametrize("bits", [1, 2, 3, 4])
def test_unit_array_groups_share_the_row_centre(bits):
    array = UnitArray(unit("nfet_01v8", 4.0, 0.5), bits=bits)
    groups = array.geometry.groups()
    assert [len(groups[f"bit{bit}"]) for bit in range(bits)] == [2 ** bit for bit in range(bits)]
    assert len(groups["D"]) == 2
    centre = centroid(array.geometry.units)
    for bit in range(bits):
        assert centroid(groups[f"bit{bit}"]) == centre
    assert array.port_order == tuple(f"D{bit}" for bit in range(bits)) + ("G", "VSS")


def test_unit_array_nets_and_middle():
    array = UnitArray(unit("nfet_01v8", 4.0, 0.5), bits=4)
    assert "".join(str(bit) for bit in binary_order(4)) == "323132303231323"
    assert array.order[8] == "bit0"
    for placed in array.geometry.units:
        if placed.is_dummy:
            assert placed.nets == ("VSS",) * 4
        else:
            assert placed.nets == (f"D{placed.group[3:]}", "G", "VSS", "VSS")


def test_unit_array_on_a_mirror_unit():
    mirror = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4")
    array = UnitArray(mirror.unit, bits=2, dummies=0)
    assert {placed.unit for placed in array.geometry.units} == {mirror.unit}
    assert [placed.name for placed in array.geometry.units] == ["XU1_1", "XU0_1", "XU1_2"]


def test_cap_bank_ratios():
    bank = CapBank("cap_mim_m3_1", unit_fF=100, bits=3, switch=switch())
    capacitance = [bank.capacitance_fF(bit) for bit in range(3)]
    assert capacitance[0] == pytest.approx(100, abs=0.5)
    assert [value / capacitance[0] for value in capacitance] == pytest.approx([1, 2, 4], rel=1e-12)

    groups = bank.geometry.groups()
    widths = [sum(placed.unit.total_width for placed in groups[f"switch{bit}"]) for bit in range(3)]
    assert widths == [1.0, 2.0, 4.0]
    for bit in range(3):
        assert {placed.nets for placed in groups[f"switch{bit}"]} == {(f"BOT{bit}", f"C{bit}", "VSS", "VSS")}
        assert {placed.nets for placed in groups[f"bit{bit}"]} == {("TOP", f"BOT{bit}")}
        assert centroid(groups[f"bit{bit}"]) == (0, 0)
    assert {placed.nets for placed in groups["D"]} == {("VSS", "VSS")}
    assert len(groups["D"]) == 3 * 9 - 7
    assert bank.port_order == ("TOP", "C0", "C1", "C2", "VSS")


def test_mim_unit_from_capacitance():
    # 2 fF/um2 over sides grown by 0.15 um: 100 fF is a square of 6.92 um
    square = capacitor_unit("cap_mim_m3_1", unit_fF=100)
    assert (square.w, square.l) == (6.92, 6.92)
    assert square.capacitance_fF == pytest.approx(2 * 7.07 ** 2)


# The kit's MIM units run from 2 to 30 um square, at 2 fF/um2 over sides grown by 0.15 um.
LARGEST_FF = 2 * 30.15 ** 2
SMALLEST_FF = 2 * 2.15 ** 2


def test_cap_bank_as_the_user_writes_it():
    bank = CapBank("cap_mim_m3_1", unit_fF=100, bits=3)
    groups = bank.geometry.groups()
    assert bank.switch == unit("nfet_01v8_lvt", 3.5, 0.15, nf=2)
    for bit in range(3):
        assert len(groups[f"switch{bit}"]) == len(groups[f"bit{bit}"]) == 2 ** bit
        assert {placed.unit for placed in groups[f"switch{bit}"]} == {bank.switch}
        assert sorted(placed.x_nm for placed in groups[f"switch{bit}"]) == sorted(
            placed.x_nm for placed in groups[f"bit{bit}"])
        assert centroid(groups[f"switch{bit}"])[0] == 0


# The switch has 0.07 um per fF, each finger rounded up to 10 nm. A 15 fF unit is a 2.59 um square of
# 15.02 fF and needs 1.051 um. A 7 x 7 um unit of 102.2 fF needs 7.157 um in two fingers, and the largest
# unit 127.26 um in 26 fingers.
@pytest.mark.parametrize("size, width, fingers", [
    (dict(unit_fF=SMALLEST_FF), 1.0, 1),
    (dict(unit_fF=14), 1.0, 1),
    (dict(unit_fF=15), 1.06, 1),
    (dict(w=7, l=7), 3.58, 2),
    (dict(unit_fF=LARGEST_FF), 4.9, 26),
])
def test_default_switch_scales_with_the_unit(size, width, fingers):
    bank = CapBank("cap_mim_m3_1", bits=2, **size)
    switch = bank.switch
    assert (switch.device.name, switch.l, switch.nf, switch.w) == ("nfet_01v8_lvt", 0.15, fingers, width)
    assert switch.total_width >= 0.07 * bank.unit.capacitance_fF
    assert switch.total_width - 0.01 * fingers < max(1.0, 0.07 * bank.unit.capacitance_fF)


@pytest.mark.parametrize("unit_fF, side", [(SMALLEST_FF, 2.0), (LARGEST_FF, 30.0)])
def test_mim_unit_at_the_kit_limits(unit_fF, side):
    square = CapBank("cap_mim_m3_1", unit_fF=unit_fF, bits=1).unit
    assert (square.w, square.l) == (side, side)


@pytest.mark.parametrize("build, error, message", [
    (lambda: UnitArray(unit("nfet_01v8", 4.0, 0.5), bits=0), ValueError, "bits"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=100, bits=0), ValueError,
     "bits must be a whole number of at least 1, not 0"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=100, bits=-1), ValueError,
     "bits must be a whole number of at least 1, not -1"),
    (lambda: CapBank("nokit", unit_fF=100, bits=3), KitError, "'nokit' is not a MIM capacitor of kit sky130A"),
    (lambda: CapBank("nfet_01v8_lvt", unit_fF=100, bits=3), KitError,
     "'nfet_01v8_lvt' is not a MIM capacitor of kit sky130A"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=0, bits=3), ValueError, "unit_fF must be a positive number of fF, not 0"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=-100, bits=3), ValueError,
     "unit_fF must be a positive number of fF, not -100"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF="100", bits=3), ValueError,
     "unit_fF must be a positive number of fF, not '100'"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=float("nan"), bits=3), ValueError,
     "unit_fF must be a positive number of fF, not nan"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=9.24, bits=3), ValueError,
     "unit_fF=9.24 is under the smallest unit of cap_mim_m3_1 in kit sky130A, 2 um square and 9.245 fF"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=1818.05, bits=3), ValueError,
     "unit_fF=1818.05 is over the largest unit of cap_mim_m3_1 in kit sky130A, 30 um square and 1818.045 fF"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=2000, bits=3), ValueError, "over the largest unit .* 1818.045 fF"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=100, bits=3, switch=unit("pfet_01v8", 1.0, 0.35)), ValueError,
     "so it must be an NMOS unit, not pfet_01v8$"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=100, bits=3, switch=unit("pfet_01v8_lvt", 4.0, 0.35)), ValueError,
     "so it must be an NMOS unit, not pfet_01v8_lvt$"),
    (lambda: resistor_unit("nokit", l=10), KitError, "'nokit' is not a poly resistor of kit sky130A"),
    (lambda: resistor_unit("res_xhigh_po_0p35", l=0.4), ValueError, "under the kit minimum 0.5"),
])
def test_bad_calls_write_nothing(tmp_path, build, error, message):
    target = tmp_path / "netlist" / "bad.spice"
    with pytest.raises(error, match=message):
        build().write_spice(target)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("build, message", [
    (lambda: CapBank("cap_mim_m3_1", unit_fF=100, bits=2), "only one-finger MOS switch units"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=100, bits=2, dummies=2, switch=switch()), "three rows, not 5"),
    (lambda: CapBank("cap_mim_m3_1", unit_fF=14, bits=2, switch=switch()), "whole multiples of 10 nm"),
], ids=["two-finger switch", "two rings of dummies", "side of 2.495 um"])
def test_cap_bank_that_cannot_be_drawn_writes_no_layout(tmp_path, build, message):
    with pytest.raises(ValueError, match=message):
        build().write_magic(tmp_path / "lay" / "bank.tcl")
    assert not any(tmp_path.iterdir())


def composite(ports=("IN", "OUT", "BIAS", "VSS")):
    cell = Composite(ports=ports, directions={"IN": "input", "OUT": "output"})
    mirror = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:2")
    cell.add(mirror, "out_", {"IN": "MID", "OUT": "OUT", "VSS": "VSS"})
    cell.device("XM1", unit("nfet_01v8_lvt", 4.0, 0.5, nf=2), d="MID", g="BIAS", s="IN", b="VSS")
    cell.capacitor("XC1", capacitor_unit("cap_mim_m3_1", w=5.0, l=4.0), top="BIAS", bottom="VSS")
    cell.resistor("XR1", resistor_unit("res_xhigh_po_0p35", l=12.5), r0="IN", r1="BIAS", body="VSS")
    return cell


def test_composite_netlist_is_mapped(tmp_path):
    devices = compare_views(composite(), "channel_part", tmp_path)
    found = {device[0]: device[1:3] for device in devices}
    nfet = "sky130_fd_pr__nfet_01v8_lvt"
    assert found == {
        "Xout_D1": (("VSS",) * 4, nfet),
        "Xout_B1": (("OUT", "MID", "VSS", "VSS"), nfet),
        "Xout_A1": (("MID", "MID", "VSS", "VSS"), nfet),
        "Xout_B2": (("OUT", "MID", "VSS", "VSS"), nfet),
        "Xout_D2": (("VSS",) * 4, nfet),
        "XM1": (("MID", "BIAS", "IN", "VSS"), nfet),
        "XC1": (("BIAS", "VSS"), "sky130_fd_pr__cap_mim_m3_1"),
        "XR1": (("IN", "BIAS", "VSS"), "sky130_fd_pr__res_xhigh_po_0p35"),
    }

    # XM1 has two 4 um fingers with a source stripe of 0.29 um at each end and a drain stripe between them
    assert [device[3:] for device in devices if device[0] in ("XM1", "XC1", "XR1")] == [
        (8.0, 0.5, 2.0, 1.16, 2.32, 8.58, 17.16, 0.0175, 0.0175, 0.0, 0.0, 0.0, 1.0, 1.0),
        (5.0, 4.0, 1.0, 1.0), (12.5, 1.0, 1.0)]


def test_primitive_views_match(tmp_path):
    array = UnitArray(unit("nfet_01v8", 4.0, 0.5), bits=3)
    compare_views(array, "dac3", tmp_path / "dac3")
    bank = CapBank("cap_mim_m3_1", unit_fF=100, bits=2, switch=switch())
    devices = compare_views(bank, "bank2", tmp_path / "bank2")
    assert sum(device[2] == "sky130_fd_pr__cap_mim_m3_1" for device in devices) == 3 * 5


def test_composite_inner_nets_take_the_prefix():
    cell = Composite(ports=("TOP", "C0", "VSS"))
    cell.add(CapBank("cap_mim_m3_1", unit_fF=50, bits=1, dummies=0, switch=switch()), "bank_",
             {"TOP": "TOP", "C0": "C0", "VSS": "VSS"})
    nets = [placed.nets for placed in cell.geometry.units]
    assert nets == [("TOP", "bank_BOT0"), ("bank_BOT0", "C0", "VSS", "VSS")]


def test_composite_with_an_open_port_writes_nothing(tmp_path):
    cell = composite(ports=("IN", "OUT", "BIAS", "SPARE", "VSS"))
    with pytest.raises(ValueError, match="ports connected to no device: SPARE"):
        cell.write_spice(tmp_path / "netlist" / "open.spice")
    with pytest.raises(ValueError, match="SPARE"):
        cell.write_xschem(tmp_path / "sch" / "open.sch")
    assert not any(tmp_path.iterdir())


def test_composite_refuses_repeats_and_unmapped_ports():
    cell = composite()
    with pytest.raises(ValueError, match="device names repeat: XM1"):
        cell.device("XM1", unit("nfet_01v8", 1.0, 0.5), d="OUT", g="BIAS", s="VSS", b="VSS")
    with pytest.raises(ValueError, match="ports VSS of part 'other_' are not mapped"):
        cell.add(Mirror("nfet_01v8", w=1.0, l=0.5), "other_", {"IN": "IN", "OUT": "OUT"})
    with pytest.raises(ValueError, match="has no net NOPE"):
        nets = {"IN": "IN", "OUT": "OUT", "VSS": "VSS", "NOPE": "X"}
        cell.add(Mirror("nfet_01v8", w=1.0, l=0.5), "other_", nets)


def test_parse_reads_passive_lines():
    text = """.subckt cell A B VSS
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
.ends
"""
    _, devices = parse_netlist(text, "cell")
    assert devices == [("XC1", ("A", "B"), "sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0, 1.0, 1.0),
                       ("XR1", ("A", "B", "VSS"), "sky130_fd_pr__res_xhigh_po_0p35", 10.0, 1.0, 1.0)]
    with pytest.raises(ValueError, match="needs 2 nets"):
        parse_netlist(text.replace("XC1 A B", "XC1 A B VSS"), "cell")
    with pytest.raises(ValueError, match="parameters"):
        parse_netlist(text.replace("W=7 L=7 MF=1 m=1", "W=7 L=7 m=1"), "cell")
    with pytest.raises(ValueError, match="parameters"):
        parse_netlist(text.replace("L=10 mult=1 m=1", "L=10 MF=1 mult=1 m=1"), "cell")

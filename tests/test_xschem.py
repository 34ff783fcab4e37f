import pytest

from channel import dac4, fold_source
from netlists import parse_netlist, same, xschem_netlist
from reversebiascells.cells import CELLS
from reversebiascells.primitives import Mirror

COMMAND = "tests/test_xschem.py"


@pytest.mark.parametrize("cell, build", [
    ("mirror_1x4", CELLS["mirror_1x4"]),
    ("dac4", dac4),
    ("fold_source", fold_source),
    ("mirror_nf4", lambda: Mirror("nfet_01v8_lvt", w=1.0, l=0.5, ratio="1:2", nf=4)),
    ("pmos_pair", lambda: Mirror("pfet_01v8_lvt", w=1.0, l=0.35, ratio="1:1")),
])
def test_xschem_netlist_matches_spice(tmp_path, cell, build):
    obj = build()
    reference = tmp_path / "netlist" / f"{cell}.spice"
    obj.write_spice(reference, COMMAND)

    ports, devices = parse_netlist(xschem_netlist(obj, cell, tmp_path, COMMAND), cell)
    reference_ports, reference_devices = parse_netlist(reference.read_text(), cell)

    assert ports == reference_ports == list(obj.port_order)
    assert len(devices) == len(reference_devices)
    for device, expected in zip(devices, reference_devices):
        assert same(device, expected), f"{device} differs from {expected}"


def test_views_begin_with_command(tmp_path):
    CELLS["mirror_1x4"]().write_xschem(tmp_path / "mirror_1x4.sch", COMMAND)
    for suffix in (".sch", ".sym"):
        first = (tmp_path / f"mirror_1x4{suffix}").read_text().splitlines()[0]
        assert COMMAND in first


GOOD = """.subckt cell IN OUT VSS
XA1 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
"""


@pytest.mark.parametrize("text", [
    GOOD.replace("XA1 IN IN VSS VSS", "XA1 IN IN VSS"),
    GOOD.replace("W=2", "W=two"),
    GOOD.replace("W=2", "W=2 W=2"),
    GOOD.replace("nf=1 ", ""),
    GOOD.replace("ad=0.58 ", ""),
    GOOD.replace("ps=4.58", "ps=4.58 ps=4.58"),
    GOOD.replace("nrd=0.07", "nrd="),
    GOOD.replace(" mult=1", ""),
    GOOD.replace("XA1 IN IN VSS VSS", "+ XA1 IN IN VSS VSS"),
    GOOD.replace(".subckt cell IN OUT VSS\n", ""),
    GOOD.replace(".subckt cell", ".subckt other"),
    GOOD.replace(".ends\n", ""),
    GOOD.replace("XA1", "* A1 - nfet_01v8_lvt IS MISSING !!!!\n*XA1"),
    GOOD.replace("XA1", "MA1"),
])
def test_parse_refuses_broken_netlist(text):
    with pytest.raises(ValueError):
        parse_netlist(text, "cell")


def test_parse_reads_good_netlist():
    ports, devices = parse_netlist(GOOD + ".end\n", "cell")
    assert ports == ["IN", "OUT", "VSS"]
    assert devices == [("XA1", ("IN", "IN", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8_lvt",
                        2.0, 0.5, 1.0, 0.58, 0.58, 4.58, 4.58, 0.07, 0.07, 0.0, 0.0, 0.0, 1.0, 1.0)]

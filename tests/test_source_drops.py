import pytest

from channel import source_drops
from channel.source_drops import DropError, deck, judge, read_netlist, read_voltages, side_drops, simulate, sources
from reversebiascells.tools import ToolError

# One finger of A on 1 ohm and two fingers of B on 2 ohm each, all from a node 1 ohm above the port. With
# A at 0.55 mA and B at 1.1 mA a finger, that node sits at 2.75 mV, A's source at 3.30 mV and B's at 4.95 mV.
LADDER = """\
* a hand-made network
.subckt ladder D1 VSS
X0 NA.t1 D1.t1 VSS.t1 VSS.t9 sky130_fd_pr__nfet_01v8_lvt w=15 l=1.1
X1 VSS.t2 D1.t2 NB.t1 VSS.t9 sky130_fd_pr__nfet_01v8_lvt
+ w=15 l=1.1
X2 NB.t2 D1.t3 VSS.t3 VSS.t9 sky130_fd_pr__nfet_01v8_lvt w=15 l=1.1
X3 VSS.t4 VSS.t5 VSS.t6 VSS.t9 sky130_fd_pr__nfet_01v8_lvt w=15 l=1.1
R1 VSS VSS.n1 1
R2 VSS.n1 VSS.t1 1
R3 VSS.n1 VSS.t2 2
R4 VSS.t3 VSS.n1 2
R5 NB.t1 NB.t2 5
.ends
"""


def test_the_ladder_gives_the_hand_figures(tmp_path):
    devices, resistors = read_netlist(LADDER, "ladder")
    found = sources(devices, "ladder")
    assert found == {"A": ["VSS.t1"], "B": ["VSS.t2", "VSS.t3"]}
    drops = side_drops(found, simulate(tmp_path, deck(resistors, found, "tests/test_source_drops.py")))
    assert drops["A"] == pytest.approx(3.30, abs=1e-6)
    assert drops["B"] == pytest.approx(4.95, abs=1e-6)
    assert judge(drops)[0] == pytest.approx(1.65, abs=1e-6)


def test_the_deck_holds_the_rail_alone():
    devices, resistors = read_netlist(LADDER, "ladder")
    text = deck(resistors, sources(devices, "ladder"))
    assert "NB.t1" not in text and "Vport VSS 0 0" in text
    assert "IA1 0 VSS.t1 0.00055" in text and "IB2 0 VSS.t3 0.0011" in text


@pytest.mark.parametrize("drops, passes", [
    ({"A": 0.0, "B": 0.2999}, True), ({"A": 0.0, "B": 0.3}, False),
    ({"A": 0.2999, "B": 0.0}, True), ({"A": 0.3, "B": 0.0}, False),
])
def test_a_difference_just_past_the_limit_fails_in_either_order(drops, passes):
    difference, failure = judge(drops)
    assert difference == drops["B"] - drops["A"]
    assert (failure is None) == passes


@pytest.mark.parametrize("text, message", [
    ("Q1 VSS VSS.n1 1\n", "is not understood"),
    ("R1 VSS VSS.n1 one\n", "gives a resistor no value"),
    ("R1 VSS VSS.n1 0\n", "gives a resistor of 0 ohm"),
    ("R1 VSS VSS.n1 -2\n", "gives a resistor of -2 ohm"),
    ("R1 VSS VSS.n1 nan\n", "gives a resistor of nan ohm"),
    ("+ w=1\n", "continues no line"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(DropError, match=message):
        read_netlist(text, "garbled")


def test_a_side_without_fingers_fails():
    devices, _ = read_netlist(LADDER.replace("NA.t1", "NX.t1"), "ladder")
    with pytest.raises(DropError, match="no finger of side A"):
        sources(devices, "ladder")


def test_a_rail_that_misses_its_port_or_a_source_fails():
    devices, resistors = read_netlist(LADDER, "ladder")
    found = sources(devices, "ladder")
    with pytest.raises(DropError, match="does not reach its port"):
        deck([resistor for resistor in resistors if "VSS" not in resistor[:2]], found)
    with pytest.raises(DropError, match="source node VSS.t3 of side B is not in"):
        deck([resistor for resistor in resistors if "VSS.t3" not in resistor[:2]], found)


def test_missing_or_garbled_voltages_fail():
    found = {"A": ["VSS.t1"], "B": ["VSS.t2"]}
    with pytest.raises(DropError, match="no voltage at VSS.t2"):
        side_drops(found, read_voltages("v(vss.t1) = 1.0e-03\n"))
    with pytest.raises(DropError, match="not a number"):
        read_voltages("v(vss.t1) = one\n")
    with pytest.raises(DropError, match="as nan"):
        read_voltages("v(vss.t1) = nan\n")


def test_ngspice_missing_or_failing_fails(tmp_path, monkeypatch):
    devices, resistors = read_netlist(LADDER, "ladder")
    text = deck(resistors, sources(devices, "ladder"))
    with pytest.raises(ToolError, match="ngspice failed"):
        simulate(tmp_path, text.replace("Vport VSS 0 0", "Vport VSS 0 0\nR9 VSS.n1 nowhere"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="not on PATH"):
        simulate(tmp_path, text)


def test_a_missing_layout_fails(tmp_path, capsys):
    assert source_drops.main(["rx_output", "--root", str(tmp_path)]) == 1
    assert "source drops failed: rx_output: no layout at" in capsys.readouterr().out

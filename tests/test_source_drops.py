import os
import re
import sys
from pathlib import Path

import pytest

from channel import rx_channel, source_drops
from channel.source_drops import (DropError, Sink, bias_rows, channel_sinks, deck, gm_id_deck, judge, offset_bits,
                                  rail_deck, read_gm_id, read_netlist, read_voltages, reference_of, run_ngspice,
                                  side_drops, simulate, sink_sources, sources, unit_gm_id)
from drawn import draw_alone
from reversebiascells.tools import ToolError

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import drop_layouts  # noqa: E402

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
    assert "IA_1 0 VSS.t1 0.00055" in text and "IB_2 0 VSS.t3 0.0011" in text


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
    ("X1 a b c d sky130_fd_pr__nfet_01v8 w=8 l=1 stray\n", "is not understood"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 w==8 l=1\n", "is not understood"),
    ("X1 sky130_fd_pr__nfet_01v8 w=8 l=1\n", "is not understood"),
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
    with pytest.raises(DropError, match="source node VSS.t3 of B is not in"):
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


def test_the_extraction_keeps_the_wire_between_a_blocks_pin_and_the_label(tmp_path):
    """Two drawings differ only in the length of a metal 2 strip 0.4 um wide, 10 and 30 um, from the device's VSS
    pin to the label of VSS, so 1 mA sunk at its source drops 6.25 mV more in the longer, on 50 squares of 0.125
    ohm (RPERSQ of met2 in the nominal tech LEF of sky130_fd_sc_hd). The device's cell labels its pin VSS too, and
    a flat cell that kept that label would join the pin to the label's node and lose the strip."""
    drops = {}
    for length in (10000, 30000):
        folder = tmp_path / str(length)
        gds, _ = draw_alone(drop_layouts.source_strip("strip", length), "strip", folder)
        netlist = source_drops.extract("strip", gds, folder / "drops")
        devices, resistors = read_netlist(netlist.read_text(), netlist)
        sink = Sink("XM", "D", "G", **drop_layouts.FINGER, fingers=1, ua=1000)
        found = sink_sources(devices, [sink], netlist)
        deck_text = rail_deck(resistors, {"XM": (found["XM"], 1e-3)}, drop_layouts.COMMAND)
        drops[length] = side_drops(found, simulate(folder / "deck", deck_text))["XM"]
    print(f"\n1 mA at the source: {drops[10000]:.4f} mV on 10 um of strip, {drops[30000]:.4f} mV on 30 um")
    assert drops[30000] - drops[10000] == pytest.approx(6.25, rel=0.1)


def test_a_missing_layout_fails(tmp_path, capsys):
    assert source_drops.main(["rx_output", "--root", str(tmp_path)]) == 1
    assert "source drops failed: rx_output: no layout at" in capsys.readouterr().out


# the bias devices

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"

# XMREF's finger sits 4 ohm and XMTAIL's two fingers 3 ohm each above a node 0.1 ohm above the port, which also
# feeds the output mirror's A finger through 1 ohm, while XMNB's finger hangs 0.5 ohm from the port itself. With
# XMREF at 25 uA, XMTAIL at 50 uA a finger, XMNB at 75 uA and A at 1 mA, the node sits at 0.1125 mV, XMREF's
# source at 0.2125 mV, XMTAIL's at 0.2625 mV, XMNB's at 0.0375 mV and A's at 1.1125 mV. X4 is on TAIL at half
# the width and is no finger of XMTAIL.
BIAS_LADDER = """\
* a hand-made network of bias sinks
.subckt bias_ladder IREF TAIL PB D1 NA VSS
X0 IREF.t1 IREF.t2 VSS.t1 VSS.t9 sky130_fd_pr__nfet_01v8 ad=1 pd=2 w=8 l=1
X1 TAIL.t1 IREF.t3 VSS.t2 VSS.t9 sky130_fd_pr__nfet_01v8 w=8 l=1
X2 VSS.t3 IREF.t4 TAIL.t2 VSS.t9 sky130_fd_pr__nfet_01v8
+ w=8 l=1
X3 PB.t1 IREF.t5 VSS.t4 VSS.t9 sky130_fd_pr__nfet_01v8 w=8 l=1
X4 TAIL.t3 IREF.t6 VSS.t5 VSS.t9 sky130_fd_pr__nfet_01v8 w=4 l=1
X5 NA.t1 D1.t1 VSS.t6 VSS.t9 sky130_fd_pr__nfet_01v8_lvt w=15 l=1.1
X6 VSS.t7 VSS.t8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
R1 VSS VSS.n1 0.1
R2 VSS.n1 VSS.t1 4
R3 VSS.n1 VSS.t2 3
R4 VSS.t3 VSS.n1 3
R5 VSS VSS.t4 0.5
R6 VSS.n1 VSS.t6 1
R7 VSS.t5 VSS.n1 1
R8 TAIL.t1 TAIL.t2 5
.ends
"""

REFERENCE = Sink("XMREF", "IREF", "IREF", NFET, 8, 1, 1, 25, True)
TAIL = Sink("XMTAIL", "TAIL", "IREF", NFET, 8, 1, 2, 100, True)
BIAS = Sink("XMNB", "PB", "IREF", NFET, 8, 1, 1, 75, True)
SIDE_A = Sink("om_A", "NA", "D1", LVT, 15, 1.1, 1, 1000)
LADDER_SINKS = [REFERENCE, TAIL, BIAS, SIDE_A]


def ladder_rows(tmp_path, gm_id=16.0):
    devices, resistors = read_netlist(BIAS_LADDER, "ladder")
    found = sink_sources(devices, LADDER_SINKS, "ladder")
    loads = {sink.name: (found[sink.name], sink.ua / 1e6) for sink in LADDER_SINKS}
    voltages = simulate(tmp_path, rail_deck(resistors, loads, "tests/test_source_drops.py"))
    return found, {row.name: row for row in bias_rows(LADDER_SINKS[:3], found, voltages, gm_id)}, voltages


def test_the_bias_ladder_gives_the_hand_figures(tmp_path):
    found, rows, voltages = ladder_rows(tmp_path)
    assert found == {"XMREF": ["VSS.t1"], "XMTAIL": ["VSS.t2", "VSS.t3"], "XMNB": ["VSS.t4"], "om_A": ["VSS.t6"]}
    assert list(rows) == ["XMREF", "XMTAIL", "XMNB"]
    assert side_drops({"om_A": ["VSS.t6"]}, voltages)["om_A"] == pytest.approx(1.1125, abs=1e-9)
    for name, drop in (("XMREF", 0.2125), ("XMTAIL", 0.2625), ("XMNB", 0.0375)):
        assert rows[name].drop_mv == pytest.approx(drop, abs=1e-9)

    # XMTAIL's source lies above XMREF's and XMNB's below it, so one loses current and the other gains
    assert rows["XMTAIL"].from_reference_mv == pytest.approx(0.05, abs=1e-9)
    assert rows["XMTAIL"].error_pct == pytest.approx(-16 * 0.05e-3 * 100, abs=1e-9)
    assert rows["XMNB"].from_reference_mv == pytest.approx(-0.175, abs=1e-9)
    assert rows["XMNB"].error_pct == pytest.approx(16 * 0.175e-3 * 100, abs=1e-9)
    assert rows["XMREF"].from_reference_mv == 0 and rows["XMREF"].error_pct == 0


@pytest.mark.parametrize("reference_v, other_v, difference, error", [
    (1.0e-3, 1.5e-3, 0.5, -0.8), (1.5e-3, 1.0e-3, -0.5, 0.8),
])
def test_a_source_above_or_below_the_reference_gives_the_difference_in_either_order(reference_v, other_v,
                                                                                    difference, error):
    sinks = [Sink("XMNB", "PB", "IREF", NFET, 8, 1, 1, 25, True), REFERENCE]
    found = {"XMNB": ["VSS.t2"], "XMREF": ["VSS.t1"]}
    rows = bias_rows(sinks, found, {"vss.t1": reference_v, "vss.t2": other_v}, 16.0)
    assert [row.name for row in rows] == ["XMREF", "XMNB"]
    assert rows[1].from_reference_mv == pytest.approx(difference, abs=1e-12)
    assert rows[1].error_pct == pytest.approx(error, abs=1e-12)


def test_the_offset_sink_takes_a_row_of_its_conducting_units_and_other_devices_no_error():
    sinks = [REFERENCE,
             Sink("off_bit1", "off_U1", "IREF", NFET, 8, 1, 2, 50, True),
             Sink("off_bit0", "off_U0", "IREF", NFET, 8, 1, 1, 25, True),
             Sink("off_bit2", "off_U2", "IREF", NFET, 8, 1, 4, 0.0, True),
             Sink("XMRS", "RSW", "VDD", LVT, 5, 0.15, 1, 25)]
    found = {"XMREF": ["VSS.t1"], "off_bit1": ["VSS.t2", "VSS.t3"], "off_bit0": ["VSS.t4"],
             "off_bit2": ["VSS.t5"] * 4, "XMRS": ["VSS.t6"]}
    voltages = {"vss.t1": 1.0e-3, "vss.t2": 1.6e-3, "vss.t3": 2.0e-3, "vss.t4": 1.3e-3, "vss.t6": 3.0e-3}
    rows = bias_rows(sinks, found, voltages, 10.0, "off_")
    assert [row.name for row in rows] == ["XMREF", "off_", "off_bit0", "off_bit1", "XMRS"]
    part = rows[1]
    assert (part.fingers, part.ua) == (3, 75)
    assert part.drop_mv == pytest.approx((1.6 + 2.0 + 1.3) / 3, abs=1e-12)
    assert part.error_pct == pytest.approx(-10 * (part.drop_mv - 1.0) / 10, abs=1e-12)
    assert rows[3].drop_mv == pytest.approx(1.8, abs=1e-12)
    assert rows[4].from_reference_mv == pytest.approx(2.0, abs=1e-12) and rows[4].error_pct is None


def test_a_missing_reference_or_a_part_without_current_fails():
    found = {"XMNB": ["VSS.t2"], "off_bit0": ["VSS.t3"]}
    voltages = {"vss.t2": 1e-3, "vss.t3": 1e-3}
    with pytest.raises(DropError, match="XMREF is not among"):
        bias_rows([BIAS], found, voltages, 16.0)
    sinks = [REFERENCE, Sink("off_bit0", "off_U0", "IREF", NFET, 8, 1, 1, 0.0, True)]
    with pytest.raises(DropError, match="no unit of off_ carries current"):
        bias_rows(sinks, {"XMREF": ["VSS.t1"], **found}, {"vss.t1": 1e-3, **voltages}, 16.0, "off_")


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"X2 .*\n\+ .*\n", "", text), r"found 1 of 2 fingers of XMTAIL \(sky130_fd_pr__nfet_01v8 "
                                                         r"8/1, drain TAIL, gate IREF\)"),
    (lambda text: text.replace("X0 IREF.t1 IREF.t2", "X0 IREF.t1 PB.t2"), "found 0 of 1 fingers of XMREF"),
    (lambda text: text.replace("w=15 l=1.1", "w=15 l=1"), "found 0 of 1 fingers of om_A"),
    (lambda text: text.replace("w=4 l=1", "w=8 l=1"), "found 3 of 2 fingers of XMTAIL"),
    (lambda text: text.replace("X1 TAIL.t1 IREF.t3 VSS.t2 VSS.t9 sky130_fd_pr__nfet_01v8 w=8",
                               "X1 TAIL.t1 IREF.t3 VSS.t2 VSS.t9 sky130_fd_pr__nfet_01v8 w=eight"),
     "device X1 gives no W and L"),
    (lambda text: text.replace("X3 PB.t1 IREF.t5 VSS.t4 VSS.t9 sky130_fd_pr__nfet_01v8 w=8 l=1",
                               "X3 PB.t1 IREF.t5 VSS.t4 VSS.t9 sky130_fd_pr__nfet_01v8 l=1"),
     "device X3 gives no W and L"),
])
def test_a_missing_extra_or_garbled_finger_fails(edit, message):
    text = edit(BIAS_LADDER)
    assert text != BIAS_LADDER
    devices, _ = read_netlist(text, "ladder")
    with pytest.raises(DropError, match=message):
        sink_sources(devices, LADDER_SINKS, "ladder")


def test_two_sinks_that_cannot_be_told_apart_fail():
    devices, _ = read_netlist(BIAS_LADDER, "ladder")
    twin = Sink("XMTWIN", "TAIL", "IREF", NFET, 8, 1, 2, 100, True)
    with pytest.raises(DropError, match="XMTAIL and XMTWIN have one drain, gate and finger"):
        sink_sources(devices, [*LADDER_SINKS, twin], "ladder")


@pytest.mark.parametrize("code, bits", [("1111", {0, 1, 2, 3}), ("0110", {1, 2}), ("0001", {0}), ("1000", {3}),
                                        ("0000", set())])
def test_an_offset_code_is_read_from_x3_to_x0(code, bits):
    assert offset_bits(code) == bits


@pytest.mark.parametrize("code", ["111", "01100", "11x1", 1111, ""])
def test_a_garbled_offset_code_fails(code):
    with pytest.raises(DropError, match="is not four bits"):
        offset_bits(code)


def test_the_channel_sinks_follow_its_devices_and_code():
    obj = rx_channel()
    for code, off, bias_ua in (("1111", {"off_bit0": 25, "off_bit1": 50, "off_bit2": 100, "off_bit3": 200}, 1037.5),
                               ("0110", {"off_bit0": 0, "off_bit1": 50, "off_bit2": 100, "off_bit3": 0}, 812.5)):
        sinks = {sink.name: sink for sink in channel_sinks(obj, code)}
        assert {name: (sink.fingers, sink.ua) for name, sink in sinks.items()} == {
            "XMREF": (2, 25), "XMIB": (28, 350), "XMTAIL": (4, 50), "XMNB": (2, 25), "XMNF": (5, 62.5),
            "XMNC": (2, 25), "XMRS": (1, 25), "XMCU": (1, 100), "om_A": (8, 550), "om_B": (32, 2200),
            **{name: (2 << int(name[-1]), ua) for name, ua in off.items()}}
        assert sum(sink.ua for name, sink in sinks.items() if not name.startswith("om_")) == bias_ua
        assert {name for name, sink in sinks.items() if not sink.copy} == {"XMRS", "XMCU", "om_A", "om_B"}
        assert (sinks["XMIB"].drain, sinks["XMIB"].gate, sinks["XMIB"].model) == ("IN", "IREF", NFET)
        assert (sinks["off_bit3"].drain, sinks["om_B"].drain, sinks["XMCU"].gate) == ("off_U3", "NB", "VBC")


def test_a_bias_device_of_no_known_current_fails(monkeypatch):
    monkeypatch.setattr(source_drops, "OTHER_UA", {"XMRS": 25})
    with pytest.raises(DropError, match="no current is known for XMCU, drain NRC and gate VBC"):
        channel_sinks(rx_channel(), "1111")


# gm/Id of the bias unit

def test_the_gm_id_deck_runs_the_unit_as_a_diode_at_tt_20_c_and_1v2():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    text = gm_id_deck(reference_of(rx_channel()), pdk_root)
    assert f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 20\n" in text
    assert "Vdd VDD 0 1.2\nIref VDD IREF 25u\nXMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 " in text
    assert "let gm_id = @m.xmref.msky130_fd_pr__nfet_01v8[gm] / @m.xmref.msky130_fd_pr__nfet_01v8[id]" in text


def test_the_unit_gm_id_agrees_with_the_diode_slope(tmp_path):
    # A diode's slope dI/dV is gm + gds, and gds of the 8/1 finger is about 0.6 % of gm at 25 uA.
    text = gm_id_deck(reference_of(rx_channel()), os.environ["PDK_ROOT"])
    slope = ["alter iref dc = 25.125e-6", "op", "alter iref dc = 24.875e-6", "op",
             "let slope = 0.01 / (op2.v(iref) - op3.v(iref))", "print slope"]
    text = text.replace(".endc", "\n".join([*slope, ".endc"]))
    output = run_ngspice(tmp_path, "gm_id", text, "set num_threads=1\nset ngbehavior=hsa\nset numdgt=12\n")
    gm_id = read_gm_id(output)
    diode = float(re.search(r"(?m)^slope = (\S+)$", output)[1])
    print(f"\ngm/Id {gm_id:.4f} /V, diode slope over Id {diode:.4f} /V")
    assert 10 < gm_id < 25
    assert diode == pytest.approx(gm_id, rel=0.01)


@pytest.mark.parametrize("output, message", [
    ("", "printed gm_id 0 times"),
    ("gm_id = 1.5e+01\ngm_id = 1.5e+01\n", "printed gm_id 2 times"),
    ("gm_id = fifteen\n", "not a number"),
    ("gm_id = nan\n", "as nan"),
    ("gm_id = -1.5e+01\n", r"as -1\.5e\+01"),
    ("gm_id = 0\n", "as 0"),
])
def test_a_missing_or_garbled_gm_id_fails(output, message):
    with pytest.raises(DropError, match=message):
        read_gm_id(output)


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    obj = rx_channel()
    with pytest.raises(DropError, match="model library .* is not there"):
        gm_id_deck(reference_of(obj), tmp_path / "nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DropError, match="PDK_ROOT is not set"):
        unit_gm_id(obj, tmp_path)


def test_the_bias_table_is_printed_without_a_verdict(capsys):
    rows = bias_rows([REFERENCE, Sink("XMCU", "NRC", "VBC", LVT, 5.4, 1.1, 1, 100)],
                     {"XMREF": ["VSS.t1"], "XMCU": ["VSS.t2"]}, {"vss.t1": 1e-3, "vss.t2": 3e-3}, 15.0)
    source_drops.print_bias({"1111": rows}, {"1111": {"om_B": 4.1, "om_A": 4.0}}, 15.0)
    out = capsys.readouterr().out
    assert "gm_id_per_v = 15.0000 (one bias unit at 25 uA, tt, 20 C, 1.2 V)" in out
    assert re.search(r"(?m)^XMREF +1 +25\.0 +1\.0000 +\+0\.0000 +\+0\.000$", out)
    assert re.search(r"(?m)^XMCU +1 +100\.0 +3\.0000 +\+2\.0000$", out)
    assert "output mirror: om_B 4.1000 mV, om_A 4.0000 mV" in out
    assert not re.search(r"(?i)pass|fail|limit", out)


def test_a_missing_layout_fails_the_bias_drops(tmp_path, capsys):
    assert source_drops.main(["--bias", "--root", str(tmp_path)]) == 1
    assert "source drops failed: rx_channel: no layout at" in capsys.readouterr().out

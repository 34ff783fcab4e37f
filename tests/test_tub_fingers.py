import shutil
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from reversebiascells import layout
from reversebiascells.geometry import Geometry, Placed, unit

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import tub_m1  # noqa: E402
import tub_pair  # noqa: E402
from ntap_layouts import drc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_tub_fingers"

MATCH = "Circuits match uniquely."


@pytest.fixture(scope="module")
def drawn():
    shutil.rmtree(ROOT, ignore_errors=True)
    return tub_m1.draw(ROOT / "draw")


@pytest.fixture(scope="module")
def extracted(drawn):
    return tub_pair.extract(drawn, ROOT / "extract", cell=tub_m1.CELL)


def test_input_device_in_its_tub_has_no_drc_errors_under_full_rules(drawn):
    assert drc(tub_m1.CELL, drawn, ROOT / "drc") == (0, [])


def test_input_device_extracts_as_sixteen_fingers_on_its_nets(extracted):
    devices = [line.split() for line in extracted.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 16
    for fields in devices:
        drain, gate, source, body, model = fields[1:6]
        sizes = dict(field.split("=") for field in fields[6:])
        assert model == "sky130_fd_pr__nfet_01v8_lvt" and gate == "G1" and body == "IN"
        assert {drain, source} == {"D1", "IN"}
        assert (float(sizes["w"]), float(sizes["l"])) == (10, 0.15)


def test_input_device_matches_its_netlist(extracted):
    reference = tub_m1.reference(ROOT / "reference", "IN")
    assert tub_pair.lvs(extracted, reference, ROOT / "lvs_IN", cell=tub_m1.CELL) == MATCH


def test_input_device_fails_lvs_with_the_body_on_vss(extracted):
    reference = tub_m1.reference(ROOT / "reference", "VSS")
    assert tub_pair.lvs(extracted, reference, ROOT / "lvs_VSS", cell=tub_m1.CELL) != MATCH


def fingers(l, nf=2, device="nfet_01v8_lvt"):
    return unit(device, w=10, l=l, nf=nf)


@pytest.mark.parametrize("l, nf, expected", [
    (0.25, 2, True),
    (0.26, 2, False),
    (0.15, 1, False),
    (0.15, 16, True),
], ids=["just under min_allc", "at min_allc", "one finger", "input device"])
def test_gate_contacts_are_staggered_below_min_allc_with_several_fingers(l, nf, expected):
    assert layout.staggered(fingers(l, nf)) is expected


def test_interleaved_shape_puts_the_first_finger_contact_at_the_bottom():
    shape = layout.interleaved_shape(fingers(0.15, 16))
    assert shape.bottom_gates == shape.gates[0::2] and shape.top_gates == shape.gates[1::2]
    assert len(shape.bottom_gates) == len(shape.top_gates) == 8

    # the generator's cell box for 16 fingers of 10/0.15 um is 7.97 by 10.88 um
    assert (shape.half_x, shape.half_y, shape.gate_y) == (3985, 5440, 5275)
    assert shape.stripes[0] == -3840 and shape.stripes[1] - shape.stripes[0] == 480


@pytest.mark.parametrize("l, pitch", [(0.18, 480), (0.19, 480), (0.2, 490)],
                         ids=["just under min_effl", "just over min_effl", "longer"])
def test_interleaved_pitch_takes_the_min_effl_gate_below_it(l, pitch):
    stripes = layout.interleaved_shape(fingers(l)).stripes
    assert stripes[1] - stripes[0] == pitch


def test_unit_shape_gives_both_contacts_where_fingers_are_not_staggered():
    shape = layout.unit_shape(fingers(0.26, 4))
    assert shape.top_gates == shape.bottom_gates == shape.gates


def test_unit_shape_and_route_row_refuse_staggered_contacts():
    with pytest.raises(ValueError, match="needs staggered gate contacts"):
        layout.unit_shape(fingers(0.25))
    placed = Placed("M1", fingers(0.15, 16), "A", 0, 0, 0, 0, drain="D1", gate="G1", source="IN", body="IN")
    with pytest.raises(ValueError, match="needs staggered gate contacts"):
        layout.route_row(Geometry(units=[placed]), "IN")


def test_interleaved_shape_refuses_contacts_at_both_ends():
    with pytest.raises(ValueError, match="has a gate contact at both ends"):
        layout.interleaved_shape(fingers(0.26))


@pytest.mark.parametrize("changes, message", [
    ({"source": "S"}, "only a source on IN is routed"),
    ({"drain": "G1"}, "must be three nets"),
    ({"unit": fingers(0.26, 16)}, "has no staggered gate contacts"),
], ids=["source off the rail", "drain on the gate", "not staggered"])
def test_route_interleaved_refuses_what_it_does_not_strap(changes, message):
    placed = Placed("M1", fingers(0.15, 16), "A", 0, 0, 0, 0, drain="D1", gate="G1", source="IN", body="IN")
    with pytest.raises(ValueError, match=message):
        layout.route_interleaved(replace(placed, **changes), "IN")


def test_route_interleaved_joins_both_gate_bars_right_of_the_unit():
    placed = Placed("M1", fingers(0.15, 16), "A", 0, 0, 0, 0, drain="D1", gate="G1", source="IN", body="IN")
    drawing = layout.route_interleaved(placed, "IN")
    shape = layout.interleaved_shape(placed.unit)
    bars = [rect for rect in drawing.rects if rect[0] == "m1" and rect[4] - rect[2] == 2 * layout.GATE_PAD_HALF]
    assert sorted(rect[2] for rect in bars) == [-5390, 5160]
    right = drawing.extent[2]
    assert all(rect[3] == right for rect in bars) and right > shape.half_x
    link = ("m1", right - layout.BUS, -5390, right, 5390)
    assert link in drawing.rects
    assert drawing.buses["G1"][1:] == (5160, right, 5390)

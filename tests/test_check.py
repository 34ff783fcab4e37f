import shutil
import sys
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from channel import CELLS, dac4
from reversebiascells import GuardRing, Mirror
from reversebiascells import check as layout_check
from reversebiascells.__main__ import main
from reversebiascells.cells import mirror_1x4
from reversebiascells.check import check_cell, read_gds
from reversebiascells.extracted import Device, devices

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import check_layouts  # noqa: E402

# metal 1 labels in Magic's sky130 GDS output
MET1_LABEL = (68, 5)

# each case takes two Magic runs, one to draw and one to extract, of about a second each for mirror_1x4
# and up to two for dac4; three run at once
WORKERS = 3


ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_check"


@pytest.fixture(scope="module")
def drawn():
    """Every case drawn and checked once against its clean object, mirror_1x4 or dac4."""
    shutil.rmtree(ROOT, ignore_errors=True)
    root = ROOT

    def run(cell):
        check_layouts.draw(cell, root)
        return cell, check_cell(check_layouts.reference(cell), cell, root)

    with ThreadPoolExecutor(WORKERS) as pool:
        return root, dict(pool.map(run, check_layouts.CASES))


@pytest.fixture(scope="module")
def root(drawn):
    return drawn[0]


@pytest.fixture(scope="module")
def found(drawn):
    return drawn[1]


def starting(messages, words):
    return [message for message in messages if message.startswith(words)]


def test_every_failure_names_the_cell(found):
    for cell, messages in found.items():
        for message in messages:
            assert f": {cell}" in message, message


def test_centred_mirror_passes(found):
    assert found["centred"] == []


def test_centroids_under_one_grid_step_apart_pass(found):
    # XB2 moved 15 nm puts the B centroid 3.75 nm from A's
    assert found["b_under_limit"] == []


@pytest.mark.parametrize("cell, x, y", [("b_at_limit", "+5.00", "+0.00"), ("b_at_limit_y", "+0.00", "+5.00")])
def test_centroids_one_grid_step_apart_fail(found, cell, x, y):
    # the moved unit drags the centre of all devices 20/7 nm along, so each group lies under 5 nm from it
    assert found[cell] == [f"not centroid-symmetric: {cell} A B (centroid of B {x} nm in x, {y} nm in y from A)"]


@pytest.mark.parametrize("cell, x", [("a_further", "-5.00"), ("b_further", "+5.00")])
def test_unequal_group_offsets_fail_in_either_order(found, cell, x):
    assert found[cell] == [f"not centroid-symmetric: {cell} A B (centroid of B {x} nm in x, +0.00 nm in y from A)"]


def placed_device(group, x, y=0, width=2000):
    nets = {"A": ("IN", "IN"), "B": ("OUT", "IN"), "C": ("MID", "IN")}
    drain, gate = nets[group]
    return Device("nfet", x, y, width, 500, gate, (drain, "VSS"), "VSS")


GROUPS = {("IN", frozenset(("IN", "VSS"))): "A", ("IN", frozenset(("OUT", "VSS"))): "B",
          ("IN", frozenset(("MID", "VSS"))): "C"}


def test_every_pair_of_three_groups_is_judged():
    # A at 0, B at +4, C at -4: A and B, A and C pass, B and C lie 8 nm apart
    array = [placed_device("A", 0), placed_device("B", 4), placed_device("C", -4)]
    assert layout_check.symmetry("three", array, GROUPS, ["A", "B", "C"]) == [
        "not centroid-symmetric: three B C (centroid of C -8.00 nm in x, +0.00 nm in y from B)"]


def test_centroids_are_weighted_by_width():
    # B's wide unit at +1 and narrow unit at +10 give (3 * 1 + 1 * 10) / 4 = 3.25 nm; unweighted it would be 5.5
    array = [placed_device("A", 0), placed_device("B", 1, width=3000), placed_device("B", 10, width=1000)]
    assert layout_check.symmetry("weighted", array, GROUPS, ["A", "B"]) == []
    array[2] = placed_device("B", 17, width=1000)
    assert layout_check.symmetry("weighted", array, GROUPS, ["A", "B"]) == [
        "not centroid-symmetric: weighted A B (centroid of B +5.00 nm in x, +0.00 nm in y from A)"]


def test_group_without_devices_is_missing():
    array = [placed_device("A", 0), placed_device("B", 0)]
    assert layout_check.symmetry("partial", array, GROUPS, ["A", "B", "C"]) == ["group missing: partial C"]


@pytest.mark.parametrize("cell, side", [("no_left_dummy", "left"), ("no_right_dummy", "right")])
def test_missing_dummy_fails_on_its_row_and_end(found, cell, side):
    assert starting(found[cell], "dummy missing") == [
        f"dummy missing: {cell} row 1 ({side} end holds 0 of 1 dummy devices on VSS)"]


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_cut_in_one_layer_fails_on_that_layer(found, layer):
    cell = f"cut_{layer}"
    assert found[cell] == [f"ring open: {cell} ring on {layer} (1 polygon with 0 holes, not one with one hole)"]


def test_ring_beside_the_units_fails_on_every_layer(found):
    outside = "7 devices outside its hole, the bottom-left one at -4740, 0 nm"
    assert starting(found["ring_aside"], "ring open") == [
        f"ring open: ring_aside ring on {layer} ({outside})" for layer in ("tap", "li1", "met1")]


def test_rows_are_numbered_from_the_bottom():
    def device(x, y, dummy):
        gate, drain = ("VSS", "VSS") if dummy else ("IN", "OUT")
        return Device("nfet", x, y, 2000, 500, gate, (drain, "VSS"), "VSS")

    lower = [device(x, 0, dummy) for x, dummy in ((0, True), (1580, False), (3160, True))]
    upper = [device(x, 8000, dummy) for x, dummy in ((0, False), (1580, False), (3160, True))]
    assert layout_check.dummies("rows", upper + lower, mirror_1x4()) == [
        "dummy missing: rows row 2 (left end holds 0 of 1 dummy devices on VSS)"]


def test_expected_ring_or_groups_not_found_fail(root):
    obj = mirror_1x4()
    GuardRing(around=[obj], name="outer")
    assert check_cell(obj, "centred", root) == ["ring missing: centred outer (no cell centred_outer in the GDS)"]

    # a mirror under cascodes has its groups on DA and DB, which the clean mirror does not have
    obj = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4", dummies=1, diode=False)
    assert check_cell(obj, "centred", root) == ["group missing: centred A", "group missing: centred B"]


def test_object_without_matched_group_fails(root):
    obj = mirror_1x4()
    obj.geometry.units = [placed for placed in obj.geometry.units if placed.is_dummy]
    assert "nothing to judge: centred (the object has no matched group)" in check_cell(obj, "centred", root)


def test_missing_gds_fails(tmp_path):
    found = check_cell(mirror_1x4(), "ghost", tmp_path)
    assert len(found) == 1 and found[0].startswith("layout unreadable: ghost (no layout at ")


def test_empty_gds_fails(tmp_path):
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    (folder / "blank.gds").write_bytes(b"")
    found = check_cell(mirror_1x4(), "blank", tmp_path)
    assert len(found) == 1 and found[0].startswith("layout unreadable: blank (no layout at ")

    # a readable library whose top cell holds nothing, then the same library under another name
    layout = db.Layout()
    layout.create_cell("hollow")
    layout.write(str(folder / "hollow.gds"))
    assert check_cell(mirror_1x4(), "hollow", tmp_path) == [
        "layout unreadable: hollow (Magic wrote no hollow_flat.ext)"]
    layout.write(str(folder / "renamed.gds"))
    assert check_cell(mirror_1x4(), "renamed", tmp_path) == [
        f"layout unreadable: renamed ({folder / 'renamed.gds'} holds no cell renamed)"]


@pytest.mark.parametrize("text", [b"\xff\xfe\x00 not text", b"scale 1000 1 500000\ndevice msubckt nfet 0 0\n"],
                         ids=["binary", "short device line"])
def test_unreadable_ext_fails(root, monkeypatch, tmp_path, text):
    def unreadable(cell, gds, folder, pdk_root=None):
        ext = tmp_path / f"{cell}_flat.ext"
        ext.write_bytes(text)
        return ext

    monkeypatch.setattr(layout_check, "extract", unreadable)
    found = check_cell(mirror_1x4(), "centred", root)
    assert len(found) == 1 and found[0].startswith("layout unreadable: centred (")


def test_magic_missing_or_failing_fails(root, monkeypatch, tmp_path):
    obj = mirror_1x4()
    monkeypatch.setenv("PATH", str(tmp_path))
    assert check_cell(obj, "centred", root) == ["layout unreadable: centred (magic is not on PATH)"]

    # a stand-in for Magic that stops with a parse error
    stand_in = tmp_path / "magic"
    stand_in.write_text("#!/bin/sh\necho 'Error parsing GDS file'\nexit 1\n")
    stand_in.chmod(0o755)
    found = check_cell(obj, "centred", root)
    assert len(found) == 1 and found[0].startswith("layout unreadable: centred (magic failed on ")


def test_dac4_passes(found):
    assert found["dac4_centred"] == []


@pytest.mark.parametrize("cell, x", [("dac4_bit0_right", "-5.00"), ("dac4_bit0_left", "+5.00")])
def test_dac4_bit0_moved_one_grid_step_fails(found, cell, x):
    # each pair is measured from its lower bit, so bit 0 moved right puts every other bit 5 nm to its left
    assert found[cell] == [
        f"not centroid-symmetric: {cell} bit0 bit{bit} (centroid of bit{bit} {x} nm in x, +0.00 nm in y from bit0)"
        for bit in (1, 2, 3)]


def test_dac4_bit3_unit_moved_one_grid_step_passes(found):
    # one of eight units moved 5 nm puts the bit 3 centroid 0.625 nm off
    assert found["dac4_bit3_right"] == []


def test_dac4_missing_dummy_fails_and_the_switch_row_needs_none(found):
    # the switches sit in the array's row, right of XD2, and are not counted as its right end
    assert found["dac4_no_right_dummy"] == [
        "dummy missing: dac4_no_right_dummy row 1 (right end holds 0 of 2 dummy devices on VSS)"]


def test_dac4_labels_are_on_metal_1(root):
    layout = read_gds("dac4_centred", root / "build" / "gds" / "dac4_centred.gds")
    top = layout.cell("dac4_centred")
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    assert labels == {name: MET1_LABEL for name in
                      ("IN", "BIAS", "X0", "X1", "X2", "X3", "VSS", "U0", "U1", "U2", "U3")}


def test_dac4_ring_judges_the_switches(root, monkeypatch):
    judged = []

    def recording(cell, layout, ring, array):
        judged.extend(array)
        return []

    monkeypatch.setattr(layout_check, "ring_failures", recording)
    assert check_cell(dac4(), "dac4_centred", root) == []
    gates = sorted(device.gate for device in judged)
    assert gates == sorted(["BIAS"] * 30 + ["VSS"] * 4 + [f"X{bit}" for bit in range(4) for _ in range(2 ** bit)])


def test_ring_that_leaves_out_a_switch_fails(root):
    obj = dac4()
    cell = "dac4_centred"
    found = devices(root / "build" / "check" / cell / f"{cell}_flat.ext")
    layout = read_gds(cell, root / "build" / "gds" / f"{cell}.gds")
    ring = obj.geometry.rings[0]
    assert layout_check.ring_failures(cell, layout, ring, found) == []

    # the last switch as it would lie one unit pitch past the ring's right side
    last = max(found, key=lambda device: device.x_nm)
    outside = replace(last, x_nm=ring.inner_nm[2] + ring.band_nm + 1230)
    assert layout_check.ring_failures(cell, layout, ring, [*found, outside]) == [
        f"ring open: {cell} ring on {layer} (1 device outside its hole, the bottom-left one at "
        f"{outside.x_nm:.0f}, 0 nm)" for layer in ("tap", "li1", "met1")]


def test_check_without_names_judges_every_drawn_cell(monkeypatch, capsys):
    judged = []
    monkeypatch.setattr(layout_check, "check_cell", lambda obj, name, root: judged.append(name) or [])
    assert main(CELLS, "python -m channel", ["check"]) == 0
    assert judged == ["dac4"]

    # the channel's composite is not drawn, so a set of it alone has nothing to check
    assert main({"rx_channel": CELLS["rx_channel"]}, "python -m channel", ["check"]) == 1
    assert "nothing to check" in capsys.readouterr().err

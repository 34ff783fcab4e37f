import shutil
import sys
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from channel import CELLS, capbank3, dac4
from reversebiascells import Composite, GuardRing, Mirror, unit
from reversebiascells import check as layout_check
from reversebiascells.__main__ import main
from reversebiascells.cells import mirror_1x4
from reversebiascells.check import check_cell, read_gds
from reversebiascells.extracted import Device, ExtractionError, devices

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import check_layouts  # noqa: E402

# metal 1 labels in Magic's sky130 GDS output
MET1_LABEL = (68, 5)

# each case takes two Magic runs, one to draw and one to extract, of about a second each for mirror_1x4
# and up to two for dac4 and capbank3; three run at once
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


@pytest.mark.parametrize("cell, x, y", [("b_one_step", "+1.250", "+0.000"), ("b_one_step_y", "+0.000", "+1.250")])
def test_one_unit_of_the_largest_group_moved_one_grid_step_fails(found, cell, x, y):
    # XB2 moved 5 nm puts the B centroid 1.25 nm from A's, which the exact comparison does not pass
    assert found[cell] == [f"not centroid-symmetric: {cell} A B (centroid of B {x} nm in x, {y} nm in y from A)"]


@pytest.mark.parametrize("cell, x", [("a_further", "-5.000"), ("b_further", "+5.000")])
def test_unequal_group_offsets_fail_in_either_order(found, cell, x):
    assert found[cell] == [f"not centroid-symmetric: {cell} A B (centroid of B {x} nm in x, +0.000 nm in y from A)"]


def placed_device(group, x, y=0, width=2000):
    nets = {"A": ("IN", "IN"), "B": ("OUT", "IN"), "C": ("MID", "IN")}
    drain, gate = nets[group]
    return Device("nfet", x, y, width, 500, gate, (drain, "VSS"), "VSS")


GROUPS = {("IN", frozenset(("IN", "VSS"))): "A", ("IN", frozenset(("OUT", "VSS"))): "B",
          ("IN", frozenset(("MID", "VSS"))): "C"}


def test_every_pair_of_three_groups_is_judged():
    # A and B at 0 coincide, C at -2.5 fails against each of them, and B at 2.5 against A and C as well
    array = [placed_device("A", 0), placed_device("B", 0), placed_device("C", -2.5)]
    assert layout_check.symmetry("three", array, GROUPS, ["A", "B", "C"]) == [
        "not centroid-symmetric: three A C (centroid of C -2.500 nm in x, +0.000 nm in y from A)",
        "not centroid-symmetric: three B C (centroid of C -2.500 nm in x, +0.000 nm in y from B)"]
    array[1] = placed_device("B", 2.5)
    assert layout_check.symmetry("three", array, GROUPS, ["A", "B", "C"]) == [
        "not centroid-symmetric: three A B (centroid of B +2.500 nm in x, +0.000 nm in y from A)",
        "not centroid-symmetric: three A C (centroid of C -2.500 nm in x, +0.000 nm in y from A)",
        "not centroid-symmetric: three B C (centroid of C -5.000 nm in x, +0.000 nm in y from B)"]


def test_centroids_are_weighted_by_width():
    # B's wide unit at +5 and narrow unit at -15 give (3 * 5 - 1 * 15) / 4 = 0; unweighted it would be -5
    array = [placed_device("A", 0), placed_device("B", 5, width=3000), placed_device("B", -15, width=1000)]
    assert layout_check.symmetry("weighted", array, GROUPS, ["A", "B"]) == []
    array[2] = placed_device("B", -10, width=1000)
    assert layout_check.symmetry("weighted", array, GROUPS, ["A", "B"]) == [
        "not centroid-symmetric: weighted A B (centroid of B +1.250 nm in x, +0.000 nm in y from A)"]


def test_centroids_are_compared_exactly_below_a_nanometre():
    # sixteen equal units with one moved 2.5 nm, half a grid step, put the group 0.15625 nm off
    array = [placed_device("A", 0)] + [placed_device("B", 0) for _ in range(15)] + [placed_device("B", 2.5)]
    assert layout_check.symmetry("fine", array, GROUPS, ["A", "B"]) == [
        "not centroid-symmetric: fine A B (centroid of B +0.156 nm in x, +0.000 nm in y from A)"]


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

    # with two rows the columns are judged too, each numbered from the left
    lower = [device(x, 0, dummy) for x, dummy in ((0, True), (1580, False), (3160, True))]
    upper = [device(x, 8000, dummy) for x, dummy in ((0, False), (1580, False), (3160, True))]
    assert layout_check.dummies("rows", upper + lower, mirror_1x4()) == [
        "dummy missing: rows row 2 (left end holds 0 of 1 dummy devices on VSS)",
        "dummy missing: rows column 1 (top end holds 0 of 1 dummy devices on VSS)",
        "dummy missing: rows column 2 (bottom end holds 0 of 1 dummy devices on VSS)",
        "dummy missing: rows column 2 (top end holds 0 of 1 dummy devices on VSS)"]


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


@pytest.mark.parametrize("cell, x", [("dac4_bit0_right", "-5.000"), ("dac4_bit0_left", "+5.000")])
def test_dac4_bit0_moved_one_grid_step_fails(found, cell, x):
    # each pair is measured from its lower bit, so bit 0 moved right puts every other bit 5 nm to its left
    assert found[cell] == [
        f"not centroid-symmetric: {cell} bit0 bit{bit} (centroid of bit{bit} {x} nm in x, +0.000 nm in y from bit0)"
        for bit in (1, 2, 3)]


def test_dac4_bit3_unit_moved_one_grid_step_fails(found):
    # one of eight units moved 5 nm puts the bit 3 centroid 0.625 nm off
    cell = "dac4_bit3_right"
    assert found[cell] == [
        f"not centroid-symmetric: {cell} bit{bit} bit3 (centroid of bit3 +0.625 nm in x, +0.000 nm in y from bit{bit})"
        for bit in (0, 1, 2)]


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
    assert judged == ["capbank3", "dac4", "fold_source", "rx_channel", "rx_input", "rx_output"]

    # a composite without a floorplan is not drawn, so a set of it alone has nothing to check
    def undrawn():
        cell = Composite(("D", "G", "VSS"))
        cell.device("XM", unit("nfet_01v8", w=1, l=0.5), "D", "G", "VSS", "VSS")
        return cell

    assert main({"undrawn": undrawn}, "python -m channel", ["check"]) == 1
    assert "nothing to check" in capsys.readouterr().err


# metal 4 labels in Magic's sky130 GDS output
MET3_LABEL = (70, 5)


def test_capbank3_passes(found):
    assert found["capbank3_centred"] == []


def test_capbank3_bit2_unit_moved_one_grid_step_fails(found):
    # one of four equal units moved 5 nm puts the bit 2 centroid 1.25 nm off
    cell = "capbank3_bit2_right"
    assert found[cell] == [
        f"not centroid-symmetric: {cell} bit{bit} bit2 (centroid of bit2 +1.250 nm in x, +0.000 nm in y from bit{bit})"
        for bit in (0, 1)]


@pytest.mark.parametrize("cell, line", [("capbank3_no_top_dummy", "column 5 (top end"),
                                        ("capbank3_no_end_dummy", "row 2 (left end")])
def test_capbank3_border_dummy_left_out_fails(found, cell, line):
    # the top row's middle unit is found only along its column, the middle row's end unit along its row
    assert found[cell] == [f"dummy missing: {cell} {line} holds 0 of 1 dummy devices on VSS)"]


def test_capbank3_reads_every_unit_at_its_place(root):
    cell = "capbank3_centred"
    found = devices(root / "build" / "check" / cell / f"{cell}_flat.ext")
    units = capbank3().geometry.units
    caps = [device for device in found if device.kind == "capacitor"]
    switches = [device for device in found if device.kind == "mos"]
    assert sorted((device.x_nm, device.y_nm, device.plates) for device in caps) == sorted(
        (placed.x_nm, placed.y_nm, placed.terminals) for placed in units if placed.unit.kind == "capacitor")
    assert {(device.w_nm, device.l_nm, device.weight) for device in caps} == {(7000, 7000, 49e6)}
    assert sorted((device.x_nm, device.y_nm, device.gate) for device in switches) == sorted(
        (placed.x_nm, placed.y_nm, placed.gate) for placed in units if placed.unit.kind == "mos")


def test_capbank3_ring_judges_the_switches(root, monkeypatch):
    judged = []

    def recording(cell, layout, ring, array):
        judged.extend(array)
        return []

    monkeypatch.setattr(layout_check, "ring_failures", recording)
    assert check_cell(capbank3(), "capbank3_centred", root) == []
    assert sorted(device.gate for device in judged if device.kind == "mos") == ["C0", "C1", "C1"] + ["C2"] * 4
    assert len([device for device in judged if device.kind == "capacitor"]) == 27


def test_capbank3_ring_that_leaves_out_a_switch_fails(root):
    cell = "capbank3_centred"
    found = devices(root / "build" / "check" / cell / f"{cell}_flat.ext")
    layout = read_gds(cell, root / "build" / "gds" / f"{cell}.gds")
    ring = capbank3().geometry.rings[0]
    assert layout_check.ring_failures(cell, layout, ring, found) == []

    # the lowest switch as it would lie under the ring's bottom side
    switch = min(found, key=lambda device: (device.y_nm, device.x_nm))
    outside = replace(switch, y_nm=ring.inner_nm[1] - ring.band_nm - 1000)
    assert layout_check.ring_failures(cell, layout, ring, [*found, outside]) == [
        f"ring open: {cell} ring on {layer} (1 device outside its hole, the bottom-left one at "
        f"{outside.x_nm:.0f}, {outside.y_nm:.0f} nm)" for layer in ("tap", "li1", "met1")]


def test_capbank3_labels(root):
    layout = read_gds("capbank3_centred", root / "build" / "gds" / "capbank3_centred.gds")
    top = layout.cell("capbank3_centred")
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    assert labels == {"TOP": MET3_LABEL} | {name: MET1_LABEL for name in
                                             ("C0", "C1", "C2", "VSS", "BOT0", "BOT1", "BOT2")}


def cap(x, y, top="VSS", bottom="VSS", side=7000):
    return Device("sky130_fd_pr__cap_mim_m3_1", x, y, side, side, "", (), "VSUBS", (top, bottom))


def grid(active):
    """A 3 x 3 array of MIM units 10 um apart, with active units at the given (column, row) places."""
    return [cap(10000 * column, 10000 * row, *(("TOP", "BOT") if (column, row) in active else ()))
            for row in range(3) for column in range(3)]


def test_dummies_border_a_two_dimensional_array():
    assert layout_check.dummies("grid", grid({(1, 1)}), capbank3()) == []


@pytest.mark.parametrize("place, message", [
    ((1, 0), "column 2 (bottom end holds 0 of 1"),
    ((1, 2), "column 2 (top end holds 0 of 1"),
    ((0, 1), "row 2 (left end holds 0 of 1"),
    ((2, 1), "row 2 (right end holds 0 of 1"),
], ids=["bottom", "top", "left", "right"])
def test_active_unit_on_each_side_of_the_border_fails(place, message):
    found = layout_check.dummies("grid", grid({(1, 1), place}), capbank3())
    assert found == [f"dummy missing: grid {message} dummy devices on VSS)"]


def test_a_dummy_with_one_plate_off_the_rail_is_not_a_dummy():
    array = grid({(1, 1)})
    array[0] = cap(0, 0, "VSS", "BOT")
    assert layout_check.dummies("grid", array, capbank3()) == [
        "dummy missing: grid row 1 (left end holds 0 of 1 dummy devices on VSS)",
        "dummy missing: grid column 1 (bottom end holds 0 of 1 dummy devices on VSS)"]


def test_mim_units_weigh_by_area():
    # a unit of four times the area at +1 and one at -4 give (4 * 1 - 1 * 4) / 5 = 0; unweighted it would be -1.5
    groups = {("capacitor", "TOP", "A"): "A", ("capacitor", "TOP", "B"): "B"}
    array = [cap(0, 0, "TOP", "A"), cap(1, 0, "TOP", "B", side=14000), cap(-4, 0, "TOP", "B")]
    assert layout_check.symmetry("area", array, groups, ["A", "B"]) == []
    array[2] = cap(-3, 0, "TOP", "B")
    assert layout_check.symmetry("area", array, groups, ["A", "B"]) == [
        "not centroid-symmetric: area A B (centroid of B +0.200 nm in x, +0.000 nm in y from A)"]


EXT_HEADER = "tech sky130A\nscale 1000 1 500000\n"
MIM_LINE = ('device csubckt sky130_fd_pr__cap_mim_m3_1 40 60 41 61 w=1400 l=1000 "VSUBS" "TOP" 4480 0 '
            '"BOT0" 0 1913760,5704\n')


def test_mim_unit_read_at_the_centre_of_its_cap(tmp_path):
    # the cap's lower left corner at (200, 300) nm, 7 um wide in x and 5 um high in y
    ext = tmp_path / "one.ext"
    ext.write_text(EXT_HEADER + MIM_LINE)
    assert devices(ext) == [Device("sky130_fd_pr__cap_mim_m3_1", 3700.0, 2800.0, 7000.0, 5000.0, "", (), "VSUBS",
                                   ("TOP", "BOT0"))]


@pytest.mark.parametrize("line", [
    MIM_LINE.replace('"BOT0" ', ""),
    MIM_LINE.replace("w=1400 ", ""),
    MIM_LINE.replace("csubckt sky130_fd_pr__cap_mim_m3_1", "csubckt sky130_fd_pr__res_xhigh_po_0p35"),
    MIM_LINE.replace(" 40 60 ", " 40 x "),
], ids=["one plate", "no width", "not a MIM unit", "garbled place"])
def test_garbled_mim_line_fails(tmp_path, line):
    ext = tmp_path / "garbled.ext"
    ext.write_text(EXT_HEADER + line)
    with pytest.raises(ExtractionError):
        devices(ext)


def test_place_that_a_float_cannot_hold_fails(tmp_path):
    ext = tmp_path / "fine.ext"
    # three units of 1e-5 nm to a layout unit put the cap's centre at 0.0222 nm
    ext.write_text("tech sky130A\nscale 1000 1 3\n" + MIM_LINE)
    with pytest.raises(ExtractionError, match="cannot be held exactly"):
        devices(ext)


def test_capbank3_ring_encloses_the_whole_drawing(root):
    # everything but the ring, and but the rail's metal 1 that runs out to the ring, fills the outline exactly
    cell = "capbank3_centred"
    bank = capbank3()
    ring = bank.geometry.rings[0]
    _, rail_bottom, rail_top = bank.route().rail
    layout = read_gds(cell, root / "build" / "gds" / f"{cell}.gds")
    top = layout.cell(cell)
    ring_cell = layout.cell(f"{cell}_{ring.name}").cell_index()
    drawn = db.Box()
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        shapes.unselect_cells([ring_cell])
        region = db.Region(shapes)
        if (layout.get_info(index).layer, layout.get_info(index).datatype) == layout_check.MET1:
            region -= db.Region(db.Box(ring.inner_nm[0] - ring.band_nm, rail_bottom,
                                       ring.inner_nm[2] + ring.band_nm, rail_top))
        drawn += region.bbox()
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == bank.outline_nm()
    left, bottom, right, top_side = ring.inner_nm
    assert left < drawn.left and bottom < drawn.bottom and drawn.right < right and drawn.top < top_side

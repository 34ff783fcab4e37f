import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from channel import CELLS, fold_source, rx_channel
from channel.rx_channel import bias_unit
from reversebiascells import Composite, DeviceRow, GuardRing, magic, unit
from reversebiascells.check import check_cell
from reversebiascells.composite import block_box
from reversebiascells.layout import MET2_SPACING, PAD2, PIN_PITCH, RISER_STEP, UNIT_GAP, unit_shape
from reversebiascells.router import PITCH
from test_resistor_unit import judge

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import fold_layouts  # noqa: E402
import tub_pair  # noqa: E402
from fold_layouts import ASIDE, CUT  # noqa: E402
from ntap_layouts import drc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_device_row"
CELL = "fold_source"
MATCH = "Circuits match uniquely."

# Magic runs of about three seconds and one of about twelve; two run side by side
WORKERS = 2

# the fold source as rx_channel nets it, name: (nets, W, L, nf)
FOLD = {
    "XFD": (("PBF", "PBF", "VDD", "VDD"), 100, 0.7, 10),
    "XF1": (("FS", "PBF", "VDD", "VDD"), 1300, 0.7, 130),
    "XF2": (("D1", "PBC", "FS", "VDD"), 900, 0.35, 90),
    "XCD": (("PBC", "PBC", "VDD", "VDD"), 34.5, 1.5, 3),
}


def pfet(w=2.0, l=0.5, nf=1):
    return unit("pfet_01v8_lvt", w=w, l=l, nf=nf)


def nfet(w=2.0, l=0.5, nf=1):
    return unit("nfet_01v8_lvt", w=w, l=l, nf=nf)


def netlist_devices(text):
    """Each device line of a written netlist as name: (nets, model, parameters)."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
            parameters = dict(field.split("=", 1) for field in fields[model + 1:])
            found[fields[0]] = (tuple(fields[1:model]), fields[model], parameters)
    return found


@pytest.mark.parametrize("devices, message", [
    ([], "a device row needs at least one device"),
    ([("XMA", pfet(), "A", "G", "VDD", "VDD"), ("XMB", nfet(), "B", "G", "VSS", "VSS")],
     "must be of one polarity, not XMA pfet_01v8_lvt, XMB nfet_01v8_lvt"),
    ([("XMA", nfet(), "A", "G", "VSS", "VSS"), ("XMB", pfet(), "B", "G", "VDD", "VDD")],
     "must be of one polarity, not XMA nfet_01v8_lvt, XMB pfet_01v8_lvt"),
    ([("XMA", pfet(), "A", "G", "VDD", "VDD"), ("XMA", pfet(), "B", "G", "VDD", "VDD")],
     "device names repeat: XMA"),
    ([("XMA", pfet(), "A", "G", "S", "S")], "device XMA has its body on S; the row's devices share one well on VDD"),
    ([("XMA", nfet(), "A", "G", "VSS", "VDD")], "device XMA has its body on VDD; the row's devices share one well "
                                                "on VSS"),
    ([("XMA", pfet(), "A", "VDD", "VDD", "VDD")], "device XMA has its gate on the rail VDD"),
    ([("MA", pfet(), "A", "G", "VDD", "VDD")], "device name 'MA' must be X and then"),
    ([("XMA", pfet(), "A", "G", "VDD")], "each device of a row is \\(name, unit, drain, gate, source, body\\)"),
    ([("XMA", "pfet_01v8_lvt", "A", "G", "VDD", "VDD")], "the unit of XMA must be a MOS unit"),
    ([("XMA", nfet(w=10, l=0.15, nf=2), "A", "G", "VSS", "VSS")], "needs staggered gate contacts"),
], ids=["empty", "pfet then nfet", "nfet then pfet", "repeated name", "pfet body on its source",
        "nfet body on VDD", "gate on the rail", "name without X", "four nets", "kit name for a unit",
        "two short fingers"])
def test_row_that_cannot_be_drawn_is_refused(devices, message):
    with pytest.raises(ValueError, match=message):
        DeviceRow(devices)


@pytest.mark.parametrize("ports", [("A", "B"), ("A", "B", "VDD", "A"), ("A", "X", "VDD")],
                         ids=["no rail", "repeated", "unknown net"])
def test_ports_that_are_not_nets_of_the_row_once_each_are_refused(ports):
    with pytest.raises(ValueError, match="must name nets of the row once each, the rail VDD among them"):
        DeviceRow([("XMA", pfet(), "A", "G", "VDD", "VDD"), ("XMB", pfet(), "B", "G", "A", "VDD")], ports=ports)


def test_every_net_is_a_port_by_default_with_the_rail_last():
    row = DeviceRow([("XMA", nfet(), "A", "G", "VSS", "VSS"), ("XMB", nfet(), "B", "H", "A", "VSS")])
    assert row.port_order == ("A", "G", "B", "H", "VSS")
    assert row.rail == "VSS" and row.matched_groups() == [] and not row.grouped


def test_devices_lie_left_to_right_clear_of_each_other_and_of_their_gate_risers():
    row = fold_source()
    units = row.geometry.units
    assert [placed.name for placed in units] == ["XFD", "XF1", "XF2", "XCD"]
    shapes = [unit_shape(placed.unit) for placed in units]
    assert len({placed.y_nm + shape.gate_y for placed, shape in zip(units, shapes)}) == 1
    for (left, left_shape), (right, right_shape) in zip(zip(units, shapes), zip(units[1:], shapes[1:])):
        assert right.x_nm - right_shape.half_x - (left.x_nm + left_shape.half_x) >= UNIT_GAP
        riser = left.x_nm + left_shape.stripes[-1] + RISER_STEP
        assert right.x_nm + right_shape.stripes[0] - riser >= RISER_STEP


def test_the_fold_source_netlist_holds_each_device_on_its_nets():
    found = netlist_devices(fold_source().write_spice(ROOT / "netlist" / f"{CELL}.spice", "tests").read_text())
    assert list(found) == list(FOLD)
    for name, (nets, w, l, nf) in FOLD.items():
        terminals, model, parameters = found[name]
        assert (terminals, model) == (nets, "sky130_fd_pr__pfet_01v8_lvt"), name
        assert (float(parameters["W"]), float(parameters["L"]), int(parameters["nf"])) == (w, l, nf), name
    text = (ROOT / "netlist" / f"{CELL}.spice").read_text()
    assert ".subckt fold_source D1 PBF PBC VDD\n" in text


def test_the_fold_source_has_the_channels_units_and_nets():
    channel = {placed.name: placed for placed in rx_channel().geometry.units}
    for placed in fold_source().geometry.units:
        name = "XM" + placed.name[1:]
        assert placed.unit == channel[name].unit, name
        assert placed.nets == channel[name].nets, name


def test_the_fold_source_is_a_channel_cell_in_an_ntap_ring_around_every_device():
    assert CELLS["fold_source"] is fold_source
    row = fold_source()
    ring = row.geometry.rings[0]
    assert (ring.tap, ring.net, row.rail) == ("ntap", "VDD", "VDD")
    left, bottom, right, top = row.outline_nm()
    assert ring.inner_nm[0] < left and ring.inner_nm[1] < bottom and right < ring.inner_nm[2] and top < ring.inner_nm[3]


def test_a_ptap_ring_is_refused_around_a_pmos_row():
    with pytest.raises(ValueError, match="tap 'ptap' holds the body at VSS, so its ring goes around NMOS units only"):
        GuardRing(around=[DeviceRow([("XMA", pfet(), "A", "G", "VDD", "VDD")])], tap="ptap")


def test_each_net_lands_in_a_column_of_its_own_right_of_the_row():
    drawing = fold_source().route()
    metal2 = max(rect[3] for rect in drawing.rects if rect[0] == "m2")
    found = magic.landings(drawing)
    assert [net for net, *_ in found] == ["PBF", "FS", "PBC", "D1", "VDD"]
    columns = [x for net, x, _, _ in found if net != "VDD"]
    assert columns[0] - PAD2 // 2 >= metal2 + MET2_SPACING
    assert [right - left for left, right in zip(columns, columns[1:])] == [PIN_PITCH] * 3
    rail, rail_bottom, rail_top = drawing.rail
    shapes = dict(drawing.buses) | {rail: (drawing.extent[0], rail_bottom, drawing.extent[2], rail_top)}
    for net, x, y, layer in found:
        left, low, right, high = shapes[net]
        assert layer == "m1" and left + PAD2 // 2 <= x <= right - PAD2 // 2 and low < y < high, net
    rail = next(x for net, x, _, _ in found if net == "VDD")
    assert min(abs(rail - x) for x in columns) >= PITCH


def test_a_composite_adds_the_fold_source_and_routes_its_nets_to_a_bias_sink():
    cell = Composite(("D1", "VDD", "VSS", "IREF"), {"VDD": "supply", "VSS": "supply", "IREF": "input"})
    units = cell.add(fold_source(), "fs_", {"D1": "D1", "PBF": "PBF", "PBC": "PBC", "VDD": "VDD"})
    assert [placed.name for placed in units] == ["Xfs_FD", "Xfs_F1", "Xfs_F2", "Xfs_CD"]
    assert units[2].nets == ("D1", "PBC", "fs_FS", "VDD")
    cell.device("XMNF", bias_unit(5), "PBF", "IREF", "VSS", "VSS")
    cell.device("XMNC", bias_unit(2), "PBC", "IREF", "VSS", "VSS")
    assert cell.matched_groups() == []

    left, bottom, right, top = block_box(cell.parts["fs_"])
    channel = 5000
    cell.outline(right - left + 2000, top - bottom + channel + 30000)
    cell.place("fs_", 1000, 1000 + 20000 + channel)
    cell.place("XMNF", 1000, 1000)
    cell.place("XMNC", 40000, 1000)
    cell.channel(1000 + 20000, channel)
    script = cell.tcl("fold_bias", "tests/test_device_row.py")
    assert "getcell fold_bias_fs child" in script and "# routes" in script


@pytest.fixture(scope="module")
def drawn():
    shutil.rmtree(ROOT / "build", ignore_errors=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        return {case: pool.submit(fold_layouts.draw, case, ROOT) for case in fold_layouts.CASES}


@pytest.fixture(scope="module")
def extracted(drawn):
    return tub_pair.extract(drawn[CELL].result(), ROOT / "extract", cell=CELL)


def test_the_fold_source_passes_magic_full_drc(drawn):
    assert drc(CELL, drawn[CELL].result(), ROOT / "drc") == (0, [])


def test_the_fold_source_matches_its_netlist_in_lvs(extracted):
    reference = fold_source().write_spice(ROOT / "reference" / f"{CELL}.spice", "tests/test_device_row.py")
    assert tub_pair.lvs(extracted, reference, ROOT / "lvs", cell=CELL) == MATCH
    matched, report = judge(ROOT / "lvs" / "lvs.report")
    assert matched, report[-2000:]


def test_the_fold_source_fails_lvs_against_a_cascode_one_finger_short(extracted):
    reference = fold_source().write_spice(ROOT / "short" / f"{CELL}.spice", "tests/test_device_row.py")
    text = reference.read_text()
    assert text.count(" W=900 L=0.35 nf=90 ") == 1
    reference.write_text(text.replace(" W=900 L=0.35 nf=90 ", " W=890 L=0.35 nf=89 "))
    tub_pair.lvs(extracted, reference, ROOT / "lvs_short", cell=CELL)
    matched, report = judge(ROOT / "lvs_short" / "lvs.report")
    assert not matched and "Netlists match uniquely with property errors." in report


def test_the_layout_check_passes_on_the_fold_source(drawn):
    drawn[CELL].result()
    assert check_cell(fold_source(), CELL, ROOT) == []


def test_the_layout_check_finds_the_cut_ring_open(drawn):
    drawn[CUT].result()
    assert check_cell(fold_source(), CUT, ROOT) == [
        f"ring open: {CUT} ring on tap (1 polygon with 0 holes, not one with one hole)"]


def test_the_layout_check_finds_every_device_outside_a_ring_beside_the_row(drawn):
    drawn[ASIDE].result()
    found = check_cell(fold_source(), ASIDE, ROOT)
    fingers = sum(nf for *_, nf in FOLD.values())
    assert len(found) == 3
    for failure, layer in zip(found, ("tap", "li1", "met1")):
        assert failure.startswith(f"ring open: {ASIDE} ring on {layer} ({fingers} devices outside its hole"), failure


def test_a_row_without_a_ring_has_nothing_to_judge(drawn):
    drawn[CELL].result()
    row = fold_source()
    row.geometry.rings = []
    assert check_cell(row, CELL, ROOT) == [
        f"nothing to judge: {CELL} (the object has neither a matched group nor a ring)"]


def test_a_ring_around_no_device_has_nothing_to_judge(drawn):
    """The drawn fold source with every device and strap taken out, its ring kept, under a name of its own."""
    empty = f"{CELL}_empty"
    layout = db.Layout()
    layout.read(str(drawn[CELL].result()))
    top = layout.cell(CELL)
    ring = layout.cell(f"{CELL}_ring")
    for instance in list(top.each_inst()):
        if instance.cell_index != ring.cell_index():
            instance.delete()
    top.clear_shapes()
    top.name, ring.name = empty, f"{empty}_ring"
    gds = ROOT / "build" / "gds" / f"{empty}.gds"
    layout.write(str(gds))
    assert check_cell(fold_source(), empty, ROOT) == [f"nothing to judge: {empty} (no device in the layout)"]

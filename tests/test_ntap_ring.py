import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from reversebiascells import GuardRing, Mirror, UnitArray
from reversebiascells.check import check_cell
from reversebiascells.tools import ToolError

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import ntap_layouts  # noqa: E402
from ntap_layouts import pmos_mirror  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_ntap_ring"

# each Magic run takes about a second on one thread; the cases draw, extract and run DRC in parallel
WORKERS = 4


def expecting(obj, tap):
    """The object with its ring's tap swapped, as a layout check that expects the other tap would read it."""
    ring = obj.geometry.rings[0]
    obj.geometry.rings = [replace(ring, tap=tap)]
    return obj


@pytest.fixture(scope="module")
def found():
    """Every case drawn once and judged; each entry is a future, so a failing Magic run fails only its tests."""
    shutil.rmtree(ROOT, ignore_errors=True)
    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        drawn = {cell: pool.submit(ntap_layouts.draw, cell, ROOT) for cell in ntap_layouts.CASES}

        # a second reading of a cell goes to its own root, as the check extracts into root/build/check/CELL
        def judged(cell, obj, root=ROOT):
            gds = drawn[cell].result()
            if root != ROOT:
                copy = root / "build" / "gds" / gds.name
                copy.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(gds, copy)
            return check_cell(obj, cell, root)

        for cell in ntap_layouts.CASES:
            results[cell] = pool.submit(judged, cell, ntap_layouts.build(cell))
        for cell, tap in (("ntap_closed", "ptap"), ("ptap_closed", "ntap")):
            results[f"{cell} as {tap}"] = pool.submit(
                judged, cell, expecting(ntap_layouts.build(cell), tap), ROOT / f"as_{tap}")
        results["drc"] = pool.submit(
            lambda: ntap_layouts.drc("ntap_closed", drawn["ntap_closed"].result(),
                                     ROOT / "build" / "drc" / "ntap_closed"))
    return results


def test_closed_ntap_ring_around_a_pmos_mirror_passes(found):
    assert found["ntap_closed"].result() == []


def test_closed_ptap_ring_around_an_nmos_mirror_still_passes(found):
    assert found["ptap_closed"].result() == []


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ntap_ring_cut_in_one_layer_fails_on_that_layer(found, layer):
    cell = f"ntap_cut_{layer}"
    assert found[cell].result() == [
        f"ring open: {cell} ring on {layer} (1 polygon with 0 holes, not one with one hole)"]


@pytest.mark.parametrize("cell, tap", [("ntap_closed", "ptap"), ("ptap_closed", "ntap")])
def test_ring_drawn_with_the_other_tap_fails_on_tap(found, cell, tap):
    assert found[f"{cell} as {tap}"].result() == [
        f"ring open: {cell} ring on tap (0 polygons with 0 holes, not one with one hole)"]


def test_ntap_ring_cell_has_no_drc_errors_under_full_rules(found):
    assert found["drc"].result() == (0, [])


def test_drc_fails_without_magic(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="magic is not on PATH"):
        ntap_layouts.drc("ntap_closed", tmp_path / "ntap_closed.gds", ROOT / "build" / "drc" / "without_magic")


@pytest.mark.parametrize("printed, message", [
    ("", "did not run DRC style drc\\(full\\)"),
    ("drc style: drc(fast)\\ndrc count: 0\\n", "did not run DRC style drc\\(full\\)"),
    ("drc style: drc(full)\\n", "gave no DRC count"),
    ("drc style: drc(full)\\ndrc count: \\n", "gave no DRC count"),
    ("drc style: drc(full)\\ndrc count: none\\n", "gave no DRC count"),
], ids=["silent", "fast style", "no count", "empty count", "garbled count"])
def test_drc_fails_without_a_full_count(monkeypatch, tmp_path, printed, message):
    stand_in = tmp_path / "magic"
    stand_in.write_text(f"#!/bin/sh\nprintf '{printed}'\nexit 0\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(ValueError, match=message):
        ntap_layouts.drc("ntap_closed", tmp_path / "ntap_closed.gds", ROOT / "build" / "drc" / "stand_in")


def test_pmos_mirror_sits_on_vdd():
    mirror = pmos_mirror()
    assert mirror.rail == "VDD" and mirror.port_order == ("IN", "OUT", "VDD")
    assert [port.name for port in mirror.geometry.ports] == ["IN", "OUT", "VDD"]
    assert "".join(mirror.order) == "DBBABBD"
    for placed in mirror.geometry.units:
        assert placed.source == placed.body == "VDD", placed.name
        if placed.is_dummy:
            assert placed.gate == placed.drain == "VDD", placed.name
    ring = mirror.geometry.rings[0]
    assert (ring.tap, ring.net) == ("ntap", "VDD")

    cascoded = Mirror("pfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4", diode=False)
    assert cascoded.port_order == ("G", "DA", "DB", "VDD")


def test_nmos_mirror_keeps_vss():
    mirror = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4")
    assert mirror.rail == "VSS" and mirror.port_order == ("IN", "OUT", "VSS")
    assert {placed.source for placed in mirror.geometry.units} == {"VSS"}
    GuardRing(around=[mirror], tap="ptap")
    assert mirror.geometry.rings[0].net == "VSS"


@pytest.mark.parametrize("device, tap, message", [
    ("nfet_01v8_lvt", "ntap", "tap 'ntap' holds the body at VDD, so its ring goes around PMOS units only, "
                              "and this Mirror holds nfet_01v8_lvt"),
    ("pfet_01v8_lvt", "ptap", "tap 'ptap' holds the body at VSS, so its ring goes around NMOS units only, "
                              "and this Mirror holds pfet_01v8_lvt"),
])
def test_ring_whose_tap_does_not_suit_the_row_is_refused(device, tap, message):
    mirror = Mirror(device, w=2.0, l=0.5, ratio="1:4")
    with pytest.raises(ValueError, match=message):
        GuardRing(around=[mirror], tap=tap)
    assert mirror.geometry.rings == []


def test_ring_whose_net_does_not_suit_the_rail_is_refused():
    array = UnitArray(Mirror("pfet_01v8_lvt", w=2.0, l=0.5).unit, bits=2)
    with pytest.raises(ValueError, match="tap 'ntap' holds the body at VDD, and this UnitArray has its sources "
                                         "and bodies on VSS"):
        GuardRing(around=[array], tap="ntap")
    assert array.geometry.rings == []


def test_ntap_ring_script_paints_well_and_n_tap(tmp_path):
    text = pmos_mirror().write_magic(tmp_path / "pmos.tcl", ntap_layouts.COMMAND).read_text()
    ring = text.split("# guard ring ring\n", 1)[1].split("\n\n", 1)[0]
    painted = {line.rsplit(" ", 1)[1] for line in ring.splitlines() if "paint" in line}
    assert painted == {"nwell", "nsd", "nsc", "li", "mcon", "m1"}
    assert "port VDD use power" in text

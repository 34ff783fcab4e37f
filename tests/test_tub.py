import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from reversebiascells import layout
from reversebiascells.geometry import Placed, unit
from reversebiascells.tools import ToolError
from reversebiascells.tub import DNWELL_CLEARANCE, NWELL_CLEARANCE, tub

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import tub_pair  # noqa: E402
from ntap_layouts import drc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_tub"

MATCH = "Circuits match uniquely."

# Magic runs one thread each, and the pairs and spacing cases run three at a time
WORKERS = 3

# another well at each clearance of the tub's outline, and one grid step closer
SPACINGS = {
    "nwell_at_clearance": {"neighbour": NWELL_CLEARANCE},
    "nwell_one_step_closer": {"neighbour": NWELL_CLEARANCE - 5},
    "dnwell_at_clearance": {"twin": DNWELL_CLEARANCE},
    "dnwell_one_step_closer": {"twin": DNWELL_CLEARANCE - 5},
}


def judged(case):
    """Draw one pair, run Magic's full DRC on it, extract it and compare it by LVS with M1's body on IN and on VSS."""
    folder = ROOT / case
    gds = tub_pair.draw(case, folder / "draw")
    found = {"drc": drc(tub_pair.CELL, gds, folder / "drc")}
    netlist = tub_pair.extract(gds, folder / "extract")
    found["extracted"] = netlist.read_text()
    for body in ("IN", "VSS"):
        reference = tub_pair.reference(case, folder / "reference", body)
        found[body] = tub_pair.lvs(netlist, reference, folder / f"lvs_{body}")
    return found


def spaced(case):
    folder = ROOT / case
    gds = tub_pair.draw("one_finger", folder / "draw", **SPACINGS[case])
    return drc(tub_pair.CELL, gds, folder / "drc")


@pytest.fixture(scope="module")
def found():
    shutil.rmtree(ROOT, ignore_errors=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = {case: pool.submit(judged, case) for case in tub_pair.TUB_UNITS}
        results.update({case: pool.submit(spaced, case) for case in SPACINGS})
    return results


@pytest.mark.parametrize("case", sorted(tub_pair.TUB_UNITS))
def test_tub_pair_has_no_drc_errors_under_full_rules(found, case):
    assert found[case].result()["drc"] == (0, [])


@pytest.mark.parametrize("case", sorted(tub_pair.TUB_UNITS))
def test_tub_device_body_is_extracted_on_its_source(found, case):
    lines = [line.split() for line in found[case].result()["extracted"].splitlines() if line.startswith("X")]
    bodies = {(fields[5], fields[4]) for fields in lines}
    assert bodies == {("sky130_fd_pr__nfet_01v8_lvt", "IN"), ("sky130_fd_pr__nfet_01v8", "VSS")}


@pytest.mark.parametrize("case", sorted(tub_pair.TUB_UNITS))
def test_tub_pair_matches_its_netlist(found, case):
    assert found[case].result()["IN"] == MATCH


@pytest.mark.parametrize("case", sorted(tub_pair.TUB_UNITS))
def test_tub_pair_fails_lvs_with_the_body_on_vss(found, case):
    assert found[case].result()["VSS"] != MATCH


@pytest.mark.parametrize("case", ["nwell_at_clearance", "dnwell_at_clearance"])
def test_well_at_its_clearance_passes_drc(found, case):
    assert found[case].result() == (0, [])


@pytest.mark.parametrize("case, rule", [
    ("nwell_one_step_closer", "Deep N-well spacing to N-well < 4.5um (nwell.7)"),
    ("dnwell_one_step_closer", "Deep N-well spacing < 6.3um (dnwell.3)"),
])
def test_well_one_step_inside_its_clearance_fails_drc(found, case, rule):
    count, rules = found[case].result()
    assert count > 0 and [why.split(" (")[0] for why in rules] == [rule.split(" (")[0]], rules


def placed(body="IN", source="IN", device="nfet_01v8_lvt", drain="D1", l=0.15):
    return Placed("M1", unit(device, w=10, l=l), "A", 0, 0, 0, 0, drain=drain, gate="G1", source=source,
                  body=body)


def test_tub_outline_keeps_the_device_and_its_pins():
    drawn = tub(placed(), "M1_tub")
    shifted = tub(replace(placed(), x_nm=1000, y_nm=2000), "M1_tub")
    assert shifted.outline == tuple(edge + step for edge, step in zip(drawn.outline, (1000, 2000, 1000, 2000)))
    assert shifted.placement() == "getcell M1_tub child 0 0 parent 200 400"
    left, bottom, right, top = drawn.outline

    # the finger's width runs along y
    assert left < -365 < 365 < right and bottom < -5000 < 5000 < top
    assert [pin[0] for pin in drawn.pins] == ["D1", "G1", "IN", "VDD"]
    for net, x, y in drawn.pins:
        assert left <= x <= right and bottom <= y <= top, net


@pytest.mark.parametrize("arguments, message", [
    ({"body": "VSS", "source": "VSS"}, "has its body on VSS, so it needs no tub"),
    ({"body": "VDD"}, "only a body on its source is drawn, not VDD with source IN"),
    ({"drain": "VDD"}, "has a terminal on VDD, which holds the tub"),
    ({"device": "pfet_01v8_lvt", "l": 0.35}, "is not a placed NMOS unit"),
], ids=["body on rail", "body apart", "terminal on supply", "pfet"])
def test_tub_refuses_what_it_does_not_draw(arguments, message):
    with pytest.raises(ValueError, match=message):
        tub(placed(**arguments), "M1_tub")


def test_tub_outline_keeps_the_gate_link_of_staggered_contacts():
    short = Placed("M1", unit("nfet_01v8_lvt", w=10, l=0.15, nf=16), "A", 0, 0, 0, 0,
                   drain="D1", gate="G1", source="IN", body="IN")
    drawn = tub(short, "M1_tub")
    link_right = layout.route_interleaved(short, "IN").extent[2]
    assert drawn.outline[0] < -layout.interleaved_shape(short.unit).half_x and link_right < drawn.outline[2]
    assert [pin[0] for pin in drawn.pins] == ["D1", "G1", "IN", "VDD"]


@pytest.mark.parametrize("text", [
    None,
    "",
    "Netlists match uniquely.\n",
    "Final result: Circuits match uniquely.\nFinal result: Netlists do not match.\n",
], ids=["missing", "empty", "no final result", "two final results"])
def test_lvs_verdict_fails_without_one_final_result(tmp_path, text):
    report = tmp_path / "lvs.report"
    if text is not None:
        report.write_text(text)
    with pytest.raises(ValueError, match="LVS report"):
        tub_pair.verdict(report)


def test_lvs_verdict_reads_a_failing_result(tmp_path):
    report = tmp_path / "lvs.report"
    report.write_text("Netlists do not match.\n\nFinal result: Top level cell failed pin matching.\n")
    assert tub_pair.verdict(report) == "Top level cell failed pin matching."


def test_lvs_fails_without_netgen(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="netgen is not on PATH"):
        tub_pair.lvs(tmp_path / "a.spice", tmp_path / "b.spice", tmp_path / "lvs")


def test_lvs_fails_on_a_missing_netlist(tmp_path):
    reference = tub_pair.reference("one_finger", tmp_path)
    # netgen prints the missing file and exits 0 without a report
    with pytest.raises(ValueError, match="cannot read the LVS report"):
        tub_pair.lvs(tmp_path / "missing.spice", reference, tmp_path / "lvs")

from collections import defaultdict

import pytest

from reversebiascells import Mirror
from reversebiascells.extracted import devices, extract
from reversebiascells.tools import ToolError, magic


def widths(found):
    """Total gate width in um per (gate, {drain, source}), the way LVS merges parallel fingers."""
    totals = defaultdict(float)
    for device in found:
        totals[(device.gate, frozenset(device.diffusions))] += device.w_nm / 1000
    return dict(totals)


def test_extracted_width_of_an_nf8_unit_matches_the_netlist(tmp_path):
    mirror = Mirror("nfet_01v8_lvt", w=1.0, l=0.5, ratio="1:2", dummies=0, nf=8)
    magic(mirror.write_magic(tmp_path / "unit8.tcl"), tmp_path)
    drawn = widths(devices(extract("unit8", tmp_path / "unit8.gds", tmp_path / "check")))

    netlist = defaultdict(float)
    for placed in mirror.geometry.units:
        netlist[(placed.gate, frozenset((placed.drain, placed.source)))] += placed.unit.total_width
    assert drawn.keys() == netlist.keys()
    for key, width in netlist.items():
        assert drawn[key] == pytest.approx(width, rel=1e-6), key

    # one A unit: eight fingers of 1 um each, so W = 8 um
    assert netlist[("IN", frozenset(("IN", "VSS")))] == pytest.approx(8.0)


def test_magic_error_in_script_fails(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text('error "deliberate stop"\nquit -noprompt\n')
    with pytest.raises(ToolError, match="deliberate stop"):
        magic(script, tmp_path)

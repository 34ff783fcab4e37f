import re
from collections import defaultdict

import pytest

from reversebiascells import Mirror
from reversebiascells.spice import device_line
from reversebiascells.tools import ToolError, extract_flat, magic


def widths_by_terminals(lines):
    """Total gate width per (gate, {drain, source}), the way LVS merges parallel fingers."""
    totals = defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "nfet" not in line:
            continue
        drain, gate, source = fields[1:4]
        width = re.search(r"\bw=([\d.eE+-]+)", line, re.I)
        if width is None:
            raise ValueError(f"device line without a width: {line}")
        totals[(gate, frozenset((drain, source)))] += float(width.group(1))
    if not totals:
        raise ValueError("no devices found")
    return dict(totals)


def test_extracted_width_of_an_nf8_unit_matches_the_netlist(tmp_path):
    mirror = Mirror("nfet_01v8_lvt", w=1.0, l=0.5, ratio="1:2", dummies=0, nf=8)
    script = mirror.write_magic(tmp_path / "unit8.tcl")
    magic(script, tmp_path)
    extracted = extract_flat("unit8", tmp_path).read_text().splitlines()

    drawn = widths_by_terminals(extracted)
    netlist = widths_by_terminals(device_line(placed) for placed in mirror.geometry.units)
    assert drawn.keys() == netlist.keys()
    for key, width in netlist.items():
        assert drawn[key] == pytest.approx(width, rel=1e-6), key

    # one A unit: eight fingers of 1 um each, so W = 8 um
    assert netlist[("IN", frozenset(("IN", "VSS")))] == pytest.approx(8.0)


def test_width_parse_fails_without_devices():
    with pytest.raises(ValueError, match="no devices"):
        widths_by_terminals(["* empty", ".ends"])
    with pytest.raises(ValueError, match="without a width"):
        widths_by_terminals(["X0 A B C D sky130_fd_pr__nfet_01v8_lvt l=0.5"])


def test_magic_error_in_script_fails(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text('error "deliberate stop"\nquit -noprompt\n')
    with pytest.raises(ToolError, match="deliberate stop"):
        magic(script, tmp_path)

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from reversebiascells.cells import CELLS
from reversebiascells.primitives import Mirror

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "tests/test_xschem.py"
PARAMETERS = ("W", "L", "nf", "m")


def parse_netlist(text, cell):
    """Ports and devices of one .subckt, each device as (name, nets, model, W, L, nf, m)."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if "IS MISSING" in line:
            raise ValueError(f"xschem left a device out: {line}")
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    ports, devices, state = None, [], "before"
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if state == "before" and keyword == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise ValueError(f"expected .subckt {cell}, found: {line}")
            ports, state = words[2:], "inside"
        elif state == "inside" and keyword == ".ends":
            state = "after"
        elif state == "inside" and keyword.startswith("x"):
            devices.append(_device(words, line))
        elif state == "after" and keyword == ".end":
            state = "end"
        else:
            raise ValueError(f"unexpected line for .subckt {cell}: {line}")

    if state not in ("after", "end"):
        raise ValueError(f"no complete .subckt {cell} ... .ends")
    if not devices:
        raise ValueError(f".subckt {cell} holds no devices")
    return ports, devices


def _device(words, line):
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or words[:6] != positional:
        raise ValueError(f"not a name, four nets and a model: {line}")
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if key in values or not value:
            raise ValueError(f"parameter {key!r} repeated or empty: {line}")
        values[key] = value
    if sorted(values) != sorted(PARAMETERS):
        raise ValueError(f"parameters {sorted(values)} are not {list(PARAMETERS)}: {line}")
    try:
        numbers = tuple(float(values[key]) for key in PARAMETERS)
    except ValueError:
        raise ValueError(f"parameter that is not a number: {line}") from None
    return (positional[0], tuple(positional[1:5]), positional[5]) + numbers


def xschem_netlist(obj, cell, folder):
    assert shutil.which("xschem"), "xschem is not installed, so the schematic cannot be netlisted"
    assert shutil.which("make"), "make is not installed"
    obj.write_xschem(folder / "sch" / f"{cell}.sch", COMMAND)
    home = folder / "home"
    home.mkdir()

    # the project's own rule, run in the scratch folder
    result = subprocess.run(
        ["make", "-f", str(ROOT / "Makefile"), "-C", str(folder), f"build/xschem/{cell}.spice"],
        capture_output=True, text=True, env={**os.environ, "HOME": str(home)},
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "build" / "xschem" / f"{cell}.spice").read_text()


def same(device, expected):
    return device[:3] == expected[:3] and all(
        math.isclose(value, wanted, rel_tol=1e-9) for value, wanted in zip(device[3:], expected[3:]))


@pytest.mark.parametrize("cell, build", [
    ("mirror_1x4", CELLS["mirror_1x4"]),
    ("mirror_nf4", lambda: Mirror("nfet_01v8_lvt", w=1.0, l=0.5, ratio="1:2", nf=4)),
    ("pmos_pair", lambda: Mirror("pfet_01v8_lvt", w=1.0, l=0.35, ratio="1:1")),
])
def test_xschem_netlist_matches_spice(tmp_path, cell, build):
    obj = build()
    reference = tmp_path / "netlist" / f"{cell}.spice"
    obj.write_spice(reference, COMMAND)

    ports, devices = parse_netlist(xschem_netlist(obj, cell, tmp_path), cell)
    reference_ports, reference_devices = parse_netlist(reference.read_text(), cell)

    assert ports == reference_ports == list(obj.port_order)
    assert len(devices) == len(reference_devices)
    for device, expected in zip(devices, reference_devices):
        assert same(device, expected), f"{device} differs from {expected}"


def test_views_begin_with_command(tmp_path):
    CELLS["mirror_1x4"]().write_xschem(tmp_path / "mirror_1x4.sch", COMMAND)
    for suffix in (".sch", ".sym"):
        first = (tmp_path / f"mirror_1x4{suffix}").read_text().splitlines()[0]
        assert COMMAND in first


GOOD = """.subckt cell IN OUT VSS
XA1 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
.ends
"""


@pytest.mark.parametrize("text", [
    GOOD.replace("XA1 IN IN VSS VSS", "XA1 IN IN VSS"),
    GOOD.replace("W=2", "W=two"),
    GOOD.replace("W=2", "W=2 W=2"),
    GOOD.replace("nf=1 ", ""),
    GOOD.replace(".subckt cell IN OUT VSS\n", ""),
    GOOD.replace(".subckt cell", ".subckt other"),
    GOOD.replace(".ends\n", ""),
    GOOD.replace("XA1", "* A1 - nfet_01v8_lvt IS MISSING !!!!\n*XA1"),
    GOOD.replace("XA1", "MA1"),
])
def test_parse_refuses_broken_netlist(text):
    with pytest.raises(ValueError):
        parse_netlist(text, "cell")


def test_parse_reads_good_netlist():
    ports, devices = parse_netlist(GOOD + ".end\n", "cell")
    assert ports == ["IN", "OUT", "VSS"]
    assert devices == [("XA1", ("IN", "IN", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.5, 1.0, 1.0)]

import math
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# parameters as the kit's xschem symbols write them with their format, in the order a device tuple holds them
PARAMETERS = {
    "mos": ("W", "L", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult", "m"),
    "capacitor": ("W", "L", "MF", "m"),
    "resistor": ("L", "mult", "m"),
}
TERMINALS = {"mos": 4, "capacitor": 2, "resistor": 3}


def kind(model):
    if model.startswith("sky130_fd_pr__cap_mim"):
        return "capacitor"
    if model.startswith("sky130_fd_pr__res_"):
        return "resistor"
    return "mos"


def parse_netlist(text, cell):
    """Ports and devices of one .subckt, each device as (name, nets, model, *parameters)."""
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
    if len(positional) < 3 or words[:len(positional)] != positional:
        raise ValueError(f"not a name, nets and a model before the parameters: {line}")
    model = positional[-1]
    device_kind = kind(model)
    if len(positional) != TERMINALS[device_kind] + 2:
        raise ValueError(f"{model} needs {TERMINALS[device_kind]} nets: {line}")
    values = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        if key in values or not value:
            raise ValueError(f"parameter {key!r} repeated or empty: {line}")
        values[key] = value
    names = PARAMETERS[device_kind]
    if sorted(values) != sorted(names):
        raise ValueError(f"parameters {sorted(values)} are not {list(names)}: {line}")
    try:
        numbers = tuple(float(values[key]) for key in names)
    except ValueError:
        raise ValueError(f"parameter that is not a number: {line}") from None
    return (positional[0], tuple(positional[1:-1]), model) + numbers


def xschem_netlist(obj, cell, folder, command):
    assert shutil.which("xschem"), "xschem is not installed, so the schematic cannot be netlisted"
    assert shutil.which("make"), "make is not installed"
    obj.write_xschem(folder / "sch" / f"{cell}.sch", command)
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
    return device[:3] == expected[:3] and len(device) == len(expected) and all(
        math.isclose(value, wanted, rel_tol=1e-9) for value, wanted in zip(device[3:], expected[3:]))

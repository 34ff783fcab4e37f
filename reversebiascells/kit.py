import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "sky130A"
PREFIX = "sky130_fd_pr__"

# only these generators are laid out by the writers; the rest of the kit is not yet drawn
MOS_DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")

# passive units are written to schematics and netlists only
CAPACITORS = ("cap_mim_m3_1",)
RESISTORS = tuple(f"res_{family}_po_{width}" for family in ("high", "xhigh")
                  for width in ("0p35", "0p69", "1p41", "2p85", "5p73"))

# terminals in the order of the kit's model subcircuits
TERMINALS = {
    "mos": ("drain", "gate", "source", "body"),
    "capacitor": ("c0", "c1"),
    "resistor": ("r0", "r1", "body"),
}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    wmin: float
    lmin: float
    rules: tuple
    kind: str = "mos"
    wmax: float = None
    lmax: float = None

    def rule(self, key):
        return dict(self.rules)[key]

    @property
    def terminals(self):
        return TERMINALS[self.kind]


def _root(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so kit {KIT_NAME} cannot be found")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"kit {KIT_NAME} is not under PDK_ROOT={root}")
    return path


def _proc_body(text, name):
    match = re.search(r"proc sky130::" + re.escape(name) + r" \{[^}]*\} \{(.*?)\n\}", text, re.S)
    return match.group(1) if match else None


def _numbers(body):
    values = {}
    for key, value in re.findall(r"\b([a-z_]+)\s+(-?\d+(?:\.\d+)?)\b", body):
        values[key] = float(value)
    return values


@lru_cache(maxsize=None)
def _tables(root):
    magic_tcl = Path(root) / "libs.tech" / "magic" / "sky130A.tcl"
    models = Path(root) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    for path in (magic_tcl, models):
        if not path.is_file():
            raise KitError(f"kit {KIT_NAME} at {root} has no {path.relative_to(root)}")
    tcl = magic_tcl.read_text()
    model_text = models.read_text()
    model_names = set(re.findall(r"^\.subckt\s+(\S+)", model_text, re.M | re.I))
    ruleset = dict(re.findall(r"dict set ruleset\s+(\w+)\s+(-?[\d.]+)", tcl))
    if not ruleset:
        raise KitError(f"kit {KIT_NAME} at {root}: no device ruleset in sky130A.tcl")
    return tcl, model_names, {key: float(value) for key, value in ruleset.items()}, model_text


def _default_squares(model_text, model, root):
    """The model's own nrd and nrs when an instance leaves them out, each as a figure over w in um."""
    # the subcircuit's lines up to its first element or its end
    header = re.search(r"^\.subckt\s+" + re.escape(model) + r"\s(.*?)^(?:[a-z]|\.ends)", model_text,
                       re.M | re.S | re.I)
    squares = {}
    for key in ("nrd", "nrs"):
        match = header and re.search(r"\b" + key + r"\s*=\s*\{\s*(\d+(?:\.\d*)?)\s*/\s*w\s*\}", header.group(1))
        if not match:
            raise KitError(f"model {model} of kit {KIT_NAME} at {root} sets no default {key} of the form {{k/w}}")
        squares[f"model_{key}_w"] = float(match.group(1))
    return squares


def _generator(tcl, ruleset, name, root):
    """Size limits and drawing rules of a device's Magic generator."""
    defaults = _proc_body(tcl, PREFIX + name + "_defaults")
    draw = _proc_body(tcl, PREFIX + name + "_draw")
    if defaults is None or draw is None:
        raise KitError(f"device '{name}' has no Magic generator in kit {KIT_NAME} at {root}")
    rules = dict(ruleset)
    rules.update(_numbers(draw))
    return _numbers(defaults), rules


def device(name, pdk_root=None):
    root = _root(pdk_root)
    tcl, model_names, ruleset, model_text = _tables(str(root))
    model = PREFIX + name
    if name not in MOS_DEVICES or model not in model_names:
        raise KitError(f"device '{name}' is not a MOS device of kit {KIT_NAME} at {root}")
    limits, rules = _generator(tcl, ruleset, name, root)
    rules.update(_default_squares(model_text, model, root))
    return Device(
        name=name,
        model=model,
        polarity=name[0],
        wmin=limits["wmin"],
        lmin=limits["lmin"],
        rules=tuple(sorted(rules.items())),
    )


@lru_cache(maxsize=None)
def _passive_tables(root):
    files = {
        "capacitors": Path(root) / "libs.tech" / "combined" / "continuous" / "models_capacitors.spice",
        "resistors": Path(root) / "libs.tech" / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice",
        "parameters": Path(root) / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice",
    }
    for path in files.values():
        if not path.is_file():
            raise KitError(f"kit {KIT_NAME} at {root} has no {path.relative_to(root)}")
    names = set()
    for key in ("capacitors", "resistors"):
        names |= set(re.findall(r"^\.subckt\s+(\S+)", files[key].read_text(), re.M | re.I))

    # nominal values, without the corner and Monte Carlo terms that follow them
    parameters = {}
    text = files["parameters"].read_text()
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(r"^\.param\s+" + key + r"\s*=\s*\{?\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)",
                          text, re.M)
        if match is None:
            raise KitError(f"kit {KIT_NAME} at {root}: no {key} in {files['parameters'].relative_to(root)}")
        parameters[key] = float(match.group(1))
    return names, parameters


def _passive(name, names, kind, description, pdk_root):
    root = _root(pdk_root)
    tcl, _, ruleset, _ = _tables(str(root))
    model_names, parameters = _passive_tables(str(root))
    model = PREFIX + name
    if name not in names or model not in model_names:
        raise KitError(f"device '{name}' is not a {description} of kit {KIT_NAME} at {root}")
    limits, rules = _generator(tcl, ruleset, name, root)
    if kind == "capacitor":
        # The model takes 2 fF/um2 over the drawn sides each grown by 0.15 um, which adds 0.15 fF per um
        # of perimeter. Magic's defaults give 0.19 fF/um, but simulation uses the model's value.
        rules["area_fF"] = parameters["sw_cap_mim_ca"] * 1e15
        rules["edge_growth"] = parameters["sw_cap_mim_dw"] * 1e6
    return Device(
        name=name,
        model=model,
        polarity="",
        wmin=limits["wmin"],
        lmin=limits["lmin"],
        rules=tuple(sorted(rules.items())),
        kind=kind,
        wmax=limits["wmax"],
        lmax=limits.get("lmax"),
    )


def capacitor(name, pdk_root=None):
    return _passive(name, CAPACITORS, "capacitor", "MIM capacitor", pdk_root)


def resistor(name, pdk_root=None):
    return _passive(name, RESISTORS, "resistor", "poly resistor", pdk_root)


def xschem_rcfile(pdk_root=None):
    return _root(pdk_root) / "libs.tech" / "xschem" / "xschemrc"


def magic_rcfile(pdk_root=None):
    return _root(pdk_root) / "libs.tech" / "magic" / "sky130A.magicrc"

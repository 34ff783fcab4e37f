import shutil
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import pytest

from netlists import PARAMETERS, parse_netlist, xschem_netlist
from reversebiascells import KitError, Mirror, Unit, capacitor_unit, kit, unit
from reversebiascells.geometry import diffusion
from reversebiascells.tools import magic

COMMAND = "tests/test_junction.py"
FOLDER = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_junction"

# The kit's diffusion rules as Magic's generator uses them: a 0.17 um licon, 0.06 um from the gate and
# enclosed by 0.06 um of diffusion. An end stripe and a stripe shared by two gates are then both
# 0.06 + 0.17 + 0.06 = 0.29 um long.
STRIPE = 0.06 + 0.17 + 0.06

# Two or more fingers shorter than 0.185 um are drawn at the pitch of 0.185 um fingers, whose half Magic
# rounds to 0.095 um. Each contact moves out by 0.095 um less half the gate length.
STRETCHED_HALF = 0.095


def stripes(w, l, nf):
    """Drain and source stripe lengths, by hand. An even count has sources at both ends."""
    move = STRETCHED_HALF - l / 2 if nf > 1 and l < 0.185 else 0
    end, inner = STRIPE + move, STRIPE + 2 * move
    lengths = [end] + [inner] * (nf - 1) + [end]
    drain = lengths[1::2] if nf % 2 == 0 else lengths[0::2]
    source = lengths[0::2] if nf % 2 == 0 else lengths[1::2]
    return drain, source


def by_hand(w, l, nf):
    drain, source = stripes(w, l, nf)
    return (sum(w * length for length in drain), sum(w * length for length in source),
            sum(2 * (w + length) for length in drain), sum(2 * (w + length) for length in source))


def computed(found):
    return (found.drain_area, found.source_area, found.drain_perimeter, found.source_perimeter)


HAND = [
    # the channel's output-mirror unit: 4 inner drains, 3 inner and 2 end sources
    (("nfet_01v8_lvt", 10.0, 0.5, 8), (4 * 10 * 0.29, 5 * 10 * 0.29, 4 * 2 * 10.29, 5 * 2 * 10.29)),
    (("nfet_01v8", 2.0, 0.15, 1), (2 * 0.29, 2 * 0.29, 2 * 2.29, 2 * 2.29)),
    # one end and one inner stripe each
    (("pfet_01v8_lvt", 1.0, 0.5, 3), (2 * 0.29, 2 * 0.29, 4 * 1.29, 4 * 1.29)),
    # stretched: ends of 0.31 um, an inner drain of 0.33 um
    (("nfet_01v8_lvt", 3.5, 0.15, 2), (3.5 * 0.33, 2 * 3.5 * 0.31, 2 * 3.83, 4 * 3.81)),
    # just under and just over 0.185 um
    (("nfet_01v8_lvt", 1.0, 0.18, 2), (0.30, 2 * 0.295, 2 * 1.30, 4 * 1.295)),
    (("nfet_01v8_lvt", 1.0, 0.19, 2), (0.29, 2 * 0.29, 2 * 1.29, 4 * 1.29)),
]


@pytest.mark.parametrize("size, expected", HAND)
def test_diffusion_by_hand(size, expected):
    found = unit(*size).diffusion
    assert computed(found) == pytest.approx(expected, abs=1e-6)
    assert computed(found) == pytest.approx(by_hand(*size[1:]), abs=1e-6)


def test_diffusion_is_the_same_for_every_mos_device():
    for name in kit.MOS_DEVICES:
        assert computed(unit(name, 10.0, 0.5, 8).diffusion) == pytest.approx(by_hand(10.0, 0.5, 8), abs=1e-6)


def test_narrowest_finger_without_a_dogbone():
    device = kit.device("nfet_01v8_lvt")
    assert computed(diffusion(Unit(device, 0.3, 0.5, 1))) == pytest.approx(by_hand(0.3, 0.5, 1), abs=1e-6)
    with pytest.raises(ValueError, match="dogbone"):
        diffusion(Unit(device, 0.28, 0.5, 1))


@pytest.mark.parametrize("change, message", [
    (dict(nf=0), "nf must be a positive whole number, not 0"),
    (dict(nf=-2), "nf must be a positive whole number"),
    (dict(nf=2.5), "nf must be a positive whole number"),
    (dict(nf=True), "nf must be a positive whole number"),
    (dict(nf=None), "nf must be a positive whole number"),
    (dict(w=0.0), "w must be a positive number"),
    (dict(w=None), "w must be a positive number"),
    (dict(w=float("nan")), "w must be a positive number"),
    (dict(l=-0.5), "l must be a positive number"),
    (dict(w=10.005), "w=10.005 um is not a whole multiple of 10 nm"),
    (dict(l=0.5004), "l=0.5004 um is not a whole multiple of 10 nm"),
])
def test_garbled_unit_fails(change, message):
    good = unit("nfet_01v8_lvt", 10.0, 0.5, 8)
    with pytest.raises(ValueError, match=message):
        diffusion(replace(good, **change))


def test_passive_unit_has_no_diffusion():
    with pytest.raises(ValueError, match="is not a MOS unit"):
        capacitor_unit("cap_mim_m3_1", w=5.0, l=5.0).diffusion
    with pytest.raises(ValueError, match="is not a MOS unit"):
        diffusion(None)


def test_missing_kit_rule_fails():
    good = unit("nfet_01v8_lvt", 10.0, 0.5, 8)
    rules = tuple(item for item in good.device.rules if item[0] != "min_effl")
    with pytest.raises(KitError, match="has no rule min_effl"):
        diffusion(replace(good, device=replace(good.device, rules=rules)))


MODEL = """.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
.ends
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nrd = {0.2/w} nrs = {0.2/w}
.ends
"""


def test_model_default_squares():
    squares = kit._default_squares(MODEL, "sky130_fd_pr__nfet_01v8_lvt", "nokit")
    assert squares == {"model_nrd_w": 0.14, "model_nrs_w": 0.14}


@pytest.mark.parametrize("text", [
    MODEL.replace("nrd = {0.14/w} ", ""),
    MODEL.replace("nrs = {0.14/w}", "nrs = 0.14"),
    MODEL.replace("nrd = {0.14/w}", "nrd = {0.14/l}"),
    # a default that belongs to the next subcircuit is not taken
    MODEL.replace("nrd = {0.14/w} nrs = {0.14/w} ", ""),
    MODEL.replace(".subckt  sky130_fd_pr__nfet_01v8_lvt ", ".subckt  other "),
])
def test_model_without_default_squares_fails(text):
    with pytest.raises(KitError, match="sets no default"):
        kit._default_squares(text, "sky130_fd_pr__nfet_01v8_lvt", "nokit")


# units drawn by Magic's generator and extracted: (device, w, l, nf)
DRAWN = [("nfet_01v8_lvt", 10.0, 0.5, 8), ("pfet_01v8_lvt", 1.0, 0.5, 3), ("nfet_01v8", 2.0, 0.15, 1),
         ("nfet_01v8_lvt", 3.5, 0.15, 2)]

# ext2spice writes ad, as, pd and ps of every device, keeps each finger a device with merge none, and writes
# every cell as its own subcircuit
EXTRACT = ["extract all", "ext2spice format ngspice", "ext2spice cthresh infinite", "ext2spice rthresh infinite",
           "ext2spice merge none", "ext2spice hierarchy on", "ext2spice subcircuit top on"]


def read_ext2spice(text):
    """MOS devices of each subcircuit that ext2spice wrote, as (nets, parameters); other instances are left out."""
    cells, cell = {}, None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and cell is None and len(words) >= 2:
            cell = cells.setdefault(words[1], [])
        elif words[0] == ".ends" and cell is not None:
            cell = None
        elif words[0].startswith("X") and cell is not None:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            positional = [word for word in words if "=" not in word]
            if not values:
                continue
            if len(positional) != 6 or set(values) != {"ad", "as", "pd", "ps", "w", "l"}:
                raise ValueError(f"not a MOS device with areas and perimeters: {line}")
            cell.append((positional[1:5], positional[5], {key: float(value) for key, value in values.items()}))
        elif words[0] != ".end":
            raise ValueError(f"line not understood: {line}")
    if cell is not None:
        raise ValueError("a .subckt has no .ends")
    return cells


def net_sums(devices):
    """Area and perimeter of each diffusion net, summed over the shares that ext2spice gives each device."""
    area, perimeter = defaultdict(float), defaultdict(float)
    for nets, _, values in devices:
        for net, side in ((nets[0], "d"), (nets[2], "s")):
            area[net] += values[f"a{side}"]
            perimeter[net] += values[f"p{side}"]
    return area, perimeter


def stripe_order(devices):
    """The diffusion nets of a row of fingers from one end to the other."""
    links = defaultdict(list)
    for nets, _, _ in devices:
        links[nets[0]].append(nets[2])
        links[nets[2]].append(nets[0])
    ends = sorted(net for net, others in links.items() if len(others) == 1)
    if len(ends) != 2 or any(len(others) > 2 for others in links.values()):
        raise ValueError(f"the fingers do not form one row: {dict(links)}")
    order = [ends[0]]
    while len(order) < len(links):
        following = [net for net in links[order[-1]] if net not in order]
        if len(following) != 1:
            raise ValueError(f"the row breaks after {order}")
        order.append(following[0])
    return order


@pytest.fixture(scope="module")
def folder():
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    return FOLDER


@pytest.fixture(scope="module")
def generated(folder):
    """Each unit of DRAWN drawn by magic::gencell in one cell and extracted, by its cell in the netlist."""
    script = ["drc off", "snap internal", "tech unlock *", "load junction_units -silent"]
    for index, (device, w, l, nf) in enumerate(DRAWN):
        script.append(f"box values {index * 8000} 0 {index * 8000} 0")
        script.append(f"magic::gencell sky130::sky130_fd_pr__{device} XM{index} w {w:g} l {l:g} nf {nf} m 1 "
                      f"guard 0 topc 1 botc 1")
    script += ["select top cell", *EXTRACT, "ext2spice -o junction_units.spice", "quit -noprompt", ""]
    (folder / "junction_units.tcl").write_text("\n".join(script))
    magic(folder / "junction_units.tcl", folder)
    return read_ext2spice((folder / "junction_units.spice").read_text())


@pytest.mark.parametrize("size", DRAWN)
def test_generator_diffusion(generated, size):
    device, w, l, nf = size
    cells = [devices for devices in generated.values() if devices and devices[0][1] == f"sky130_fd_pr__{device}"
             and (devices[0][2]["w"], devices[0][2]["l"]) == (w, l)]
    assert len(cells) == 1, f"{size} is not one cell of the extraction: {sorted(generated)}"
    devices = cells[0]
    assert len(devices) == nf

    # An odd count has one end of each terminal, so its sums do not depend on the end the count starts at.
    area, perimeter = net_sums(devices)
    order = stripe_order(devices)
    drain = [net for index, net in enumerate(order) if (index + nf) % 2 == 1]
    source = [net for net in order if net not in drain]
    extracted = (sum(area[net] for net in drain), sum(area[net] for net in source),
                 sum(perimeter[net] for net in drain), sum(perimeter[net] for net in source))
    assert extracted == pytest.approx(computed(unit(*size).diffusion), rel=0.1)


def test_layout_straps_end_stripes_to_the_source(folder):
    """The channel's mirror unit as the library draws it: extracted areas on IN, OUT and VSS."""
    mirror = Mirror("nfet_01v8_lvt", w=10.0, l=0.5, ratio="1:2", dummies=0, nf=8)
    drawn = folder / "mirror"
    magic(mirror.write_magic(drawn / "mirror.tcl", COMMAND), drawn)
    script = ["gds readonly true", "gds read mirror.gds", "load mirror", "flatten mirror_flat", "load mirror_flat",
              "select top cell", *EXTRACT, "ext2spice -o mirror_flat.spice", "quit -noprompt", ""]
    (drawn / "extract.tcl").write_text("\n".join(script))
    magic(drawn / "extract.tcl", drawn)
    cells = read_ext2spice((drawn / "mirror_flat.spice").read_text())
    area, perimeter = net_sums(cells["mirror_flat"])

    # With the end stripes on the drain, IN and OUT would read a quarter more.
    found = unit("nfet_01v8_lvt", 10.0, 0.5, 8).diffusion
    assert area["IN"] == pytest.approx(found.drain_area, rel=0.1)
    assert area["OUT"] == pytest.approx(2 * found.drain_area, rel=0.1)
    assert area["VSS"] == pytest.approx(3 * found.source_area, rel=0.1)
    assert perimeter["IN"] == pytest.approx(found.drain_perimeter, rel=0.1)
    assert perimeter["OUT"] == pytest.approx(2 * found.drain_perimeter, rel=0.1)
    assert perimeter["VSS"] == pytest.approx(3 * found.source_perimeter, rel=0.1)


def test_xschem_netlist_carries_junctions(tmp_path):
    mirror = Mirror("nfet_01v8_lvt", w=10.0, l=0.5, ratio="1:2", nf=8)
    ports, devices = parse_netlist(xschem_netlist(mirror, "junction_mirror", tmp_path, COMMAND), "junction_mirror")
    assert ports == list(mirror.port_order)
    assert sorted(device[0] for device in devices) == ["XA1", "XB1", "XB2", "XD1", "XD2"]
    ad, as_, pd, ps = by_hand(10.0, 0.5, 8)

    # the model's own nrd and nrs, 0.14 um over the width, as Magic's extraction leaves them out
    for device in devices:
        values = dict(zip(PARAMETERS["mos"], device[3:]))
        assert values == pytest.approx({"W": 80, "L": 0.5, "nf": 8, "ad": ad, "as": as_, "pd": pd, "ps": ps,
                                        "nrd": 0.14 / 80, "nrs": 0.14 / 80, "sa": 0, "sb": 0, "sd": 0,
                                        "mult": 1, "m": 1}, rel=1e-9, abs=1e-9)


@pytest.mark.parametrize("text, message", [
    (".subckt a VSUBS\nX0 d g s b m ad=1 pd=2 as=1 ps=2 w=1\n.ends\n", "areas and perimeters"),
    (".subckt a VSUBS\nX0 d g s m ad=1 pd=2 as=1 ps=2 w=1 l=1\n.ends\n", "areas and perimeters"),
    (".subckt a VSUBS\nX0 d g s b m ad=1 pd=2 as=1 ps=2 w=1 l=1\n", "no .ends"),
    (".subckt a VSUBS\nC0 d g 1f\n.ends\n", "not understood"),
    ("+ ad=1\n", "continuation"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_ext2spice(text)


def test_broken_row_fails():
    row = [(("a", "g", "b", "x"), "m", {}), (("b", "g", "c", "x"), "m", {})]
    assert stripe_order(row) == ["a", "b", "c"]
    with pytest.raises(ValueError, match="one row"):
        stripe_order(row + [(("c", "g", "a", "x"), "m", {})])

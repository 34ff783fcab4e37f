import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import benchrun
from drawn import draw_alone
from reversebiascells import KitError, resistor_unit
from reversebiascells.geometry import Placed
from reversebiascells.resistor import outline_nm, tcl
from reversebiascells.tools import magic

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from ntap_layouts import drc  # noqa: E402

FOLDER = Path(__file__).resolve().parents[1] / "build" / "tests" / "resistor_unit"
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"

# XRRC as the channel's former cascode bias netted it, and a longer unit with each terminal on its own net
CASES = {
    "unit_xrrc": ("XRRC", 0.55, ("NRC", "VSS", "VSS")),
    "unit_long": ("XRL", 5.0, ("A", "B", "VSS")),
}

# The body formula of res_xhigh_po and its end resistance come from the first file, the sheet resistance
# at nominal from the second and sw_polycd at tt from the third.
MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
SHEET = "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
POLY_CD = "sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
LIMIT = 0.05
CURRENT = 1e-6

# the models' tnom, where the resistors' temperature terms vanish
TEMPERATURE = 25

# a Magic run takes about a second and an ngspice run less; two cases run side by side
WORKERS = 2


def placed(case):
    name, length, nets = CASES[case]
    return Placed(name=name, unit=resistor_unit("res_xhigh_po_0p35", l=length), group="single", row=0,
                  column=0, x_nm=0, y_nm=0, terminals=nets)


def draw(case, folder):
    """The unit drawn alone by the resistor writer, written to GDS, and read back flat and extracted."""
    return draw_alone(tcl(placed(case), case), case, folder)


def subcircuit(path):
    """The name and ports, and the lines, of the one subcircuit of an extracted netlist."""
    lines = [line.split("$")[0].strip() for line in Path(path).read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    headers = [line for line in lines if line.lower().startswith(".subckt")]
    assert len(headers) == 1 and lines[-1].lower() == ".ends", f"{path} holds no one subcircuit"
    return headers[0].split()[1:], lines


@pytest.fixture(scope="module")
def drawn():
    shutil.rmtree(FOLDER, ignore_errors=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {case: pool.submit(draw, case, FOLDER / case) for case in CASES}
        return {case: future.result() for case, future in futures.items()}


def figures(pdk_root=None):
    """The figures of res_xhigh_po at nominal that its value is computed from by hand."""
    root = Path(pdk_root or os.environ["PDK_ROOT"])
    models = (root / MODELS).read_text()
    body = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", models)
    assert body, f"{root / MODELS} has no subcircuit sky130_fd_pr__res_xhigh_po"
    patterns = {
        "length_offset": (r"leff\s*=\s*\{l-" + NUMBER + r"\}",),
        "width_offset": (r"weff\s*=\s*\{w-" + NUMBER + r"\+2\*sw_polycd\}",),
        "crowding": (r"rbody0\s*=\s*\{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-" + NUMBER
                     + r"\*max\(" + NUMBER + r"-w,0\)\)\}", "crowding_width"),
        "head": (r"rhead0\s*=\s*\{" + NUMBER + r"/\(weff-" + NUMBER + r"\*max\(" + NUMBER + r"-w,0\)\+"
                 + NUMBER + r"\)\}", "head_crowding", "head_crowding_width", "head_width"),
    }
    found = {}
    for key, (pattern, *more) in patterns.items():
        match = re.search(pattern, body.group(0))
        assert match, f"{root / MODELS} gives no {key} of sky130_fd_pr__res_xhigh_po"
        for name, value in zip((key, *more), match.groups()):
            found[name] = float(value)
    for key, name, path in (("sheet", "sw_sky130_fd_pr__res_xhigh_po_rs", SHEET), ("poly_cd", "sw_polycd", POLY_CD)):
        match = re.search(r"(?m)^\.param\s+" + name + r"\s*=\s*\{" + NUMBER + r"\+corner_factor",
                          (root / path).read_text())
        assert match, f"{root / path} gives no {name}"
        found[key] = float(match.group(1))
    return found


def by_hand(kit, w, l):
    """The sheet resistance times the unit's squares, plus the two ends, in ohms.

    The model counts squares over its effective length and width, and narrows a unit under 0.69 um
    further for current crowding. A 0.35 um unit has 0.27 um of effective width, so its value is
    14 to 27 % above the drawn squares' figure for L of 0.55 to 5 um."""
    width = w - kit["width_offset"] + 2 * kit["poly_cd"]
    squares = (l - kit["length_offset"]) / (width - kit["crowding"] * max(kit["crowding_width"] - w, 0))
    end = kit["head"] / (width - kit["head_crowding"] * max(kit["head_crowding_width"] - w, 0) + kit["head_width"])
    return kit["sheet"] * squares + 2 * end


def simulate(ports, lines, nets, folder):
    """The value in ohms of an extracted unit, as the voltage across it at a small current into r0."""
    r0, r1, body = nets
    deck = ["resistor unit value", *benchrun.models("tt"), f".temp {TEMPERATURE}", *lines,
            f"Xunit {' '.join(ports[1:])} {ports[0]}", f"Iunit 0 {r0} dc {CURRENT:g}",
            f"Vend {r1} 0 0"]
    if body != r1:
        deck.append(f"Vbody {body} 0 0")
    deck += [".op", ".control", "run", f"let r_ohm = v({r0}) / {CURRENT:g}", "print r_ohm", ".endc", ".end", ""]
    (folder / "value.sp").write_text("\n".join(deck))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    process = subprocess.Popen([ngspice, "-b", "value.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True,
                               env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    output = benchrun.finish(process, "resistor unit value")
    values = re.findall(r"(?m)^r_ohm\s*=\s*(\S+)\s*$", output)
    assert len(values) == 1, f"ngspice printed r_ohm {len(values)} times: {output[-1000:]}"
    return float(values[0])


def lvs(layout, layout_cell, schematic, schematic_cell, folder):
    """Whether netgen matched the two netlists with equal pins and no property error, and its report."""
    netgen = shutil.which("netgen")
    assert netgen, "netgen is not on PATH"
    setup = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    report = folder / "lvs.report"
    report.unlink(missing_ok=True)
    result = subprocess.run([netgen, "-batch", "lvs", f"{layout} {layout_cell}", f"{schematic} {schematic_cell}",
                             str(setup), str(report)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return judge(report)


def judge(report):
    """Netgen prints a final match even when a device's L differs, so its netlist line and pin line are read."""
    text = Path(report).read_text() if Path(report).is_file() else ""
    final = re.findall(r"(?m)^Final result: (.*)$", text)
    assert final, f"netgen wrote no final result to {report}"
    netlists = re.findall(r"(?m)^Netlists (.*)$", text)
    pins = re.findall(r"(?m)^Cell pin lists (.*)$", text)
    matched = (final == ["Circuits match uniquely."] and netlists == ["match uniquely."]
               and bool(pins) and all(line == "are equivalent." for line in pins))
    return matched, text


@pytest.mark.parametrize("case", sorted(CASES))
def test_unit_passes_magic_full_drc(drawn, case):
    gds, _ = drawn[case]
    count, errors = drc(case, gds, FOLDER / case / "drc")
    assert (count, errors) == (0, []), errors


@pytest.mark.parametrize("case", sorted(CASES))
def test_extracted_unit_against_the_kits_sheet_resistance(drawn, case):
    _, netlist = drawn[case]
    unit = placed(case)
    ports, lines = subcircuit(netlist)
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 1, lines
    _, r0, r1, body, model, *parameters = devices[0]
    values = dict(parameter.split("=", 1) for parameter in parameters)
    assert model == unit.unit.device.model
    assert float(values["l"]) == pytest.approx(unit.unit.l, abs=1e-9)
    assert {r0, r1} == set(unit.terminals[:2]) and body == unit.terminals[2]

    kit = figures()
    expected = by_hand(kit, unit.unit.w, unit.unit.l)
    simulated = simulate(ports, lines, unit.terminals, FOLDER / case)
    assert simulated == pytest.approx(expected, rel=LIMIT), (
        f"{case}: extracted {simulated:.1f} ohm, by hand {expected:.1f} ohm from {kit['sheet']:g} ohm/sq "
        f"of {SHEET} and the effective sizes and ends of {MODELS}")


def test_units_abutting_at_their_outlines_pass_magic_full_drc():
    """Both cases as subcells of one cell, the long unit's outline against the right edge of XRRC's,
    so that each unit's tap faces the other's resistor."""
    folder = FOLDER / "abutting"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    left, right = placed("unit_xrrc"), placed("unit_long")
    width = outline_nm(left.unit)[2]
    script = ["drc off", "snap internal", "tech unlock *", "", *tcl(left, "unit_xrrc"), *tcl(right, "unit_long"),
              "load abutting -silent", "getcell unit_xrrc child 0 0 parent 0 0",
              f"getcell unit_long child 0 0 parent {width // 5} 0", "select top cell",
              "writeall force abutting unit_xrrc unit_long", "gds write abutting.gds", "quit -noprompt", ""]
    (folder / "draw.tcl").write_text("\n".join(script))
    magic(folder / "draw.tcl", folder)
    count, errors = drc("abutting", folder / "abutting.gds", folder / "drc")
    assert (count, errors) == (0, []), errors


def test_unit_lvs_passes_against_its_netlist(drawn):
    folder = FOLDER / "unit_xrrc" / "lvs"
    folder.mkdir()
    unit = placed("unit_xrrc")
    schematic = folder / "unit_xrrc.spice"
    schematic.write_text(f"* unit_xrrc\n.subckt unit_xrrc NRC VSS\n{unit.name} {' '.join(unit.terminals)} "
                         f"{unit.unit.device.model} l={unit.unit.l:g}\n.ends\n")
    matched, report = lvs(drawn["unit_xrrc"][1], "unit_xrrc_flat", schematic, "unit_xrrc", folder)
    assert matched, report[-2000:]


def test_unit_lvs_fails_against_another_length(drawn):
    folder = FOLDER / "unit_xrrc" / "lvs_length"
    folder.mkdir()
    schematic = folder / "unit_xrrc.spice"
    schematic.write_text("* unit_xrrc\n.subckt unit_xrrc NRC VSS\n"
                         "XRRC NRC VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.6\n.ends\n")
    matched, report = lvs(drawn["unit_xrrc"][1], "unit_xrrc_flat", schematic, "unit_xrrc", folder)
    assert not matched
    assert "property errors" in report


def test_lvs_report_without_a_final_result_fails(tmp_path):
    report = tmp_path / "lvs.report"
    report.write_text("Netlists match uniquely.\nCell pin lists are equivalent.\n")
    with pytest.raises(AssertionError, match="no final result"):
        judge(report)
    with pytest.raises(AssertionError, match="no final result"):
        judge(tmp_path / "missing.report")


def test_lvs_report_with_unequal_pins_fails(tmp_path):
    report = tmp_path / "lvs.report"
    report.write_text("Netlists match uniquely.\nCell pin lists altered to match.\n"
                      "Final result: Circuits match uniquely.\n")
    assert not judge(report)[0]


def test_missing_figure_fails(monkeypatch, tmp_path):
    models = tmp_path / MODELS
    models.parent.mkdir(parents=True)
    models.write_text(".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n+ w=1 l=1\n"
                      ".param leff = {l-0.0592}\n.ends sky130_fd_pr__res_xhigh_po\n")
    with pytest.raises(AssertionError, match="gives no width_offset"):
        figures(tmp_path)


def test_by_hand_of_the_kits_figures():
    # 2000 ohm/sq * (0.55 - 0.0592) um / (0.35 - 0.056 - 0.0672 * 0.34) um + 2 * 188.2 / 1.68115 ohm
    kit = {"length_offset": 0.0592, "width_offset": 0.056, "poly_cd": 0.0, "crowding": 0.0672,
           "crowding_width": 0.69, "head": 188.2, "head_crowding": 0.0672, "head_crowding_width": 0.69,
           "head_width": 1.41, "sheet": 2000.0}
    assert by_hand(kit, 0.35, 0.55) == pytest.approx(2000 * 0.4908 / 0.271152 + 2 * 188.2 / 1.681152, rel=1e-9)


def test_outline_and_pins_of_a_unit():
    unit = placed("unit_xrrc")
    assert outline_nm(unit.unit) == (0, 0, 2200, 5670)
    lines = tcl(unit, "unit_xrrc")
    assert [line for line in lines if line.startswith("label ")] == ["label NRC c m1", "label VSS c m1"]
    assert any("guard 0" in line and line.startswith("magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 XRRC")
               for line in lines)


def test_unit_with_both_ends_on_one_net_fails():
    unit = Placed(name="XR", unit=resistor_unit("res_xhigh_po_0p35", l=0.55), group="single", row=0, column=0,
                  x_nm=0, y_nm=0, terminals=("NRC", "NRC", "VSS"))
    with pytest.raises(ValueError, match="both ends on NRC"):
        tcl(unit, "unit")


def test_other_resistor_and_length_off_the_drawn_step_fail():
    with pytest.raises(ValueError, match="only res_xhigh_po_0p35"):
        outline_nm(resistor_unit("res_high_po_0p35", l=0.55))
    with pytest.raises(ValueError, match="multiple of 10 nm"):
        outline_nm(resistor_unit("res_xhigh_po_0p35", l=0.555))
    assert outline_nm(resistor_unit("res_xhigh_po_0p35", l=0.56))[3] == 5670 + 10
    with pytest.raises(KitError, match="nokit"):
        resistor_unit("nokit", l=0.55)

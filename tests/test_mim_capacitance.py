import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import benchrun
from channel import capbank3
from reversebiascells.tools import magic

COMMAND = "tests/test_mim_capacitance.py"
FOLDER = Path(__file__).resolve().parents[1] / "build" / "tests" / "mim_capacitance"

# The kit's area and perimeter figures of cap_mim_m3_1 at typical capacitance, camimc in F/um2 and cpmimc in
# F/um, which the kit's ngspice model of the MIM unit reads from this file. Its combined model library, which
# the benches load, gives the same unit as 2 fF/um2 over sides grown by 0.15 um.
FIGURES = "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
LIMIT = 0.05
FREQUENCY = 1e6


def figures():
    path = Path(os.environ["PDK_ROOT"]) / FIGURES
    text = path.read_text()
    found = {}
    for key in ("camimc", "cpmimc"):
        match = re.search(rf"(?m)^\+?\s*{key}\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*;", text)
        assert match, f"{path} gives no {key}"
        found[key] = float(match.group(1))
    return found


@pytest.fixture(scope="module")
def extracted():
    """The bit 0 unit of capbank3, drawn alone by the generator call of capbank3's Magic writer, its plates
    labelled, and extracted with every capacitance between its nets."""
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    bank = capbank3()
    written = bank.write_magic(FOLDER / "capbank3.tcl", COMMAND).read_text().splitlines()
    calls = [line for line in written if line.startswith("magic::gencell ") and " XC0_1 " in line]
    assert len(calls) == 1, "capbank3's Magic writer has no one generator call of XC0_1"

    # the unit's lower left corner at the origin puts its top plate at (3.7, 3.7) um and the bottom plate's
    # reach to its contact column at (7.5, 3.7) um, in Magic's internal units of 5 nm
    script = ["drc off", "snap internal", "tech unlock *", "load unit -silent", "box values 0 0 0 0", calls[0],
              "select top cell", "flatten unit_flat", "load unit_flat",
              "box values 735 735 745 745", "label TOP c m4", "box values 1495 735 1505 745", "label BOT c m3",
              "extract all", "ext2spice format ngspice", "ext2spice cthresh 0", "ext2spice rthresh infinite",
              "ext2spice -o unit_flat.spice", "quit -noprompt", ""]
    (FOLDER / "unit.tcl").write_text("\n".join(script))
    magic(FOLDER / "unit.tcl", FOLDER)
    lines = [line.split("$")[0].strip() for line in (FOLDER / "unit_flat.spice").read_text().splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def simulate(netlist):
    """The capacitance in fF from TOP to BOT of an extracted netlist, by the current into BOT at 1 MHz."""
    deck = ["mim unit capacitance", *benchrun.models("tt"), ".temp 20", *netlist,
            "Vtop TOP 0 dc 0 ac 1", "Vbot BOT 0 0", "Vsub VSUBS 0 0", f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            ".control", "run", f"let c_ff = abs(i(vbot)) / (2 * pi * {FREQUENCY:g}) * 1e15", "print c_ff",
            ".endc", ".end", ""]
    (FOLDER / "unit.sp").write_text("\n".join(deck))
    (FOLDER / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    process = subprocess.Popen([ngspice, "-b", "unit.sp"], cwd=FOLDER, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True,
                               env=os.environ | {"SPICE_USERINIT_DIR": str(FOLDER)})
    output = benchrun.finish(process, "mim unit capacitance")
    values = re.findall(r"(?m)^c_ff\s*=\s*(\S+)\s*$", output)
    assert len(values) == 1, f"ngspice printed c_ff {len(values)} times: {output[-1000:]}"
    return float(values[0])


def test_extracted_unit_against_the_kits_area_and_perimeter_figures(extracted):
    devices = [line.split() for line in extracted if line.startswith("X")]
    assert len(devices) == 1, extracted
    _, top, bottom, model, *parameters = devices[0]
    values = dict(parameter.split("=", 1) for parameter in parameters)
    assert (top, bottom, model) == ("TOP", "BOT", "sky130_fd_pr__cap_mim_m3_1")
    w, l = float(values["w"]), float(values["l"])
    assert (w, l) == (capbank3().unit.w, capbank3().unit.l)

    # by hand: 2 fF/um2 * 7 um * 7 um + 0.19 fF/um * 2 * (7 um + 7 um) = 103.32 fF
    kit = figures()
    by_hand = (kit["camimc"] * w * l + kit["cpmimc"] * 2 * (w + l)) * 1e15

    # The model gives 2 fF/um2 * 7.15 um * 7.15 um = 102.2 fF, and the extraction adds 4.9 fF between the
    # plates at the edges of the top plate, so the unit reads 3.7 % over the figures.
    simulated = simulate(extracted)
    assert simulated == pytest.approx(by_hand, rel=LIMIT), (
        f"extracted unit {simulated:.2f} fF, by hand {by_hand:.2f} fF from camimc = {kit['camimc']:g} F/um2 "
        f"and cpmimc = {kit['cpmimc']:g} F/um of {FIGURES}")


def test_missing_figure_fails(monkeypatch, tmp_path):
    kit = tmp_path / Path(FIGURES).parent
    kit.mkdir(parents=True)
    (tmp_path / FIGURES).write_text(".param\n+ camimc=  2.00e-15  ; Units: farad/micrometer^2\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AssertionError, match="gives no cpmimc"):
        figures()

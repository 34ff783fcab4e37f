import re
import shutil
from pathlib import Path

import pytest

from reversebiascells import GuardRing, Mirror
from reversebiascells.check import check_cell
from reversebiascells.geometry import GRID_NM
from reversebiascells.tools import magic

COMMAND = "tests/test_ratios.py"
RATIOS = ["1:1", "1:2", "2:1", "1:3", "3:1", "1:4", "4:1", "2:3", "1:8"]

# each build takes two Magic runs of about a second, one to draw and one to extract, run one after the other
BUILT = ["1:1", "2:1"]
ROOT = Path(__file__).resolve().parents[1] / "build" / "tests" / "test_ratios"


def mirror(ratio):
    obj = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio=ratio, pattern="ABBA", dummies=1)
    GuardRing(around=[obj], tap="ptap")
    return obj


def cell_name(ratio):
    return "mirror_" + ratio.replace(":", "x")


@pytest.mark.parametrize("ratio", RATIOS)
def test_units_lie_on_the_grid_in_mirror_image(ratio):
    positions = [placed.x_nm for placed in mirror(ratio).geometry.units]
    assert [x % GRID_NM for x in positions] == [0] * len(positions)
    assert positions == [-x for x in reversed(positions)]


@pytest.mark.parametrize("ratio", RATIOS)
def test_every_ratio_writes_its_magic_script(ratio, tmp_path):
    script = mirror(ratio).write_magic(tmp_path / f"{cell_name(ratio)}.tcl", COMMAND)
    assert sorted(re.findall(r"(?m)^label (\w+) c m1$", script.read_text())) == ["IN", "OUT", "VSS"]


@pytest.mark.parametrize("ratio", BUILT)
def test_built_ratio_passes_the_layout_check(ratio):
    cell = cell_name(ratio)
    folder = ROOT / "build" / "mag" / cell
    gds = ROOT / "build" / "gds" / f"{cell}.gds"

    # Magic would load an older .mag of the cell, so the build starts from an empty folder
    shutil.rmtree(folder, ignore_errors=True)
    gds.unlink(missing_ok=True)
    script = mirror(ratio).write_magic(folder / f"{cell}.tcl", COMMAND)
    magic(script, folder)
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(folder / f"{cell}.gds", gds)

    assert check_cell(mirror(ratio), cell, ROOT) == []

import re
import shutil
from dataclasses import replace

import pytest

from reversebiascells import UnitArray
from reversebiascells.cells import mirror_1x4
from reversebiascells.study import GRADIENT_V_PER_UM, StudyError, gradient, simulate
from reversebiascells.tools import magic


def draw(mirror, root):
    """The cell's GDS under root/build/gds, written by the project's Magic writer as make layout does."""
    folder = root / "build" / "mag" / "mirror_1x4"
    script = mirror.write_magic(root / "lay" / "mirror_1x4.tcl", "tests/test_study.py")
    magic(script, folder)
    (root / "build" / "gds").mkdir(parents=True)
    shutil.move(folder / "mirror_1x4.gds", root / "build" / "gds" / "mirror_1x4.gds")


def swapped():
    """mirror_1x4 with its A unit and left B neighbour exchanged: D B A B B B D."""
    mirror = mirror_1x4()
    units = mirror.geometry.units
    a = next(index for index, placed in enumerate(units) if placed.group == "A")
    b = a - 1
    assert units[b].group == "B"
    units[a], units[b] = (replace(units[b], column=units[a].column, x_nm=units[a].x_nm),
                          replace(units[a], column=units[b].column, x_nm=units[b].x_nm))
    mirror.order[a], mirror.order[b] = mirror.order[b], mirror.order[a]
    return mirror


def study(mirror, root, capsys):
    draw(mirror, root)
    status = gradient(mirror, "mirror_1x4", root)
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    return status, out, figures


def centroid_um(mirror, group):
    placed = [unit for unit in mirror.geometry.units if unit.group == group]
    return sum(unit.unit.total_width * unit.x_nm for unit in placed) / sum(unit.unit.total_width
                                                                            for unit in placed) / 1000


def test_drawn_mirror_cancels_the_gradient(tmp_path, capsys):
    status, out, figures = study(mirror_1x4(), tmp_path, capsys)
    assert status == 0, out
    assert abs(figures["gradient_x_pct"]) < 0.05
    assert abs(figures["gradient_y_pct"]) < 0.05
    assert "gradient error" not in out


def test_swapped_mirror_fails_by_the_hand_figure(tmp_path, capsys):
    mirror = swapped()
    status, out, figures = study(mirror, tmp_path, capsys)
    assert status == 1, out
    assert "gradient error: mirror_1x4" in out

    # With IN forced, the A gate lowered by k*xA raises V(IN) by k*xA, so a B device at xB gains k*(xA - xB)
    # of gate drive and its current rises by gm/Id times that. The ratio error is then
    # +gm/Id * k * (xA - xB) with the group centroids, negative here because A sits left of B's centroid.
    offset_um = centroid_um(mirror, "A") - centroid_um(mirror, "B")
    assert offset_um == pytest.approx(-1.975)
    hand_pct = 100 * figures["gm_id_a"] * GRADIENT_V_PER_UM * offset_um
    assert figures["gradient_x_pct"] == pytest.approx(hand_pct, rel=0.1)
    assert abs(figures["gradient_y_pct"]) < 0.05


def test_undrawn_cell_fails(tmp_path, capsys):
    assert gradient(mirror_1x4(), "mirror_1x4", tmp_path) == 1
    out = capsys.readouterr().out
    assert "gradient study failed: mirror_1x4" in out and "no layout" in out


def test_cell_that_is_no_mirror_fails(capsys, tmp_path):
    array = UnitArray(mirror_1x4().unit, bits=2)
    assert gradient(array, "dac2", tmp_path) == 1
    assert "not a diode-connected Mirror" in capsys.readouterr().out


@pytest.mark.parametrize("body, message", [
    ("X1 a b c d nomodel W=1 L=1\n.control\nop\n.endc\n", "ngspice failed"),
    ("R1 a 0 1k\nI1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n", "no usable"),
])
def test_failed_or_silent_simulation_fails(tmp_path, body, message):
    with pytest.raises(StudyError, match=message):
        simulate(tmp_path, "* broken\n" + body + ".end\n")

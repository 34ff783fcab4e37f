import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/inl.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests/cases/inl"))

from postscript import locked_limit, run_script  # noqa: E402
from printed import printed_once  # noqa: E402
from transfers import (GAIN, IPHOFF, LEVEL, curvature_for, grid, line, moved, moved_inl, quadratic,  # noqa: E402
                       quadratic_inl, straight, write)

FIRST = "note: the largest INL is in the window of Ipheff -150 to -30 uA"
LAST = "note: the largest INL is in the window of Ipheff 30 to 150 uA"


def limit():
    return locked_limit("inl", "inl.inl_pct", "max")


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def figure(*arguments, env=None):
    done = run(*arguments, env=env)
    assert done.returncode == 0, done.stderr
    notes = [text for text in done.stdout.splitlines() if text.startswith("note:")]
    assert len(notes) == 1, done.stdout
    return printed_once(done.stdout, ["inl_pct"])["inl_pct"], notes[0]


def test_straight_line(tmp_path):
    value, note = figure(write(tmp_path))
    assert 0 <= value < 1e-9
    assert note.startswith("note: the largest INL is in the window of Ipheff ")


@pytest.mark.parametrize("curvature, note", [(1500, FIRST), (-1500, LAST)])
def test_quadratic(tmp_path, curvature, note):
    expected, start = quadratic_inl(curvature)
    assert start == pytest.approx(-150e-6 if curvature > 0 else 30e-6, abs=1e-12)

    # The value summed over the points is exact, so it is held far closer than to 1 %.
    value, printed_note = figure(write(tmp_path, quadratic(curvature)))
    assert value == pytest.approx(expected, rel=1e-5)
    assert printed_note.startswith(note)


@pytest.mark.parametrize("inl_pct, meets", [(1, True), (1.00001, False)])
def test_limit(tmp_path, inl_pct, meets):
    curvature = curvature_for(inl_pct)
    assert quadratic_inl(curvature)[0] == pytest.approx(inl_pct, rel=1e-12)

    value, note = figure(write(tmp_path, quadratic(curvature)))
    assert (value <= limit()) == meets
    assert note.startswith(FIRST)


# one point moved at -150 uA, which only the first window holds, and one at +150 uA, only in the last
@pytest.mark.parametrize("first, last, note", [
    (0.6e-6, 0.5e-6, FIRST + ", at -150 uA"),
    (0.5e-6, 0.6e-6, LAST + ", at 150 uA"),
])
def test_larger_of_two_windows(tmp_path, first, last, note):
    expected = {-1: moved_inl(first, -1), 1: moved_inl(last, 1)}
    assert abs(expected[-1] - expected[1]) > 0.05

    value, printed_note = figure(write(tmp_path, moved(straight(), {-150e-6: first, 150e-6: last})))
    assert value == pytest.approx(max(expected.values()), rel=1e-5)
    assert printed_note == note


def test_signoff_folder(tmp_path):
    write(tmp_path, quadratic(1500))
    value, note = figure(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert value == pytest.approx(quadratic_inl(1500)[0], rel=1e-5)
    assert note.startswith(FIRST)


def rows():
    return [line(current + IPHOFF, straight()(current)) for current in grid()]


@pytest.mark.parametrize("case, message", [
    ("shorter than a window", "does not cover -150 to 150 uA"),
    ("starts late", "does not cover -150 to 150 uA"),
    ("ends early", "does not cover -150 to 150 uA"),
    ("off the windows", "has no point at -150 uA"),
    ("gap", "steps from Ipheff 10 to 14 uA"),
    ("coarse", "more than 2 uA"),
    ("garbled", "not two numbers"),
    ("header", "not two numbers"),
    ("one column", "not two numbers"),
    ("three columns", "not two numbers"),
    ("not finite", "not finite"),
    ("infinite", "not finite"),
    ("repeated", "Iph does not rise"),
    ("falling sweep", "Iph does not rise"),
    ("falling output", "does not rise over the window"),
    ("flat output", "does not rise over the window"),
    ("empty", "no data"),
    ("blank lines", "no data"),
    ("missing", "cannot read"),
    ("no iphoff", "not printed: iphoff_ua"),
    ("iphoff not finite", "not a finite number"),
    ("iphoff twice", "iphoff_ua (2 times)"),
    ("no run log", "cannot read"),
])
def test_fails(tmp_path, case, message):
    if case == "shorter than a window":
        write(tmp_path, inputs=grid(-60e-6, 58e-6))
    elif case == "starts late":
        write(tmp_path, inputs=grid(-140e-6, 160e-6))
    elif case == "ends early":
        write(tmp_path, inputs=grid(-150e-6, 148e-6))
    elif case == "off the windows":
        write(tmp_path, inputs=grid(-151e-6, 151e-6))
    elif case == "gap":
        inputs = grid()
        inputs.pop(81)
        write(tmp_path, inputs=inputs)
    elif case == "coarse":
        write(tmp_path, inputs=grid(step=4e-6))
    elif case == "garbled":
        lines = rows()
        lines[40] = lines[40].replace("e-03", "e-03x")
        write(tmp_path, rows=lines)
    elif case == "header":
        write(tmp_path, rows=["iph iout\n", *rows()])
    elif case == "one column":
        lines = rows()
        lines[75] = lines[75].split()[0] + "\n"
        write(tmp_path, rows=lines)
    elif case == "three columns":
        lines = rows()
        lines[75] = lines[75].rstrip() + " 6.0\n"
        write(tmp_path, rows=lines)
    elif case == "not finite":
        lines = rows()
        lines[20] = f" {IPHOFF - 110e-6: .17e}  nan \n"
        write(tmp_path, rows=lines)
    elif case == "infinite":
        lines = rows()
        lines[20] = f" {IPHOFF - 110e-6: .17e}  inf \n"
        write(tmp_path, rows=lines)
    elif case == "repeated":
        lines = rows()
        write(tmp_path, rows=[*lines[:100], lines[99], *lines[100:]])
    elif case == "falling sweep":
        write(tmp_path, rows=rows()[::-1])
    elif case == "falling output":
        write(tmp_path, straight(-GAIN))
    elif case == "flat output":
        write(tmp_path, lambda current: LEVEL)
    elif case == "empty":
        write(tmp_path, rows=[])
    elif case == "blank lines":
        write(tmp_path, rows=["\n", " \n"])
    elif case == "missing":
        write(tmp_path)
        (tmp_path / "inl.txt").unlink()
    elif case == "no iphoff":
        write(tmp_path, iphoff=None)
    elif case == "iphoff not finite":
        write(tmp_path)
        log = tmp_path / "run.log"
        log.write_text(log.read_text().replace(f"iphoff_ua = {IPHOFF * 1e6:.10e}", "iphoff_ua = nan"))
    elif case == "iphoff twice":
        write(tmp_path)
        log = tmp_path / "run.log"
        log.write_text(log.read_text() + f"iphoff_ua = {IPHOFF * 1e6:.10e}\n")
    elif case == "no run log":
        write(tmp_path)
        (tmp_path / "run.log").unlink()

    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_no_folder():
    done = run()
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr

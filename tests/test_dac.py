import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/dac.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests/cases/dac"))

from postscript import locked_limit, run_script  # noqa: E402
from printed import printed_once  # noqa: E402
from sweeps import GAIN, REFERENCE, UNIT, line, offsets, slope, sweep, with_step, write  # noqa: E402

FIGURES = ["iphunit_ua", "step_min_lsb"]


def limit():
    return locked_limit("offset_monotonic", "dac.step_min_lsb", "min")


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def figures(*arguments, env=None):
    done = run(*arguments, env=env)
    assert done.returncode == 0, done.stderr
    notes = [text for text in done.stdout.splitlines() if text.startswith("note:")]
    assert len(notes) == 1, done.stdout
    return printed_once(done.stdout, FIGURES), notes[0]


def test_even_steps(tmp_path):
    found, note = figures(write(tmp_path, [UNIT] * 15))
    assert found["iphunit_ua"] == pytest.approx(UNIT * 1e6, abs=1e-6)
    assert found["step_min_lsb"] == pytest.approx(1, abs=1e-6)
    assert note.startswith("note: the smallest step is from code ")


# the step from 0111 to 1000 is where a binary sink changes all its bits
@pytest.mark.parametrize("lsb, meets", [(0.5, True), (0.49999, False)])
def test_limit(tmp_path, lsb, meets):
    steps = with_step(7, lsb)
    assert steps[7] / slope(steps) == pytest.approx(lsb, rel=1e-12)

    found, note = figures(write(tmp_path, steps))
    assert found["step_min_lsb"] == pytest.approx(lsb, abs=1e-6)
    assert (found["step_min_lsb"] >= limit()) == meets
    assert found["iphunit_ua"] == pytest.approx(slope(steps) * 1e6, abs=1e-6)
    assert note == "note: the smallest step is from code 0111 to 1000"


@pytest.mark.parametrize("smallest, other, note", [
    (0, 14, "note: the smallest step is from code 0000 to 0001"),
    (14, 0, "note: the smallest step is from code 1110 to 1111"),
    (3, 11, "note: the smallest step is from code 0011 to 0100"),
    (11, 3, "note: the smallest step is from code 1011 to 1100"),
])
def test_least_of_unequal_steps(tmp_path, smallest, other, note):
    steps = [UNIT] * 15
    steps[smallest] = 0.6 * UNIT
    steps[other] = 0.7 * UNIT
    steps[5] = 1.3 * UNIT

    found, printed_note = figures(write(tmp_path, steps))
    assert found["iphunit_ua"] == pytest.approx(slope(steps) * 1e6, abs=1e-6)
    assert found["step_min_lsb"] == pytest.approx(0.6 * UNIT / slope(steps), abs=1e-6)
    assert printed_note == note


def test_crossing_between_points(tmp_path):
    # Iout bends about code 1111's crossing, so the crossing interpolated between the two points
    # about it lies off Iphoff by a known amount, which a line through all five would not give
    bend = 2e5
    steps = [UNIT] * 15
    values = offsets(steps)

    def output(current):
        return REFERENCE + GAIN * (current - values[15]) + bend * (current - values[15]) ** 2

    found, note = figures(write(tmp_path, steps, {15: sweep(15, values[15], output)}))

    # the points about the crossing lie 0.7 uA below and 1.3 uA above Iphoff
    below, above = -0.7e-6, 1.3e-6
    low, high = (output(values[15] + offset) - REFERENCE for offset in (below, above))
    shift = below - low * (above - below) / (high - low)
    assert abs(shift) > 1e-8

    values[15] += shift
    expected = [second - first for first, second in zip(values, values[1:])]
    assert found["iphunit_ua"] == pytest.approx(slope(expected) * 1e6, abs=1e-6)
    assert found["step_min_lsb"] == pytest.approx(min(expected) / slope(expected), abs=1e-6)
    assert note == "note: the smallest step is from code 1110 to 1111"


def test_signoff_folder(tmp_path):
    write(tmp_path, with_step(2, 0.8))
    found, note = figures(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert found["step_min_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert note == "note: the smallest step is from code 0010 to 0011"


def shifted(code, amount):
    """A sweep of code centred amount above its Iphoff, in A."""
    return sweep(code, offsets([UNIT] * 15)[code], miss=-amount)


def dip(code):
    """A sweep whose ends bracket the reference, with its fourth point below its third."""
    rows = sweep(code, offsets([UNIT] * 15)[code])
    fields = [float(field) for field in rows[3].split()]
    rows[3] = line(fields[0], REFERENCE - 5e-6, code)
    return rows


@pytest.mark.parametrize("case, message", [
    ("missing code", "no sweep for code 0101"),
    ("missing codes", "no sweep for code 0000, 1111"),
    ("garbled", "not three numbers"),
    ("header", "not three numbers"),
    ("two columns", "not three numbers"),
    ("not finite", "not finite"),
    ("infinite", "not finite"),
    ("code not whole", "not a whole number from 0 to 15"),
    ("code out of range", "not a whole number from 0 to 15"),
    ("above the reference", "does not bracket the reference"),
    ("below the reference", "does not bracket the reference"),
    ("not monotonic", "does not rise monotonically"),
    ("falling", "does not rise monotonically"),
    ("one point", "too few to interpolate"),
    ("repeated", "Iph does not rise"),
    ("iphoff falls", "does not rise with the code"),
    ("empty", "no data"),
    ("blank lines", "no data"),
    ("missing", "cannot read"),
    ("no reference", "not printed: iout_ref"),
    ("reference not finite", "not a finite number"),
    ("reference twice", "iout_ref (2 times)"),
    ("no run log", "cannot read"),
])
def test_fails(tmp_path, case, message):
    steps = [UNIT] * 15
    if case == "missing code":
        write(tmp_path, steps, {5: None})
    elif case == "missing codes":
        write(tmp_path, steps, {0: None, 15: None})
    elif case == "garbled":
        write(tmp_path, steps, {6: [*shifted(6, 0)[:2], " 1.4e-04  1.57e-03x  6.0000000000e+00 \n"]})
    elif case == "header":
        write(tmp_path, steps, {0: ["iph iout code\n", *shifted(0, 0)]})
    elif case == "two columns":
        write(tmp_path, steps, {9: [*shifted(9, 0)[:4], " 2.17e-04  1.57e-03 \n"]})
    elif case == "not finite":
        write(tmp_path, steps, {4: [*shifted(4, 0)[:2], " 9.6e-05  nan  4.0000000000e+00 \n"]})
    elif case == "infinite":
        write(tmp_path, steps, {4: [*shifted(4, 0)[:2], " 9.6e-05  inf  4.0000000000e+00 \n"]})
    elif case == "code not whole":
        write(tmp_path, steps, {3: sweep(3.5, offsets(steps)[3])})
    elif case == "code out of range":
        write(tmp_path, steps, {15: sweep(16, offsets(steps)[15])})
    elif case == "above the reference":
        write(tmp_path, steps, {9: shifted(9, 6e-6)})
    elif case == "below the reference":
        write(tmp_path, steps, {9: shifted(9, -6e-6)})
    elif case == "not monotonic":
        write(tmp_path, steps, {12: dip(12)})
    elif case == "falling":
        iphoff = offsets(steps)[8]
        write(tmp_path, steps, {8: sweep(8, iphoff, lambda current: REFERENCE - GAIN * (current - iphoff))})
    elif case == "one point":
        write(tmp_path, steps, {2: shifted(2, 0)[2:3]})
    elif case == "repeated":
        write(tmp_path, steps, {7: shifted(7, 0) * 2})
    elif case == "iphoff falls":
        write(tmp_path, [-UNIT] * 15)
    elif case == "empty":
        write(tmp_path, steps)
        (tmp_path / "dac.txt").write_text("")
    elif case == "blank lines":
        write(tmp_path, steps)
        (tmp_path / "dac.txt").write_text("\n \n")
    elif case == "missing":
        write(tmp_path, steps)
        (tmp_path / "dac.txt").unlink()
    elif case == "no reference":
        write(tmp_path, steps, reference=None)
    elif case == "reference not finite":
        write(tmp_path, steps)
        log = tmp_path / "run.log"
        log.write_text(log.read_text().replace(f"iout_ref = {REFERENCE:.10e}", "iout_ref = nan"))
    elif case == "reference twice":
        write(tmp_path, steps)
        log = tmp_path / "run.log"
        log.write_text(log.read_text() + f"iout_ref = {REFERENCE:.10e}\n")
    elif case == "no run log":
        write(tmp_path, steps)
        (tmp_path / "run.log").unlink()

    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_no_folder():
    done = run()
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr

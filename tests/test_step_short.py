import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SHORT = ROOT / "benches/step.sp"
LONG = ROOT / "tests/cases/step/long.sp"
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
from postscript import run_script  # noqa: E402
from printed import printed_once  # noqa: E402
from test_settle import single_pole  # noqa: E402

# the slowest point on the schematic, ss with its high passives, at code 1111
CONDITIONS = {"section": "ss", "passives": "high", "temp": 100, "vdd": 1.2}
CODE = 15
SETTLE_NS = 0.2
GAIN = 1e-3


def agree(short, long):
    """Whether the short form's settle_ns and gain hold to the long form's."""
    return (abs(short["settle_ns"] - long["settle_ns"]) <= SETTLE_NS
            and abs(short["gain"] - long["gain"]) <= GAIN * abs(long["gain"]))


def at_code(deck, folder, code):
    """A copy of the deck in folder with the code set after its body, where signoff sets it.
    ngspice keeps the last .param of a name, so the code cannot go among benchrun's lines ahead of the body."""
    text = deck.read_text()
    assert text.endswith("\n.end\n"), f"{deck} does not end with .end"
    path = folder / deck.name
    path.write_text(text.removesuffix(".end\n") + f".param code={code}\n.end\n")
    return path


def figures(folder, log):
    """iphoff_ua from the run's log, and gain and settle_ns from settle.py on the step.txt in folder."""
    done = run_script(ROOT / "benches/settle.py", env=os.environ | {"SIGNOFF_DIR": str(folder)})
    if done.returncode != 0:
        raise ValueError(done.stderr.strip())
    return printed_once(log + done.stdout, ["iphoff_ua", "gain", "settle_ns"])


@pytest.fixture(scope="module")
def forms(tmp_path_factory):
    # one after the other, so that each run time is its own
    found = {}
    for name, deck in (("short", SHORT), ("long", LONG)):
        folder = tmp_path_factory.mktemp(name)
        begin = time.monotonic()
        log = benchrun.run(at_code(deck, folder, CODE), "rx_channel", folder, **CONDITIONS)
        seconds = time.monotonic() - begin
        found[name] = figures(folder, log), seconds
    return found


def test_short_form_holds_to_the_long_form(forms, capsys):
    (short, short_seconds), (long, long_seconds) = forms["short"], forms["long"]
    with capsys.disabled():
        print(f"\nstep at ss, 100 C, 1.2 V, code 1111, ngspice run time: "
              f"short form {short_seconds:.1f} s, long form {long_seconds:.1f} s")
        print(f"gain {short['gain']:.4f} against {long['gain']:.4f} A/A, "
              f"settle_ns {short['settle_ns']:.3f} against {long['settle_ns']:.3f}")

    # both ran at code 1111, whose offset current is 15 units of about 24 uA
    assert short["iphoff_ua"] == pytest.approx(long["iphoff_ua"], rel=1e-9)
    assert 15 * 20 < short["iphoff_ua"] < 15 * 28
    assert agree(short, long)


def body(deck):
    """The deck's element and control lines, without its title, comments and the lines that set the pulse's
    timing and the transient."""
    lines = deck.read_text().split("\n")[1:]
    return [line for line in lines
            if line.strip() and not line.startswith("*") and "pulse" not in line and not line.startswith("tran ")]


def test_short_form_differs_in_timing_alone():
    assert body(SHORT) == body(LONG)
    assert SHORT.read_text().split("\n")[0] == LONG.read_text().split("\n")[0]
    for deck in (SHORT, LONG):
        assert sum(line.startswith("tran ") for line in deck.read_text().split("\n")) == 1


@pytest.mark.parametrize("gain, settle_ns, agrees", [
    (1, 1.05 * SETTLE_NS, False),
    (1, -1.05 * SETTLE_NS, False),
    (1 + 1.05 * GAIN, 0, False),
    (1 - 1.05 * GAIN, 0, False),
    (1 + 0.95 * GAIN, 0.95 * SETTLE_NS, True),
    (1 - 0.95 * GAIN, -0.95 * SETTLE_NS, True),
])
def test_tolerance(gain, settle_ns, agrees):
    long = {"gain": 3.94, "settle_ns": 9.56}
    short = {"gain": long["gain"] * gain, "settle_ns": long["settle_ns"] + settle_ns}
    assert agree(short, long) == agrees


def test_figures_of_a_single_pole(tmp_path):
    single_pole(tmp_path / "step.txt", 1e-9, 1e-9)
    found = figures(tmp_path, "iphoff_ua = 3.6095213810e+02\n")
    assert found["gain"] == pytest.approx(4.0, abs=1e-4) and found["iphoff_ua"] == pytest.approx(360.95213810)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("garbled", "not three numbers"),
    ("log", "not printed: iphoff_ua"),
])
def test_figures_fail(tmp_path, case, message):
    log = "iphoff_ua = 3.6095213810e+02\n"
    if case == "garbled":
        (tmp_path / "step.txt").write_text(" 0.00000000e+00 9.6e-04x -1.50000000e-04 \n")
    elif case == "log":
        single_pole(tmp_path / "step.txt", 1e-9, 1e-9)
        log = "iphoff = 3.6095213810e+02\n"
    with pytest.raises(ValueError, match=message):
        figures(tmp_path, log)

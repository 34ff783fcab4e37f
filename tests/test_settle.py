import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/settle.py"
sys.path.insert(0, str(ROOT / "benches"))

from postscript import run_script  # noqa: E402
from printed import printed  # noqa: E402

STEP = 10e-12
LOW, HIGH = -150e-6, 150e-6


def line(time, output, current):
    # the layout that ngspice 45 writes with wr_singlescale and wrdata
    return f"{time: .8e} {output: .8e} {current: .8e} \n"


def steps(path, levels, span=40e-9, step=STEP):
    """Write iin held at each level for span, with one sample at the middle between levels.
    iout is a number or a function of the time since the level began."""
    count = round(span / step)
    rows = []
    for number, (current, output) in enumerate(levels):
        for index in range(count + (number == len(levels) - 1)):
            if number and not index:
                current_now = (current + levels[number - 1][0]) / 2
            else:
                current_now = current
            value = output(index * step) if callable(output) else output
            rows.append(line((number * count + index) * step, value, current_now))
    path.write_text("".join(rows))
    return path


def pole(start, end, tau):
    return lambda time: end + (start - end) * math.exp(-time / tau)


def settling(start, end, tau):
    return tau * math.log(abs(start - end) / (0.01 * abs(end)))


def single_pole(path, tau_rising, tau_falling, rising_first=True, gain=4.0):
    """iout = 1.2 mA + gain · iin, reached along a single pole after each edge.
    Returns the path and the settling time of the worse edge."""
    first, second = (LOW, HIGH) if rising_first else (HIGH, LOW)
    there, back = (tau_rising, tau_falling) if rising_first else (tau_falling, tau_rising)
    start, end = (1.2e-3 + gain * current for current in (first, second))
    steps(path, [(first, start), (second, pole(start, end, there)), (first, pole(end, start, back))])
    return path, max(settling(start, end, there), settling(end, start, back))


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def figures(*arguments, env=None):
    done = run(*arguments, env=env)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout, ["gain", "settle_ns"])
    return values["gain"][0], values["settle_ns"][0] * 1e-9


@pytest.mark.parametrize("factor, inside", [(1.011, False), (1.009, True)])
def test_band_limit(tmp_path, factor, inside):
    # iout sits at factor times its end value 5 ns after the edge and at its end value after that
    step = 0.1e-9

    def output(time):
        index = round(time / step)
        return 1.8e-3 * (1.05 if index < 50 else factor if index == 50 else 1)

    path = steps(tmp_path / "step.txt", [(LOW, 0.6e-3), (HIGH, output), (LOW, 0.6e-3)],
                 span=20e-9, step=step)
    _, settle = figures(path)
    assert (settle < 5e-9) == inside
    assert abs(settle - 5e-9) < step


@pytest.mark.parametrize("rising_first", [True, False])
@pytest.mark.parametrize("gain", [4.0, -4.0])
@pytest.mark.parametrize("tau_rising, tau_falling", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_worse_edge_wins(tmp_path, tau_rising, tau_falling, rising_first, gain):
    path, worst = single_pole(tmp_path / "step.txt", tau_rising, tau_falling, rising_first, gain)
    measured_gain, settle = figures(path)
    assert settle == pytest.approx(worst, abs=STEP)
    assert measured_gain == pytest.approx(gain, abs=1e-4)


def test_single_pole_cross_check(tmp_path):
    # low level 0.6 mA and high level 1.8 mA, so the falling edge has the narrower band
    tau = 1e-9
    path, worst = single_pole(tmp_path / "step.txt", tau, tau)
    _, settle = figures(path)
    assert worst == pytest.approx(tau * math.log(1.2e-3 / 0.6e-5))
    assert settle == pytest.approx(worst, abs=STEP)

    relative_to_step = tau * math.log(100)
    rising_edge_only = settling(0.6e-3, 1.8e-3, tau)
    for wrong in (relative_to_step, rising_edge_only):
        assert abs(settle - wrong) > STEP


def test_ngspice_single_pole(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # 4 · v(out) / R follows a single pole of tau = R·C between 0.6 and 1.8 mA
    (tmp_path / "rc.sp").write_text("""settle cross-check against an RC of 1 ns
iin 0 n1 pulse(-150u 150u 10n 1p 1p 30n 100n)
vsense n1 out 0
ibias 0 out 300u
r1 out 0 1k
c1 out 0 1p
.control
set wr_singlescale
tran 10p 80n
let iout = 4 * v(out) / 1k
let iin = i(vsense)
wrdata step.txt iout iin
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    errors = [text for text in done.stdout.split("\n") if text.lower().startswith("error")]
    assert done.returncode == 0 and not errors, done.stdout[-2000:] + done.stderr[-2000:]

    first = (tmp_path / "step.txt").read_text().split("\n")[0] + "\n"
    assert line(*map(float, first.split())) == first

    gain, settle = figures(tmp_path / "step.txt")
    assert gain == pytest.approx(4.0, rel=1e-3)
    assert settle == pytest.approx(1e-9 * math.log(1.2e-3 / 0.6e-5), rel=0.02)


def test_signoff_folder(tmp_path):
    single_pole(tmp_path / "step.txt", 1e-9, 1e-9)
    gain, _ = figures(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert gain == pytest.approx(4.0, abs=1e-4)


def garble(path, text):
    rows = path.read_text().split("\n")
    rows[100] = text
    path.write_text("\n".join(rows))
    return path


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("empty", "no data"),
    ("garbled", "not three numbers"),
    ("header", "not three numbers"),
    ("two columns", "not three numbers"),
    ("not finite", "not finite"),
    ("one edge", "fewer than two edges"),
    ("short window", "less than 2 ns"),
    ("zero end", "zero"),
    ("not settled", "not settled"),
])
def test_fails(tmp_path, case, message):
    path = tmp_path / "step.txt"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        garble(single_pole(path, 1e-9, 1e-9)[0], " 1.00000000e-09 1.8e-03x -1.50000000e-04 ")
    elif case == "header":
        garble(single_pole(path, 1e-9, 1e-9)[0], "time iout iin")
    elif case == "two columns":
        garble(single_pole(path, 1e-9, 1e-9)[0], " 1.00000000e-09  6.00000000e-04 ")
    elif case == "not finite":
        garble(single_pole(path, 1e-9, 1e-9)[0], " 1.00000000e-09 nan -1.50000000e-04 ")
    elif case == "one edge":
        steps(path, [(LOW, 0.6e-3), (HIGH, 1.8e-3)])
    elif case == "short window":
        steps(path, [(LOW, 0.6e-3), (HIGH, 1.8e-3), (LOW, 0.6e-3)], span=1.5e-9)
    elif case == "zero end":
        steps(path, [(LOW, 0.6e-3), (HIGH, 1.8e-3), (LOW, 0.0)])
    elif case == "not settled":
        # still falling by 2 % of its level in the last 2 ns, so it leaves any band about that mean
        single_pole(path, 1e-9, 30e-9)

    done = run(path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr

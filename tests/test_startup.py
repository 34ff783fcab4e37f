import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/startup.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests/cases/startup"))

import waveforms  # noqa: E402
from postscript import run_script  # noqa: E402
from printed import printed  # noqa: E402
from waveforms import DC, START, STEP, approach, entry, excursions, garble, write  # noqa: E402


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def figure(*arguments, env=None):
    done = run(*arguments, env=env)
    assert done.returncode == 0, done.stderr
    return printed(done.stdout, ["startup_us"])["startup_us"][0] * 1e-6


@pytest.mark.parametrize("start_value", [0.0, 0.6])
@pytest.mark.parametrize("tau", [0.4e-6, 1.2e-6])
def test_exponential_cross_check(tmp_path, start_value, tau):
    measured = figure(write(tmp_path, approach(start_value, tau)))
    hand = entry(start_value, tau)
    assert hand == pytest.approx(START + tau * math.log(0.3 / 5e-3))
    assert abs(measured - hand) <= STEP

    # the figure counts from t = 0, not from the start of the exponential
    assert abs(measured - tau * math.log(0.3 / 5e-3)) > STEP


@pytest.mark.parametrize("offset, sets", [(5.1e-3, True), (-5.1e-3, True), (4.9e-3, False), (-4.9e-3, False)])
def test_band_limit(tmp_path, offset, sets):
    # IN reaches its dc value at 1 us, then leaves it for one sample at 4 us
    measured = figure(write(tmp_path, excursions({4e-6: offset})))
    expected = 4e-6 if sets else START
    assert abs(measured - expected) <= STEP


@pytest.mark.parametrize("first, second", [(20e-3, 8e-3), (8e-3, 20e-3), (20e-3, -8e-3), (-8e-3, 20e-3)])
def test_last_exit_wins(tmp_path, first, second):
    measured = figure(write(tmp_path, excursions({2e-6: first, 4e-6: second})))
    assert abs(measured - 4e-6) <= STEP


def test_signoff_folder(tmp_path):
    write(tmp_path, approach(0.0, 0.4e-6))
    measured = figure(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert abs(measured - entry(0.0, 0.4e-6)) <= STEP


def test_ngspice_rc(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # An RC of 1 us from a source with a dc value and a PWL, printed and written as benches/startup.sp
    # does it. op must see the dc value and the transient must start from 0 V.
    (tmp_path / "rc.sp").write_text("""start-up cross-check against an RC of 1 us
vs s 0 dc 0.3 pwl(0 0 1n 0.3)
r1 s in_port 1k
c1 in_port 0 1n
.control
op
let in_dc = v(in_port)
print in_dc
tran 2n 10u 0 2n
let in_start = v(in_port)[0]
print in_start
set wr_singlescale
wrdata startup.txt v(in_port)
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    errors = [text for text in (done.stdout + done.stderr).split("\n") if text.lower().startswith("error")]
    assert done.returncode == 0 and not errors, done.stdout[-2000:] + done.stderr[-2000:]
    (tmp_path / "run.log").write_text(done.stdout)

    values = printed(done.stdout, ["in_dc", "in_start"])
    assert values["in_dc"] == [pytest.approx(0.3)]
    assert values["in_start"] == [0]

    first = (tmp_path / "startup.txt").read_text().split("\n")[0] + "\n"
    assert waveforms.line(*map(float, first.split())) == first

    # the ramp's midpoint, 0.5 ns, starts the exponential
    measured = figure(tmp_path)
    assert measured == pytest.approx(entry(0.0, 1e-6, start=0.5e-9), abs=STEP)


@pytest.mark.parametrize("case, message", [
    ("not settled", "at the last sample"),
    ("last sample outside", "at the last sample"),
    ("never enters", "never enters"),
    ("inside from the start", "did not start from a dead supply"),
    ("late start", "not at t = 0"),
    ("garbled", "not two numbers"),
    ("header", "not two numbers"),
    ("three columns", "not two numbers"),
    ("one column", "not two numbers"),
    ("not finite", "not finite"),
    ("infinite", "not finite"),
    ("backwards", "time runs backwards"),
    ("empty", "no data"),
    ("blank lines", "no data"),
    ("missing", "cannot read"),
    ("no dc", "not printed: in_dc"),
    ("dc not a number", "not a number"),
    ("dc not finite", "not a finite number"),
    ("dc twice", "in_dc (2 times)"),
    ("no run log", "cannot read"),
])
def test_fails(tmp_path, case, message):
    settles = approach(0.0, 0.4e-6)
    if case == "not settled":
        # enters the band at 2.6 us, then drifts out by 2 mV/us from 5 us
        write(tmp_path, lambda time: settles(time) + max(0.0, time - 5e-6) * 2e3)
    elif case == "last sample outside":
        write(tmp_path, excursions({waveforms.STOP: 6e-3}))
    elif case == "never enters":
        write(tmp_path, lambda time: 0.0)
    elif case == "inside from the start":
        write(tmp_path, lambda time: DC + 1e-3)
    elif case == "late start":
        write(tmp_path, settles)
        path = tmp_path / "startup.txt"
        path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    elif case == "garbled":
        garble(write(tmp_path, settles), 100, " 1.9800000000e-07  3.0000000000e-01x ")
    elif case == "header":
        garble(write(tmp_path, settles), 1, "time v(in_port)")
    elif case == "three columns":
        garble(write(tmp_path, settles), 100, " 1.9800000000e-07  3.0000000000e-01  1.0000000000e+00 ")
    elif case == "one column":
        garble(write(tmp_path, settles), 100, " 1.9800000000e-07 ")
    elif case == "not finite":
        garble(write(tmp_path, settles), 100, " 1.9800000000e-07  nan ")
    elif case == "infinite":
        garble(write(tmp_path, settles), 100, " 1.9800000000e-07  inf ")
    elif case == "backwards":
        garble(write(tmp_path, settles), 100, " 1.0000000000e-07  0.0000000000e+00 ")
    elif case == "empty":
        write(tmp_path, settles)
        (tmp_path / "startup.txt").write_text("")
    elif case == "blank lines":
        write(tmp_path, settles)
        (tmp_path / "startup.txt").write_text("\n \n")
    elif case == "missing":
        write(tmp_path, settles)
        (tmp_path / "startup.txt").unlink()
    elif case == "no dc":
        write(tmp_path, settles, dc=None)
    elif case == "dc not a number":
        write(tmp_path, settles)
        log = tmp_path / "run.log"
        log.write_text(log.read_text().replace(f"in_dc = {DC:.10e}", "in_dc = 0.3x"))
    elif case == "dc not finite":
        write(tmp_path, settles)
        log = tmp_path / "run.log"
        log.write_text(log.read_text().replace(f"in_dc = {DC:.10e}", "in_dc = nan"))
    elif case == "dc twice":
        write(tmp_path, settles)
        log = tmp_path / "run.log"
        log.write_text(log.read_text() + f"in_dc = {DC:.10e}\n")
    elif case == "no run log":
        write(tmp_path, settles)
        (tmp_path / "run.log").unlink()

    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_no_folder():
    done = run()
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr

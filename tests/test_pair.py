import os
import re
import sys
from pathlib import Path

import pytest

from channel.rx_channel import CAPBANK_CODE

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/pair.py"
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
from postscript import run_script  # noqa: E402
from printed import printed  # noqa: E402

SEEDS = (1, 2)


def write_log(path, gains):
    lines = ["Circuit: rx_channel gain mismatch between two channels at offset code 0110",
             "iphoff1_ua = 1.4343302396e+02", "iphoff2_ua = 1.4343302403e+02"]
    lines += [f"{name} = {value}" for name, value in gains.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def mismatch(*arguments, env=None):
    done = run(*arguments, env=env)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout, ["mismatch_pct"])["mismatch_pct"]
    assert len(found) == 1
    return found[0]


def test_equal_gains(tmp_path):
    assert mismatch(write_log(tmp_path / "run.log", {"gain1": 3.966, "gain2": 3.966})) == 0


@pytest.mark.parametrize("first, second, expected", [(4.04, 3.96, 2.0), (3.96, 4.04, -2.0)])
def test_unequal_gains(tmp_path, first, second, expected):
    # 200 x 0.08 / 8.00
    path = write_log(tmp_path / "run.log", {"gain1": first, "gain2": second})
    assert mismatch(path) == pytest.approx(expected, abs=1e-6)


def test_smallest_positive_gain(tmp_path):
    # just above the zero that fails, the measure still holds
    path = write_log(tmp_path / "run.log", {"gain1": 1e-9, "gain2": 3e-9})
    assert mismatch(path) == pytest.approx(-100, abs=1e-6)


def test_signoff_folder(tmp_path):
    write_log(tmp_path / "run.log", {"gain1": 4.04, "gain2": 3.96})
    assert mismatch(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}) == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("gains, message", [
    ({"gain1": 3.966}, "not printed: gain2"),
    ({"gain2": 3.966}, "not printed: gain1"),
    ({"gain1": 3.966, "gain2": "3.96x"}, "not a number"),
    ({"gain1": "nan", "gain2": 3.966}, "not a finite number"),
    ({"gain1": 3.966, "gain2": "inf"}, "not a finite number"),
    ({"gain1": 0, "gain2": 3.966}, "gain not positive: gain1"),
    ({"gain1": 3.966, "gain2": -3.966}, "gain not positive: gain2"),
    ({}, "not printed: gain1, gain2"),
])
def test_fails(tmp_path, gains, message):
    done = run(write_log(tmp_path / "run.log", gains))
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("case, message", [("twice", "more than once: gain2"), ("empty", "empty"),
                                           ("no file", "cannot read")])
def test_fails_on_the_log(tmp_path, case, message):
    path = write_log(tmp_path / "run.log", {"gain1": 3.966, "gain2": 3.95})
    if case == "twice":
        path.write_text(path.read_text() + "gain2 = 3.97\n")
    elif case == "empty":
        path.write_text("")
    else:
        path.unlink()

    done = run(path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_deck_drives_the_codes():
    deck = (ROOT / "benches/pair.sp").read_text()
    levels = dict(re.findall(r"(?m)^V([xc]\d) \1 0 (\S+)$", deck))
    assert [levels[f"x{bit}"] != "0" for bit in range(4)] == [False, True, True, False]
    assert [levels[f"c{bit}"] != "0" for bit in range(3)] == list(map(bool, CAPBANK_CODE))

    # both channels take the same code nets
    instances = re.findall(r"(?m)^X\w+ (.*) rx_channel$", deck)
    assert len(instances) == 2
    assert instances[0].split()[5:] == instances[1].split()[5:] == "x0 x1 x2 x3 c0 c1 c2".split()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # the nominal run and one run for each seed, at once, one thread each
    started = {"nominal": ("tt", [])} | {seed: ("tt_mm", [f".option seed={seed}"]) for seed in SEEDS}
    processes = {}
    for name, (section, extra) in started.items():
        folder = tmp_path_factory.mktemp(f"pair_{name}")
        processes[name] = folder, benchrun.start("pair", "rx_channel", folder, section, extra)
    outputs = {}
    for name, (folder, process) in processes.items():
        output = benchrun.finish(process, f"pair, {name}")
        (folder / "run.log").write_text(output)
        outputs[name] = folder / "run.log", printed(output, ["gain1", "gain2"])
    return outputs


def test_ngspice_nominal(runs):
    path, gains = runs["nominal"]
    assert len(gains["gain1"]) == len(gains["gain2"]) == 1
    assert 3.8 <= gains["gain1"][0] <= 4.2
    assert 3.8 <= gains["gain2"][0] <= 4.2
    assert mismatch(path) == pytest.approx(0, abs=1e-6)


def test_ngspice_mismatch(runs):
    first, second = (mismatch(runs[seed][0]) for seed in SEEDS)
    for seed in SEEDS:
        gains = runs[seed][1]
        assert gains["gain1"][0] != pytest.approx(gains["gain2"][0], rel=1e-4), f"seed {seed}"
    assert first != pytest.approx(second, abs=1e-3)

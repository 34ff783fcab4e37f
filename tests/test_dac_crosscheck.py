import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/tests/test_dac_crosscheck"
SECOND = ROOT / "tests/cases/dac/unit.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import benchrun  # noqa: E402
from printed import printed_once  # noqa: E402

# both at tt, 20 C and 1.2 V
TOLERANCE = 0.02


def agree(bench, second):
    return abs(bench / second - 1) <= TOLERANCE


@pytest.fixture(scope="module")
def figures():
    """Iphunit in uA from the dac bench and its post script, and from the output change between
    codes 0000 and 0001 at Iph = 0 divided by the dc gain there."""
    started = {}
    for name, deck in (("bench", "dac"), ("second", SECOND)):
        folder = FOLDER / name
        folder.mkdir(parents=True, exist_ok=True)
        started[name] = folder, benchrun.start(deck, "rx_channel", folder)
    logs = {name: benchrun.finish(process, name) for name, (folder, process) in started.items()}

    folder = started["bench"][0]
    (folder / "run.log").write_text(logs["bench"])
    done = subprocess.run([sys.executable, str(ROOT / "benches/dac.py"), str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    bench = printed_once(done.stdout, ["iphunit_ua"])["iphunit_ua"]

    value = printed_once(logs["second"], ["dc_gain", "iout_0000", "iout_0001"])
    second = (value["iout_0000"] - value["iout_0001"]) / value["dc_gain"] * 1e6
    return bench, second


def test_unit_against_the_first_code(figures):
    bench, second = figures
    print(f"iphunit_ua from the dac bench {bench:.4f}, from codes 0000 and 0001 {second:.4f}, "
          f"ratio {bench / second:.5f}")
    assert agree(bench, second)


@pytest.mark.parametrize("factor, agrees", [
    (1 - 1.05 * TOLERANCE, False), (1 + 1.05 * TOLERANCE, False),
    (1 - 0.95 * TOLERANCE, True), (1 + 0.95 * TOLERANCE, True),
])
def test_tolerance(figures, factor, agrees):
    bench, _ = figures
    assert agree(factor * bench, bench) == agrees

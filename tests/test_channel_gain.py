import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from channel.rx_channel import CAPBANK_CODE, PORTS

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
from printed import printed  # noqa: E402

OFFSET_CODE = (0, 1, 1, 0)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # both benches at once, one thread each
    started = {}
    for name in ("ac", "step"):
        folder = tmp_path_factory.mktemp(name)
        started[name] = folder, benchrun.start(name, "rx_channel", folder)
    return {name: (folder, benchrun.finish(process, name)) for name, (folder, process) in started.items()}


def step_figures(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches/settle.py")], cwd=ROOT,
                          capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return printed(done.stdout, ["gain", "settle_ns"])


def test_gain_by_ac_and_by_step_agree(runs):
    ac_folder, ac_output = runs["ac"]
    ac = printed(ac_output, ["gain", "bw_mhz", "iphoff_ua"])
    assert len(ac["gain"]) == len(ac["bw_mhz"]) == 1

    step_folder, step_output = runs["step"]
    assert (step_folder / "step.txt").is_file(), "the step bench did not write step.txt in its run folder"
    step = step_figures(step_folder)

    ac_gain, step_gain = ac["gain"][0], step["gain"][0]
    assert 3.8 <= ac_gain <= 4.2
    assert 3.8 <= step_gain <= 4.2
    assert step_gain == pytest.approx(ac_gain, rel=0.01)

    # both benches found the same offset current at code 0110
    # the two decks take Iphoff by different superpositions, so they check each other
    assert printed(step_output, ["iphoff_ua"])["iphoff_ua"] == pytest.approx(ac["iphoff_ua"], rel=2e-3)


def sources(deck):
    """Code driven on each port of the rx_channel instance, from its ideal sources at 0 or {vdd}."""
    lines = [line.split() for line in deck.splitlines() if line.strip() and not line.startswith("*")]
    instances = [fields for fields in lines if fields[0].lower().startswith("x") and fields[-1] == "rx_channel"]
    assert len(instances) == 1, "the bench holds one rx_channel instance"
    nets = dict(zip(PORTS, (net.lower() for net in instances[0][1:-1])))

    # a deck may set a code through a .param, with each level an expression of it
    names = {"vdd": 1, "floor": math.floor}
    names.update((name, int(value)) for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\d+)\s*$", deck, re.M))

    levels = {}
    for fields in lines:
        if fields[0].lower().startswith("v") and len(fields) >= 4 and fields[2] == "0":
            levels[fields[1].lower()] = "".join(fields[3:])

    code = {}
    for port in PORTS:
        if port[0] in "XC":
            level = levels.get(nets[port])
            assert level is not None, f"{port} is not driven by an ideal source"
            value = 0 if level == "0" else eval(level.strip("{}"), {"__builtins__": {}}, names)
            assert value in (0, 1), f"{port} is not driven at 0 or {{vdd}}"
            code[port] = int(value)
    return code


@pytest.mark.parametrize("name", ["ac", "step"])
def test_bench_drives_the_codes(name):
    code = sources((ROOT / f"benches/{name}.sp").read_text())
    assert tuple(code[f"X{bit}"] for bit in range(4)) == OFFSET_CODE
    assert tuple(code[f"C{bit}"] for bit in range(3)) == tuple(CAPBANK_CODE)

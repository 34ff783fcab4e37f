import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
from printed import printed  # noqa: E402


@pytest.fixture(scope="module")
def mirror_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    return benchrun.run("mirror", "mirror_1x4", folder)


def test_ratio_matches_branch_currents(mirror_run):
    values = printed(mirror_run, ["iin", "iout", "ratio", "ratio_offset"])
    assert values["iin"] == pytest.approx([10e-6, 50e-6], rel=1e-3)
    assert len(values["iout"]) == len(values["ratio"]) == len(values["ratio_offset"]) == 2

    for iin, iout, ratio in zip(values["iin"], values["iout"], values["ratio"]):
        assert ratio == pytest.approx(iout / iin, rel=0.005)
        assert 3.9 < ratio < 4.1


@pytest.mark.parametrize("text", [
    "iin = 1.0e-05\n",
    "ratio = 4.0000000000e+0x\n",
    "ratio = \n",
    "ratio = nan\n",
])
def test_parse_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        printed(text, ["ratio"])


def test_parse_keeps_every_value_in_order():
    text = "iin = 1e-05\nratio = 4.0000000000e+00\nratio_offset = 4.23e+00\nratio = 3.99e+00\n"
    assert printed(text, ["ratio"]) == {"ratio": [4.0, 3.99]}

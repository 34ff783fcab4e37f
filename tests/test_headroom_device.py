import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/headroom/fold_cascode.sp"
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
import headroom  # noqa: E402
from printed import printed_once  # noqa: E402

# the deck's operating point, at tt, 20 C and 1.2 V for both runs
POINT = "p150_c6"
CONDITIONS = {"section": "tt", "temp": 20, "vdd": 1.2}
TOLERANCE_MV = 2


def agree(nodes, device):
    return abs(nodes - device) <= TOLERANCE_MV


def test_fold_cascode_against_the_device(tmp_path):
    ipheff, code = headroom.POINTS[POINT]
    for folder in ("bench", "device"):
        (tmp_path / folder).mkdir()

    # margin from the bench's node voltages, as the post script computes it
    log = benchrun.run("headroom", "rx_channel", tmp_path / "bench", **CONDITIONS)
    quantities = headroom.quantities(code)
    found = printed_once(log, [f"iphoff_c{code}", *(f"{quantity}_{POINT}" for quantity in quantities)])
    value = {quantity: found[f"{quantity}_{POINT}"] for quantity in quantities}
    nodes = headroom.margins(value, code)["fold_cascode_mv"] * 1e3

    # one op at the same point, reading XMF2 itself
    iph = found[f"iphoff_c{code}"] + ipheff * 1e-6
    output = benchrun.run(DECK, "rx_channel", tmp_path / "device", extra=[f".param iph={iph!r}"], **CONDITIONS)
    device = printed_once(output, ["vds_mf2", "vdsat_mf2"])

    # ngspice gives the vds and vdsat of a PMOS as positive magnitudes
    assert device["vds_mf2"] > 0 and device["vdsat_mf2"] > 0, device
    own = (device["vds_mf2"] - device["vdsat_mf2"]) * 1e3

    message = f"fold_cascode_mv at {POINT}: {nodes:.3f} from the node voltages, {own:.3f} from XMF2's vds and vdsat"
    print(message)
    assert agree(nodes, own), message


@pytest.mark.parametrize("difference, agrees", [
    (-1.05 * TOLERANCE_MV, False), (1.05 * TOLERANCE_MV, False),
    (-0.95 * TOLERANCE_MV, True), (0.95 * TOLERANCE_MV, True),
])
def test_tolerance(difference, agrees):
    assert agree(175 + difference, 175) == agrees

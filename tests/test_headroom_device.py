import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/headroom/device_probes.sp"
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
import headroom  # noqa: E402
from printed import printed_once  # noqa: E402

# one point of both decks, each run at tt, 20 C and 1.2 V
POINT = "p150_c6"
CONDITIONS = {"section": "tt", "temp": 20, "vdd": 1.2}
TOLERANCE_MV = 2


def agree(nodes, device):
    return abs(nodes - device) <= TOLERANCE_MV


def test_fold_cascode_against_the_device(tmp_path):
    _, code = headroom.POINTS[POINT]
    started = {}
    for name, deck in (("bench", "headroom"), ("device", DECK)):
        (tmp_path / name).mkdir()
        started[name] = benchrun.start(deck, "rx_channel", tmp_path / name, **CONDITIONS)
    logs = {name: benchrun.finish(process, name) for name, process in started.items()}

    # margin from the bench's node voltages, as the post script computes it
    quantities = headroom.quantities(code)
    found = printed_once(logs["bench"], [f"{quantity}_{POINT}" for quantity in quantities])
    value = {quantity: found[f"{quantity}_{POINT}"] for quantity in quantities}
    nodes = headroom.margins(value, code)["fold_cascode_mv"] * 1e3

    # the same point of the deck that reads XMF2 itself
    device = printed_once(logs["device"], [f"vds_mf2_{POINT}", f"vdsat_mf2_{POINT}"])
    vds, vdsat = device[f"vds_mf2_{POINT}"], device[f"vdsat_mf2_{POINT}"]

    # ngspice gives the vds and vdsat of a PMOS as positive magnitudes
    assert vds > 0 and vdsat > 0, device
    own = (vds - vdsat) * 1e3

    message = f"fold_cascode_mv at {POINT}: {nodes:.3f} from the node voltages, {own:.3f} from XMF2's vds and vdsat"
    print(message)
    assert agree(nodes, own), message


@pytest.mark.parametrize("difference, agrees", [
    (-1.05 * TOLERANCE_MV, False), (1.05 * TOLERANCE_MV, False),
    (-0.95 * TOLERANCE_MV, True), (0.95 * TOLERANCE_MV, True),
])
def test_tolerance(difference, agrees):
    assert agree(175 + difference, 175) == agrees

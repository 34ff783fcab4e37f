import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from channel import rx_channel
from reversebiascells.check import check_cell
from reversebiascells.extracted import SHARED_LIMIT_OHM, ExtractionError, network

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import channel_layouts  # noqa: E402

REPOSITORY = Path(__file__).resolve().parents[1]
ROOT = REPOSITORY / "build" / "tests" / "test_rx_channel_layout"

# each copy takes a Magic run to draw it of about 8 s, and one to extract it of about 8 s; two run at once
WORKERS = 2


@pytest.fixture(scope="module")
def drawn():
    """Both test copies drawn, and the layout check run on each against the clean rx_channel."""
    shutil.rmtree(ROOT, ignore_errors=True)

    def run(cell):
        channel_layouts.draw(cell, ROOT)
        return cell, check_cell(rx_channel(), cell, ROOT)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(run, channel_layouts.CASES))


@pytest.fixture(scope="module")
def branches(drawn):
    return channel_layouts.vss_branches("rx_channel", ROOT / "build" / "gds" / "rx_channel.gds", ROOT / "rc",
                                        WORKERS)


# the layout check

def test_the_clean_copy_is_the_committed_layout(drawn):
    # the first line names the command that wrote each
    copy = (ROOT / "build" / "mag" / "rx_channel" / "rx_channel.tcl").read_text().split("\n", 1)[1]
    assert copy == (REPOSITORY / "lay" / "rx_channel.tcl").read_text().split("\n", 1)[1]


def test_rx_channel_as_drawn_passes_the_layout_check(drawn):
    assert drawn["rx_channel"] == []


def test_one_b_unit_of_the_output_mirror_moved_one_grid_step_fails(drawn):
    # XB2 moved 5 nm puts the B centroid 1.25 nm from A's
    cell = "rx_channel_b_one_step"
    assert drawn[cell] == [f"not centroid-symmetric: {cell} om_A om_B (centroid of om_B +1.250 nm in x, +0.000 nm "
                           "in y from om_A)"]


# the shared resistance of the VSS branches

def test_every_finger_of_both_sides_is_found(branches):
    # the mirror's A unit and four B units of 8 fingers; on the bias branch XMREF 2, XMIB 28, XMTAIL 4, XMNB 2,
    # XMNF 5, XMNC 2, the 15 offset units of 2, XMRS 1 and XMCU 1
    assert branches.fingers == {"VSS_OUT": 40, "VSS_BIAS": 75}


# A listed miss (miss:rx_channel:shared_vss in signoff/pending). The drawn channel's branches share about
# 0.22 ohm, and strict makes the case fail once they share less, so that the row is dropped then.
@pytest.mark.xfail(strict=True, reason="miss:rx_channel:shared_vss, the branches share about 0.22 ohm")
def test_the_output_and_bias_branches_share_less_than_the_limit(branches):
    (out_ohms, out_node), (bias_ohms, bias_node) = (branches.farthest[side] for side in channel_layouts.SIDES)
    shared, first, second = branches.shared
    print(f"\nVSS_OUT: {out_ohms:.4f} ohm from the label of VSS to {out_node}, the farthest of "
          f"{branches.fingers['VSS_OUT']} sources"
          f"\nVSS_BIAS: {bias_ohms:.4f} ohm from the label of VSS to {bias_node}, the farthest of "
          f"{branches.fingers['VSS_BIAS']} sources"
          f"\nshared: {shared:.4f} ohm, between {first} and {second}")
    assert branches.failures == []
    assert shared < SHARED_LIMIT_OHM


# the source finder and the farthest node, on netlists written here

def netlist(tmp_path, *devices, resistors=()):
    """A flat netlist as Magic's ext2spice writes it with extresist on."""
    text = ["* NGSPICE file created from case.ext - technology: sky130A", "", *devices,
            *(f"R{index} {a} {b} {ohms}" for index, (a, b, ohms) in enumerate(resistors))]
    path = tmp_path / "case.spice"
    path.write_text("\n".join(text) + "\n")
    return network(path)


# two fingers of a bias unit of 8/1 with drain PB and gate IREF, the second with its source first, and a dummy
FINGERS = ["X0 PB.t0 IREF.t0 VSS.t0 VSS.t1 sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=8 l=1",
           "X1 VSS.t2 IREF.t1 PB.t1 VSS.t3 sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=8 l=1",
           "X2 VSS.t4 VSS.t5 VSS.t6 VSS.t7 sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=8 l=1"]
TIES = [("VSS", "VSS.t0", 1), ("VSS", "VSS.t2", 2), ("VSS", "VSS.t4", 3)]


def sink():
    return [placed for placed in rx_channel().geometry.units if placed.name == "XMNB"]


def test_the_sources_are_found_by_drain_gate_and_size(tmp_path):
    assert channel_layouts.source_nodes(netlist(tmp_path, *FINGERS, resistors=TIES), sink()) == ["VSS.t0", "VSS.t2"]


def test_a_missing_finger_fails(tmp_path):
    with pytest.raises(ExtractionError, match="found 1 of 2 fingers of sky130_fd_pr__nfet_01v8 8/1 with drain PB"):
        channel_layouts.source_nodes(netlist(tmp_path, FINGERS[0], FINGERS[2], resistors=TIES), sink())


def test_a_finger_of_another_size_is_not_taken(tmp_path):
    other = FINGERS[1].replace("w=8 l=1", "w=8 l=0.5")
    with pytest.raises(ExtractionError, match="found 1 of 2 fingers"):
        channel_layouts.source_nodes(netlist(tmp_path, FINGERS[0], other, resistors=TIES), sink())


def test_a_finger_too_many_fails(tmp_path):
    extra = FINGERS[0].replace("X0 ", "X3 ").replace("VSS.t0", "VSS.t8")
    with pytest.raises(ExtractionError, match="found 3 of 2 fingers"):
        channel_layouts.source_nodes(netlist(tmp_path, *FINGERS, extra, resistors=TIES), sink())


@pytest.mark.parametrize("device", [FINGERS[1].replace(" w=8", ""), FINGERS[1].replace("w=8", "w=8u")],
                         ids=["no width", "width with a suffix"])
def test_a_device_line_without_a_readable_size_fails(tmp_path, device):
    with pytest.raises(ExtractionError, match="device line gives"):
        channel_layouts.source_nodes(netlist(tmp_path, FINGERS[0], device, resistors=TIES), sink())


def test_no_unit_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no unit given"):
        channel_layouts.source_nodes(netlist(tmp_path, *FINGERS, resistors=TIES), [])


@pytest.mark.parametrize("nodes", [["VSS.t0", "VSS.t2"], ["VSS.t2", "VSS.t0"]], ids=["farthest last", "farthest first"])
def test_the_farthest_node_is_found_in_either_order(tmp_path, nodes):
    found = netlist(tmp_path, *FINGERS, resistors=TIES)
    ohms, node = channel_layouts.farthest(found, "VSS", nodes)
    assert (round(ohms, 9), node) == (2, "VSS.t2")


def test_the_farthest_node_is_found_across_blocks(tmp_path):
    """VSS.t0 to VSS.t39 at 1 to 40 ohm from VSS, in three blocks."""
    ties = [("VSS", f"VSS.t{index}", index + 1) for index in range(40)]
    found = netlist(tmp_path, *FINGERS, resistors=ties)
    nodes = [f"VSS.t{index}" for index in range(40)]
    assert len(channel_layouts.blocks(nodes)) == 3
    assert channel_layouts.farthest(found, "VSS", nodes) == (pytest.approx(40), "VSS.t39")
    assert channel_layouts.farthest(found, "VSS", nodes[::-1]) == (pytest.approx(40), "VSS.t39")


# VSS to J 0.1 ohm and J to K 0.3 ohm. A0 to A19 and B0 to B19 hang from J at 1 ohm each, except A17 and B12,
# which hang from K, so that they share 0.4 ohm and every other pair 0.1 ohm.
STAR = [("VSS", "J", 0.1), ("J", "K", 0.3), ("K", "A17", 1), ("K", "B12", 1),
        *(("J", f"A{index}", 1) for index in range(20) if index != 17),
        *(("J", f"B{index}", 1) for index in range(20) if index != 12)]


@pytest.mark.parametrize("order", [1, -1], ids=["worst in the second block", "worst in the first block"])
def test_the_branches_are_judged_across_blocks_in_either_order(tmp_path, order):
    found = netlist(tmp_path, *FINGERS, resistors=STAR)
    sides = {"VSS_OUT": [f"A{index}" for index in range(20)][::order],
             "VSS_BIAS": [f"B{index}" for index in range(20)][::order]}
    judged = channel_layouts.judge_branches(found.path, sides)
    ohms, first, second = judged.shared
    assert (round(ohms, 9), first, second) == (0.4, "A17", "B12")
    assert len(judged.failures) == 1
    assert judged.failures[0].startswith("branches share 0.4000 ohm, over 0.2 ohm: A17 and B12 from VSS")
    assert judged.farthest == {"VSS_OUT": (pytest.approx(1.4), "A17"), "VSS_BIAS": (pytest.approx(1.4), "B12")}
    assert judged.fingers == {"VSS_OUT": 20, "VSS_BIAS": 20}


def test_branches_that_share_less_than_the_limit_pass(tmp_path):
    found = netlist(tmp_path, *FINGERS, resistors=STAR)
    sides = {"VSS_OUT": [f"A{index}" for index in range(20) if index != 17], "VSS_BIAS": ["B0", "B1"]}
    judged = channel_layouts.judge_branches(found.path, sides)
    assert judged.failures == [] and judged.shared[0] == pytest.approx(0.1)


def test_no_node_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no node given"):
        channel_layouts.farthest(netlist(tmp_path, *FINGERS, resistors=TIES), "VSS", [])

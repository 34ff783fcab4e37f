import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from drawn import draw_alone
from reversebiascells import Composite, single, unit
from reversebiascells.composite import BLOCK_GAP, single_box
from reversebiascells.geometry import Placed
from reversebiascells.single import LATCHUP, outline_nm, pins, shape, tcl
from reversebiascells.tools import magic
from test_resistor_unit import lvs, subcircuit

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from ntap_layouts import drc  # noqa: E402

FOLDER = Path(__file__).resolve().parents[1] / "build" / "tests" / "single_device"

# the channel's input bias sink, its first level shift, the booster load and the output mirror's A cascode,
# netted as in the channel
CASES = {
    "bias_sink": ("XMIB", ("nfet_01v8", 8, 1, 28), ("IN", "IREF", "VSS", "VSS")),
    "level_shift": ("XMSH1", ("nfet_01v8_lvt", 10, 0.5, 2), ("SH1", "SH1", "IN", "VSS")),
    "load": ("XMLOAD", ("pfet_01v8_lvt", 10, 1, 16), ("G1", "PB", "VDD", "VDD")),
    "cascode": ("XMCA", ("nfet_01v8_lvt", 15, 0.5, 8), ("D1", "VBC", "NA", "VSS")),
}

# a Magic run takes about three seconds; three cases run side by side
WORKERS = 3


def placed(case, nets=None):
    name, (device, w, l, nf), default = CASES[case]
    drain, gate, source, body = nets or default
    return Placed(name=name, unit=unit(device, w=w, l=l, nf=nf), group="single", row=0, column=0, x_nm=0,
                  y_nm=0, drain=drain, gate=gate, source=source, body=body)


def draw(case, folder):
    """The device drawn alone by the single-device writer, written to GDS, and read back flat and extracted."""
    return draw_alone(tcl(placed(case), case), case, folder)


@pytest.fixture(scope="module")
def drawn():
    shutil.rmtree(FOLDER, ignore_errors=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {case: pool.submit(draw, case, FOLDER / case) for case in CASES}
        return {case: future.result() for case, future in futures.items()}


def one_line(case, folder, nf=None):
    """The device as the project's netlists give it, W over all fingers, in a subcircuit of the cell's pins."""
    device = placed(case)
    nf = nf or device.unit.nf
    nets = list(dict.fromkeys(device.nets))
    path = folder / f"{case}.spice"
    path.write_text(f"* {case}\n.subckt {case} {' '.join(nets)}\n{device.name} {' '.join(device.nets)} "
                    f"{device.unit.device.model} W={nf * device.unit.w:g} L={device.unit.l:g} nf={nf}\n.ends\n")
    return path


@pytest.mark.parametrize("case", sorted(CASES))
def test_device_passes_magic_full_drc(drawn, case):
    gds, _ = drawn[case]
    count, errors = drc(case, gds, FOLDER / case / "drc")
    assert (count, errors) == (0, []), errors


@pytest.mark.parametrize("case", sorted(CASES))
def test_extracted_fingers_have_the_devices_size_and_nets(drawn, case):
    device = placed(case)
    ports, lines = subcircuit(drawn[case][1])
    assert set(ports[1:]) == set(device.nets)
    fingers = [line.split() for line in lines if line.startswith("X")]
    assert len(fingers) == device.unit.nf, lines
    for _, drain, gate, source, body, model, *parameters in fingers:
        values = dict(parameter.split("=", 1) for parameter in parameters)
        assert model == device.unit.device.model
        assert float(values["w"]) == pytest.approx(device.unit.w, abs=1e-9)
        assert float(values["l"]) == pytest.approx(device.unit.l, abs=1e-9)
        assert {drain, source} == {device.drain, device.source}
        assert (gate, body) == (device.gate, device.body)


@pytest.mark.parametrize("case", sorted(CASES))
def test_device_lvs_passes_against_its_one_line_netlist(drawn, case):
    folder = FOLDER / case / "lvs"
    folder.mkdir()
    matched, report = lvs(drawn[case][1], f"{case}_flat", one_line(case, folder), case, folder)
    assert matched, report[-2000:]


def test_device_lvs_fails_against_one_finger_fewer(drawn):
    folder = FOLDER / "bias_sink" / "lvs_fingers"
    folder.mkdir()
    matched, _ = lvs(drawn["bias_sink"][1], "bias_sink_flat", one_line("bias_sink", folder, nf=27), "bias_sink",
                     folder)
    assert not matched


def test_pins_lie_in_columns_of_their_own_one_for_each_net():
    # drain and gate in the left margin, source and body in the right one, a routing pitch apart
    for case in CASES:
        device = placed(case)
        found = pins(device)
        assert [net for net, *_ in found] == list(dict.fromkeys((device.drain, device.gate, device.source,
                                                                  device.body)))
        width, height = outline_nm(device)[2:]
        columns = [350, 1050, width - 350, width - 1050]
        assert [x for _, x, *_ in found] == columns[:len(found)]
        assert all(0 < y < height and layer == "m1" for _, _, y, layer in found)
        assert len([line for line in tcl(device, case) if line.startswith("label ")]) == len(found)


def test_short_gate_with_two_fingers_fails():
    device = Placed(name="XM", unit=unit("nfet_01v8_lvt", w=10, l=0.15, nf=2), group="single", row=0, column=0,
                    x_nm=0, y_nm=0, drain="D", gate="G", source="VSS", body="VSS")
    with pytest.raises(ValueError, match="staggered gate contacts"):
        tcl(device, "short")
    one = Placed(name="XM", unit=unit("nfet_01v8_lvt", w=10, l=0.15, nf=1), group="single", row=0, column=0,
                 x_nm=0, y_nm=0, drain="D", gate="G", source="VSS", body="VSS")
    assert outline_nm(one)[2] > 0


def test_body_off_its_rail_fails():
    with pytest.raises(ValueError, match="body on IN, not VSS"):
        shape(placed("level_shift", ("SH1", "SH1", "IN", "IN")))
    with pytest.raises(ValueError, match="body on VSS, not VDD"):
        shape(placed("load", ("G1", "PB", "VDD", "VSS")))


@pytest.mark.parametrize("nets, message", [
    (("IN", "IREF", "IN", "VSS"), "drain and source"),
    (("IN", "VSS", "VSS", "VSS"), "gate and source"),
    (("IN", "VSS", "NS", "VSS"), "gate and body"),
    (("VSS", "IREF", "NS", "VSS"), "drain and body"),
])
def test_terminals_sharing_a_net_other_than_a_diode_or_tied_source_fail(nets, message):
    with pytest.raises(ValueError, match=message):
        shape(placed("bias_sink", nets))


def test_wide_finger_takes_a_second_tap_strap_just_past_the_latchup_reach():
    # the gate bars move out with the diffusion's edges, so one strap's reach grows by the whole change of w
    device = placed("level_shift")
    room = LATCHUP - shape(device).reach
    widest = shape(placed_with_width(device, device.unit.w_nm + room // 10 * 10))
    assert widest.reach <= LATCHUP and widest.top_tap_y is None
    wider = shape(placed_with_width(device, device.unit.w_nm + room // 10 * 10 + 10))
    assert wider.top_tap_y is not None and wider.reach < LATCHUP
    assert shape(placed("cascode")).top_tap_y is not None and shape(placed("bias_sink")).top_tap_y is None


def test_finger_too_wide_for_two_tap_straps_fails():
    device = placed("level_shift")

    def fits(w_nm):
        try:
            return shape(placed_with_width(device, w_nm)).reach <= LATCHUP
        except ValueError:
            return False

    # the widest finger that two straps serve, found by halving in steps of 10 nm
    low, high = device.unit.w_nm, 60000
    while high - low > 10:
        middle = (low + high) // 20 * 10
        low, high = (middle, high) if fits(middle) else (low, middle)
    assert fits(low) and shape(placed_with_width(device, low)).top_tap_y is not None
    with pytest.raises(ValueError, match="past the 14915 nm of the kit's latch-up rules"):
        shape(placed_with_width(device, low + 10))


@pytest.mark.parametrize("over, errors", [
    (0, []),
    (10, ["N-diff distance to P-tap must be < 15.0um (LU.2) (3 areas)"]),
], ids=["at the reach", "one step past"])
def test_latchup_reach_is_the_one_that_magics_rules_check(monkeypatch, over, errors):
    """One tap strap held under a device whose diffusion reaches the allowed reach, and one step past it."""
    monkeypatch.setattr(single, "LATCHUP", 2 * LATCHUP)
    device = placed("level_shift", ("D", "G", "VSS", "VSS"))
    room = LATCHUP - shape(device).reach
    device = placed_with_width(device, device.unit.w_nm + room // 10 * 10 + over)
    assert shape(device).top_tap_y is None and LATCHUP - 10 < shape(device).reach - over <= LATCHUP
    case = f"reach_{shape(device).reach}"
    folder = FOLDER / case
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    script = ["drc off", "snap internal", "tech unlock *", "", *tcl(device, case), "select top cell",
              f"writeall force {case}", f"gds write {case}.gds", "quit -noprompt", ""]
    (folder / "draw.tcl").write_text("\n".join(script))
    magic(folder / "draw.tcl", folder)
    count, found = drc(case, folder / f"{case}.gds", folder / "drc")
    assert found == errors and (count == 0) == (not errors)


def placed_with_width(device, w_nm):
    return Placed(name=device.name, unit=unit(device.unit.device.name, w=w_nm / 1000, l=device.unit.l,
                                              nf=device.unit.nf), group="single", row=0, column=0, x_nm=0, y_nm=0,
                  drain=device.drain, gate=device.gate, source=device.source, body=device.body)


def test_three_devices_a_block_gap_apart_in_a_composite_pass_magic_full_drc():
    """The three cases side by side in a composite, so that the pfet's n-well and each tap face the
    neighbouring cell at the composite's block gap."""
    cell = Composite(("IN", "IREF", "SH1", "G1", "PB", "VDD", "VSS"))
    x = 0
    for case in CASES:
        device = placed(case)
        cell.device(device.name, device.unit, *device.nets)
        left, bottom, right, top = single_box(device)
        cell.place(device.name, x, 0)
        x += right - left + BLOCK_GAP
    cell.outline(x - BLOCK_GAP, max(single_box(device)[3] - single_box(device)[1] for device in cell.singles()))

    folder = FOLDER / "composite"
    shutil.rmtree(folder, ignore_errors=True)
    script = cell.write_magic(folder / "three_singles.tcl", "tests/test_single_device.py")
    magic(script, folder)
    count, errors = drc("three_singles", folder / "three_singles.gds", folder / "drc")
    assert (count, errors) == (0, []), errors

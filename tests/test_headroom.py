import os
import re
import sys
from pathlib import Path

import pytest

from channel.rx_channel import CAPBANK_CODE

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/headroom.py"
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
from postscript import run_script  # noqa: E402
from printed import printed  # noqa: E402

FIGURES = ["in_mv", "g1_mv", "m1_mv", "fold_mv", "drains_mv", "out_mv", "tail_mv", "shift_mv", "mirror_mv",
           "fold_cascode_mv", "bias_mv"]
POINTS = {"m150_c6": "Ipheff -150 uA and offset code 0110", "p150_c6": "Ipheff +150 uA and offset code 0110",
          "m150_c15": "Ipheff -150 uA and offset code 1111", "p150_c15": "Ipheff +150 uA and offset code 1111"}
BITS = {6: (1, 2), 15: (0, 1, 2, 3)}

# node and device voltages in V, the same at every point unless a test changes them
HEALTHY = {
    "vdd": 1.2, "vin": 0.30, "vout": 1.02, "vg1": 0.95, "vd1": 0.60, "vna": 0.300, "vnb": 0.312,
    "vtail": 0.16, "vsh1": 0.74, "vsh2": 0.75, "vfs": 0.94, "vvbc": 0.98,
    "vdsat_mib": 0.11, "vdsat_mtail": 0.105, "vdsat_mcb": 0.12, "vdsat_mload": 0.09,
    "vdsat_mf1": 0.125, "vdsat_mf2": 0.14, "vdsat_mps1": 0.092, "vdsat_mps2": 0.094,
    "vdsat_ma": 0.16, "vdsat_mpc": 0.086,
    "vdsat_u0": 0.11, "vdsat_u1": 0.11, "vdsat_u2": 0.11, "vdsat_u3": 0.11,
    "vds_ms0": 0.031, "vds_ms1": 0.028, "vds_ms2": 0.027, "vds_ms3": 0.026,
}


def fold_cascode_kept(value, vdsat):
    """XMF2's vdsat set to vdsat, with V(FS) raised as much, so that fold_cascode_mv keeps its margin
    and the case judges fold_mv alone. V(FS) then lies above VDD, which no margin reads."""
    return {"vdsat_mf2": vdsat, "vfs": value["vfs"] + vdsat - value["vdsat_mf2"]}


# each case sets one value, or two that move together, so that its figure's margin is m volts at that point
CASES = {
    "in bias sink": ("in_mv", lambda v, m: {"vdsat_mib": v["vin"] - 0.1 - m}),
    "in offset sink": ("in_mv", lambda v, m: {"vds_ms1": v["vin"] - 0.1 - v["vdsat_u1"] - m}),
    "g1": ("g1_mv", lambda v, m: {"vg1": v["vdd"] - v["vdsat_mload"] - m}),
    "m1": ("m1_mv", lambda v, m: {"vd1": v["vin"] + 0.15 + m}),
    "fold": ("fold_mv", lambda v, m: fold_cascode_kept(v, v["vdd"] - v["vd1"] - v["vdsat_mf1"] - m)),
    "fold, XMF1": ("fold_mv", lambda v, m: {"vdsat_mf1": v["vdd"] - v["vd1"] - v["vdsat_mf2"] - m}),
    "drains, B above": ("drains_mv", lambda v, m: {"vnb": v["vna"] + 0.02 - m}),
    "drains, B below": ("drains_mv", lambda v, m: {"vnb": v["vna"] - 0.02 + m}),
    "out": ("out_mv", lambda v, m: {"vdsat_mcb": v["vout"] - v["vnb"] - 0.2 - m}),
    "tail": ("tail_mv", lambda v, m: {"vdsat_mtail": v["vtail"] - m}),
    "shift 1": ("shift_mv", lambda v, m: {"vdsat_mps1": v["vdd"] - v["vsh1"] - m}),
    "shift 2": ("shift_mv", lambda v, m: {"vdsat_mps2": v["vdd"] - v["vsh2"] - m}),
    "mirror": ("mirror_mv", lambda v, m: {"vdsat_ma": v["vna"] - m}),
    "mirror, NA and NB": ("mirror_mv", lambda v, m: {"vna": v["vdsat_ma"] + m, "vnb": v["vdsat_ma"] + m + 0.012}),
    "fold cascode": ("fold_cascode_mv", lambda v, m: {"vdsat_mf2": v["vfs"] - v["vd1"] - m}),
    "fold cascode, FS": ("fold_cascode_mv", lambda v, m: {"vfs": v["vd1"] + v["vdsat_mf2"] + m}),
    "bias": ("bias_mv", lambda v, m: {"vdsat_mpc": v["vdd"] - v["vvbc"] - m}),
    "bias, VBC": ("bias_mv", lambda v, m: {"vvbc": v["vdd"] - v["vdsat_mpc"] - m}),
}


def write_log(path, changes=None):
    """A run log as the deck prints it, from HEALTHY with changes[point] applied at that point."""
    lines = ["Circuit: * run at tt, 1.2 v, 20 c", "No. of Data Rows : 1", "iphoff_c6 = 0.000142913"]
    for point in POINTS:
        code = int(point.split("_c")[1])
        value = HEALTHY | (changes or {}).get(point, {})
        names = [name for name in HEALTHY if not name.startswith(("vdsat_u", "vds_ms"))]
        names += [name for bit in BITS[code] for name in (f"vdsat_u{bit}", f"vds_ms{bit}")]
        lines += [f"{name}_{point} = {value[name]:.6g}" for name in names]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def margins(*arguments, env=None):
    """The figures in mV, and the text after 'is least at' for each."""
    done = run(*arguments, env=env)
    assert done.returncode == 0, done.stderr
    values = {name: found[0] for name, found in printed(done.stdout, FIGURES).items()}
    notes = dict(re.findall(r"(?m)^note: (\w+) is least at (.*)$", done.stdout))
    assert sorted(notes) == sorted(FIGURES)
    return values, notes


def test_hand_calculation(tmp_path):
    values, notes = margins(write_log(tmp_path / "run.log"))

    # in: 300 - 100 - (110 + 31) at code 1111, where the bit 0 switch counts; 62 mV at 0110
    # g1: 1200 - 90 - 950; m1: 600 - 300 - 150; fold: 1200 - 600 - (125 + 140)
    # drains: 20 - 12; out: 1020 - 312 - 120 - 200; tail: 160 - 105
    # shift: the smaller of 1200 - 740 - 92 and 1200 - 750 - 94
    # mirror: 300 - 160; fold cascode: 940 - 600 - 140; bias: 1200 - 980 - 86
    expected = {"in_mv": 59, "g1_mv": 160, "m1_mv": 150, "fold_mv": 335, "drains_mv": 8, "out_mv": 388,
                "tail_mv": 55, "shift_mv": 356, "mirror_mv": 140, "fold_cascode_mv": 200, "bias_mv": 134}
    assert values == pytest.approx(expected, abs=0.005)
    assert notes["in_mv"] == POINTS["m150_c15"]


@pytest.mark.parametrize("margin", [-0.001, 0.001])
@pytest.mark.parametrize("case", CASES)
def test_just_past_each_limit(tmp_path, case, margin):
    figure, change = CASES[case]
    changes = {point: change(HEALTHY, margin) for point in POINTS}
    values, _ = margins(write_log(tmp_path / "run.log", changes))
    assert values[figure] == pytest.approx(margin * 1e3, abs=0.005)
    assert all(values[other] > 0 for other in FIGURES if other != figure)


@pytest.mark.parametrize("worse", POINTS)
@pytest.mark.parametrize("case", CASES)
def test_worse_point_wins(tmp_path, case, worse):
    # 5 mV at one point and 30 mV at the other three, so the worse one comes first, between or last
    figure, change = CASES[case]
    changes = {point: change(HEALTHY, 0.005 if point == worse else 0.030) for point in POINTS}
    values, notes = margins(write_log(tmp_path / "run.log", changes))
    assert values[figure] == pytest.approx(5, abs=0.005)
    assert notes[figure] == POINTS[worse]


@pytest.mark.parametrize("code", [6, 15])
@pytest.mark.parametrize("least, most, worse", [(0.005, 0.012, "m150"), (0.012, 0.005, "p150")])
def test_mirror_least_and_most_current(tmp_path, code, least, most, worse):
    # the A unit at the least mirror current (Ipheff -150 uA) and the most (+150 uA) of one code,
    # the other code's two points left at 140 mV
    _, change = CASES["mirror"]
    changes = {f"m150_c{code}": change(HEALTHY, least), f"p150_c{code}": change(HEALTHY, most)}
    values, notes = margins(write_log(tmp_path / "run.log", changes))
    assert values["mirror_mv"] == pytest.approx(5, abs=0.005)
    assert notes["mirror_mv"] == POINTS[f"{worse}_c{code}"]


def test_signoff_folder(tmp_path):
    write_log(tmp_path / "run.log")
    values, _ = margins(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert values["tail_mv"] == pytest.approx(55, abs=0.005)


@pytest.mark.parametrize("case, message", [
    ("missing", "not printed: vtail_p150_c15"),
    ("garbled", "not a number"),
    ("not finite", "not a finite number"),
    ("empty", "empty"),
    ("no file", "cannot read"),
    ("twice", "more than once"),
    ("negative", "negative"),
    ("missing vfs", "not printed: vfs_p150_c6"),
    ("missing vvbc", "not printed: vvbc_m150_c15"),
    ("missing vdsat_ma", "not printed: vdsat_ma_p150_c15"),
    ("missing vdsat_mpc", "not printed: vdsat_mpc_m150_c6"),
    ("garbled vfs", "vfs_m150_c6 printed as '0.94V', not a number"),
    ("garbled vvbc", "vvbc_p150_c6 printed as '0,98', not a number"),
    ("garbled vdsat_ma", "vdsat_ma_m150_c15 printed as '0.16.', not a number"),
    ("garbled vdsat_mpc", "vdsat_mpc_p150_c15 printed as '86m', not a number"),
    ("negative vdsat_mpc", "negative saturation or drain-source voltage: vdsat_mpc_p150_c6"),
])
def test_fails(tmp_path, case, message):
    path = write_log(tmp_path / "run.log")
    text = path.read_text()
    if case == "missing":
        text = re.sub(r"(?m)^vtail_p150_c15 = .*\n", "", text)
    elif case == "garbled":
        text = text.replace("vin_m150_c6 = 0.3\n", "vin_m150_c6 = 0.3x\n")
    elif case == "not finite":
        text = text.replace("vin_m150_c6 = 0.3\n", "vin_m150_c6 = nan\n")
    elif case == "empty":
        text = ""
    elif case == "twice":
        text += "vg1_p150_c6 = 0.95\n"
    elif case == "negative":
        text = text.replace("vdsat_mload_m150_c15 = 0.09\n", "vdsat_mload_m150_c15 = -0.09\n")
    elif case.startswith("missing "):
        name = message.removeprefix("not printed: ")
        text = re.sub(rf"(?m)^{name} = .*\n", "", text)
    elif case.startswith("garbled "):
        name, garbled = re.match(r"(\w+) printed as '(.*)'", message).groups()
        text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {garbled}", text)
    elif case == "negative vdsat_mpc":
        text = text.replace("vdsat_mpc_p150_c6 = 0.086\n", "vdsat_mpc_p150_c6 = -0.086\n")
    path.write_text(text)
    if case == "no file":
        path.unlink()

    done = run(path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_capbank_code_is_the_channels():
    deck = (ROOT / "benches/headroom.sp").read_text()
    levels = dict(re.findall(r"(?m)^Vc(\d) c\1 0 (\S+)$", deck))
    assert {int(bit): level != "0" for bit, level in levels.items()} == dict(enumerate(map(bool, CAPBANK_CODE)))


def test_ngspice_tt(tmp_path):
    output = benchrun.run("headroom", "rx_channel", tmp_path)
    (tmp_path / "run.log").write_text(output)

    values, _ = margins(tmp_path / "run.log")
    assert all(value > 0 for value in values.values()), values

    # the same Ipheff at both codes gives the same output, and the range spans about 4 x 300 uA
    out = {name: found[0] for name, found in printed(output, [f"vout_{point}" for point in POINTS]).items()}
    assert out["vout_m150_c6"] == pytest.approx(out["vout_m150_c15"], abs=1e-3)
    assert out["vout_p150_c6"] == pytest.approx(out["vout_p150_c15"], abs=1e-3)
    assert (out["vout_m150_c6"] - out["vout_p150_c6"]) / 100 == pytest.approx(1.2e-3, rel=0.05)

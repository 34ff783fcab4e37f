import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
from printed import printed  # noqa: E402
from reversebiascells import CapBank  # noqa: E402
from reversebiascells.spice import parameters  # noqa: E402

COMMAND = "tests/test_capbank_switch.py"
FOLDER = ROOT / "build" / "tests" / "capbank_switch"
BITS = 3

# The kit's smallest unit, the largest unit whose switch is held at the 1 um floor (where the pole is
# lowest), the README's unit and the kit's largest unit.
UNITS_FF = (2 * 2.15 ** 2, 14.28, 100, 2 * 30.15 ** 2)

# The switch's resistance adds a zero to the capacitance on G1. At 3 GHz it costs under 6 degrees of phase
# at 300 MHz, three times the channel's 100 MHz bandwidth row.
POLE_MIN_HZ = 3e9

# drain-source voltage of the on-resistance, small against the 1.08 V gate drive
VDS = 0.01


def ss_high_cap():
    """The cards of the kit's ss section with the high MIM and resistor parameters swapped in.

    The kit pairs its passive corners with typical transistors only, while the project's ss corner pairs
    ss transistors with high resistors and capacitors."""
    text = "\n".join(benchrun.models("ss"))
    swapped = text.replace("res_nom", "res_high").replace("cap_nom", "cap_high").replace(
        "res_typical__cap_typical", "res_high__cap_high")
    included = [Path(line.split()[1].strip('"')) for line in swapped.split("\n") if line.startswith(".include ")]
    assert all(path.is_file() for path in included), f"the high passive corner is not in the kit:\n{swapped}"
    assert {"parameters_res_high.spice", "parameters_cap_high.spice"} <= {path.name for path in included}
    assert not re.search("_nom|typical", swapped), f"a typical passive corner is left in:\n{swapped}"
    return swapped


def deck(banks):
    """One .op of each default switch alone, then an .ac of each bank with every bit on."""
    lines = ["capbank default switch at ss, high cap, 100 C and 1.08 V on the gate", ss_high_cap(), ".temp 100",
             "Vgate on 0 1.08"]
    for index, bank in enumerate(banks):
        lines.append(f'.include "{FOLDER / f"bank{index}.spice"}"')
        lines.append(f"Vtop{index} top{index} 0 dc 0 ac 1")
        lines.append(f"Xbank{index} top{index} {' '.join(['on'] * BITS)} 0 bank{index}")
        lines.append(f"Vdrain{index} drain{index} 0 {VDS}")
        lines.append(f"Xswitch{index} drain{index} on 0 0 {bank.switch.device.model} {parameters(bank.switch)}")

    lines += [".control", "op"]
    for index in range(len(banks)):
        lines += [f"let ron{index} = {VDS} / abs(i(vdrain{index}))", f"print ron{index}"]

    # the top plate current at 1 MHz gives the capacitance, the bottom plate's 45 degrees the pole
    lines.append("ac dec 200 1e6 1e11")
    for index in range(len(banks)):
        lines += [
            f"let ctop{index} = real(abs(imag(i(vtop{index})[0])) / (2 * pi * frequency[0]))",
            f"let phase{index} = cph(v(xbank{index}.bot{BITS - 1}))",
            f"meas ac pole_ac{index} when phase{index}={math.pi / 4}",
            f"print ctop{index} pole_ac{index}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def switch_run():
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    banks = [CapBank("cap_mim_m3_1", unit_fF=unit_fF, bits=BITS) for unit_fF in UNITS_FF]
    for index, bank in enumerate(banks):
        bank.write_spice(FOLDER / f"bank{index}.spice", COMMAND)
    (FOLDER / "run.sp").write_text(deck(banks))
    (FOLDER / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    process = subprocess.Popen([ngspice, "-b", "run.sp"], cwd=FOLDER,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               env=os.environ | {"SPICE_USERINIT_DIR": str(FOLDER)})
    output = benchrun.finish(process, "capbank_switch")
    (FOLDER / "run.log").write_text(output)
    names = [f"{name}{index}" for index in range(len(banks)) for name in ("ron", "ctop", "pole_ac")]
    values = printed(output, names)
    return banks, {name: values[name][-1] for name in names}


@pytest.mark.parametrize("index", range(len(UNITS_FF)))
def test_largest_group_pole_at_ss_100c(switch_run, index):
    banks, values = switch_run
    bank = banks[index]
    group = 2 ** (BITS - 1)
    ron = values[f"ron{index}"]
    unit_farad = values[f"ctop{index}"] / (2 ** BITS - 1)

    # each unit over its nominal value shows that the high cap corner is loaded
    assert unit_farad > 1.1e-15 * bank.unit.capacitance_fF

    # The .ac pole also sees the switch's own gate and drain junction capacitance on the bottom plate, and
    # in this test's run reads 5.5 to 9.6 % lower.
    pole = 1 / (2 * math.pi * (ron / group) * (unit_farad * group))
    assert pole >= POLE_MIN_HZ
    assert values[f"pole_ac{index}"] == pytest.approx(pole, rel=0.1)

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def models(section):
    """The cards of one section of the kit's combined model library, with whole paths.
    The cards are included one by one, as signoff includes them, because ngspice took about 10 s
    to load a section through .lib on this machine and about 1 s for the same cards."""
    path = Path(os.environ["PDK_ROOT"]) / LIBRARY
    found = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text())
    assert found, f"{path} has no section {section}"
    cards = []
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            cards.append(f'.include "{path.parent / line.split()[1]}"')
        elif line.startswith(".param "):
            cards.append(line)
        else:
            assert not line.startswith("."), f"{path}, section {section}: {line!r} is neither .param nor .include"
    return cards


def start(bench, cell, folder, section="tt", extra=()):
    """Start one bench deck at 20 C and 1.2 V with the models and cell that signoff would add, from the
    given section of the kit's model library (tt_mm for mismatch), and extra lines such as a seed."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    title, *body = (ROOT / f"benches/{bench}.sp").read_text().split("\n")
    setup = [
        *models(section),
        ".temp 20",
        ".param vdd=1.2",
        f'.include "{ROOT}/netlist/{cell}.spice"',
        *extra,
    ]
    (folder / "run.sp").write_text("\n".join([title, *setup, *body]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    return subprocess.Popen([ngspice, "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})


def finish(process, name):
    """The run's output, after checking that ngspice ended cleanly and reported no error or warning.
    A failed vector or probe in the control section is reported on stderr, so both streams are read."""
    stdout, stderr = process.communicate()
    errors = [line for line in (stdout + stderr).split("\n") if re.match(r"(?i)error|warning", line)]
    assert process.returncode == 0 and not errors, f"{name}: " + stdout[-2000:] + stderr[-2000:]
    return stdout


def run(bench, cell, folder, section="tt", extra=()):
    return finish(start(bench, cell, folder, section, extra), bench)
